* made-up LDO feedback networks for the ladder hand calculation in tests/pulserhand.test

* the schematic's ladder
.subckt r2r_b5_d2 out b0 b1 b2 b3 b4 term dum sub
X0 dum dum sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X1 dum dum sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X2 n1 n0 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X3 n3 n2 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X4 n0 m0 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X5 b0 m0 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X6 n2 m2 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X7 b2 m2 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X8 out m4 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X9 b4 m4 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X10 n3 m3 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X11 b3 m3 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X12 n1 m1 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X13 b1 m1 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X14 out n3 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X15 n2 n1 sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X16 n0 mt sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X17 term mt sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X18 dum dum sub sky130_fd_pr__res_xhigh_po_1p41 l=50
X19 dum dum sub sky130_fd_pr__res_xhigh_po_1p41 l=50
.ends r2r_b5_d2

* R1 of two units in series
.subckt ldo_r1_two vss vout sense fine0 fine1 fine2 fine3 fine4
xr1a sense r1m vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr1b r1m fb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2a fb r2a vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2b r2a r2b vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2c r2b r2c vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2d r2c r2d vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2e r2d r2e vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2f r2e r2f vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2g r2f r2g vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2h r2g r2h vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2i r2h r2i vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2j r2i r2j vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2k r2j vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xladder fb leg0 leg1 leg2 leg3 leg4 vrb vss vss r2r_b5_d2
.ends

* R1 of two units in parallel, R2 of one unit and then two in series across one
.subckt ldo_parallel vss vout sense fine0 fine1 fine2 fine3 fine4
xr1a sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr1b fb sense vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2a fb r2a vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2b r2a r2b vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2c r2b vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2d r2a vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xladder fb leg0 leg1 leg2 leg3 leg4 vrb vss vss r2r_b5_d2
.ends

* R1 of 100 um
.subckt ldo_long vss vout sense fine0 fine1 fine2 fine3 fine4
xr1 sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=100
xr2 fb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xladder fb leg0 leg1 leg2 leg3 leg4 vrb vss vss r2r_b5_d2
.ends

* R1 of two units in parallel as one instance
.subckt ldo_multiple vss vout sense fine0 fine1 fine2 fine3 fine4
xr1 sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=50 m=2
xr2 fb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xladder fb leg0 leg1 leg2 leg3 leg4 vrb vss vss r2r_b5_d2
.ends

* R1 a plain resistor
.subckt ldo_plain vss vout sense fine0 fine1 fine2 fine3 fine4
rr1 sense fb 70k
xr2 fb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xladder fb leg0 leg1 leg2 leg3 leg4 vrb vss vss r2r_b5_d2
.ends

* R1 with its length garbled
.subckt ldo_garbled vss vout sense fine0 fine1 fine2 fine3 fine4
xr1 sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=5O
xr2 fb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xladder fb leg0 leg1 leg2 leg3 leg4 vrb vss vss r2r_b5_d2
.ends

* no ladder
.subckt ldo_no_ladder vss vout sense fine0 fine1 fine2 fine3 fine4
xr1 sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2 fb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
.ends

* two ladders
.subckt ldo_two_ladders vss vout sense fine0 fine1 fine2 fine3 fine4
xr1 sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2 fb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xladder fb leg0 leg1 leg2 leg3 leg4 vrb vss vss r2r_b5_d2
xladder2 fb leg0 leg1 leg2 leg3 leg4 vrb vss vss r2r_b5_d2
.ends

* R2 that stops short of vss
.subckt ldo_open vss vout sense fine0 fine1 fine2 fine3 fine4
xr1 sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2a fb r2a vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2b r2a r2b vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xladder fb leg0 leg1 leg2 leg3 leg4 vrb vss vss r2r_b5_d2
.ends

* the ladder on fb with a net too few
.subckt ldo_short_ladder vss vout sense fine0 fine1 fine2 fine3 fine4
xr1 sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xr2 fb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xladder fb leg0 leg1 leg2 leg3 leg4 vrb vss r2r_b5_d2
.ends
