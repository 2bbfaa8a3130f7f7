* made-up ldo deck of code 31 and 1 mA on the made-up LDO, its break without loading
.include /elsewhere/build/signoff/pulser/spec/ldo/tt/header.spice
.include /elsewhere/build/signoff/pulser/spec/ldo/tt/cells.spice
.include /elsewhere/build/spice/cap_m3_r11_c11_k2.spice
.include /elsewhere/build/spice/cap_m3_r10_c15.spice
.param code=31 withcs=1
vddi vddi 0 3.3
vddl vddl 0 1.8
vref vref 0 0.842
vfine0 fine0 0 {1.8 * (floor(code / 1) - 2 * floor(code / 2))}
vfine1 fine1 0 {1.8 * (floor(code / 2) - 2 * floor(code / 4))}
vfine2 fine2 0 {1.8 * (floor(code / 4) - 2 * floor(code / 8))}
vfine3 fine3 0 {1.8 * (floor(code / 8) - 2 * floor(code / 16))}
vfine4 fine4 0 {1.8 * (floor(code / 16) - 2 * floor(code / 32))}
xldo vddi vddl 0 vref vout sense fine0 fine1 fine2 fine3 fine4 pl_ldo
xdec vout 0 cap_m3_r11_c11_k2
rcs vout cs {1e-3 + (1 - withcs) * 1e15}
xcs1 cs 0 cap_m3_r10_c15
xcs2 cs 0 cap_m3_r10_c15
iload vout 0 dc 0 pwl(0 0 2u 0u 2.5u 70u 4.5u 70u 5u 100u 7u 100u 7.5u 1000u 9.5u 1000u)
vinject vout sense dc 0 ac 1
iinject 0 sense dc 0 ac 0
.nodeset v(vout)=1.73073 v(sense)=1.73073
.control
set num_threads=1
echo loop 31 dec 1000 4.43E+06 -113.8 53.7 6.88648E-05 1.73073
.endc
.end
