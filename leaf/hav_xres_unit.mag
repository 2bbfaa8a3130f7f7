magic
tech sky130A
magscale 1 2
timestamp 1797700000
<< xpolyres >>
rect 0 0 282 9968
<< xpolycontact >>
rect 0 -432 282 0
rect 0 9968 282 10400
<< locali >>
rect 0 -432 282 0
rect 0 9968 282 10400
<< viali >>
rect 30 -402 252 -30
rect 30 9998 252 10370
<< metal1 >>
rect 0 -432 282 0
rect 0 9968 282 10400
<< end >>
