* pl_sam: supply adder module with its storage capacitor
.include ../build/spice/cap_m3_r10_c15.spice
.subckt pl_sam o x up vddr chg sern serp vss
xcs o x cap_m3_r10_c15
xm3 o chg vddr vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=40
xpd x chg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=10
xsn x sern up vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=10
xsp x serp up up sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 m=20
.ends
