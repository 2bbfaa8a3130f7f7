Design review
=============

The plan ("havstep architecture") was given with the requirements alone to
three reviewers who had no part in it. They tested it by working concrete
cases by hand, with charge models and short ngspice runs on the kit's models,
and the plan was changed wherever "Design review of the architecture" says so.
None of the pulser is built yet. Each row below therefore names the figure,
test or run that will cover the finding, and the step of the order of work
("havstep architecture", section "Order of work") that adds it.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - At the top code with C_S of 120 pF and C_DEC of 50 pF, the three rising
       steps draw about 60 pC within 40 ns, and only the capacitance on V_DDR
       can supply it. V_DDR falls through 1.65, 1.59, 1.49 and 1.16 V, the
       losses of steps 1 and 2 are locked into C_S1 and C_S2, and vpulse
       reaches only 3.9 to 4.2 V against the 4.2 V row. The plan's 4.4 V came
       from a prototype on an ideal rail. All three reviewers found this.
     - high
     - C_DEC of about 200 pF in stacked MiM, V_DDR(31) raised to 1.735 V and
       an LDO loop time constant of about 150 ns or less. The model gains the
       finite reservoir and the prototype is rerun on the real rail ("havstep
       architecture", section "LDO and ladder").
     - top.amp_v at every corner and drive.train_drift_lsb, added in
       step 7 (post-extraction closure). The finite reservoir enters the model
       in step 5.
   * - 2
     - The codes bench read a single pulse after an operating point. With an
       LDO that only just met its 5 µs settling row, the first pulse read
       4.29 V while pulses 3 and 4 read 4.02 and 4.00 V, so the bench passed a
       block that failed at 1 MHz.
     - high
     - Every amplitude is read in steady state. Each code runs a train until
       two pulses agree within 0.1 LSB, at most four pulses, and otherwise the
       bench fails. A drift row on an 8-pulse train is added (section
       "Verification").
     - The convergence rule of the codes bench and drive.train_drift_lsb
       ≤ 0.1 LSB, added in step 7.
   * - 3
     - Each SLSL turned its PMOS off on ph2, the same edge that turns on M7,
       M3 and the bottom pull-downs. ngspice runs of the OM and SAM2 falling
       edges showed 3 to 12 ns of overlap, 4 to 6 mA peaks, 4 to 15 pC lost
       per edge and dips of about 1 LSB on V_DDR.
     - medium
     - The SLSL off pull-down is driven by the complement of ph1, so turn-off
       starts when ph1 falls. The logic sets 10 ns of dead time and the latch
       pull-up is sized at the slowest corner (section "Gate drive and the
       self-level-shifting latch").
     - drive.shoot_pc on every edge, added in step 7. The latch schematic
       comes with step 3.
   * - 4
     - With one finger leaf per polarity, hav::pair -w 4 -l 0.6 and
       hav::switch -w 40 -fingers 8 need other finger sizes. The extracted W
       and L then differ from the written subcircuit and LVS fails on
       properties.
     - high
     - Finger leaves are stretched along marked lines to each (W, L) in
       build/. The SPICE is written from what was placed, and sizes below the
       minimum or off the grid are refused (section "Layout generators").
     - The prims LVS on the fixed list of 25 instances of the five primitive
       commands, both README examples of this finding among them, and the
       generators' argument, finger-derivation and SPICE tests in tests/.
   * - 5
     - Device limits were measured only in steady state. With an LDO that
       only just met its rows, power-up with EN pulsing took V_DDR to 1.79 to
       2.08 V and vpulse to 4.57 to 5.25 V, and a fine step from 0 to 31
       while pulsing took vpulse to 4.79 V. The worst case left 0.25 V below
       the 5.5 V limit.
     - medium
     - The drive bench covers power-up with pulses running and both code
       steps. The V_REF buffer has a soft start and the LDO has a sink
       (sections "LDO and ladder" and "Verification").
     - drive.vgs_max_v, vgd_max_v, vds_max_v, vbs_max_v and vmim_max_v over
       the whole drive run at every corner, added in step 7. The device-limit
       check itself comes with step 3.
   * - 6
     - The plan said the fall returns charge to V_DDR and asked for a quiet
       sink to hold it. Charge runs of a top-code pulse show 56 to 62 pC drawn
       and 0 to 0.07 pC returned, because each falling step refills the C_S
       that lent the charge. The energy floor V_DDI·Q/(C_L·Vpp²) is about
       0.72 to 0.95, and 100 µA of LDO current takes it up to 1.65.
     - medium
     - The premise is corrected and the quiet-sink requirement dropped. The
       sink is sized for the 31 to 0 step, and the energy stretch row is
       recorded as out of reach with its floor analysis (section "LDO and
       ladder").
     - drive.energy_ratio printed at every corner and the floor analysis in
       the datasheet, added in step 7.
   * - 7
     - The plan allowed about 100 core-minutes of CI. The block has about 530
       devices and cost grows faster than the device count (1.0 s with 12
       devices and 20 s with 120 devices per simulated µs). 96-code sweeps at
       every corner, 40 full mismatch samples and two faults that re-simulate
       the block then need at least 320 core-minutes, which is 160 minutes on
       2 cores.
     - high
     - Short forms are defined now (V_DDR by operating point at all codes,
       trains at four codes per coarse setting, mismatch through V_DDR). The
       logic is replayed as PWL in codes and mc, the full forms run at a
       release, and the budget is redone once the first extracted netlist is
       timed (sections "Verification" and "CI budget").
     - The measured CI time of the first full signoff run of the pulser,
       taken as soon as step 6 yields the first extracted netlist.
       codes.interp_err_lsb guards the short forms from step 7.
   * - 8
     - For N of 3 or more the plan gave the divider at an intermediate node
       as C_S/(C_S + C_P), but it is C_k/(C_k + C_P), with C_k the capacitance
       looking down the stack. At the paper's values the printed equation is
       0.3 % off at coarse 6, so a coarse proof run could not tell the derived
       form from the printed one.
     - low
     - The wording is fixed, and the paper proof must resolve 0.01 % (section
       "Model, fit and calibration").
     - The model's paper-proof test at that tolerance, added in step 5.

Second review
-------------

A second reviewer raised three cases by reading the plan. Each was run as the
shortest simulation that would show it, and each held, so the plan was
changed as "Changes to the plan" describes. None of the parts involved is
built yet, so each case stands in the reason of a row of the pending list.

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 32 34 30

   * - #
     - Case
     - Finding
     - Covered by
   * - 1
     - No code lies between coarse 0 and coarse 1, and a calibration row
       judged on the table's own prediction would hide it.
     - Held. The ideal-switch deck ``benches/study/overlap.sp`` gave a gap
       of 58.5 mV, 2.36 fine LSB at coarse 0, at the old V_DDR range of 0.96
       to 1.735 V. The overlap needs a ratio V_DDR(31)/V_DDR(0) of 1.883 for
       half an LSB to spare. The ladder now takes R2 as eleven units, with
       V_REF at 0.842 V, for a ratio of 1.888.
     - codes.cal_err_lsb computed exactly over the sorted simulated
       amplitudes, with the table choosing by the error in each code's own
       LSB (step 5 and step 7), and codes.amp_bottom_v at every corner. The
       pending rows pulser:spec:settle* and havstep:fit-and-table carry the
       rule until then.
   * - 2
     - The drift row is measured on a train that is already in steady
       state.
     - Held. In the same deck with the LDO as a source behind 3 kΩ, a
       running train drifted under 0.001 LSB and a train started from idle
       1.71 LSB, against the 0.1 LSB limit.
     - drive.train_drift_lsb on a train that starts from the idle operating
       point at code 31 (step 7). The pending row pulser:spec:train* carries
       the rule.
   * - 3
     - One drive run per corner takes longer than the whole CI limit.
     - Held in direction. Chains of 5 V inverters (``benches/study/chain.tcl``,
       one thread, two passes) took 32 to 36 s per simulated µs with 280
       devices and 112 to 159 s with 530, and every ngspice start spends 6 to
       9 s on the models. At that cost one 30 µs drive run would take about an
       hour per corner.
     - The schematic pulser is timed at step 3, drive is split into short
       pieces with replayed phases and one brief live-logic piece, and
       operating points share one ngspice session. The pending row
       havstep:hav-block carries the rule, and the measured CI time of the
       first full run of the pulser checks it.

Review of the changed plan
--------------------------

The changes were then given, with the specification, to a fresh reviewer who
worked concrete cases for about ten minutes. It found five faults, and the
plan was fixed for each.

.. list-table:: Review of the changed plan
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Calibration picked the code nearest in volts and sampled 200
       requests. A request of 1.7352 V got coarse 0 at 0.593 LSB when
       coarse 1 fine 1 was 0.322 LSB off, and the sampled rule read 0.500
       where the exact worst case was 0.597.
     - moderate
     - The table chooses by the error in each code's own LSB, and the figure
       is computed exactly over the sorted amplitudes. The row sits at its
       quantization floor, which "Changes to the plan" now says.
     - codes.cal_err_lsb (stretch) and the table's own tests (step 5)
   * - 2
     - A 10 µs idle hold before the train would cost 37 to 42 core-minutes
       over seven corners and add nothing, since an operating point at code
       31 is the settled idle state.
     - moderate
     - The train starts from that operating point, and power-up is a piece
       of its own that ends once V_DDR is within 1 LSB.
     - drive.train_drift_lsb (step 7) and the measured CI time
   * - 3
     - After the split no piece ended idle at code 31, so the quiescent
       current would have been read at code 0, where the divider draws
       1.7 µA instead of 20.1 µA.
     - moderate
     - drive.iq_ua is read at the idle operating point at code 31, and the
       device-limit figures are the largest over every piece.
     - drive.iq_ua and the device-limit rows (step 7). The pending row
       pulser:spec:iq* carries the rule.
   * - 4
     - With replayed phases no logic cell switches in the train, so the
       energy figure would lose the V_DDL energy.
     - low
     - The V_DDL energy of one period of the live-logic piece is added.
     - drive.energy_ratio (stretch, step 7)
   * - 5
     - The drift figures were in the old LSB, and the study deck called its
       resistor-fed source a loop with full DC gain.
     - low
     - The deck's comment and its drift LSB were corrected and the figures
       restated (1.71 and 0.024 LSB from idle).
     - rerun of ``ngspice -D drift -b overlap.sp``

The reviewer found no fault in the new ladder against the DNL row (node
analysis gives 0.9185 to 1.7342 V in steps of 26.31 mV with no DNL, and the
planted MSB fault still gives 10.2 LSB), the LDO's range and divider
current, the lowest latch rail, the bottom code at the fast corner, the
settling of the 31 to 0 step (3.99 µs at 90 µA, from 3.79 µs) or the
coverage of power-up and the device limits.

Review of steps 3 to 6
----------------------

Before the module, LDO, model and tile work started, the changed plan went to
one more reviewer, and the signed-off primitives to a circuit designer who had
not worked on them. Both worked concrete cases, by reading and with short
ngspice runs, and reported only what they could show.

.. list-table:: Review of steps 3 to 6
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With ideal switches, C_S 120 pF, C_P 2 pF, C_L 10 pF, C_DEC 200 pF and
       the LDO as a source behind 750 Ω, the 4th pulse at coarse 2 read 2.609
       times the pre-pulse V_DDR. A model with the LDO idle during the steps
       gave 2.516 (3.6 % low) and an ideal rail 2.694 (3.3 % high), both past
       the 3 % row, and a free fit only passed with C_S of 484 pF and C_P of
       9.5 pF. The plateau still moved 15 mV over its last 100 ns.
     - high
     - The block model keeps the droops of steps 1 and 2 in C_S1 and C_S2 and
       restores the rail before the reading window, less e^(-t/τ) of the last
       droop (0.1 % in the same case). A fitted C_S or C_P outside the drawn
       arrays' corner spread fails, and the benches print the plateau's
       movement.
     - codes.model_err_pct and the fit's range test (step 5), the plateau
       movement of ``top`` and ``codes`` (step 3)
   * - 10
     - A fault with ``fails = "spec:ROW"`` runs that row's whole bench at
       every corner. With amp_top judged by ``codes``, the latch and ladder
       faults would each cost a whole ``codes`` run at seven corners, which
       leaves the pulser 3.5 to 5.7 s per simulated µs against 32 to 36 s
       measured on a chain of 280 devices.
     - high
     - amp_top moves to a ``top`` bench of one train, every train of a corner
       runs in one ngspice session and stops once converged, and the budget
       counts each simulated fault at seven corners beside the break-even
       rate.
     - The measured seconds per simulated µs of ``pulser_core`` and the
       redone budget in "Changes to the plan" (step 3), and the CI time on 2
       cores
   * - 11
     - The soft start sat in the ladder's V_REF buffer alone. With that buffer
       at 0 V every leg returns to ground and the target is 1.7605 V at every
       code, above the top code's 1.734 V, so power-up still overshoots.
     - medium
     - The error amplifier takes its reference from the same soft-started
       buffer, and ``drive`` prints the power-up overshoot in LSB.
     - The power-up piece of ``drive`` and the device-limit rows (step 4)
   * - 12
     - A latch fault planted in the tile layouts changes no netlist that a
       bench simulates while the rows run on the schematic, and a patch of the
       schematic alone stops being caught once the rows run on the extracted
       block.
     - medium
     - The latch fault stays in cells/ until amp_top first passes after
       extraction. Then one patch opens the pull-down in the generator and in
       cells/ alike, and the tiles carry only the ring fault.
     - The faults check of the pulser configuration at each step, from step 3
   * - 13
     - Sizing each latch to flip within the dead time at V_DDR(0) and the
       slowest corner would take a 1,440 µm pull-up (1.08 nA/µm at
       |V_GS| = 0.918 V, ss, -40 °C), and it still misses the middle codes. At
       1.2 V a PMOS whose gate is still low carries 128 µA, and a pull-up sized
       at V_DDR(31) has 26 times less current there.
     - medium
     - Each latch is sized by the charge its PMOS passes after the module's
       ph2 device turns on, bounded over the whole V_DDR range at every corner
       and at its worst rail.
     - shoot_pc of ``top`` and of ``codes`` at fine 0, 15, 16 and 31 (step 3),
       and of ``drive`` (step 4)
   * - 14
     - The ladder's hand check used a fixed band of 0.02 LSB, four times the
       0.005 LSB it checks. The schematic run, which has no wiring, passed
       against the hand solve of the extracted network with a difference of
       0.0049 LSB.
     - medium
     - The band is relative, 10 % of the hand step plus 0.001 LSB, and the
       output is compared at every code within 0.1 % plus 10 µV. The floor
       covers the kit's voltage coefficients, which the hand solve leaves out
       (up to 0.00032 LSB on the extracted run at tt).
     - ``tests/hand.test`` r2r-whole-schematic (the schematic run against a
       made-up extraction at the drawn unit fails), r2r-whole-schematic-old
       (the same steps lie inside the old band) and r2r-whole-inverted (a run
       with its bits inverted fails on its output)
   * - 15
     - The DNL code kept the LSB's sign, so a falling table read as
       monotonic: 1.734 - 0.0263·k over 32 codes gave monotonic 1, and a
       ladder with its bits inverted would pass both monotonic and DNL.
     - medium
     - ``dnl::compute`` takes a sense. Rising, the default, needs every step
       to rise in volts, and the pulser and the primitive ladder use it. The
       mirror-image reading is kept as ``either``.
     - ``tests/dnl.test`` dnl-ladder-inverted and dnl-falling-rising, and the
       pulser's codes.monotonic (step 3)
   * - 16
     - Dummies of the pair and the mirror sat on their own diffusion 1.43 µm
       from the end fingers instead of at the 0.88 µm pitch
       (``pr_n_w4_l0p6_m4_abba_d1_rp``), so in AABBBBAA device A held both
       ends of the active diffusion. The kit's 5 V models carry no
       diffusion-length stress, so no bench can show the offset this gives.
     - medium
     - Dummies continue the row's diffusion at the finger pitch, their strips
       shorted to the end strip beside them and their gates on the ring.
     - ``tests/matched.test`` end-pitch-1 to end-pitch-7 (each end finger's
       distance to its dummy, read from Magic's extraction, equals the
       pitch), the prims DRC, LVS and rows, and the pictures in
       doc/pictures

The reviewer also checked, and found sound: every primitive bench connects in
its subcircuit's port order, the ABBA pair and the ratioed mirrors are
common-centroid, the dummies are tied, and the PMOS switch has its own well
and body pin for a floating transmission gate. The switches at pulser bias
read 31 to 102 Ω for a 200 µm PMOS from 4.8 to 1.6 V and 27 to 61 Ω for a
100 µm NMOS up to 1.5 V, extracted at tt. The flying array's bottom plate
carries 0.855 pF, a tiles configuration without locked limits passes the lock
check, and the ladder's node analysis gives 0.9185 to 1.7342 V. The reviewer
also cautioned that with the ladder MSB fault V_DDR reaches 2.155 V at fine
31, where trains at ss -40 °C may not converge, so a code that does not
converge must print a failing figure and never crash the run.

Found while drawing the modules
-------------------------------

Drawing ``pulser_core`` at transistor level and running its benches over the
corners showed three more faults in the plan. Each was fixed as "Changes to
the plan" says.

.. list-table:: Faults found in step 3
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A latch whose rail is too low to flip was expected to leave its PMOS
       under a microampere. At ss, -40 C and fine 0 the ph2 pull-down drags
       the undriven PMOS gate to -0.26 V through its gate-drain capacitance,
       and the PMOS then carries 33 µA through all of phase 2. Without a fix
       the latch bench reads up to 46 pC in the 100 ns after an edge (fine
       10).
     - high
     - An NMOS follower from the rail to the gate, on the complement of ph1,
       takes the gate to the rail in phase 2, when every rail is at V_DDR.
     - The latch bench (at most 0.0034 pC over fine 0 to 31 at every
       corner), and shoot_pc of ``top`` and ``codes`` at every corner
   * - 18
     - The short forms take the amplitude as linear in V_DDR. A 100 µm charge
       switch M3, with about 0.3 V of overdrive at the top code, does not
       share the first step's droop with C_DEC within T_D1, and the codes
       bench read an interpolation error of 0.104 LSB at ss, -40 C against
       the 0.1 LSB row.
     - medium
     - M3 is 400 µm (at most 0.026 LSB).
     - codes.interp_err_lsb at every corner
   * - 19
     - The budget counted schematic devices. An extraction writes every
       finger as a device, 428 MOS instances against the schematic's 140,
       and that netlist ran at 12 to 14 s per simulated µs against a
       break-even rate of 8.8 s per µs for 60 minutes on 2 cores.
     - high
     - Parallel fingers of the extracted netlist are merged into one device
       with m before a bench simulates it, with one train compared against
       the unmerged netlist.
     - The cost bench on the first extracted netlist and the CI time on 2
       cores (step 6)

Found while drawing the LDO
---------------------------

Drawing the LDO and running ``drive``, ``ldo`` and ``mc`` on the whole
schematic showed four more faults in the plan.

.. list-table:: Faults found in step 4
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The short forms read V_DDR by operating point. With the kit's
       res_xhigh_po model, whose resistance turns negative past a few hundred
       volts, fresh operating points at each code converged on states with
       hundreds of volts across the ladder in 17 to 22 of 40 mismatch
       samples at tt.
     - high
     - Operating points start from guesses for every net of the LDO's
       resistor strings, the benches check V_DDR against the ladder relation,
       and ``mc`` reads V_DDR from a transient that walks up through the
       codes ("Changes to the plan", section "Operating points and the
       resistor model").
     - ``mc`` over 40 samples with its reading check, the rail check of
       ``codes`` and the end checks of ``drive``
   * - 21
     - A triode load of two 20 µm NMOS in series left the node between them
       floating while vddi rose. The power-up piece of ``drive`` drove it to
       11 V and read 9.3 V of |V_GS| against the 5.5 V limit.
     - medium
     - One 20 µm device, the longest the kit's models take.
     - drive.vgs_max_v and the other device-limit figures at every corner
   * - 22
     - The plan takes V_DDR as the ladder relation. The LDO's finite loop
       gain and its code-dependent pass current leave V_DDR about 7 mV high
       at code 0 and low at code 31 at tt, so V_DDR(31)/V_DDR(0) is 1.869
       against the 1.883 that the overlap of the coarse ranges needs.
     - low
     - Recorded. Only the calibration row, a stretch row, depends on the
       overlap; twelve units of R2 would restore it.
     - codes.cal_err_lsb once the calibration table exists (step 5)
   * - 23
     - The LDO's 38 res_xhigh_po units doubled the cost of a simulated µs,
       since the kit's resistor model is a behavioural one with two
       parasitic capacitors per unit.
     - medium
     - Fewer units where a device serves (the triode load, a shorter soft
       start and bias string), a 2 ns time step in the trains, and the
       budget redone from the measured CI time.
     - The CI time on 2 cores

Review of the model, fit and calibration
----------------------------------------

Before the fit and the table were built, the changed plan ("Changes to the
plan", section "Model, fit and calibration") went with the specification
to a fresh reviewer. It worked cases on the schematic's amplitudes from the
``codes`` runs at all seven corners, on the ``ldo`` bench at each corner
and on the proof deck, with its own Tcl fit.

.. list-table:: Faults found in the model and fit plan
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 24
     - C_S and C_P fitted at fine 0 and 31 of coarse 1 and 2 are 0.99
       correlated, since fine 0 and 31 of one coarse setting carry one gain.
       0.1 % on A(1,0) moved C_S from 125.7 to 131.1 pF at tt, and the fit
       left the drawn spread at three of seven corners.
     - high
     - Recorded, with the cause measured on a train at tt: V_DDR differs from
       the ladder relation by up to 1 %, and each charge switch lowers the
       output by 30 to 40 mV as it opens. The bound stays a gate, so
       model_err fails where the fit leaves the spread.
     - codes.fit_cs_pf and model_err_pct at every corner, tests/model.test
   * - 25
     - At ff, -40 °C the first Gauss-Newton step took C_P to -0.095 pF, and
       the model refused it with an error, which would stop the bench.
     - medium
     - The fit passes through any value and judges the bounds at its end. A
       fit that fails or leaves the bounds prints model_err_pct = 99 and
       cal_err_lsb = 99.
     - tests/model.test (bounds just past each end, a fit whose steps pass
       below zero C_P, a fit that cannot reach its amplitudes)
   * - 26
     - The codes outside the fit cannot catch a wrong C_S: fine 15 and 16 lie
       on the line through fine 0 and 31, and coarse 0 moves by under 0.1 %
       for C_S from 100 to 150 pF.
     - medium
     - The plan says so. The bound on the fitted C_S carries that check.
     - codes.model_err_held_pct, printed apart
   * - 27
     - τ taken at code 31 alone, where f_u at code 0 is 0.55 times that.
     - low
     - Measured instead: a train's rail recovers within 25 ns after the last
       step, faster than either small-signal τ, and code 0's τ moved the
       fitted C_S further from the drawn value. Code 31's τ stays.
     - codes.tau_dec_ns and tau_all_ns at every corner
   * - 28
     - The overlap section described cal_err on the simulated amplitudes
       alone, which gives the quantization floor (0.504 LSB at tt) rather than
       the table's error (0.731 LSB). Its example of A(1,1) above A(0,31) does
       not hold on the LDO, whose ratio puts A(1,0) 21 mV above A(0,31).
     - medium
     - The overlap section points to the interval-end method, and the
       example is tied to the ladder's ratio.
     - tests/model.test (a dense scan of requests against fit::calerr)
   * - 29
     - The plan put the recovery through the stack's transfer at 0.2 % of the
       amplitude against one to one. At tt, fine 31 with τ of 85 ns and
       325 ns to the window it is 32 mV, 0.69 %.
     - low
     - The figure is corrected.
     - none needed

Found while laying out the tiles
--------------------------------

These came up while the tiles were drawn and signed off, not from a
reviewer. Each figure is signoff's, from ``signoff run signoff/tiles.toml``.

.. list-table:: Faults found in the tiles
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The SAM tile with its converters, latch and switches in one row
       under C_S came to 115,907 µm², since the row was 496 µm wide against
       C_S's 313 µm. With C_DEC, the OM tile and the LDO the block would
       have been 322,362 µm² before any top-level routing, past the
       300,000 µm² limit.
     - high
     - The converters in a bottom row and the switches and latch in a
       second row under C_S, 79,855 µm². The parts of the block now come to
       250,986 µm².
     - pl_samt.area_um2 in ``signoff/tiles.toml``; the area row once the
       block is assembled
   * - 31
     - The module tiles carried the pulse current on single 0.4 µm met4
       tracks with one via per stub, about 16 to 52 Ω end to end on o, x,
       up and vss of a SAM tile (met4 sheet resistance over the track
       lengths, not extracted).
     - medium
     - Wide nets: 1.2 µm tracks and stubs with via arrays for o, x, up,
       vddr, vpulse, o1 and vss, about 10 Ω on the SAM's vss.
     - tests/block.test (block-wide); the block's rows on an extraction
       with wire resistance, which is not run yet
   * - 32
     - On the extracted LDO tile the phase margin fell from 77.8 to 58.0
       degrees at ff, 125 °C, mostly from 39 fF of wiring on n1, the first
       stage's output.
     - medium
     - xm2, whose gate is on n1, moved beside the pass device, 60.2
       degrees.
     - ldo_pm in ``signoff/tiles.toml`` (at least 45 degrees)
   * - 33
     - A tile with met3 of its own placed in an upper row was crossed by a
       stub from the row below, which shorted vddl to vss through the
       latch of a SAM tile. LVS found it.
     - high
     - The router moves such a cell right until no stub from below passes
       within a pitch of it.
     - LVS of every tile in ``signoff/tiles.toml``
   * - 34
     - While the LDO tile's cells were reordered for short n1 and fb, one
       order (xrepb first in the second row above the channel, the bias
       strings at the right end of the first) gave a tile whose vss and
       vout were shorted. ``signoff extract signoff/tiles.toml pl_ldo``
       found it in LVS.
     - medium
     - Not fixed in the router. The order in use does not give it.
     - LVS of every tile in ``signoff/tiles.toml``; the router's fault is
       open

Review of the LDO at full load
------------------------------

The third review ("Design review of the architecture", section "Review of
steps 7 to 9") found the LDO unstable under load and a slower loop no way
out. We rebuilt the ``ldo`` bench for DC loads and changed the LDO
("Changes to the plan", section "The LDO at full load"). Before the change
was committed, the changed plan and the specification went to one
reviewer who had no part in it. The reviewer ran the ``ldo`` bench at
five corners on the schematic, loads of 0.3, 1.5 and 2 mA besides the
bench's own, a 0 to 1 mA load step at ss, 125 °C and the ``drive`` bench at
ff, 125 °C, and found no fault. Two figures of the plan were off (n1 rises
by 0.63 V at ss, 125 °C, not 0.4 V, and the product of G_m and the fb error
at 1 mA is 1.55 mA rather than about 2 mA), and the plan now gives the
reviewer's values. The reviewer did not run the extracted tile.

.. list-table:: Findings about the LDO at full load
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The ``ldo`` bench broke the loop with no load on V_DDR. With a DC
       load the extracted LDO tile had 41 to 44 degrees at 60 µA, 24 to 32
       at 200 µA and -3.7 at 1 mA (ss, -40 °C, code 31), and an 8-pulse
       top-code train on it overshot V_DDR by 2.8 LSB after the last step.
     - high
     - The bench runs codes 0 and 31 with C_DEC alone and with both C_S,
       each at DC loads of 0, 0.1 and 1 mA, and prints τ at 70 µA. The
       LDO's load at n1 falls from about 350 to 40 kΩ and its tail rises to
       16 µA. ``top`` and ``drive`` print V_DDR's overshoot.
     - ldo_pm in ``signoff/pulser.toml`` and, on the extracted tile, in
       ``signoff/tiles.toml``; overshoot_lsb of ``top`` and ``drive``, and
       its hand check in ``tests/pulserhand.tcl``
   * - 36
     - A slower loop buys margin only by moving τ at the top code's load
       from 150 ns to over 360 ns, and a charge model of the top-code train
       then drifted 0.84 LSB from the 2nd to the 8th pulse.
     - high
     - No slower loop. The old LDO was four times faster than it needed to
       be at 70 µA (τ of 34 ns), and the new one keeps τ at 70 µA between
       55 and 90 ns over the corners.
     - tau_ns of ``ldo``; drive.train_drift_lsb, 0.0142 LSB at worst on the
       schematic (ss, 125 °C)

Review of the pulser's documents
--------------------------------

.. list-table:: Findings about the pulser's documents
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Extracted pl_lc falls slower than it rises, unlike the schematic. At
       3.6 V (ff) iq exceeds 100 µA. At 3.0 V (ss, -40 °C) ldo_pm is under
       45 degrees.
     - low
     - Stated in "Pulser" and "Datasheet"
     - no run of ours
