* a dummy ring around 9 active units, as hav writes it
.subckt cap_m3_r3_c3_d1 top bot
X0 bot bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=16
X1 top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=9
.ends
* two active lines, which the check refuses
.subckt cap_twice top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2
X1 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
.ends
