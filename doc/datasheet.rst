Datasheet
=========

Every figure here comes from the extracted netlists that signoff writes, at
the corners of the locked limits files. The pulser is not built yet, so this
page covers the primitives only.

Switch
------

``hav::switch -dev pfet_g5v0d10v5 -w 40 -fingers 8 -ring n``, extracted with
wire resistance, at |V_GS| = 3.3 V and |V_DS| = 0.1 V. The figures are from
``signoff run signoff/prims.toml`` in the CI run of commit a34e888.

.. list-table::
   :header-rows: 1

   * - Corner
     - On-resistance (ohm)
   * - tt, 27 C
     - 194.2
   * - tt, -40 C
     - 162.2
   * - tt, 125 C
     - 237.0
   * - ss, -40 C
     - 170.2
   * - ss, 125 C
     - 249.7
   * - ff, -40 C
     - 154.6
   * - ff, 125 C
     - 224.8

The limit is 260 ohm. The devices alone give 178.6 ohm at tt (eight times
one finger's current in ngspice, ``tests/hand.tcl ron``), so wiring and
contacts add about 9 %. The cell is 141.3 um2.

MiM array
---------

``hav::caparray -unit cap_mim_m3_1 -rows 6 -cols 6 -shield m2``, with the
shield at ground, driven at 1 MHz (same run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Density (fF/um2)
     - Bottom plate to shield (% of the array)
   * - tt
     - 1.924
     - 4.55
   * - ss
     - 2.155
     - 4.06
   * - ff
     - 1.706
     - 5.13

The limit on density is 1.2 fF/um2. The kit's area and periphery values give
29.35 pF, or 1.847 fF/um2 over the 15,886 um2 cell, 4 % under the extracted
tt figure (``tests/hand.tcl cap``). The array reads 30.56 pF at tt, of which
1.32 pF is the metal4 sheet's own coupling to the bottom plate.

The flying capacitor of the pulser, ``hav::caparray -unit cap_mim_m3_1 -rows
10 -cols 15`` with no shield, is 127.3 pF at tt (112.9 pF at ff, 142.6 pF at
ss) on 65,668 um2. Its bottom plate carries 0.855 pF to the substrate, 0.67 %
of the array at tt, which is part of C_P in the pulser's charge sharing
(``signoff sim signoff/prims.toml capflying``). The stacked reservoir,
``-rows 11 -cols 11 -stack 2``, takes 55,338 um2.

Pair and mirror
---------------

``hav::pair -dev nfet_g5v0d10v5 -w 4 -l 0.6 -m 4 -pattern ABBA -dummies 1
-ring p`` and ``hav::mirror -dev pfet_g5v0d10v5 -ratio 1:4 -pattern centroid
-ring n``, both extracted with wire resistance. The pair runs at a 1.5 V
common mode on a 15 uA tail with both drains held at 2.0 V, and the mirror
at 10 uA in with the output drain held at the input's voltage. The figures
are from ``signoff run signoff/prims.toml`` at commit 4fe2f44.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst over the seven corners
     - Limit
   * - systematic input offset
     - 0.0312 mV (ss, 125 C)
     - 0.5 mV
   * - drain capacitance mismatch
     - 0.673 % (ff, -40 C)
     - 2 %
   * - mirror ratio error
     - 0.0185 % (ff, -40 C)
     - 1 %

The offset comes from the wiring, and gate B must sit 0.031 mV above gate A
to balance the drains. A solve of the extracted resistors alone with the
devices' own gm gives the same 0.031 mV, and the schematic gives zero
(``tests/hand.tcl pair``). Each drain carries about 9.3 fF at tt, of which
6.55 fF is the devices' and 2.7 to 2.8 fF the wiring's. The mirror's output
over input current is 4.0006 at tt, again from the wiring
(``tests/hand.tcl mirror``).

R-2R ladder
-----------

``hav::r2r -unit res_xhigh_po -bits 5 -dummies 2``, extracted with wire
resistance, driven as a voltage-mode DAC at 1.0 V full scale, all 32 codes by
operating point (``signoff run signoff/prims.toml`` with the 50 um unit).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - systematic DNL, worst corner
     - 0.0059 LSB (ff)
     - 0.1 LSB
   * - DNL over 40 mismatch samples at tt, largest
     - 0.180 LSB
     - 0.5 LSB

The systematic DNL is the wiring's. A nodal solve of the extracted network,
with every unit's resistance from the kit's equations, gives 0.00498 LSB at
tt against 0.00503 LSB simulated, and no code differs by more than 0.0003 LSB
(``tests/hand.tcl r2r``). The unit is 73.5 kohm at tt. ngspice runs the
xhigh_po body as a behavioural resistor without its temperature coefficient,
so the figures at -40 C and 125 C equal those at 27 C. The model card's
coefficients would change every unit alike and leave the DNL as it is.
