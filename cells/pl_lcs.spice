* pl_lcs: static 1.8 V to 3.3 V level converter for a fine-code bit
.subckt pl_lcs in out outb vddl vddi vss
xip inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 m=1
xin inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 m=1
xna outb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 m=1
xnb out inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 m=1
xpa outb out vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 m=1
xpb out outb vddi vddi sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 m=1
.ends
