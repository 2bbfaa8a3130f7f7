* hav::caparray density, cap_m3_r6_c6_sm2 at 1 MHz

.include $ROOT/build/spice/cap_m3_r6_c6_sm2.area

* bottom plate driven, top plate and shield held at ground
vbot bot 0 dc 0 ac 1
vtop top 0 0
vshield shield 0 0
x1 top bot shield cap_m3_r6_c6_sm2

.control
set num_threads=1
ac lin 1 1meg 1meg
let array_f = abs(imag(i(vtop))) / (2 * pi * 1e6)
let driven_f = abs(imag(i(vbot))) / (2 * pi * 1e6)
let density_ff_um2 = array_f * 1e15 / area_um2
let bottom_pct = 100 * (driven_f - array_f) / array_f
let array_pf = array_f * 1e12
print density_ff_um2 bottom_pct array_pf
.endc

.end
