* made-up down deck: V_DDR falls from 1.7343 V at 1 us, undershoots to 0.85 V and is back within one LSB of 0.934 V at 1.2648214 us
.include /elsewhere/build/signoff/pulser/spec/drive/tt/header.spice
.include /elsewhere/build/signoff/pulser/spec/drive/tt/cells.spice
.param code=31 code2=31 tcode=1
vddr vddr 0 pwl(0 1.7343 {tcode} 1.7343 {tcode + 1e-7} 0.85 {tcode + 3e-7} 0.92 {tcode + 5e-7} 0.934)
xsink vddr 0 sink
.control
set num_threads=1
alterparam code2 = 0
alterparam tcode = 1000e-9
reset
tran 2n 4100n
meas tran s1 find v(vddr) at=1098n
meas tran s2 find v(vddr) at=2098n
meas tran s3 find v(vddr) at=3098n
echo got_samples $&s1 $&s2 $&s3
.endc
.end
