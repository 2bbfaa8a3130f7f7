magic
tech sky130A
magscale 1 2
timestamp 1797700000
<< metal3 >>
rect -84 -84 4084 4084
<< mimcap >>
rect 0 0 4000 4000
<< mimcapcontact >>
rect 100 100 3900 3900
<< metal4 >>
rect -44 -44 4044 4044
<< end >>
