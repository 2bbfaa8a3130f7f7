* Made-up flat netlist in the manner of an extraction: one subcircuit,
* generated-looking node names, parasitic capacitors and resistors
.subckt flat a b vss vdd
X0 a_120_n40# a vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 a_120_n40# a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 b a_120_n40# sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5
C0 a_120_n40# vss 1.2f
C1 a vss 0.45f
R0 b b__1 12.5
.ends
