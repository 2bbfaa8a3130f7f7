Datasheet
=========

Every figure here comes from the extracted netlists that signoff writes, at
the corners of the locked limits files. Where a bench has a supply, it is at
3.3 V, which is V_DDI for the pulser. The pulser is not characterised at
another supply. At 3.6 V (ff) the LDO's quiescent current exceeds the 100 uA
limit, and at 3.0 V (ss, -40 °C) its phase margin falls below 45 degrees
("Design review", section "Review of the pulser's documents"). The pulser is
not laid out yet, so this page covers the primitives only, and its schematic
figures are in "Pulser".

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
are from ``signoff run signoff/prims.toml`` in the CI run of commit 70cda82,
with the dummies at the finger pitch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst over the seven corners
     - Limit
   * - systematic input offset
     - 0.0372 mV (ss, 125 C)
     - 0.5 mV
   * - drain capacitance mismatch
     - 0.623 % (ff, -40 C)
     - 2 %
   * - mirror ratio error
     - 0.140 % (ff, -40 C)
     - 1 %

The offset comes from the wiring, and gate B must sit 0.037 mV above gate A
to balance the drains. A solve of the extracted resistors alone with the
devices' own gm gives the same figure, and the schematic gives zero
(``tests/hand.tcl pair``). Each drain carries about 9.6 fF at tt, of which
6.55 fF is the devices' and 2.95 to 3.0 fF the wiring's.

The mirror's output over input current is 4.0047 at tt, again from the wiring
(``tests/hand.tcl mirror`` gives +0.119 % against +0.1186 % simulated). With
the dummies on their own diffusion the error was 0.0185 %. Magic's resistance
extraction gives each device on a diffusion strip a contact path of its own.
An end finger of BBBBAABBBB shares its source strip with a dummy, which
carries no current, so the end finger's current also flows through the
dummy's path. The two end output fingers then see a source about 0.6 mV
higher than the inner ones at tt. The wiring solve of ``tests/hand.tcl mirror``
reproduces the error from these resistances.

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
