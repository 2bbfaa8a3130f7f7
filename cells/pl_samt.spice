* pl_samt: supply adder module tile, its two level converters, latch, switches and C_S
.include pl_lc.spice
.include pl_slsl.spice
.include pl_sam.spice
.subckt pl_samt o x up vddr ph1 ph2 vddl vddi vss
xc1 ph1 p1 p1b vddl vddi vss pl_lc
xc2 ph2 p2 p2b vddl vddi vss pl_lc
xl g up p1 p1b vss pl_slsl
xsam o x up vddr p2 p1 g vss pl_sam
.ends
