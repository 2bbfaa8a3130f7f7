xdut in the title line of a made-up deck, which is no instance
.subckt wrap a b
xdut a b other
.ends wrap
XDUT n1 n2
+ gnd blk
