* pulser stack with ideal switches, charge arithmetic study

* stack values
.param coarse=2 vddr=1.735 lift=0 rldo=750
.param cs=120p cp=2p cl=10p cdec=200p
.param td1=20n pw=400n period=1u dead=10n edge=1n t0=100n
.param npre=4 idle=0 ntrain=0

* LDO as a source behind a resistor
* lift puts the source above the regulated V_DDR; at zero the resistor's DC drop stays,
* so the LDO is a source with that output resistance, not a loop with full DC gain
vldo ldo 0 {vddr+lift}
rldo ldo vddr {rldo}
cdec vddr 0 {cdec}

* output module
sompass o1 vpulse ph1_om 0 ideal
somdown vpulse 0 ph2_om 0 ideal
cpom vpulse 0 {cp}
cload vpulse 0 {cl}

* supply adder 1
cs1 o1 x1 {cs}
s1charge vddr o1 ph2_s1 0 ideal
s1bottom x1 0 ph2_s1 0 ideal
s1series x1 o2 ph1_s1 0 ideal
cp1 o1 0 {cp}

* supply adder 2
cs2 o2 x2 {cs}
s2charge vddr o2 ph2_s2 0 ideal
s2bottom x2 0 ph2_s2 0 ideal
s2series x2 vddr ph1_s2 0 ideal
cp2 o2 0 {cp}

.model ideal sw vt=0.5 vh=0 ron=10 roff=1e12

* phase pair of one module, two bursts
* Module k closes ph1 at k*td1 and opens it at pw+(2-k)*td1, so the fall runs in reverse order.
.subckt phases ph1 ph2 module=0 enable=1
.param ton={t0+module*td1}
.param width={pw+(2-2*module)*td1-edge}
.param tsecond={npre*period+idle}
.param again={enable*(ntrain>0)}
vph1a ph1 mid1 pulse(0 {enable} {ton} {edge} {edge} {width} {period} {npre})
vph1b mid1 0 pulse(0 {again} {ton+tsecond} {edge} {edge} {width} {period} {max(ntrain,1)})
vph2a ph2 mid2 pulse(1 {1-enable} {ton-dead-edge} {edge} {edge} {width+2*dead+edge} {period} {npre})
vph2b mid2 0 pulse(0 {-again} {ton+tsecond-dead-edge} {edge} {edge} {width+2*dead+edge} {period} {max(ntrain,1)})
.ends

xom ph1_om ph2_om phases module=0 enable=1
xs1 ph1_s1 ph2_s1 phases module=1 enable={coarse>=1}
xs2 ph1_s2 ph2_s2 phases module=2 enable={coarse>=2}

* ngspice -D drift runs the pulse train study instead of the overlap sweep
.control
set num_threads=1
set vlo=0.96
set vhi=1.735

if $?drift

  * fine LSB at coarse 2, on the ladder of eleven R2 units
  set vlo=0.9185
  alterparam coarse=2
  foreach f 0 31
    if $f eq 0
      alterparam vddr=$vlo
    else
      alterparam vddr=$vhi
    end
    reset
    tran 1n 3.7u 0 1n
    meas tran amp avg v(vpulse) from=3.449u to=3.499u
    set a2$f="$&amp"
  end
  let lsb = ( $a231 - $a20 ) / 31
  let lsbmv = lsb * 1000
  set lsb="$&lsb"
  echo drift lsb2_mv $&lsbmv

  * 8-pulse top-code trains after 20 pulses, without and with 10 us idle
  alterparam vddr=$vhi
  alterparam npre=20
  alterparam ntrain=8
  foreach resistor 750 3000
    foreach idle 0 10e-6
      alterparam rldo=$resistor
      alterparam idle=$idle
      reset
      let stop = 100n + 28u + $idle + 0.5u
      tran 1n $&stop 0 1n
      foreach n 1 2 3 4 5 6 7 8
        let start = 100n + 20u + $idle + ( $n - 1 ) * 1u
        let before = start - 15n
        let stop = start + 399n
        let from = stop - 50n
        meas tran amp avg v(vpulse) from=$&from to=$&stop
        meas tran rail find v(vddr) at=$&before
        set p$n="$&amp"
        echo drift rldo $resistor idle $idle pulse $n amp $&amp rail_pre $&rail
      end
      let change = ( $p8 - $p2 ) / $lsb
      let step34 = ( $p4 - $p3 ) / $lsb
      echo drift rldo $resistor idle $idle drift_2_8_lsb $&change step_3_4_lsb $&step34
    end
  end

else

  * plan ends, then a lower fine 0 and a higher fine 31
  foreach plan 1 2 3
    if $plan eq 2
      set vlo="$lowsolved"
      set vhi=1.735
    end
    if $plan eq 3
      set vlo=0.96
      set vhi="$highsolved"
    end

    * The plateau of coarse c ends when its top module opens, pw+(2-c)*td1 after the pulse starts.
    foreach c 0 1 2
      foreach f 0 31
        if $f eq 0
          alterparam vddr=$vlo
          set v=$vlo
        else
          alterparam vddr=$vhi
          set v=$vhi
        end
        alterparam coarse=$c
        reset
        tran 1n 3.7u 0 1n
        let stop = 100n + 3u + 400n + ( 2 - $c ) * 20n - 1n
        let start = stop - 50n
        let early = stop - 100n
        let before = 100n + 3u - 15n
        meas tran amp avg v(vpulse) from=$&start to=$&stop
        meas tran first find v(vpulse) at=$&early
        meas tran last find v(vpulse) at=$&stop
        meas tran rail find v(vddr) at=$&before
        meas tran dip min v(vddr) from=$&before to=$&stop
        let move = ( last - first ) * 1000
        set a$c$f="$&amp"
        echo overlap plan $plan coarse $c fine $f vddr $v amp $&amp rail_pre $&rail rail_min $&dip move_mv $&move
      end
    end

    * LSB and gaps
    let lsb0 = ( $a031 - $a00 ) / 31
    let lsb1 = ( $a131 - $a10 ) / 31
    let lsb2 = ( $a231 - $a20 ) / 31
    let gap01 = $a10 - $a031
    let gap12 = $a20 - $a131
    let lsbmv0 = 1000 * lsb0
    let lsbmv1 = 1000 * lsb1
    let lsbmv2 = 1000 * lsb2
    let gapmv01 = 1000 * gap01
    let gaplsb01 = gap01 / lsb0
    let gapmv12 = 1000 * gap12
    let gaplsb12 = gap12 / lsb1
    echo overlap plan $plan vlo $vlo vhi $vhi lsb_mv $&lsbmv0 $&lsbmv1 $&lsbmv2
    echo overlap plan $plan gap01_mv $&gapmv01 gap01_lsb0 $&gaplsb01 gap12_mv $&gapmv12 gap12_lsb1 $&gaplsb12
    echo overlap plan $plan bottom $a00 top $a231

    * ends for half an LSB of overlap at coarse 0
    * Every charge in the ideal stack scales with V_DDR, so a line through two runs per coarse is exact.
    if $plan eq 1
      let b0 = ( $a031 - $a00 ) / ( $vhi - $vlo )
      let a0 = $a00 - b0 * $vlo
      let b1 = ( $a131 - $a10 ) / ( $vhi - $vlo )
      let a1 = $a10 - b1 * $vlo
      let lowsolved = ( $a031 - a1 - ( 0.5 / 31 ) * b0 * $vhi ) / ( b1 - ( 0.5 / 31 ) * b0 )
      let highsolved = ( $a10 - a0 - ( 0.5 / 31 ) * b0 * $vlo ) / ( b0 * ( 1 - 0.5 / 31 ) )
      let intercept0 = 1000 * a0
      let intercept1 = 1000 * a1
      set lowsolved="$&lowsolved"
      set highsolved="$&highsolved"
      echo overlap intercepts_mv $&intercept0 $&intercept1 solved_vlo $lowsolved solved_vhi $highsolved
    end
  end

end
.endc

.end
