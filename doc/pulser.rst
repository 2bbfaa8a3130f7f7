Pulser
======

The pulser stacks V_DDR up to three times onto a 10 pF load. An output module
(OM) and two supply adder modules (SAM1 and SAM2) each switch between two
phases. In phase 2 a SAM charges its storage capacitor C_S to V_DDR, and in
phase 1 it puts C_S in series with the module below it. The coarse setting
(0, 1 or 2) says how many SAMs take part, and the fine code sets V_DDR from
0.918 V to 1.734 V. The block's plan is "havstep architecture", and the
changes we made to it are in "Changes to the plan".

The block is drawn as a transistor-level schematic in cells/: the switching
part ``pulser_core`` and the LDO ``pl_ldo``, joined in the top cell
``pulser``. Its rows are judged on that schematic until ``hav::block`` lays
it out.

Cells
-----

Each file in cells/ holds one subcircuit. Every MOS device is a 5 V kit
device at a size that ``hav::switch`` or ``hav::pair`` draws, and every
capacitor is the subcircuit that ``hav::caparray`` writes from its layout
(build/spice, made by ``make prims``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Holds
     - Ports
   * - ``pl_lc``
     - level converter: an inverter on the 1.8 V rail, a cross-coupled PMOS
       latch and two tapered chains of three inverters, for the ph1 requests
     - ``in out outb vddl vddi vss``
   * - ``pl_slsl``
     - self-level-shifting latch with its set and reset pull-downs and a
       reset follower
     - ``q rail set reset vss``
   * - ``pl_om``
     - output module: pull-down M7 and the pass transmission gate
     - ``o1 vpulse pdn passn passp vss``
   * - ``pl_sam``
     - supply adder module: C_S (``cap_m3_r10_c15``), charge switch M3,
       bottom pull-down and the series transmission gate
     - ``o x up vddr chg sern serp vss``
   * - ``pl_omt``
     - the OM as one tile: ``pl_om`` with its latch and the converters of
       its two phases
     - ``o1 vpulse ph1 ph2 vddl vddi vss``
   * - ``pl_samt``
     - a SAM as one tile in the same way, for SAM1 (``up`` on o2) and for
       SAM2 (``up`` on vddr)
     - ``o x up vddr ph1 ph2 vddl vddi vss``
   * - ``pl_logic``
     - the 1.8 V control logic in sky130_fd_sc_hd cells
     - ``en_om en_om_d en_s1 en_s1_d en_s2 en_s2_d c0 c1`` and the six phases
   * - ``pl_lc1``
     - the same converter with one output, for the ph2 requests
     - ``in out vddl vddi vss``
   * - ``pulser_core``
     - the three modules, their latches and six level converters, and C_DEC
       (``cap_m3_r11_c11_k2``)
     - ``vddi vddl vss vddr vpulse`` and the six phase requests
   * - ``pl_lcs``
     - static level converter of a fine-code bit
     - ``in out outb vddl vddi vss``
   * - ``pl_ldo``
     - the LDO with its ladder (``r2r_b5_d2``), reference buffer and output
       stage
     - ``vddi vddl vss vref vout sense fine0`` to ``fine4``
   * - ``pulser``
     - ``pl_ldo`` and ``pulser_core``, with the pins of the architecture's
       pin table
     - ``vddi vddl vss vref fine0`` to ``fine4``, the six phase requests,
       ``vpulse vddr``

The control logic is not part of ``pulser``. It lives with the benches
in this release, as the architecture says, and is simulated from the kit's
cell netlists.

Switches
--------

.. list-table::
   :header-rows: 1

   * - Switch
     - Device
     - Gate
   * - OM pull-down M7, vpulse to vss
     - NMOS 100 um (10 fingers of 10 um)
     - ph2 of the OM
   * - OM pass, o1 to vpulse
     - NMOS 100 um and PMOS 200 um, the PMOS body on o1
     - ph1 of the OM, and the OM's latch
   * - SAM charge switch M3, vddr to the top node
     - NMOS 400 um
     - ph2 of the SAM
   * - SAM bottom pull-down, bottom node to vss
     - NMOS 100 um
     - ph2 of the SAM
   * - SAM series switch, bottom node to the module above (o2 for SAM1, vddr
       for SAM2)
     - NMOS 100 um and PMOS 200 um, the PMOS body on the upper node
     - ph1 of the SAM, and the SAM's latch

Every length is 0.5 um. The transmission gates and M7 follow the schematic
prototype of the architecture. M3 is four times wider than that prototype's
switches. It is the only path from V_DDR to a module's top node, and with its
gate at 3.3 V and its source at V_DDR it has about 0.3 V of overdrive at the
top code. A 100 um M3 does not finish sharing the first step's droop between
C_S1 and C_DEC within T_D1, and the share that gets locked into C_S1 grows
with V_DDR. The amplitude then bows against the line between fine 0 and 31,
and the codes bench read an interpolation error of 0.063 to 0.104 LSB over
the corners, past the 0.1 LSB row at ss, -40 C (``signoff sim
signoff/pulser.toml codes --schematic`` with M3 at 100 um). At 400 um the
same bench reads at most 0.026 LSB (table below).

Gate drive
----------

Every switch gate is driven from ground-referenced 3.3 V levels. A level
converter takes one 1.8 V phase request to ``out`` (the same sense) and
``outb``. Its input inverter runs on the 1.8 V rail, so the converter needs
one request line only. Its cross-coupled latch has 4 um NMOS inputs against
1 um PMOS loads of 1 um length, which the NMOS overcome with 1.8 V on their
gates at ss, -40 C. Both outputs pass through three inverters tapered by
three. One converter design serves every gate, up to the largest load, M3
and the bottom pull-down of a SAM (500 um of gate). On the schematic the two
senses' delays are equal, and the dead time measured at the gates (below)
puts the converters' skew near 1 ns. Neither holds for the converter as laid
out. The extracted ``pl_lc`` is slower on its falling output, which waits for
the 1 um PMOS load to pull the latch node up against the wiring capacitance
that the layout adds to it.

The latch of each module sits between its rail (o1 for the OM, o2 for SAM1,
vddr for SAM2) and vss, and its output ``q`` drives the gate of the module's
PMOS. The ph1 level pulls ``q`` low through a 10 um NMOS, which turns the
PMOS on, and the complement of ph1 pulls ``qb`` low, which lets the latch
take ``q`` to the rail. We added an NMOS follower from the rail to ``q``,
gated by the complement of ph1. Whenever that gate is high, the module is in
phase 2 and its rail is at V_DDR, at most 1.734 V, so the follower passes the
whole rail at any corner. Below about 1.1 V of rail the latch's own PMOS
cannot pull ``q`` up, and when the ph2 devices pull the PMOS's drain down,
its gate-drain capacitance drags ``q`` below ground. The PMOS then conducts
through the whole of phase 2. With the follower removed, the latch bench
(``signoff sim signoff/pulser.toml latch --schematic``) read up to 46 pC per
100 ns edge window (ss, -40 C, fine 10), and 30 pC at tt. With it, the
largest charge over fine 0 to 31 at every corner is 0.0034 pC (ff, 125 C, at
the OM's rising edge, M7's leakage). The latch's PMOS pull-up is therefore
only 2 um, and the follower carries the reset.

Control logic
-------------

``pl_logic`` decodes the coarse code and makes each module's ph1 and ph2. SAM1
switches when either coarse bit is set, SAM2 when the upper bit is set, so a
coarse code of 3 acts as 2. The benches feed each module's request and a copy
of it 10 ns later, which the later control module's delay line will make. ph1
is the AND of the two and ph2 their NOR, so ph1 rises 10 ns after ph2 falls
and ph2 rises 10 ns after ph1 falls. A chain of the library's delay cells
would need a dozen cells for each 10 ns, and we keep the logic small because
``drive`` runs it live. The requests rise T_D1 = 20 ns apart from the OM
upwards and fall in the reverse order, so the plateau of coarse c ends when
the top module's request falls, 400 ns after EN.

.. list-table::
   :header-rows: 1

   * - Event, ns after EN
     - OM
     - SAM1
     - SAM2
   * - ph2 falls
     - 0
     - 20
     - 40
   * - ph1 rises
     - 10
     - 30
     - 50
   * - ph1 falls (coarse 2)
     - 440
     - 420
     - 400
   * - ph2 rises (coarse 2)
     - 450
     - 430
     - 410

The latch bench measures the dead time at the switch gates, between the
level converters' outputs at half of V_DDI. On the schematic it is 8.96 to
9.84 ns over every corner, module and fine code. The extracted converter's
falling output is slower than its rising one, so after extraction the skew
is larger and the dead time shorter.

LDO
---

The LDO makes V_DDR = (1 + R1/R2_EQ) V_REF with 1/R2_EQ = 1/R2 + k/R, k the
fine code over 32. R1 is one 50 um res_xhigh_po unit, R2 eleven, and the
ladder is the ``hav::r2r -unit res_xhigh_po -bits 5 -dummies 2`` subcircuit.
Each leg goes to vss through a 4 um NMOS when its bit is set and to the
buffered reference ``vrb`` through another when it is clear, and the ladder's
termination also returns to ``vrb``. A static level converter per bit drives
the two switches at 3.3 V. The output ``vout`` and the top of R1 ``sense``
are separate ports, which ``pulser`` joins on vddr, so that the ``ldo`` bench
can break the loop on one wire.

.. list-table::
   :header-rows: 1

   * - Part
     - Design
   * - bias
     - four ladder units from vddi into an NMOS diode, about 8 uA, mirrored
       into a PMOS diode for the tails
   * - soft start
     - two units and six MiM units (``cap_m3_r2_c3``) from the vref pin,
       about 0.7 us
   * - reference buffer
     - PMOS pair, NMOS mirror, NMOS second stage with a PMOS load and a MiM
       unit (``cap_m3_r1_c1``) as Miller capacitor, in unity gain; its output
       ``vrb`` is both the error amplifier's reference and the legs' return
   * - error amplifier
     - PMOS pair (``hav::pair -w 2 -l 1 -m 4``) on an NMOS mirror
       (``hav::mirror -ratio 1:1 -w 0.5 -l 2``), 16 uA of tail, loaded by a
       2.5 um NMOS in triode (about 40 kohm) towards a replica of the
       second stage
   * - output stage
     - an NMOS second stage into a PMOS diode mirrored twenty times into the
       40 um pass device, an 8 uA bleed, and a 20 um NMOS sink driven by a
       second small amplifier that stays off until fb sits about 10 mV above
       ``vrb``
   * - feedback
     - R1, R2 and the ladder, all of one unit

The output stage is class AB. The pass device can source far more than its
quiescent current, since the second stage's NMOS is not limited by a tail,
and the sink pulls up to a few hundred microamperes on a step down, where the
pass device is cut off. The bleed keeps the pass device's current, and with
it the loop's crossover, from falling with the divider's current at low
codes.

The loop's dominant pole is V_DDR itself, on C_DEC's 200 pF or, while the
phases are idle, on C_DEC and both C_S (440 pF). The triode load at n1 sets
the first stage's gain and the pole at n1. The second stage's gm grows with
the load current, and the crossover with it, so the load is low enough that
the pole at n1 stays above the crossover at 1 mA ("Changes to the plan",
section "The LDO at full load"). The load carries no current at balance,
since its other end is a replica of the second stage biased near the second
stage's own current. Under load n1 rises above the replica, by 0.45 V at
1 mA (ss, 125 C), and the pair's 16 uA of tail carries that current through
the load. An earlier load of two 20 um devices in series left the node
between them floating while vddi rose, and at power-up the simulation drove
it to 11 V.

Under a steady load the LDO droops, because its loop has no integrator: at
1 mA V_DDR sits about 0.19 V under its unloaded value at tt (code 31), and
at 70 uA about 34 mV. The LDO passes through such loads only while it puts
back the charge of a pulse's steps, which take V_DDR down by 0.1 to 0.3 V
themselves, and between pulses it returns to the ladder relation.

The soft start sits in front of the buffer, so the error amplifier's
reference and the legs rise together and V_DDR's target scales with them at
every code.

Benches
-------

The benches are Tcl commands that signoff runs at every corner, with the
netlist it hands them. They share ``benches/pulser.tcl``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Prints
   * - ``top``
     - one train at coarse 2, fine 31
     - ``amp_v``, the rise, the plateau's movement over its last 100 ns,
       V_DDR's overshoot, the shoot-through charge of every edge
   * - ``codes``
     - V_DDR at all 32 fine codes, trains at fine 0, 15, 16 and 31 of each
       coarse setting
     - ``amp_bottom_v``, ``monotonic``, ``dnl_max_lsb``, ``interp_err_lsb``,
       and every train's amplitude, pulse count, movement and shoot-through
   * - ``drive``
     - power-up with the top code pulsing, an 8-period top-code train from
       the idle operating point, the 31 to 0 step with the phases idle, the
       0 to 31 step while pulsing, one period with the logic live
     - ``rise_ns``, ``settle_us``, ``iq_ua``, ``train_drift_lsb``,
       ``energy_ratio``, the power-up overshoot, V_DDR's overshoot and the
       plateau's movement on the 8th pulse, shoot-through on every edge, and
       the device-limit figures over every piece
   * - ``ldo``
     - the LDO alone, its loop broken at the sense line, codes 0 and 31 with
       C_DEC alone and with both C_S, each at DC loads of 0, 0.1 and 1 mA
       drawn from vout, and code 31 at the top code's average load of
       70 uA
     - ``pm_deg``, the least margin over the three loads, ``tau_ns`` at
       70 uA with C_DEC alone, and the margin, crossover and DC gain of each
       case
   * - ``mc``
     - the LDO alone with C_DEC, one mismatch sample a run, walking up
       through every code
     - ``pass``, the DNL and monotonicity of V_DDR
   * - ``latch``
     - trains of two pulses at coarse 2, every other fine code (no row)
     - shoot-through of every edge and the dead times at the gates
   * - ``cost``
     - timed runs at tt (no row)
     - seconds per simulated us, replayed and with the logic live

Each bench first runs the control logic alone at its corner, one period for
each coarse setting, and replays the phases as PWL sources, so no train
simulates a logic cell. A train starts from the idle operating point and runs
until two successive amplitudes agree within 0.1 fine LSB, at most four
pulses. The LSB there is estimated from the train's own amplitude, as one
fine step's share of V_DDR, because every charge in the stack scales with
V_DDR. A train that does not settle makes its figures fail and never stops
the run. Every train of a corner runs in one ngspice session, which pauses
at each reading window to decide whether to go on. The last pulse runs on
through its falling edges, where the shoot-through charge is the charge
through the devices that must already be off, integrated over 100 ns after
the other phase's request turns on.

The loop gain is measured by double injection at the break between vout and
sense: a series voltage source, then a shunt current source, each alone, give
T = -(B^2 + B - A D)/(B^2 - A D), with A the series source's current and B
the voltage at sense in the first run and D that voltage in the second. This
keeps the break's own loading and leaves the operating point untouched. The
DC load is a current source on vout. A fresh operating point at 1 mA, or
one continued from a DC sweep in steps of 10 uA, landed on the xhigh_po
model's false states, so a transient first walks the load up through every
level of each code (2 us of hold at each), and the node voltages at the end
of each hold become the nodesets of that case's operating point, which must
land within 5 mV of the walk.

V_DDR's overshoot (``overshoot_lsb``) is its highest point from the last
step of the last pulse to the end of that pulse's plateau, over the ladder
relation at the code, in steps of V_REF/32 (26.3 mV). It is negative when
V_DDR stays under the relation, as the LDO's own error puts it at code 31.

The device-limit check (``tcl/model/limits.tcl``) reads every 5 V MOS and
MiM capacitor from the netlist and computes, after each piece of ``drive``,
the largest |V_GS|, |V_GD|, |V_DS|, reverse body bias and MiM voltage with
the device and time. ``drive`` prints the largest over every piece.

The kit's res_xhigh_po model brings a hazard. Its body resistance falls as
the voltage across it grows and turns negative past a few hundred
volts, so an operating point can settle on a state with such voltages across
the ladder, which no start-up reaches. Every operating point therefore starts
from guesses for the LDO's output and for the nets of its resistor strings,
each bench checks the V_DDR it reads against the ladder relation, and ``mc``
reads V_DDR from a transient, which stays on the physical branch (see
"Changes to the plan").

Two details keep the trains from stalling. ngspice's trapezoidal rule stalled
the time step on the replayed sub-nanosecond edges, so the train decks use
the gear method. The phases of the three coarse settings are all present in
one session, and edges 0.1 ps apart from different settings also stalled it,
so the replayed edges lie on a 10 ps grid.

Figures on the schematic
------------------------

From ``signoff run signoff/pulser.toml`` at commit 1b743dc, on the schematic
of ``pulser`` with its LDO changed for full load. Every figure is at
V_DDI = 3.3 V. The pulser is not characterised at another supply. At 3.6 V
(ff) the LDO's quiescent current exceeds the 100 µA limit, and at 3.0 V (ss,
-40 °C) its phase margin falls below 45 degrees ("Design review", section
"Review of the pulser's documents"). Every corner is monotonic
over all 96 codes, and all 40 mismatch samples of ``mc`` pass (the largest
V_DDR DNL among them is 0.154 LSB; no walk ran again).

.. list-table::
   :header-rows: 1

   * - Corner
     - top.amp_v (V)
     - codes.amp_bottom_v (V)
     - codes.dnl_max_lsb
     - codes.interp_err_lsb
     - drive.rise_ns
     - drive.iq_ua
     - ldo.pm_deg
     - drive.energy_ratio
   * - tt, 27 C
     - 4.652
     - 0.925
     - 0.016
     - 0.012
     - 41.2
     - 75.5
     - 77.0
     - 2.18
   * - tt, -40 C
     - 4.657
     - 0.924
     - 0.015
     - 0.012
     - 41.0
     - 74.5
     - 78.0
     - 2.16
   * - tt, 125 C
     - 4.650
     - 0.930
     - 0.027
     - 0.013
     - 41.5
     - 77.2
     - 76.3
     - 2.22
   * - ss, -40 C
     - 4.703
     - 0.921
     - 0.017
     - 0.011
     - 41.1
     - 64.1
     - 75.6
     - 1.96
   * - ss, 125 C
     - 4.692
     - 0.927
     - 0.033
     - 0.021
     - 41.7
     - 66.8
     - 74.2
     - 2.02
   * - ff, -40 C
     - 4.603
     - 0.926
     - 0.017
     - 0.009
     - 41.0
     - 88.5
     - 79.1
     - 2.42
   * - ff, 125 C
     - 4.599
     - 0.934
     - 0.029
     - 0.012
     - 41.4
     - 91.3
     - 77.3
     - 2.49
   * - Limit
     - at least 4.2
     - at most 1.0
     - at most 0.5
     - at most 0.1
     - at most 100
     - at most 100
     - at least 45
     - below 0.8 (stretch)

The top code keeps 0.40 V of margin at ff, 125 C, and the bottom code
0.066 V. The LDO's current leaves 8.7 uA at ff, 125 C, where the old LDO
left 18 uA, since its tail now carries 16 uA. The largest device voltages
over every piece of ``drive`` are 4.736 V of |V_GS| and 4.739 V of |V_GD|
and reverse body bias (all at ss, 125 C), against 5.5 V, and 1.736 V across
a MiM capacitor, against 5.0 V. The 8-period train from idle drifts by at
most 0.014 fine LSB (ss, 125 C). Power-up overshoots V_DDR's final value by
0.06 to 0.26 LSB, and the largest shoot-through charge is 0.0034 pC (ff,
125 C). After the last step of the top-code train V_DDR stays under the
ladder relation at every corner (overshoot_lsb from -0.39 to -0.13), and
the plateau moves by at most 0.086 LSB over its last 100 ns (ss, 125 C).
Opening the ph1 pull-down of the OM's latch (the planted latch fault) takes
the top code to 2.19 to 2.54 V over the corners.

With the extracted LDO tile in place of the schematic LDO
(``benches/study/tileldo.sh``, at every corner), the least margin is 53.0
degrees (ss, 125 C, code 0, 1 mA, C_DEC alone), τ at 70 uA is 55 to 90 ns,
the top code reads 4.597 to 4.701 V, V_DDR stays under the ladder relation
after the last step, the plateau moves by at most 0.070 LSB and the train
drifts by 0.015 LSB at ss, 125 C.

``settle_us`` reads 1.098 us at every corner, against 5 us. That is the
sampling of the bench, not the loop: V_DDR is sampled once a microsecond
while the phases are idle, and the first sample after the step is already
within 1 LSB. A rerun of the down step at tt with every time point settles in
0.315 us.

The energy ratio is a stretch row and is missed by a factor of 2.4 to 3.1.
The LDO's quiescent current over the 1 us period costs 249 pJ at tt, more
than C_L V_pp^2 itself (216 pJ), so the row stays out of reach while the LDO
draws tens of microamperes, whatever the switches' sizes.

``tests/pulserhand.tcl`` compares the figures at tt with hand values and
second simulations. After this run it gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second value
     - Band
   * - bottom amplitude
     - 0.92528 V
     - 0.93260 V, V_DDR(0) at the operating point
     - 1 %
   * - top amplitude
     - 4.65211 V
     - 4.58467 V, the stack on ideal switches and capacitors
     - 5 %
   * - DNL and interpolation error
     - 0.01626 and 0.01230 LSB
     - the same from the printed amplitudes
     - 0.0001 LSB
   * - rise
     - 41.2 ns
     - 40 ns, 2 T_D1
     - 5 ns
   * - V_DDR's overshoot
     - -0.2794 LSB
     - -0.2796 LSB, V_DDR written out by a rerun of the top deck
     - 0.01 LSB
   * - I(vddi)
     - 75.512 uA
     - 75.511 uA, the LDO alone at one operating point
     - 3 %
   * - settling after the step down
     - 1.098 us
     - 0.315 us from every time point
     - the bench's sampling window
   * - train drift
     - 4.65186 V at the last pulse
     - 4.65211 V from ``top``
     - 0.1 fine LSB
   * - energy
     - 471.7 pJ
     - 402.7 pJ of floor (C_L's charge and the LDO's current)
     - 1 to 1.5 times the floor
   * - phase margin at code 31, 1 mA, C_DEC alone
     - 78.28 degrees
     - 78.24 degrees with the series source alone, from the walk's state
     - 3 degrees
   * - V_DDR step
     - 25.33 mV, the worst of 31
     - 26.31 mV from the netlist's resistor values
     - 10 %

The top amplitude's second value is lower because it puts 1 pF on each
stack node where the schematic has junction and gate capacitances that no
hand value gives, so its band is wide. The V_DDR steps are compared on the
schematic's resistor values, and they will be compared again on the
extracted values once the layout exists.

Tiles
-----

``hav::block pulser -coarse 3`` draws the block as seven tiles, each a
layout cell named like its subcircuit in cells/, and ``signoff run
signoff/tiles.toml`` signs every one off on its own: DRC on the kit's
KLayout deck and Magic's full rules, LVS with pins and device sizes, and
extraction. Each MOS device sits in its own guard ring, and each floating
PMOS in its own n-well tied to its body net (o1 for the OM's pass gate, up
for a SAM's series gate). C_S has no shield under it, and its bottom plate
(met3) is on x. How a tile is routed is in the generator reference
("Tiles").

.. list-table::
   :header-rows: 1

   * - Tile
     - Subcircuit
     - Area (µm²)
   * - ``pl_lcs``
     - static level converter of one fine bit, five in the LDO
     - 461
   * - ``pl_lc``
     - level converter of a phase request, two in each module
     - 2,391
   * - ``pl_slsl``
     - latch, one in each module
     - 715
   * - ``pl_omt``
     - output module with its converters and latch
     - 10,112
   * - ``pl_samt``
     - supply adder module with its converters, latch and C_S
     - 79,855
   * - ``cap_m3_r11_c11_k2``
     - C_DEC, 242 stacked MiM units
     - 55,338
   * - ``pl_ldo``
     - the LDO with its ladder, strings, converters and switches
     - 28,410

The areas are signoff's box of each cell, from the run at the merge of the
module tiles' compaction, and for ``pl_ldo`` from the CI run of commit
2bea5e2, after the LDO was changed for full load. The block needs the OM
tile, two SAM tiles, C_DEC and the LDO, 253,570 µm² together, which leaves
46,430 µm² of the 300,000 µm² limit for the top-level routing. The
architecture's area table comes to about 270,000 µm² for the whole block,
rings, routing and margins included (2 x 69,000 for C_S, 52,000 for C_DEC,
20,000 for the switches, latches and converters, 25,000 for the LDO and
30,000 for the rest). Each SAM tile is 79,855 µm² against the 69,000 µm² of
its C_S in that table, because its converters and switches stand below C_S.

Two figures are rerun on extracted tiles, at tt, ss at -40 °C and ff at
125 °C. The level converter's delay into 500 µm of NMOS gate (``lc_delay``,
at most 5 ns, half the dead time) is 3.09 to 3.16 ns. It is the largest
delay of either output on either edge, so it does not show the difference
between the rising and the falling delay, which sets the dead time at the
gates. The LDO's phase margin
on its extracted tile (``ldo_pm``, at least 45 degrees, the least over both
codes, both capacitor loads and the three DC loads) is 56.05 degrees at
worst, at ss, -40 °C, against 75.59 on the schematic at that corner. The
loss is the wiring on n1, the first stage's output (37 fF), and on fb
(68 fF). The tile places the error amplifier between the replica and the
feedback strings to keep both short. An order with the bias strings beside
the pair kept n1 at 32 fF, for 3 more degrees, but its box was 36,956 µm²
against 28,410 µm².

.. image:: pictures/pl_samt.png
   :alt: pl_samt: converters and switches below the channel, C_S above

.. image:: pictures/pl_omt.png
   :alt: pl_omt in one row

.. image:: pictures/pl_ldo.png
   :alt: pl_ldo

.. image:: pictures/pl_lc.png
   :alt: pl_lc

.. image:: pictures/pl_slsl.png
   :alt: pl_slsl

.. image:: pictures/pl_lcs.png
   :alt: pl_lcs

.. image:: pictures/cap_m3_r11_c11_k2.png
   :alt: C_DEC
