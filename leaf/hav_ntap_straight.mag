magic
tech sky130A
magscale 1 2
timestamp 1797700000
<< nwell >>
rect -66 -66 266 148
<< mvnsubdiff >>
rect 0 0 200 82
<< mvnsubdiffcont >>
rect 20 24 180 58
<< locali >>
rect 0 16 200 66
<< viali >>
rect 20 24 180 58
<< metal1 >>
rect 0 12 200 70
<< end >>
