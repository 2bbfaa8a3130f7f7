* pl_omt: output module tile, its two level converters, latch and switches
.include pl_lc.spice
.include pl_slsl.spice
.include pl_om.spice
.subckt pl_omt o1 vpulse ph1 ph2 vddl vddi vss
xc1 ph1 p1 p1b vddl vddi vss pl_lc
xc2 ph2 p2 p2b vddl vddi vss pl_lc
xl g o1 p1 p1b vss pl_slsl
xom o1 vpulse p2 p1 g vss pl_om
.ends
