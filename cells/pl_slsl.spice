* pl_slsl: self-level-shifting latch between rail and vss, q drives a PMOS switch gate
.subckt pl_slsl q rail set reset vss
* cross-coupled inverters
xp1 q qb rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 m=1
xn1 q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 m=1
xp2 qb q rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 m=1
xn2 qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 m=1
* set and reset pull-downs
xns q set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=2
xnr qb reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 m=1
* Reset also pulls q up to the rail through an NMOS follower. The rail is at
* V_DDR whenever reset is high, far below 3.3 V less a threshold, and below
* about 1.1 V the PMOS pull-up alone cannot hold q against the switch's own
* gate-drain coupling.
xnh rail reset q vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 m=1
.ends
