* made-up extraction of r2r_b5_d2 at the drawn 50 um unit, wiring set for about 0.005 LSB of DNL
.subckt r2r_b5_d2 out b0 b1 b2 b3 b4 term dum sub
X0 dum__1 dum__2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X1 term__1 mt sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X2 mt n0 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X3 b0__1 m0 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X4 m0 n0 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X5 n0 n1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X6 b1__1 m1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X7 m1 n1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X8 n1 n2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X9 b2__1 m2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X10 m2 n2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X11 n2 n3 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X12 b3__1 m3 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X13 m3 n3 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X14 n3 out__2 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X15 b4__1 m4 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X16 m4 out__1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
X17 dum__2 dum__1 sub__1 sky130_fd_pr__res_xhigh_po_1p41 l=50
Rw0 term term__1 14
Rw1 b0 b0__1 7
Rw2 b1 b1__1 12
Rw3 b2 b2__1 8
Rw4 b3 b3__1 105
Rw5 b4 b4__1 28
Rw6 out out__1 4
Rw7 out out__2 8
Rw8 dum dum__1 6
Rw9 dum__1 dum__2 18
Rw10 sub sub__1 210
Cw0 b4__1 out__1 0.1f
Cw1 n3 sub__1 2f
.ends
