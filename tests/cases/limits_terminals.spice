* Made-up cell with a 5 V NMOS of three terminals
.subckt short a b vss
xn1 a b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends short
