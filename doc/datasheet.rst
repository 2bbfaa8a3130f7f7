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
