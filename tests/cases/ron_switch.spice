* switch with two subcircuits, only the second is read
.subckt sw_other d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 m=2
.ends
.subckt sw_p_w40_f8_l0p5_rn d g s b
X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 m=8
.ends
