* pl_lc1: 1.8 V phase request to a single 3.3 V gate drive of the same sense
.subckt pl_lc1 in out vddl vddi vss
* input inverter on the 1.8 V rail
xip inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 m=1
xin inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 m=1
* cross-coupled latch; nb follows in
xna na in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xnb nb inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=1
xpa na nb vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 m=1
xpb nb na vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 m=1
* tapered chain, three stages; the latch's other node carries the same load as in pl_lc
xa1p a1 na vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 m=1
xa1n a1 na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 m=1
xa2p a2 a1 vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 m=2
xa2n a2 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 m=2
xa3p out a2 vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 m=4
xa3n out a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 m=4
xb1p b1 nb vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 m=1
xb1n b1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 m=1
.ends
