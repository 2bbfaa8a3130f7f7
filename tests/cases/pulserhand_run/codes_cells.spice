* made-up pulser netlist at tt: the resistors of the schematic's LDO and ladder, a few of its other devices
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

.subckt pl_ldo vddi vddl vss vref vout sense fine0 fine1 fine2 fine3 fine4
xrb1 vddi rb1 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xrb2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xrb3 rb2 rb3 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xrb4 rb3 nb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xbn nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=2
xrs1 vref rs1 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xrs2 rs1 soft vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xepair ea n1 vrb fb et vddi pr_p_w2_l1_m4_abba_d1_rn
xpass vout na vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 m=20
xsa sa fb st vddi sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 m=1
xr1 sense fb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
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
