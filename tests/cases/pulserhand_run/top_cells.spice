* made-up cells of the top deck
.subckt sink a b
r1 a b 1k
.ends
