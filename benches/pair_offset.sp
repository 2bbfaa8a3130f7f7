* hav::pair offset and drain capacitance, pr_n_w4_l0p6_m4_abba_d1_rp at V_CM = 1.5 V and a 15 uA tail

.param vcm=1.5 vdrain=2.0 itail=15u skew=0

* 0.05 mV moves the drain currents by 1e-3 of their value, the default reltol
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* gates about the common mode
* skew lowers gate A alone, so the offset reads skew higher (the hand check's sign test)
vcm cm 0 {vcm}
vdiff diff 0 0
ea gaopen cm diff 0 0.5
eb gb cm diff 0 -0.5
vskew gaopen ga {skew}

* tail and drains
itail s 0 {itail}
vda da 0 dc {vdrain} ac 0
vdb db 0 dc {vdrain} ac 0

x1 da db ga gb s 0 pr_n_w4_l0p6_m4_abba_d1_rp

.control
set num_threads=1

* slope of the drain current difference
op
let unbalance = i(vdb) - i(vda)
set first = $&unbalance
alter vdiff dc = 1m
op
let slope = (i(vdb) - i(vda) - $first) / 1m
set gm = $&slope

* two Newton steps on the gate difference
let vid = -$first / $gm
set vid = $&vid
alter vdiff dc = $vid
op
let vid = $vid - (i(vdb) - i(vda)) / $gm
set vid = $&vid
alter vdiff dc = $vid
op
let offset_signed_mv = 1e3 * ($vid - (i(vdb) - i(vda)) / $gm)
let offset_sys_mv = abs(offset_signed_mv)
print offset_sys_mv offset_signed_mv

* each drain driven alone at the balanced bias
* s is held by the tail current only, so about half of a drain's capacitance to s returns through its own side
alter vda acmag = 1
ac lin 1 1meg 1meg
let ca = -imag(i(vda)) / (2 * pi * 1e6)
set ca = $&ca
alter vda acmag = 0
alter vdb acmag = 1
ac lin 1 1meg 1meg
let ca_ff = $ca * 1e15
let cb_ff = -imag(i(vdb)) / (2 * pi * 1e6) * 1e15
let drain_cap_mismatch_pct = 100 * abs(ca_ff - cb_ff) / ((ca_ff + cb_ff) / 2)
print drain_cap_mismatch_pct ca_ff cb_ff
.endc

.end
