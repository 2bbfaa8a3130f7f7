* Made-up cell with a resistor and nothing that the limits apply to
.subckt empty a b
r1 a b 1k
xr2 a b b sky130_fd_pr__res_high_po_0p35 l=3.5
.ends empty
