* pulser_core: output module, two supply adder modules, their latches and level converters, C_DEC
.include pl_lc.spice
.include pl_slsl.spice
.include pl_om.spice
.include pl_sam.spice
.include ../build/spice/cap_m3_r11_c11_k2.spice

.subckt pulser_core vddi vddl vss vddr vpulse ph1_om ph2_om ph1_s1 ph2_s1 ph1_s2 ph2_s2

* output module
xc1o ph1_om p1o p1ob vddl vddi vss pl_lc
xc2o ph2_om p2o p2ob vddl vddi vss pl_lc
xlo go o1 p1o p1ob vss pl_slsl
xom o1 vpulse p2o p1o go vss pl_om

* first supply adder module, stacked on the second
xc1a ph1_s1 p1a p1ab vddl vddi vss pl_lc
xc2a ph2_s1 p2a p2ab vddl vddi vss pl_lc
xla ga o2 p1a p1ab vss pl_slsl
xsa o1 x1 o2 vddr p2a p1a ga vss pl_sam

* second supply adder module, on vddr
xc1b ph1_s2 p1b p1bb vddl vddi vss pl_lc
xc2b ph2_s2 p2b p2bb vddl vddi vss pl_lc
xlb gb vddr p1b p1bb vss pl_slsl
xsb o2 x2 vddr vddr p2b p1b gb vss pl_sam

* reservoir on vddr
xdec vddr vss cap_m3_r11_c11_k2
.ends
