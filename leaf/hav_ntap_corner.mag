magic
tech sky130A
magscale 1 2
timestamp 1797700000
<< nwell >>
rect -66 -66 148 148
<< mvnsubdiff >>
rect 0 0 82 82
<< mvnsubdiffcont >>
rect 24 24 58 58
<< locali >>
rect 0 16 82 66
rect 16 0 66 82
<< viali >>
rect 24 24 58 58
<< metal1 >>
rect 0 12 82 70
rect 12 0 70 82
<< end >>
