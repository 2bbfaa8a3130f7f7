* made-up extraction of r2r_b5_d2, with wiring pieces on the bit and output nets
.subckt r2r_b5_d2 out b0 b1 b2 b3 b4 term dum sub
X0 dum__1 dum__2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X1 term__1 mt sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X2 mt n0 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X3 b0__1 m0 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X4 m0 n0 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X5 n0 n1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X6 b1__1 m1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X7 m1 n1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X8 n1 n2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X9 b2__1 m2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X10 m2 n2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X11 n2 n3 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X12 b3__1 m3 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X13 m3 n3 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X14 n3 out__2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X15 b4__1 m4 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X16 m4 out__1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
X17 dum__2 dum__1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=30
Rw0 term term__1 20
Rw1 b0 b0__1 10
Rw2 b1 b1__1 17
Rw3 b2 b2__1 12
Rw4 b3 b3__1 150
Rw5 b4 b4__1 40
Rw6 out out__1 5
Rw7 out out__2 12
Rw8 dum dum__1 8
Rw9 dum__1 dum__2 25
Rw10 sub sub__1 300
Cw0 b4__1 out__1 0.1f
Cw1 n3 sub__1 2f
.ends
