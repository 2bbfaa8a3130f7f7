* hav::caparray bottom-plate parasitic, cap_m3_r10_c15 (a flying C_S of the pulser) at 1 MHz

* bottom plate driven, top plate held at ground; the substrate is ground
vbot bot 0 dc 0 ac 1
vtop top 0 0
x1 top bot cap_m3_r10_c15

.control
set num_threads=1
ac lin 1 1meg 1meg
let array_f = abs(imag(i(vtop))) / (2 * pi * 1e6)
let driven_f = abs(imag(i(vbot))) / (2 * pi * 1e6)
let bottom_pct = 100 * (driven_f - array_f) / array_f
let array_pf = array_f * 1e12
let bottom_ff = (driven_f - array_f) * 1e15
print bottom_pct array_pf bottom_ff
.endc

.end
