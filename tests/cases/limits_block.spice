* Made-up block for the device-limit reader: devices two levels down, a
* global rail, a ground alias and the kinds of line that are left out
.global vpp

.subckt leaf in out mid vss
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=4
xp1 out in vpp
* comment between a line and its continuation
+ vpp sky130_fd_pr__pfet_g5v0d10v5 w = 2 l = 0.5 $ inline comment
xc1 inner mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
xr1 inner mid vss sky130_fd_pr__res_high_po_0p35 l=3.5
xi1 in vss vss vpp vpp inner sky130_fd_sc_hd__inv_1
.ends leaf

.subckt mid a y vss
xleaf a y n1 vss leaf
c1 n1 gnd 1f
r1 n1 y 10k
xc2 n1 vss sky130_fd_pr__cap_mim_m3_2 w=5 l=5
.ends

.subckt blk in out vss
xmid in out vss mid
.ends blk
