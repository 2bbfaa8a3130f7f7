* pl_lc delay into the pulser's largest gate load, a SAM's charge switch and bottom pull-down

vddi vddi 0 {vdd}
vddl vddl 0 1.8
vin in 0 pulse(0 1.8 10n 0.5n 0.5n 40n 100n)
x1 in out outb vddl vddi 0 pl_lc

* 500 um of 5 V NMOS gate on out, the latch pull-downs of the other sense on outb
xout 0 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=50
xoutb 0 outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=2

.control
set num_threads=1
tran 0.02n 100n
let half = v(vddi)[0] / 2
meas tran outrise trig v(in) val=0.9 rise=1 targ v(out) val=$&half rise=1
meas tran outfall trig v(in) val=0.9 fall=1 targ v(out) val=$&half fall=1
meas tran outbfall trig v(in) val=0.9 rise=1 targ v(outb) val=$&half fall=1
meas tran outbrise trig v(in) val=0.9 fall=1 targ v(outb) val=$&half rise=1
let delay_ns = 1e9 * max(max(outrise, outfall), max(outbfall, outbrise))
let skew_ns = 1e9 * max(abs(outrise - outbfall), abs(outfall - outbrise))
print delay_ns skew_ns
.endc

.end
