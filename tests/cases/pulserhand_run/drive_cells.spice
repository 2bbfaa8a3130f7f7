* made-up cells of the drive decks
.subckt sink a b
r1 a b 1k
.ends
