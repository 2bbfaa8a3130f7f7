* made-up top deck: a triangle of 1 V peak over 100 ns across 1 kohm, 50 pC, of which 49 pC lie in the window,
* and V_DDR at 1.8 V until 40 ns, 1.6 V at 60 ns and 1.75 V at 150 ns, 1.7 V after
.include /elsewhere/build/signoff/pulser/spec/top/tt/header.spice
.include /elsewhere/build/signoff/pulser/spec/top/tt/cells.spice
vdrive drive 0 pwl(0 0 100n 0 150n 1 200n 0)
vsense drive sense 0
xsink sense 0 sink
vrail vddr 0 pwl(0 1.8 40n 1.8 60n 1.6 150n 1.75 200n 1.7)
.control
set num_threads=1
tran 0.5n 300n
let base = 0
let i_q_om_fall = abs(i(vsense))
let qbeg = base + 90e-9
let qend = qbeg + 100e-9
let q_om_fall = -1
meas tran q_om_fall integ i_q_om_fall from=$&qbeg to=$&qend
echo train 2 31 q_om_fall $&q_om_fall
let wend = 250e-9
let pstart = base + 50e-9
meas tran vpeak max v(vddr) from=$&pstart to=$&wend
echo got_peak $&vpeak
.endc
.end
