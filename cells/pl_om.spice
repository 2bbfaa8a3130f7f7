* pl_om: output module, pull-down and pass transmission gate
.subckt pl_om o1 vpulse pdn passn passp vss
xm7 vpulse pdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=10
xpn vpulse passn o1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=10
xpp vpulse passp o1 o1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 m=20
.ends
