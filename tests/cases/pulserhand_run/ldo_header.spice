* made-up header at tt, with ideal capacitors in place of the kit's MiM models
.temp 27
.param vdd=3.3
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15 * w * l}
.ends
.subckt sky130_fd_pr__cap_mim_m3_2 c0 c1 w=1 l=1
c1 c0 c1 {2e-15 * w * l}
.ends
