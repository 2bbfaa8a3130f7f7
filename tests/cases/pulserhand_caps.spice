* made-up MiM cells for the pulser hand check
.subckt cap_storage top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=150
.ends
* two layers, the second written the other way round
.subckt cap_layers top bot
X0 bot top sky130_fd_pr__cap_mim_m3_2 w=20 l=20 m=121
X1 top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=121
.ends
.subckt cap_none top bot
R0 top bot 1
.ends
.subckt cap_stray top bot
X0 top n1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
.ends
.subckt cap_garbled top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 w=2O l=20 m=4
.ends
.subckt cap_nolength top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 w=20 m=4
.ends
