* Made-up netlist that carries a stand-in subcircuit named like the kit's
* 5 V NMOS, whose own line would fail if it were expanded
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
m1 d g s b nfet_nokit
.ends
.subckt one a b vss
xn1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends one
