* made-up ldo deck on the made-up LDO, its break without loading
.include /elsewhere/build/signoff/pulser/spec/ldo/tt/header.spice
.include /elsewhere/build/signoff/pulser/spec/ldo/tt/cells.spice
.include /elsewhere/build/spice/cap_m3_r11_c11_k2.spice
.include /elsewhere/build/spice/cap_m3_r10_c15.spice
.param code=31 withcs=1 inject=0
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
vinject vout sense dc 0 ac {1 - inject}
iinject 0 sense dc 0 ac {inject}
.nodeset v(vout)=1.3 v(xldo.fb)=0.842 v(xldo.vrb)=0.842
.control
set num_threads=1
echo loop 31 dec 4.43E+06 -113.8 53.7 6.88648E-05
.endc
.end
