* hav::r2r ladder as a voltage-mode DAC, r2r_b5_d2 at all 32 codes with a 1.0 V high level

.param vh=1.0

* bit drives, termination, dummies and ring
vb0 b0 0 {vh}
vb1 b1 0 {vh}
vb2 b2 0 {vh}
vb3 b3 0 {vh}
vb4 b4 0 {vh}
vterm term 0 0
vdum dum 0 0
vsub sub 0 0

x1 out b0 b1 b2 b3 b4 term dum sub r2r_b5_d2

* One line per code for benches/r2r_post.tcl, which prints the figures. The high level is read
* back from vb0 before the loop, so vh stays the only place it is set.
.control
set num_threads=1
let high = @vb0[dc]
let code = 0
while code < 32
  let rest = code
  let weight = 16
  let bit = 4
  while bit >= 0
    let level = floor(rest / weight)
    let rest = rest - level * weight
    let volts = level * high
    alter vb$&bit dc = $&volts
    let weight = weight / 2
    let bit = bit - 1
  end
  op
  echo r2r_code $&code $&v(out)
  let code = code + 1
end
.endc

.end
