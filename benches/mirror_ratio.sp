* hav::mirror current ratio, mr_p_1to4_w2_l1_d1_rn at 10 uA in and equal drain voltages

.param iin=10u

* 0.1 % is the default reltol
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* input sink, output drain following the input
vin din sink 0
iin sink 0 {iin}
eout dout 0 din 0 1

* source and n-well
vsource s 0 {vdd}
vbody b 0 {vdd}

x1 din dout s b mr_p_1to4_w2_l1_d1_rn

.control
set num_threads=1
op
let ratio = i(eout) / i(vin)
let ratio_signed_pct = 100 * (ratio / 4 - 1)
let ratio_err_pct = abs(ratio_signed_pct)
print ratio_err_pct ratio_signed_pct ratio
.endc

.end
