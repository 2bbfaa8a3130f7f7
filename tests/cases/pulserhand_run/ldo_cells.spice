* made-up LDO: 3.3 V over 47.92 kohm from vddi, 68.865 uA, and vout = 1000 (vref - 0.4855 sense)
* through poles at 10 kHz and 10 MHz, 1.73073 V at rest
.subckt pl_ldo vddi vddl vss vref vout sense fine0 fine1 fine2 fine3 fine4
rq vddi vss 47.92k
efb fb vss sense vss 0.4855
eamp a vss vref fb 1000
r1 a b 1k
c1 b vss 15.915494n
ebuf c vss b vss 1
r2 c d 1k
c2 d vss 15.915494p
eout vout vss d vss 1
.ends
