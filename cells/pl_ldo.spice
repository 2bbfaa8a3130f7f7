* pl_ldo: V_DDR regulator with its R-2R ladder, soft-started reference buffer and class-AB output
.include pl_lcs.spice
.include ../build/spice/pr_p_w2_l1_m4_abba_d1_rn.spice
.include ../build/spice/mr_n_1to1_w0p5_l2_d1_rp.spice
.include ../build/spice/r2r_b5_d2.spice
.include ../build/spice/cap_m3_r2_c3.spice
.include ../build/spice/cap_m3_r1_c1.spice

.subckt pl_ldo vddi vddl vss vref vout sense fine0 fine1 fine2 fine3 fine4

* bias: four ladder units into an NMOS diode, about 8 uA, halved into the PMOS diode
xrb1 vddi rb1 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xrb2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xrb3 rb2 rb3 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xrb4 rb3 nb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xbn nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=2
xbn2 pb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=1
xbp pb pb vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 m=1

* soft start: two units and six MiM units, about 0.7 us
xrs1 vref rs1 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xrs2 rs1 soft vss sky130_fd_pr__res_xhigh_po_1p41 l=50
xcss soft vss cap_m3_r2_c3

* reference buffer: the error amplifier's reference and the ladder's legs
xbt bt pb vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 m=2
xba ba vrb bt vddi sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 m=2
xbb bb soft bt vddi sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 m=2
xbma ba ba vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=1
xbmb bb ba vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=1
xbo vrb bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 m=2
xbl vrb pb vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 m=4
xbc vrb bb cap_m3_r1_c1

* error amplifier: vrb on the mirror's diode side, fb on its output
xet et pb vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 m=4
xepair ea n1 vrb fb et vddi pr_p_w2_l1_m4_abba_d1_rn
xemirror ea n1 vss vss mr_n_1to1_w0p5_l2_d1_rp

* An NMOS in triode, its gate on vddi, loads n1 with about 40 kohm towards a
* replica of the second stage, whose diode adds about 100 kohm at no load and
* less as a load draws the pair off balance. The second stage's gm grows with
* the load current, and the loop's crossover with it, so n1 is kept this low
* that its pole stays above the crossover at 1 mA. The tail of 16 uA leaves
* the pair room to carry the replica's current there.
xrl n1 vddi nrep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.5 nf=1 m=1
xrep nrep nrep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 m=1
xrepb nrep pb vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=6 nf=1 m=1

* output stage: the second stage into a PMOS diode mirrored twenty times into
* the pass device, a bleed that keeps the pass device's gm up at every code,
* and the sink
xm2 na n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 m=1
xmd na na vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 m=1
xpass vout na vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 m=20
xbleed vout nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=2

* Sink amplifier. Its output mirror is half again as wide as the diode, so
* the sink stays off until fb sits about 10 mV above vrb.
xst st pb vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 m=1
xsa sa fb st vddi sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 m=1
xsb sk vrb st vddi sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 m=1
xsma sa sa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=2
xsmb sk sa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=3
xsink vout sk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 m=10

* feedback: R1 of one unit, R2 of eleven, and the ladder on fb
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

* Each leg goes to vss when its bit is set and to vrb otherwise. The
* termination returns to vrb, so at code 0 no current leaves fb.
xc0 fine0 set0 clear0 vddl vddi vss pl_lcs
xc1 fine1 set1 clear1 vddl vddi vss pl_lcs
xc2 fine2 set2 clear2 vddl vddi vss pl_lcs
xc3 fine3 set3 clear3 vddl vddi vss pl_lcs
xc4 fine4 set4 clear4 vddl vddi vss pl_lcs
xset0 leg0 set0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xclr0 leg0 clear0 vrb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xset1 leg1 set1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xclr1 leg1 clear1 vrb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xset2 leg2 set2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xclr2 leg2 clear2 vrb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xset3 leg3 set3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xclr3 leg3 clear3 vrb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xset4 leg4 set4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xclr4 leg4 clear4 vrb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
.ends
