* pulser: the LDO and the switching core
.include pl_ldo.spice
.include pulser_core.spice

.subckt pulser vddi vddl vss vref fine0 fine1 fine2 fine3 fine4 ph1_om ph2_om ph1_s1 ph2_s1 ph1_s2 ph2_s2 vpulse vddr
xldo vddi vddl vss vref vddr vddr fine0 fine1 fine2 fine3 fine4 pl_ldo
xcore vddi vddl vss vddr vpulse ph1_om ph2_om ph1_s1 ph2_s1 ph1_s2 ph2_s2 pulser_core
.ends
