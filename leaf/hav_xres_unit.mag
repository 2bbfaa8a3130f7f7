magic
tech sky130A
magscale 1 2
timestamp 1797700000
<< xpolyres >>
rect 0 0 282 5968
<< xpolycontact >>
rect 0 -432 282 0
rect 0 5968 282 6400
<< locali >>
rect 0 -432 282 0
rect 0 5968 282 6400
<< viali >>
rect 30 -402 252 -30
rect 30 5998 252 6370
<< metal1 >>
rect 0 -432 282 0
rect 0 5968 282 6400
<< end >>
