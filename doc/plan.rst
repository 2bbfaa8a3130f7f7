Changes to the plan
===================

The plan of the pulser is "havstep architecture". This page holds the
changes that we made to it after the second review, with the runs that
showed the need for each. Where this page and the architecture disagree,
this page holds. The review itself is in the design review table.

Overlap of the coarse ranges
----------------------------

The coarse ranges must overlap, so that every amplitude from the bottom code
to the top code has a code within half a fine LSB. Coarse 0 reaches
V_DDR(31) and coarse 1 starts near twice V_DDR(0) less charge sharing, so the
overlap depends only on the ratio V_DDR(31)/V_DDR(0). The ideal-switch study
deck ``benches/study/overlap.sp`` (C_S = 120 pF, 2 pF of parasitic per module
output, C_L = 10 pF, C_DEC = 200 pF, one pass with ``ngspice -b``) gave these
amplitudes:

.. list-table::
   :header-rows: 1

   * - V_DDR(0) to V_DDR(31)
     - A(0,31)
     - A(1,0)
     - coarse 0 to coarse 1
   * - 0.96 to 1.735 V (old plan, ratio 1.807)
     - 1.721 V
     - 1.779 V
     - gap of 58.5 mV, 2.36 fine LSB at coarse 0
   * - 0.921 to 1.735 V (ratio 1.883)
     - 1.721 V
     - 1.708 V
     - overlap of 0.5 fine LSB

The amplitude in that deck is linear in V_DDR within 10 µV, so the same ratio
holds at any scale. We keep the top at 1.735 V, because raising it would move
the highest node of the stack 0.19 V closer to the 5.5 V gate limit, and
lower the bottom instead. The ladder keeps R1 at one unit and takes R2 as
eleven units, which gives a ratio of 1 + 31/32 · 11/12 = 1.888. With V_REF at
0.842 V, V_DDR runs from 0.918 V to 1.734 V in 31 steps of 26.3 mV, and the
bottom code comes to about 0.91 V against its 1.0 V limit. Below about 1.1 V
of rail the latch is weak, but the PMOS halves are not needed there (the
architecture's section on gate drive), so the lower rail changes nothing in
the switch table. The latch is still sized at V_DDR(31) and the slowest
corner, and drive.shoot_pc watches the lowest code.

The calibration row is judged on requests, not on codes. Where the ranges
overlap, the code nearest in volts is not always the one with the smallest
error in fine LSB. With the ladder's ratio of 1.888, A(1,1) is the next
code above A(0,31), and a request between the two is better served by
coarse 1, whose LSB is larger. So the table returns, for each request, the
code whose error is smallest in the fine LSB of that code's own coarse
setting. codes.cal_err_lsb is then computed exactly rather than by sampling
requests, at the ends of the table's intervals ("Model, fit and
calibration"). Comparing the table's prediction with the simulation of the
same code would pass a table with a gap, and 200 sampled requests read
0.500 LSB where the exact worst case is 0.597 LSB. The row sits near its
quantization floor, 0.5 LSB wherever only one coarse setting covers an
amplitude, so any DNL or model error moves it past the limit. It is a
stretch row and gates nothing. The LDO's own ratio is 1.869 ("The LDO"),
so on the schematic A(1,0) lies above A(0,31), by 21 mV at tt.

Drift from idle
---------------

The drift row must see the LDO recover from idle, since that is how a user
starts a train. The 8-period train of ``drive`` therefore starts from an
operating point at code 31 with the phases idle, which is the settled idle
state, and its 2nd and 8th pulses are counted from its first. The study deck
``benches/study/overlap.sp`` (``ngspice -D drift -b overlap.sp``) shows the
difference with an LDO modelled as a source behind a resistor, which keeps
the resistor's DC drop and so stands for a regulator with that output
resistance. With 3 kΩ (1.3 µs on the 440 pF that the rail sees between
pulses) a train that was already running read under 0.001 LSB of drift, and
a train started after 10 µs of idle read 1.71 LSB, against the 0.1 LSB limit.
With 750 Ω it read 0.024 LSB from idle. Both figures are in the fine LSB of
coarse 2 on the new ladder, 68.3 mV. The ``codes`` bench starts every train
from an operating point too, and its convergence rule stays as it is.

Simulation time
---------------

The pulser's benches are sized from measured time, not from the plan's
estimate. Inverter chains of 5 V devices (``benches/study/chain.tcl``, one
thread, tt, 2 µs each, two serial passes) took these transient times per
simulated µs:

.. list-table::
   :header-rows: 1

   * - Devices
     - Seconds per µs
   * - 12
     - 0.13 to 0.16
   * - 120
     - 6.5 to 6.7
   * - 280
     - 32 to 36
   * - 530
     - 112 to 159

Every ngspice start also spends 6 to 9 s loading the kit's models. The cost
per solver iteration grows with the device count, and the chain's staggered
edges add timepoints, so the chain is a pessimistic stand-in for the pulser,
whose switches move on a few shared edges. At the chain's cost one 30 µs
``drive`` run with live logic would take about an hour per corner, which is
the whole CI limit. So three rules hold from step 3 on.

- The schematic pulser, with estimated parasitics, is timed at step 3, and
  the short forms are sized from that measurement before step 6.
- ``drive`` is split into independent short transients that replay the
  phases as PWL sources. Power-up with pulses running ends once V_DDR is
  within 1 LSB of its final value. The 8-period train starts from the idle
  operating point at code 31. The 31 to 0 step runs with the phases idle and
  the 0 to 31 step while pulsing at coarse 2. The live logic runs in one
  brief transient of its own.
- Each figure names its piece. drive.iq_ua is I(vddi) of the operating
  point at code 31 with the phases idle, where the divider draws its most
  (20.1 µA against 1.7 µA at code 0 with a 44.4 kΩ unit). The device-limit
  figures are the largest over every piece, the live-logic one included.
  drive.energy_ratio adds the V_DDL energy of one period of the live-logic
  transient to the V_DDI energy of the train's 8th period, since the
  replayed pieces switch no logic cell.
- Operating points of one corner or sample share one ngspice session, so
  the models load once.

The levers of the architecture's CI budget were tried on the 280-device
chain. ``reltol=1e-3`` is ngspice's default and changed nothing. 1e-2 was
2.2 times faster but halved the chain's delay, so it is not used for any
timed figure. A 10 ns maximum step changed nothing, and a 0.1 ns step cost
1.5 times more.

Ladder unit
-----------

The architecture puts the MSB DNL of a 5-bit ladder of 30 um units at about
0.25 LSB at 3 sigma. Over 300 mismatch samples of the ladder's schematic
(``signoff sim ... r2r --corner tt --samples 300``) the sigma was 0.102 LSB,
so 3 sigma is 0.31 LSB. The unit is therefore 50 um long, inside the plan's
"30 um or more", for 0.24 LSB at 3 sigma by that scaling, which was not
simulated at 50 um beyond 40 samples. It is 73.5 kohm at tt instead of
44.4 kohm, so the feedback divider draws less: with R1 one unit and R2 eleven,
(1.734 - 0.842) V / 73.5 kohm = 12.1 uA at code 31.

Reset follower in the latch
---------------------------

Each self-level-shifting latch has one more device than the architecture
draws: an NMOS from the latch's rail to its output ``q``, gated by the
complement of ph1. The architecture expected a latch that cannot flip at
V_DDR(0) to leave its PMOS carrying under a microampere. That holds only
while the PMOS's gate stays at 0 V. When the ph2 devices pull the PMOS's
drain to ground, its gate-drain capacitance drags the undriven ``q`` below
ground (to -0.26 V at ss, -40 C, fine 0, in a study deck of the modules), and
the PMOS then conducts through the whole of phase 2 (33 µA there, about 20 pC
a period, drawn from V_DDR through SAM1's charge switch). With the follower
removed, the latch bench (``signoff sim signoff/pulser.toml latch
--schematic``) read up to 46 pC in the 100 ns after an edge, at ss, -40 C,
fine 10. The follower's gate is high only in phase 2, when every latch rail
sits at V_DDR, so it takes ``q`` to the whole rail at any corner, and the
same bench then reads at most 0.0034 pC. The latch's own pull-up shrinks to
2 µm. The pulser page gives the sizes.

Charge switch and the linear reading
------------------------------------

The short forms take every amplitude as linear in V_DDR between fine 0 and
31. That holds only if M3, the NMOS that ties a SAM's top node to V_DDR in
phase 2, shares the first step's droop between C_S1 and C_DEC before SAM1
switches, T_D1 later. With its gate at 3.3 V and its source at V_DDR, M3 has
about 0.3 V of overdrive at the top code, and at 100 µm the codes bench read
an interpolation error of up to 0.104 LSB (ss, -40 C) against the 0.1 LSB row.
M3 is 400 µm, and the error is at most 0.026 LSB over the corners.

Control logic and dead time
---------------------------

The control logic takes each module's request and a copy 10 ns later, which
the later control module's delay line will make, and makes ph1 as their AND
and ph2 as their NOR. The library's delay cells would need a dozen cells per
module for 10 ns, which ``drive`` would have to simulate live. The dead time
at the switch gates, after the level converters, is 8.96 to 9.84 ns at every
corner on the schematic (latch bench). The extracted converter's slower
falling output makes it shorter ("Pulser", section "Control logic").

Simulation cost of the pulser
-----------------------------

The cost bench (``signoff sim signoff/pulser.toml cost --schematic --corner
tt``, one thread) times a four-pulse train at the top code. The schematic of
``pulser_core`` holds 140 MOS instances, and with the phases replayed it ran
at 2.67 s per simulated µs. With the control logic live (66 more devices) it
ran at 4.89 s per µs. Loading the models takes 0.56 s, since signoff includes
the model files directly rather than through the library file.

An extraction writes every finger as a device of its own, as the primitives'
extracted netlists show (``sw_n_w100_f10_l0p5_rp`` holds ten, and the C_S
array 150 MiM devices). The same schematic with every finger written out, 428
MOS instances, ran at 12.0 to 14.0 s per µs, and the MiM devices changed
little. That is our estimate for the extracted pulser before its wiring
capacitance.

The CI budget at the end of step 8 in simulated µs, with the replayed rate r:

.. list-table::
   :header-rows: 1

   * - Item
     - Simulated µs
     - Notes
   * - ``codes``, seven corners
     - 182
     - 12 trains of about 2.1 µs each per corner, measured at tt
   * - ``top``, seven corners
     - 25
     - one train of three pulses and its tail
   * - ``drive``, seven corners
     - 210
     - about 30 µs of short pieces per corner, 2 µs of it with live logic
   * - faults
     - 207
     - latch (``top`` at seven corners) and the block's ladder MSB fault
       (``codes`` at seven corners)
   * - ``mc``, 40 samples
     - 0
     - operating points only, about 5 s a sample

The fixed part is about 28 core-minutes: 11 for the build, the tests and the
primitives (338 s on 2 cores in the CI run of commit 70cda82), about 10 for
the pulser's DRC, LVS and extraction, and 7 for the mismatch samples. That
leaves 92 core-minutes for 624 simulated µs, so CI ends within 60 minutes on
2 cores as long as r stays below 8.8 s per µs. The schematic runs at 2.67 s
per µs, and the estimate for the extracted block, 12 to 14 s per µs, is past
the break-even rate. The lever we will use is to merge parallel fingers of
the extracted netlist, which share every net, into one device with m before
a bench simulates it, as the schematic writes them. That brings the device
count back to the schematic's, and the bench must compare one train on the
merged and the unmerged netlist. A corner, a row or a fault is never a lever.

The LDO
-------

The architecture asks for a class-AB output stage. Ours has three parts: a
PMOS pass device mirrored twenty times from a diode that an NMOS second stage
pulls on, so its source current is not limited by a tail; an 8 µA bleed,
which keeps the pass device's current and the loop's crossover up at low
codes where the divider draws little; and an NMOS sink driven by a second
small amplifier whose mirror is half again as wide on its output side, so
the sink stays off until fb sits about 10 mV above the reference. On a step
down the pass device is cut off and the sink carries the charge. The LDO's
output and the top of R1 are separate ports, which ``pulser`` joins, so that
the ``ldo`` bench breaks the loop on one wire without a source inside the
cell.

The LDO holds V_DDR within about 7 mV of the ladder relation at tt, high at
code 0 and low at code 31. Its DC loop gain is 41 to 45 dB, and the pass
device's current grows with the divider's from code 0 to 31. So the ratio
V_DDR(31)/V_DDR(0) is 1.869 rather than the 1.888 the ladder is drawn for,
below the 1.883 that "Overlap of the coarse ranges" asks for, and the
coarse ranges overlap less. That costs only the calibration row, which is a
stretch row. Twelve units of R2 would raise the drawn ratio to 1.894.

Operating points and the resistor model
---------------------------------------

The kit's res_xhigh_po model has a body resistance that falls as the voltage
across it grows and turns negative past a few hundred volts. An operating
point can converge on a state with such voltages across the ladder, which no
start-up reaches. Fresh operating points at each code, with guesses for
V_DDR, fb and the reference, gave such states in 17 to 22 of 40 mismatch
samples at tt (``signoff sim signoff/pulser.toml mc``), and so did walks
that changed one bit at a time. So:

- every operating point starts from guesses for V_DDR and for every net of
  the LDO's resistor strings (``pulser::ldoguesses``), after a reset that
  drops the last solution;
- ``codes`` and ``drive`` check the V_DDR they read against the ladder
  relation and stop on a reading more than 0.1 V off;
- ``mc`` reads V_DDR from one transient: the LDO alone with C_DEC starts
  from rest with the reference's nets preset, settles for 3 µs and walks up
  through the codes, 0.8 µs a code, so every step rises by one LSB and the
  pass device drives it. A transient stays on the physical branch at a time
  step of 4 ns, where 10 ns did not, and a walk with a reading off the ladder
  relation runs again at 1 ns. In the run of 40 samples, one walk ran again.

The short form of ``mc`` thus reads V_DDR by settling rather than by
operating point, which costs about 25 s a sample instead of 8.

Simulation cost with the LDO
----------------------------

The LDO adds 70 MOS devices and 38 res_xhigh_po units to the 140 devices of
``pulser_core``. The cost bench ran the pulser at 7.5 s per simulated µs with
the phases replayed and 13.8 s with the logic live, against 2.67 s for
``pulser_core`` with the V_DDR stand-in. Half of it is the kit's resistor
model: the same netlist with plain resistors ran in half the time. The
time step is now at most 2 ns in the trains (0.5 mV, 0.007 LSB, against
0.5 ns), and the ph2 level converters have one output chain each.

In the CI run of commit b809ed4 the whole of ``.ci/run`` took 1812 s on 2
cores, of which the pulser's spec rows took 1222 s on the schematic and the
tiles' sign-off about 4 minutes (DRC 128 s, the removed-ring fault 26 s).
That leaves about 30 minutes for the block's DRC, LVS and extraction, its
ladder fault (a ``codes`` run at seven corners) and any slowdown of the
extracted netlist, which is too little at today's rate.
Merging the extracted fingers keeps the device count at the schematic's,
and the resistor model's share of the time is the next lever to study.

Model, fit and calibration
--------------------------

The block model of the architecture restores the rail after the last step,
less e^(-t/τ) of its droop, and reaches the output through the stack's own
transfer rather than one to one. At coarse 2 that transfer is about 0.82,
and at tt, fine 31 the difference is about 32 mV (0.7 %). We take τ as
1/(2π f_u), with f_u the LDO's unity-gain frequency from the ``ldo`` bench's
cases at code 31, with C_DEC alone and with both C_S, which ``codes`` runs
again at its own corner (four small-signal runs of a few seconds). The rail
carries C_DEC, the C_S of every module that stays off the stack and the
stack's input capacitance, so τ is interpolated linearly in that
capacitance between the two loads (about 440 pF of rail at coarse 0 and
210 pF at coarse 2).

f_u nearly halves at code 0 (1.09 against 1.97 MHz at tt with C_DEC
alone), and yet we use code 31's value at every code. A train's rail at tt
shows why: after the last step the LDO pulls V_DDR back within 25 ns, far
faster than the small-signal τ of 81 ns, because the pass device is driven
hard by a droop of 60 to 120 mV. The fastest small-signal τ is the nearer
one, and with code 0's τ at fine 0 the fitted C_S moved further from the
drawn value at every corner.

The fit is a least-squares fit of the relative amplitude error at fine 0
and 31 of coarse 1 and 2, with C_S and C_P free. The model takes V_DDR from
the ladder relation, so the LDO's own error against that relation (about
7 mV at the ends) shows in the model error, as it will on silicon. C_L is
10 pF, and C_DEC is its drawn value, 242 MiM units at the capacitor
parameters of the run's corner. On the schematic, C_S is 150 units at those
parameters, 107.4 pF (cap_low) to 137.1 pF (cap_high), and a fitted C_S
outside that spread fails, as does a C_P below zero or above a tenth of the
drawn C_S. The extracted spread of the architecture (112.9 to 142.6 pF)
takes over once the rows run on the extracted block. A fit that does not
converge, or ends outside the bounds, prints a failing model error and
calibration error instead of stopping the bench.

The amplitudes pin C_S only loosely. An amplitude moves by about 0.07 % for
1 % of C_S, and 0.1 % on A(1,0) moves the fitted C_S by about 5 pF. The
block also does things the model leaves out: each charge switch lowers the
output by 30 to 40 mV as it opens, and the rail recovers partly between
steps. So the fitted C_S and C_P are effective values, and the bound is
what tells whether they still describe the drawn circuit. Coarse 0 and
fine 15 and 16 stay outside the fit, and so do the 84 codes that the short
form reads as linear in V_DDR. Coarse 0 hardly depends on C_S, and fine 15
and 16 lie on the line through fine 0 and 31, so these codes test the
model's shape, not C_S.

The calibration table maps each request to the code whose model amplitude
is nearest in the model's fine LSB of that code's coarse setting. It is
written as request intervals, each with its code. cal_err_lsb takes, for
each request between the bottom and the top simulated amplitude, the
simulated amplitude of the code that the table gives, and its error in the
simulated fine LSB of that code's coarse setting. On each interval of the
table that error is the distance to one amplitude, so its worst case lies
at an interval's end, and the check evaluates it there and at both ends of
the range. In the short form the simulated amplitude of most codes is the
linear reading, which interp_err_lsb bounds. The figure is also given for
the requests whose code is outside the fit.

The LDO at full load
--------------------

The architecture asks for an adaptive bias of the pass device's driver, so
that the inner poles rise with the load current. We did not build one,
because the ``ldo`` bench, run at DC loads of 0, 0.1 and 1 mA, showed that
the old LDO had loop gain to spare at every load. From fb to the pass
device's current the loop has a transconductance G_m = gm1 R_n1 gm2 20, and
its crossover is β G_m / 2πC with β = 0.478 and C the capacitance on V_DDR.
The second stage's gm2 rose from 10.5 to 81 µS between no load and 1 mA
(tt, code 31), so the crossover with C_DEC alone rose from 2.0 to 12.5 MHz,
past the pole at n1, whose load of about 350 kΩ stays fixed, while at the
top code's average load of 70 µA it was already 4.7 MHz, a τ of 34 ns
against the 150 ns that the drift row needs. At 1 mA the least margin was
34.2 degrees at tt and 17.7 at ss, -40 °C (both at code 0).

So G_m is taken out at n1, which lowers the crossover and raises the pole
at n1 together, and the layout keeps n1 and fb short:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
     - Reason
   * - ``xrl``, n1's load
     - 0.42 / 20 µm, about 350 kΩ
     - 0.42 / 2.5 µm, about 40 kΩ
     - lower crossover, higher pole at n1
   * - ``xet``, the pair's tail
     - 8 µA
     - 16 µA
     - at 1 mA n1 sits about 0.4 V above the replica, and the pair must
       carry that current through xrl
   * - ``xm2`` and its replica ``xrep``
     - 1 / 1 µm
     - 4 / 1 µm
     - n1 rose by 1.0 V from no load to 1 mA with the old stage, which
       through 40 kΩ would ask more than the tail; now it rises by 0.4 to
       0.63 V (ss at -40 and 125 °C)
   * - the tile's upper row
     - pair at the left, strings at the right
     - pair between the replica and the feedback strings, second stage
       above it
     - wiring on n1 from 50 to 37 fF, on fb from 94 to 68 fF

An adaptive bias would not have helped here. Raising the driver's current
with the load raises gm2 and the crossover further, and the pole at n1 does
not move. An adaptive tail raises gm1 as well. What bounds this loop is its
load regulation: with a square-law second stage the fb error at a load I is
the integral of dI / G_m, so G_m at 1 mA times the fb error at 1 mA comes
to a little under 2 mA whatever the sizes (1.55 mA at ss, 125 °C). A
crossover at 1 mA low enough for the pole at n1 therefore costs droop at
1 mA, 0.19 V on V_DDR at code 31 and tt (about 0.1 V at fb). The LDO
passes through that state only while it puts back a pulse's charge, when
the three steps have taken V_DDR down by 0.1 to 0.3 V anyway, so it costs
nothing in steady operation. The LDO's current rises
by the 8 µA of the larger tail.

The length of xrl sets the trade between margin and recovery. The ``ldo``
and ``top`` benches on the schematic (``signoff sim signoff/pulser.toml
ldo --schematic``) and on the extracted tile in place of the schematic LDO
(``benches/study/tileldo.sh``), at tt, ss at -40 and 125 °C and ff at
125 °C, gave:

.. list-table::
   :header-rows: 1

   * - xrl length
     - least margin, schematic
     - least margin, extracted tile
     - τ at 70 µA
     - plateau movement, extracted tile
   * - 2 µm
     - 78.3 degrees
     - 65.1 degrees
     - 107 ns
     - 0.105 LSB
   * - 2.5 µm
     - 74.2 degrees
     - 56.9 degrees
     - 91 ns
     - 0.075 LSB
   * - 3 µm
     - 70.4 degrees
     - 49.6 degrees
     - 80 ns
     - 0.054 LSB

Each worst figure is at ss, 125 °C. The tile then had its bias strings
beside the pair, with 32 fF on n1 but a box of 36,956 µm². We took 2.5 µm,
and the tile's final order, with the bias strings at the right end, has a
box of 28,410 µm² and 37 fF on n1. Its least margin after extraction is
53.0 degrees (ss, 125 °C), 8 degrees over the 45 degree row, with τ at
60 % of its bound and the plateau's movement under the 0.1 LSB that the
architecture asks for (``benches/study/tileldo.sh`` at all seven corners).

The lower load at n1 costs DC accuracy. The pass device's current moves with
the divider's by 11 µA from code 0 to 31, and the loop needs an error at fb
of that current over its transconductance at no load, which fell with the
load at n1. V_DDR comes out 10 to 25 mV above the ladder relation at code 0
and within 4 mV of it at code 31, the larger errors at 125 °C (the ``ldo``
bench's walk at no load), where the old LDO was within about 7 mV at both
ends. We tried a 2 µA bias into the second stage beside the pass device's
mirror, with the bleed cut to 4 µA to keep the LDO's current. It cut the
error at code 0 by about a third, but the pole at the pass device's gate
fell with the bleed while the crossover at no load rose to about 2 MHz, and
the extracted tile's least margin fell to 50.8 degrees (ff, -40 °C, code 0,
no load). The fit of the amplitude model fared no better with it ("Amplitude
model", section "The fit after the LDO change"), so it was not kept.

The walks cost CI time. The ``ldo`` bench takes about 20 s a corner on one
thread against about 3 s before, and ``codes`` walks the load once more at code
31 for its τ. In the CI run of commit 2bea5e2 the whole of ``.ci/run`` took
2387 s on 2 cores, of which the pulser's rows took 1656 s, against 1812 and
1222 s at commit b809ed4. The rest of the rise was not broken down by bench.
