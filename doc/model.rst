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
alone and with both C_S, interpolated linearly in the rail's capacitance
after the last step (C_DEC, the modules still on the rail and the stack's
input). ``codes`` runs those loop cases again at its own corner.

At tt, coarse 2, fine 31 with the drawn values (C_S 121.8 pF, C_P 1 pF,
C_DEC 196.5 pF, V_DDR 1.734 V, τ 85 ns, 325 ns from the last step to the
window), the rail falls to 1.696, 1.644 and 1.563 V through the three
steps, and the model gives 4.658 V, where an ideal rail gives 4.783 V. The
``top`` bench read 4.661 V there on the schematic.
