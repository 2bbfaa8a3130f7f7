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
error in fine LSB. Just above A(0,31) the next code up is A(1,1), and a
request between the two is better served by coarse 1, whose LSB is larger.
So the table returns, for each request, the code whose error is smallest in
the fine LSB of that code's own coarse setting. codes.cal_err_lsb is then
computed exactly rather than by sampling requests. The simulated amplitudes
are sorted, and for every interval between neighbours the worst request in
it is found under the same rule. Comparing the table's prediction with the
simulation of the same code would pass a table with a gap, and 200 sampled
requests read 0.500 LSB where the exact worst case is 0.597 LSB. The row
sits at its quantization floor, 0.5 LSB wherever only one coarse setting
covers an amplitude, so any DNL at all moves it past the limit. It is a
stretch row and gates nothing.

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
