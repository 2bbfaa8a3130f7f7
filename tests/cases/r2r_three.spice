* made-up networks for the hand check's nodal solver
.subckt three out a b
Rw1 a out 1k
Rw2 out 0 2k
Rw3 out b 2k
.ends

* the same with the first resistor in two pieces and a capacitor
.subckt pieces out a b
Rw1 a a__1 400
Rw2 a__1 out 600
Rw3 out 0 2k
Rw4 out b 2k
Cw1 out 0 1p
.ends

.subckt floating out a b
Rw1 out m 1k
.ends

.subckt garbled out a b
Rw1 a out 1k
Rw2 out 0 two
.ends

.subckt stranger out a b
Rw1 a out 1k
M1 out a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
