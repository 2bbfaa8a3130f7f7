* made-up r2r_b5_d2 with its MSB 2R drawn as R, no wiring
.subckt r2r_b5_d2 out b0 b1 b2 b3 b4 term dum sub
X0 dum dum sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X1 term mt sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X2 mt n0 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X3 b0 m0 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X4 m0 n0 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X5 n0 n1 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X6 b1 m1 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X7 m1 n1 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X8 n1 n2 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X9 b2 m2 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X10 m2 n2 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X11 n2 n3 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X12 b3 m3 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X13 m3 n3 sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X14 n3 out sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X15 b4 out sub sky130_fd_pr__res_xhigh_po_1p41 l=30
X16 dum dum sub sky130_fd_pr__res_xhigh_po_1p41 l=30
.ends
