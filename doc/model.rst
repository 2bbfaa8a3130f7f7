Amplitude model
===============

The pulser's amplitude follows from charge conservation in its stack of
capacitors. This page derives it for N supply adder modules, compares it
with equation (1) of the first reference paper (A 30V, 0.1CV²f, 224-level
Fractional-N Supply Multiplying Pulser, section III), proves it against an
ideal-switch run at the paper's values and extends it to our block, whose
rail is an LDO with C_DEC. The fit and the calibration table that rest on
the model close the page. The code is in ``tcl/model/charge.tcl`` and
``tcl/model/fit.tcl``.

The stack
---------

Module k, counted from the output, holds C_S between its upper node o_k
and its lower plate x_k. Every upper node carries C_P to ground, and the
output carries C_L as well. In phase 2 each o_k sits on the rail and each
x_k at ground, so every C_S holds V_DDR, while the output is held at 0 V.

A pulse starts when the output module joins the output to o_1, which is
still on the rail, so A_0 = V_DDR. Then module 1 lets go of the rail and
moves its lower plate x_1 from ground onto o_2, which module 2 still holds
on the rail. 20 ns later module 2 does the same, and so on up to module N,
whose lower plate goes onto the rail itself. Once module k has switched, the
node formed by o_k and x_(k-1) floats and keeps its charge.

Step k is therefore a step of V_DDR at the foot of a ladder of k series
C_S. Between them sit k - 1 floating nodes, each with C_P to ground, and at
the top the output with C_P + C_L. The floating nodes keep their charge,
so the step adds to the voltages that the earlier steps left, and only the
ladder's voltage transfer is needed.

Derivation
----------

Let G_j be the capacitance from node j of the ladder to ground, looking up
towards the output, with node 1 the output:

.. math::

   G_1 = C_P + C_L, \qquad
   G_j = C_P + \frac{C_S G_{j-1}}{C_S + G_{j-1}} \quad (j \ge 2)

A step at the lower plate of the C_S under node j divides between that C_S
and G_j, so node j moves by C_S/(C_S + G_j) of it. Node j carries the
move up to node j - 1 in the same way, and the output moves by the product
of the dividers:

.. math::

   T_N = \prod_{j=1}^{N} \frac{C_S}{C_S + G_j}, \qquad
   A_N = A_{N-1} + T_N V_{DDR}, \qquad A_0 = V_{DDR}

Equation (1) of the paper, with its C_N read as C_S in series with
C_(N-1) + C_P, gives

.. math::

   C_1 = C_S, \qquad
   C_N = \frac{C_S (C_{N-1} + C_P)}{C_S + C_{N-1} + C_P}, \qquad
   A_N = A_{N-1} + \frac{C_N}{C_N + C_P + C_L} V_{DDR}

For N = 1 the two agree. From N = 2 on, the printed form adds C_P to the
capacitance above a node and puts the sum in series with the next C_S, as
if C_P were a path towards the output. On silicon C_P is a shunt to ground
at every intermediate node, and each takes its share of the step, which is
the divider C_S/(C_S + G_j) that the printed form leaves out. The printed
form reads high, and more so the more nodes lie between the step and the
output.

Worked example
--------------

Coarse 2 at fine 31 on an ideal rail, with the drawn C_S of 150 MiM units
(122.3 pF), C_P = 2 pF, C_L = 10 pF and V_DDR = 1.734 V:

.. list-table::
   :header-rows: 1

   * - Step
     - Divider
     - Transfer
     - Amplitude
   * - 0, output joins o_1
     -
     - 1
     - 1.7340 V
   * - 1, G_1 = 12 pF
     - 122.3 / 134.3 = 0.91065
     - 0.91065
     - 1.7340 + 1.5791 = 3.3131 V
   * - 2, G_2 = 2 + 122.3 · 12 / 134.3 = 12.928 pF
     - 122.3 / 135.228 = 0.90440
     - 0.82359
     - 3.3131 + 1.4281 = 4.7412 V

The printed form takes C_2 = 122.3 · 124.3 / 246.6 = 61.646 pF and adds
1.734 · 61.646 / 73.646 = 1.4515 V at step 2, so it reads 4.7645 V, 0.49 %
high. At our small C_S the difference is larger than at the paper's values.

Proof at the paper's values
---------------------------

``benches/proof.sp`` builds the stack of six modules with ideal switches
(1 Ω on, 10 TΩ off) at the paper's values, C_S = 2.7 nF, C_P = 1.64 pF and
C_L = 51 pF, on an ideal 1 V rail. It runs all seven coarse settings with a
relative tolerance of 1e-6 and prints each final amplitude with twelve
digits. The bench checks a formula and is no block, so its switches and
rail are ideal. ``charge::proof`` compares each amplitude with the derived
model, and the test fails past 0.01 %.

The derived model agrees with the run within 4.5e-8 % at every setting
(largest at coarse 6). The printed form agrees at coarse 0 and 1 and then
reads high by 0.020 % at coarse 2, 0.118 % at coarse 4 and 0.291 % at coarse
6, so it fails the proof from coarse 2 on. The figures are from
``ngspice -b benches/proof.sp`` with ``charge::proof`` on its output, which
``tests/model.test`` runs in CI together with the planted fault
``tests/faults/model_printed.patch`` (the printed recursion in
``charge::stack``), which must fail.

The block on its LDO
--------------------

On chip the rail is C_DEC behind the LDO, not an ideal source. When the
output joins o_1, C_L takes its charge from the rail, which then holds C_DEC
and the C_S of both modules. When module n steps, its lower plate draws the
ladder's input charge (C_S in series with G_n) from the rail, which by then
holds C_DEC and the modules still charging. The LDO is slow against the
20 ns between steps, so ``charge::steps`` lets the rail droop at each step
and nothing come back until the last one. The droop that a module's C_S
sees when it leaves the rail stays locked in it. From the last step to the
middle of the reading window (after) the LDO restores the rail, less
e^(-after/τ) of the droop, and the stack carries that restoration to the
output through T_N.

τ is 1/(2π f_u), with f_u from the ``ldo`` bench at code 31 with C_DEC
alone and with both C_S, each at a DC load of 1 mA, the current with which
the LDO puts back a pulse's charge. It is interpolated linearly in the
rail's capacitance after the last step (C_DEC, the modules still on the
rail and the stack's input). ``codes`` walks the load and runs those loop
cases again at its own corner. Before the LDO was changed for full load
the cases had no DC load ("The fit after the LDO change" below).

At tt, coarse 2, fine 31 with the drawn values (C_S 121.8 pF, C_P 1 pF,
C_DEC 196.5 pF, τ 85 ns, 325 ns from the last step to the window) and
V_DDR = 1.7342 V from the ladder relation at code 31, the rail falls to 1.696, 1.644 and 1.563 V through the three
steps, and the model gives 4.658 V, where an ideal rail gives 4.783 V. The
``top`` bench read 4.661 V there on the schematic.

The fit
-------

C_S and C_P are fitted to four simulated codes of the ``codes`` bench,
fine 0 and 31 of coarse 1 and 2, by Gauss-Newton on the relative error,
starting from the drawn C_S and 1 pF. V_DDR of every fine code is the ladder
relation with the drawn ratios and V_REF = 0.842 V, C_DEC is its drawn value
at the run's capacitor corner and C_L is the bench's 10 pF. The other
simulated codes (coarse 0, and fine 15 and 16 of every coarse setting) are
not used in the fit, and the 72 codes that ``codes`` takes as linear in
V_DDR between fine 0 and 31 are a third group.
``codes`` prints the largest error of each group (model_err_fit_pct,
model_err_held_pct, model_err_linear_pct) and model_err_pct over all 96.

A fitted C_S outside the drawn spread over the corners fails, and so does a
C_P below zero or above a tenth of the drawn C_S. On the schematic that
spread is 150 MiM units at cap_low and cap_high, 107.39 to 137.10 pF. Such a
fit prints model_err_pct = 99 and cal_err_lsb = 99, with the reason.

The calibration table
---------------------

``fit::table`` writes ``calibration.txt`` into the ``codes`` run folder, a
row for each interval of requested amplitude with the code it maps to. For
each request the table takes the code whose model amplitude is nearest in
the fine LSB of that code's own coarse setting. That choice changes only
where two codes' weighted distances are equal, so the table's edges are
those points, and each row's code is taken at its middle. At tt it has 102
rows from 0.92199 V to 4.66 V. The overlap of coarse 0 and 1 reads as
follows (model values, V):

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Coarse
     - Fine
   * - 1.689496
     - 1.715682
     - 0
     - 30
   * - 1.715682
     - 1.715871
     - 1
     - 0
   * - 1.715871
     - 1.732870
     - 0
     - 31
   * - 1.732870
     - 1.765455
     - 1
     - 0

The sliver of coarse 1, fine 0 sits where the request is half a coarse-0
LSB from both fine 30 and fine 31 but just under half a coarse-1 LSB from
A(1,0), so the rule picks it.

cal_err_lsb is then judged on the simulated amplitudes, never on the
model. On a row, the error is the distance from the request to one
simulated amplitude, so it is largest at an end of the row, and
``fit::calerr`` takes the worst over every row's ends in the simulated fine
LSB of the chosen code's coarse setting. The rows whose code is outside the
fit are reported apart (cal_err_held_lsb).

Figures on the schematic
------------------------

From ``signoff sim signoff/pulser.toml codes --corner C --schematic`` at
every corner, at commit 6216425. Drawn C_S is 150 units at the corner's
capacitor parameters, τ is from the loop at code 31.

.. list-table::
   :header-rows: 1

   * - Corner
     - τ, C_DEC / all (ns)
     - C_S drawn (pF)
     - C_S fit (pF)
     - C_P fit (pF)
     - Model error, fit / held / all (%)
     - cal_err (LSB)
   * - tt
     - 80.9 / 179.5
     - 121.81
     - 126.12
     - 0.916
     - 0.44 / 0.69 / 0.69
     - 0.731
   * - tt, -40 °C
     - 71.2 / 158.0
     - 121.81
     - 121.61
     - 0.547
     - 0.37 / 0.59 / 0.59
     - 0.697
   * - tt, 125 °C
     - 96.7 / 214.5
     - 121.81
     - 134.53
     - 1.491
     - 0.57 / 0.90 / 0.90
     - 0.811
   * - ss, -40 °C
     - 84.8 / 188.2
     - 137.10
     - 138.17 (outside)
     - 0.690
     - 0.33 / 0.50 / 0.50
     - 0.712
   * - ss, 125 °C
     - 117.3 / 260.4
     - 137.10
     - 151.07 (outside)
     - 1.489
     - 0.49 / 0.76 / 0.76
     - 0.833
   * - ff, -40 °C
     - 57.5 / 127.5
     - 107.39
     - 104.12 (outside)
     - 0.201
     - 0.41 / 0.64 / 0.64
     - 0.717
   * - ff, 125 °C
     - 77.3 / 171.3
     - 107.39
     - 115.19
     - 1.185
     - 0.63 / 1.00 / 1.00
     - 0.842

Where the fit stays inside the spread, model_err_pct is at most 1.00 %
(ff, 125 °C) against the 3 % limit. At ss, -40 °C, ss, 125 °C and ff,
-40 °C the fitted C_S leaves the spread, so those corners print 99 and the
row is missed; the errors in the table are what the fit would give. The
largest error is at coarse 0, fine 0 at every corner, where V_DDR on the
LDO lies about 0.7 % above the ladder relation. cal_err_lsb lies between
0.70 and 0.84 LSB against the 0.5 LSB stretch limit, with the quantization
floor at 0.5 LSB wherever one coarse setting covers a request.

The fitted C_S follows temperature more than the capacitor corner: it is
7 to 10 % above the drawn value at 125 °C and within 3 % of it at -40 °C. The
model's τ grows with temperature, so the model restores less of the droop
and the fit raises C_S to make up the amplitude. A train at tt shows the
rail back within 25 ns of the last step, far faster than any small-signal
τ, since the droop drives the pass device hard.

Attempts at the corners outside the spread
------------------------------------------

Each attempt was a change to the model or the fit, run with the ``codes``
data of all seven corners from commit fc14b8d (the same circuit).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - τ from the loop at each code instead of code 31
     - The fitted C_S moved further from the drawn value at every corner.
   * - Recovery of the rail between the steps as well as after the last
     - Further from the drawn value.
   * - Fit on 12 codes (fine 0, 15, 16 and 31 of every coarse setting)
     - Two corners failed to converge.
   * - The simulated rail at the reading window instead of the restored
       model rail (a diagnosis, since the model must not need a transient)
     - Model error 0.19 to 0.28 %, but C_S about 7 % below the drawn value
       at every corner, which fails at ff.
   * - An offset for the charge that each charge switch injects as it opens
       (30 to 40 mV at the output on a tt train)
     - C_S about 20 % low.

The two remaining causes are the LDO's DC error against the ladder
relation, which the model takes as exact, and the output's own parasitic
and the charge injected as switches open, which the model has no place for.
Both are circuit levers (loop gain of the LDO, switch sizes at the output)
rather than model terms, and they stay open in the pending list.

The fit after the LDO change
----------------------------

The LDO now regulates with a lower load at the first stage's output
("Changes to the plan", section "The LDO at full load"). Its crossover at
no load fell from about 2 to 1 MHz with C_DEC alone, its DC error against
the ladder relation grew at code 0 (10 to 25 mV high, against about 7 mV
before), and its τ at 1 mA, the current with which it puts back a step's
droop, is 19 to 26 ns over the corners with C_DEC alone. Every attempt
below was a full ``codes`` run at all seven corners on the schematic of
``pulser``; a corner passes when the fitted C_S lies in the drawn spread of
107.39 to 137.10 pF and the fitted C_P between zero and a tenth of the
drawn C_S.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corners that pass
     - Corners that fail
   * - τ at no load, as before the change
     - none
     - all seven, C_S 185 pF at tt
   * - τ at the top code's average load of 70 µA
     - tt, tt at -40 °C, ff at -40 °C
     - C_S 146.6, 137.8 and 149.3 pF at 125 °C (tt, ss, ff), C_P
       -0.09 pF at ss, -40 °C
   * - the LDO's DC error: 2 µA of bias into the second stage, the bleed cut
       to 4 µA, τ at 70 µA
     - the same and ss, -40 °C
     - C_S 159.8, 165.2 and 148.9 pF at 125 °C
   * - the same bias, τ at 1 mA
     - tt, tt at -40 °C, ff at -40 and 125 °C
     - C_S 137.9 and 139.9 pF at tt and ss, 125 °C, C_P -0.17 pF at ss,
       -40 °C
   * - no extra bias, τ at 1 mA (kept)
     - tt at -40, 27 and 125 °C, ff at -40 and 125 °C
     - C_P -0.56 and -0.42 pF at ss, -40 and 125 °C, with C_S 115.9 and
       119.3 pF inside the spread

The extra bias was dropped because it cost the extracted tile's margin at
no load ("Changes to the plan", section "The LDO at full load") and did not
help the fit. The charge that the output switches inject as they open, the
other circuit lever of "Attempts at the corners outside the spread", was
not tried. It needs a dummy switch on the complement of ph2 in every
module, which the level converters of ph2 do not provide, and it belongs to
the post-extraction closure of the block.

With τ at 1 mA (``signoff sim signoff/pulser.toml codes --schematic`` on
the schematic of this change):

.. list-table::
   :header-rows: 1

   * - Corner
     - τ, C_DEC / all (ns)
     - C_S drawn (pF)
     - C_S fit (pF)
     - C_P fit (pF)
     - Model error, fit / held / all (%)
     - cal_err (LSB)
   * - tt
     - 22.1 / 48.8
     - 121.81
     - 114.74
     - 0.06
     - 0.73 / 0.75 / 0.75
     - 0.978
   * - tt, -40 °C
     - 20.8 / 46.0
     - 121.81
     - 113.80
     - 0.02
     - 0.60 / 0.68 / 0.68
     - 0.933
   * - tt, 125 °C
     - 24.7 / 54.5
     - 121.81
     - 125.71
     - 0.63
     - 0.99 / 1.27 / 1.27
     - 1.076
   * - ss, -40 °C
     - 21.6 / 47.4
     - 137.10
     - 115.94
     - -0.56 (outside)
     - 0.53 / 0.77 / 0.77
     - 1.006
   * - ss, 125 °C
     - 26.1 / 57.4
     - 137.10
     - 119.32
     - -0.42 (outside)
     - 0.84 / 0.87 / 0.87
     - 1.070
   * - ff, -40 °C
     - 19.2 / 42.7
     - 107.39
     - 108.26
     - 0.48
     - 0.66 / 0.81 / 0.81
     - 0.868
   * - ff, 125 °C
     - 22.6 / 50.1
     - 107.39
     - 128.81
     - 1.69
     - 1.12 / 1.72 / 1.72
     - 1.163

The model error stays under 1.8 % at every corner against the 3 % row, but
ss at -40 and 125 °C print 99 since their fit needs a C_P below zero, and
the row stays on the pending list. cal_err_lsb, a stretch row, lies
between 0.87 and 1.16 LSB, above the 0.70 to 0.84 LSB of the old LDO,
because the larger error of V_DDR at code 0 shows in the coarse-0 requests.
ff at -40 °C passes by 0.87 pF of fitted C_S over the spread's lower end.

