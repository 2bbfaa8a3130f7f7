* hav::switch on-resistance, sw_p_w40_f8_l0p5_rn at |VGS| = 3.3 V and |VDS| = 0.1 V

* bias
vsource s 0 {vdd}
vbody b 0 {vdd}
vgate g 0 0
vdrain d 0 {vdd-0.1}

x1 d g s b sw_p_w40_f8_l0p5_rn

.control
set num_threads=1
op
let ron_ohm = 0.1 / abs(i(vdrain))
print ron_ohm
.endc

.end
