magic
tech sky130A
magscale 1 2
timestamp 1797700000
<< metal4 >>
rect -44 -44 4044 4044
<< mimcap2 >>
rect 0 0 4000 4000
<< mimcap2contact >>
rect 100 100 3900 3900
<< metal5 >>
rect -44 -44 4044 4044
<< end >>
