* The charge-sharing model's proof: a stack of six supply adder modules with
* ideal switches at the first reference paper's values on an ideal rail.
* It checks a formula, not a block, so its switches and rail are ideal.
* ngspice -b benches/proof.sp prints "proof coarse C" and then "amp = A" with
* twelve digits for C = 0 to 6.

.param coarse=6 vddr=1
.param cs=2.7n cp=1.64p cl=51p
.param step=200n dead=20n edge=1n

vrail vddr 0 {vddr}
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e13

* output module: the pass switch joins o1 to the output at the first step
somdown out 0 omdown 0 ideal
sompass o1 out ompass 0 ideal
vomdown omdown 0 pwl(0 1 {step-dead} 1 {step-dead+edge} 0)
vompass ompass 0 pwl(0 0 {step} 0 {step+edge} 1)
cload out 0 {cl}

* module k from the output: C_S from ok to xk, C_P on ok, the charge switch
* from the rail to ok and the lower plate to 0 while charging, then the lower
* plate to the next module's ok (the rail for the last) from step k+1 on
* when k is at most the coarse setting
.subckt module o x next rail k=1
cs o x {cs}
cp o 0 {cp}
scharge rail o chg 0 ideal
sbottom x 0 chg 0 ideal
sseries x next ser 0 ideal
.param on={coarse>=k}
.param at={(k+1)*step}
vchg chg 0 pwl(0 1 {at-dead} 1 {at-dead+edge} {1-on})
vser ser 0 pwl(0 0 {at} 0 {at+edge} {on})
.ends

x1 o1 x1 o2 vddr module k=1
x2 o2 x2 o3 vddr module k=2
x3 o3 x3 o4 vddr module k=3
x4 o4 x4 o5 vddr module k=4
x5 o5 x5 o6 vddr module k=5
x6 o6 x6 vddr vddr module k=6

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
set numdgt=12
foreach c 0 1 2 3 4 5 6
  alterparam coarse=$c
  reset
  tran 0.1n 1.6u 0 1n
  let amp = v(out)[length(v(out)) - 1]
  echo proof coarse $c
  print amp
end
.endc
.end
