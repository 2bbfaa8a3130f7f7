magic
tech sky130A
magscale 1 2
timestamp 1797700000
<< mvndiff >>
rect 0 0 206 84
<< mvndiffc >>
rect 8 12 42 72
rect 164 12 198 72
<< poly >>
rect 53 -26 153 110
<< locali >>
rect 8 -4 42 88
rect 164 -4 198 88
<< viali >>
rect 8 12 42 72
rect 164 12 198 72
<< metal1 >>
rect 2 0 48 84
rect 158 0 204 84
<< labels >>
rlabel space 0 42 206 42 0 stretch_w
rlabel space 103 -26 103 110 0 stretch_l
rlabel space 25 0 25 84 0 stretch_sl
rlabel space 181 0 181 84 0 stretch_sr
<< end >>
