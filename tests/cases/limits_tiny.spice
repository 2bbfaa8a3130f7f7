* Tiny block for the ngspice run of the device-limit check. Every node is
* held by a source, so the node voltages are the sources' own.
.subckt tiny nd ng ns nb pd pg ps pb cb
xn nd ng ns nb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xp pd pg ps pb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xc ne cb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vne ne 0 pwl(0 0 10n 1.0 20n 2.0 30n -2.5 40n 0)
.ends tiny
