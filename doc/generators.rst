Generator reference
===================

The ``hav`` package runs inside Magic with the sky130A technology loaded.
Every command checks all of its arguments first and refuses a bad one with a
one-line error, so a refused call writes nothing. A good call draws the cell
into ``build/mag``, writes its subcircuit into ``build/spice`` and returns the
cell name. Coordinates are kept in Magic's internal units of 5 nm, so every
length a user gives must lie on the 5 nm grid.

Leaves
------

The leaves in ``leaf/`` are drawn by hand as plain ``.mag`` text, one cell per
file. No kit cell or device-generator output is used.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Contents
   * - ``hav_nfet5_finger``
     - one nfet_g5v0d10v5 gate at W = 0.42 um, L = 0.5 um, with a contacted
       source and drain strip on each side (licon, li1, mcon, met1)
   * - ``hav_pfet5_finger``
     - the same for pfet_g5v0d10v5, inside an n-well that encloses the
       diffusion by 0.33 um
   * - ``hav_ptap_straight``, ``hav_ntap_straight``
     - a 1 um long, 0.41 um wide piece of p-tap or n-tap ring with contacts,
       li1 and met1; the n-tap piece carries its own n-well
   * - ``hav_ptap_corner``, ``hav_ntap_corner``
     - the 0.41 um square corner piece, whose li1 and met1 reach all four
       sides so that it needs no rotation
   * - ``hav_mim1_unit``
     - one cap_mim_m3_1 unit, a 20 x 20 um capm plate on a metal3 bottom
       plate that fills the 20.84 um cell, with a via3 array over the plate
       and metal4 over the whole cell
   * - ``hav_mim2_unit``
     - one cap_mim_m3_2 unit of the same size for the second layer, on metal4,
       with a via4 array and metal5
   * - ``hav_xres_unit``
     - one res_xhigh_po resistor 1.41 um wide, with a 49.84 um body between
       two slot contacts, which is l = 50 um between the contacts' front ends
       as the kit counts it, and li1, mcon and met1 on each contact

A finger leaf is drawn at the device minimum and carries two labels that mark
its stretch lines: ``stretch_w`` runs across the diffusion halfway up, and
``stretch_l`` runs down the middle of the gate.

Derived fingers
---------------

For each width and length that a command needs, ``hav::finger`` copies the
leaf into a new cell in ``build/mag`` (for example ``hav_pfin_w5_l0p5``) and
stretches it with Magic's ``stretch`` command, first upward across
``stretch_w`` and then rightward across ``stretch_l``. The stretch drags the
diffusion, the gate, the contact areas and the metal along with it, and Magic
cuts the longer contact areas into arrays when it writes GDS. The gate of the
derived cell is then measured, and the command fails if it is not the size
that was asked for. The labels are erased from the derived cell.

The finger leaves also mark the middle of each source and drain strip
(``stretch_sl`` and ``stretch_sr``). A strip stretched there by 0.34 um holds
a second column of contacts. ``hav::switch`` asks for two columns, because
every p+ diffusion contact is several hundred ohms in the extraction and one
column added about 15 % to the on-resistance of the README switch. With two
columns the extracted on-resistance at ss and 125 C came to 249.7 ohm
against the 260 ohm limit (``signoff run signoff/prims.toml``, switch bench,
wire resistance extracted).

Because fingers only ever grow from the leaf, a finger below 0.42 um wide or
0.5 um long is refused before anything is drawn.

hav::switch
-----------

::

    hav::switch -dev nfet_g5v0d10v5|pfet_g5v0d10v5 -w TOTAL -fingers F -ring p|n [-l L]

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``-dev``
     - the 5 V device, nfet_g5v0d10v5 or pfet_g5v0d10v5
   * - ``-w``
     - total width in um, split evenly into the fingers
   * - ``-fingers``
     - finger count, at least 1
   * - ``-ring``
     - tap type of the guard ring, ``p`` for an NMOS and ``n`` for a PMOS
   * - ``-l``
     - gate length in um, 0.5 by default

The fingers are placed side by side on the pitch of the derived finger, so
neighbours share a source or drain strip. Strips alternate between source and
drain from the left, starting with a source, which puts sources at both ends
when F is even. Source strips run down to a met1 source bus below the
fingers, and drain strips run up to a met1 drain bus above them. The gates
join a poly strap above the diffusion, covered by li1 over a row of poly
contacts, and the gate pin is a met1 pad at the strap's left end.

The ring is tiled from the straight and corner leaves around everything drawn,
with 0.4 um of clearance. On the right the ring stands 0.44 um from the last
diffusion strip, above the 0.37 um that the tap spacing rules ask for. The
ring is rounded up to whole 1 um pieces on the left and top, where there is
only the gate pad and the drain bus. For a PMOS the n-well covers the whole
ring with 0.33 um to spare.

The pins are labelled on met1 and ordered ``d g s b``, with ``b`` on the
ring. The cell name records the arguments, as in ``sw_p_w40_f8_l0p5_rn``.

The subcircuit is written after the cell is saved, from what the layout
holds. The writer counts the finger instances in the saved cell and measures
the gate of the finger cell, then writes one device line with that W and L,
``nf=1`` and ``m`` equal to the count::

    .subckt sw_p_w40_f8_l0p5_rn d g s b
    X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 m=8
    .ends

Errors
~~~~~~

.. list-table::
   :header-rows: 1

   * - Call
     - Message
   * - ``-dev nokit``
     - unknown device nokit (known: nfet_g5v0d10v5, pfet_g5v0d10v5)
   * - ``-w 0.415 -fingers 1``
     - W 0.415 is below the minimum of 0.42 um
   * - ``-w 0.83 -fingers 2``
     - finger width 0.415 is below the minimum of 0.42 um
   * - ``-l 0.495``
     - L 0.495 is below the minimum of 0.5 um
   * - ``-w 1.0025``
     - W 1.0025 is off the 5 nm grid
   * - ``-w 1.005 -fingers 2``
     - W 1.005 does not split into 2 fingers on the 5 nm grid
   * - ``-fingers 0``
     - finger count 0 must be a whole number of at least 1
   * - ``-ring x``, or ``-ring p`` with a PMOS
     - ring type x must be p or n, or a pfet_g5v0d10v5 needs a n ring
   * - ``-width 3``
     - unknown option -width, followed by the usage

hav::caparray
-------------

::

    hav::caparray -unit cap_mim_m3_1 -rows R -cols C [-shield none|m2] [-stack 1|2] [-dummies N]

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``-unit``
     - the kit device of the first layer, cap_mim_m3_1
   * - ``-rows``, ``-cols``
     - active units, at least 1 each
   * - ``-shield``
     - ``m2`` puts a metal2 plate under the whole array on its own pin
   * - ``-stack``
     - ``2`` adds a cap_mim_m3_2 unit over every active unit, in parallel
   * - ``-dummies``
     - rings of dummy units around the active ones, 0 by default

The unit leaf fixes the plate at 20 x 20 um. capm units must stand 0.84 um
apart, so a unit fills (20 / 20.84)^2 = 92 % of its cell, against 85 % for a
10 um unit and 95 % for a 30 um one. At 20 um one unit is 0.8 pF, which sizes
the pulser's 120 pF flying capacitors to 150 units and its 200 pF reservoir
to 121 stacked units, fine enough for both. The pitch is the width of the
leaf's bottom plate, so neighbouring units share one metal3 sheet.

The generator paints one metal4 sheet over the active units, 0.2 um inside
their cells, which joins every top plate. The bottom plate is the metal3
sheet, grown by a margin of 0.5 um (3 um for a stack) around the array. The
pins are ``top`` on metal4, ``bot`` on metal3 and, with a shield, ``shield``
on metal2. The shield is never tied to either plate inside the cell.

In a stack the second layer's bottom plate is the metal4 sheet, so its top
plate, the metal5 sheet, is tied to the bottom-plate net through a metal4
island with via3 and via4 rows in the left margin. The stack then has more
plate area on the ``bot`` net, which is why the pulser keeps its flying
capacitors single-layer and stacks only the reservoir. The island stands
1.34 um from the nearest second plate, as cap2m.11 requires.

Dummy units get their own metal4, which forms a ring on the bottom-plate net
0.4 um from the active sheet and is tied down to metal3 by via3 rows in the
margin. A dummy therefore has both plates on ``bot``, and LVS drops it as a
shorted device. A stacked array cannot have dummies, because a second-layer
dummy needs metal4 under it within 0.7 um of the next active plate, where
cap2m.11 asks for 1.34 um, so that combination is refused.

The subcircuit counts the unit instances of the saved cell by leaf and by
instance name, and measures the plate of each leaf::

    .subckt cap_m3_r3_c3_d1 top bot
    X0 bot bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=16
    X1 top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=9
    .ends

Each array also gets ``build/spice/NAME.area`` with its cell area as a SPICE
parameter, which the density bench divides by.

.. list-table::
   :header-rows: 1

   * - Call
     - Message
   * - ``-unit nokit``
     - unknown unit nokit (known: cap_mim_m3_1)
   * - ``-rows 0`` or ``-cols 0``
     - row count 0 must be a whole number of at least 1
   * - ``-shield m1``
     - unknown shield layer m1 (known: none, m2)
   * - ``-stack 3``
     - stack 3 must be 1 or 2
   * - ``-dummies -1``
     - dummy ring count -1 must be a whole number of at least 0
   * - ``-stack 2 -dummies 1``
     - a stacked array cannot have dummies

hav::pair and hav::mirror
-------------------------

::

    hav::pair -dev D -w FINGER_UM -m FINGERS_PER_SIDE -ring p|n [-l UM] [-pattern ABBA|centroid] [-dummies N]
    hav::mirror -dev D -ratio IN:OUT -ring p|n [-w UM] [-l UM] [-pattern centroid] [-dummies N]

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``-w``, ``-l``
     - one finger's width and length; the pair's L is 0.5 um by default, the
       mirror's W and L are 2 um and 1 um
   * - ``-m``
     - fingers per side of the pair, an even number of at least 2
   * - ``-pattern``
     - ``ABBA`` puts the pair in one interdigitated row, ``centroid`` in two
       rows, the second the first with A and B swapped; the mirror is always
       common-centroid
   * - ``-ratio``
     - input and output units of the mirror, two positive whole numbers
   * - ``-dummies``
     - dummy fingers at each end of every row, 1 by default

Both commands share one placer. The fingers of a row stand on one pitch and
share their diffusion strips, which alternate between source and drain. A
strip between two devices must be a source, so the devices change only on
source strips. The pair therefore places ABBA in two-finger units (AA BB BB AA)
when M is a multiple of 4, which also gives both drains the same number of
inner strips, and in single fingers (A B B A) otherwise, where drain A takes
the two end strips. A mirror unit is always two fingers with a shared drain,
and the units form one row that reads the same both ways (B B A B B for 1:4).
When both sides of the ratio are odd no such row exists, so every unit is
doubled, and the ratio stays.

Dummies continue the row's diffusion at the finger pitch, so the end fingers
have a neighbour at the same distance as every inner finger. For the README
pair that is 0.88 um on both sides of AABBBBAA. A dummy's strips join the net
of the end strip beside it, which is the source in every row of two-finger
units and a drain in a single-finger row (drain A at both ends of A B B A, A
on the left and B on the right of each centroid row). Each dummy is therefore
shorted and carries no current. Its gate pad has no via, and a met1 bar joins
the pads of each end and runs out to the ring, so the gates sit on ``b``,
which keeps an NMOS dummy off against a p ring and a PMOS dummy against an n
ring. The subcircuit lists the dummies with these terminals (``s b s b`` in
the README pair), and LVS drops them as shorted devices.

Each gate has a contacted poly head below its row, A's 0.72 um and B's 1.42 um
below the diffusion, and a met2 strap joins each device's heads. The straps
have the same length. Above the row, three met2 buses carry drain A, the
source and drain B. Every strip's met1 column crosses all three buses and
drops one via1 on its own, so both drains see the same metal and the same
via count. The common-centroid pair has a second row above the buses,
mirrored, with three buses of its own, and met3 joins at the sides connect
the two rows: source on both sides, drain A and gate A on the left, drain B
and gate B on the right, each across the same three tracks. The mirror ties
its one gate strap to the drain A bus with a met2 join on the left, which
makes the input diode-connected in the cell.

The ring is tiled around the whole cell with 0.4 um of clearance. The pins
are ``da db ga gb s b`` for the pair and ``din dout s b`` for the mirror, on
met2 but for ``b`` on the ring's met1.

.. image:: pictures/pr_n_w4_l0p6_m4_abba_d1_rp.png
   :alt: hav::pair -dev nfet_g5v0d10v5 -w 4 -l 0.6 -m 4 -pattern ABBA -dummies 1 -ring p

.. image:: pictures/mr_p_1to4_w2_l1_d1_rn.png
   :alt: hav::mirror -dev pfet_g5v0d10v5 -ratio 1:4 -pattern centroid -ring n

The pictures are drawn by ``make pictures`` with ``doc/render.py`` from the
GDS that Magic writes.

.. list-table::
   :header-rows: 1

   * - Call
     - Message
   * - ``hav::pair -m 3`` or ``-m 0``
     - M 3 must be an even number of fingers per side, at least 2
   * - ``hav::pair -pattern ABAB``
     - unknown pattern ABAB (known: ABBA, centroid)
   * - ``hav::mirror -ratio 1:0``, ``a:4`` or ``1:4:2``
     - ratio 1:0 must be two positive whole numbers, as 1:4
   * - ``hav::mirror -pattern ABBA``
     - unknown pattern ABBA (known: centroid)
   * - ``-dev nokit``, ``-w 0.415``, ``-ring q``, an unknown option
     - as for ``hav::switch``

hav::r2r
--------

::

    hav::r2r -unit res_xhigh_po -bits B [-dummies N]

The ladder has B nodes n0 to n(B-1), with n(B-1) on the pin ``out``. Each
bit has a 2R leg from its node to the pin ``b<k>``, a series R joins
neighbouring nodes, and a 2R terminates n0 on the pin ``term``. Every R is
one unit of the leaf and every 2R two units in series, so the ladder is
3B + 1 units. The units stand side by side on a pitch of the resistor's
width plus 0.5 um. The MSB leg takes the two middle columns, the other legs
follow alternately right and left of it in falling significance, and the
series units and the termination take the ends. Each 2R sits on two
neighbouring columns, joined at the bottom by met1.

Each end of a unit rises or falls on a met1 column to a met2 track above or
below the row, one track per net, and a net that has ends on both sides is
joined by a met3 column right of the row. N dummy units at each end have
both ends on the pin ``dum``. A p-tap ring around the whole ladder is the
resistors' substrate terminal, on the pin ``sub``. The ports are ``out``,
``b0`` to ``b<B-1>``, ``term``, ``dum`` when there are dummies, and ``sub``.

The unit's width is 1.41 um, one of the kit's fixed widths, and its length
sets the matching. The kit's model gives the body a relative mismatch of
4.64 % over the square root of W·L in um², 0.71 % for a 30 um unit and
0.55 % for a 50 um one. At 30 um the MSB DNL of the 5-bit ladder had a sigma
of 0.102 LSB over 300 mismatch samples of the schematic (``signoff sim
... r2r --corner tt --samples 300``), which is 0.31 LSB at 3 sigma, over the
0.25 LSB we aim for. The sigma goes as one over the square root of L, so the
unit is 50 um long, for about 0.079 LSB, or 0.24 LSB at 3 sigma. The unit is
then 73.5 kohm at tt. In the 40 mismatch samples of the extracted 5-bit
ladder the largest DNL was 0.180 LSB (``signoff run signoff/prims.toml``).

The subcircuit has one line per unit, with its nets read from the instance
names of the saved cell and its length measured on the leaf::

    X10 out m4 sub sky130_fd_pr__res_xhigh_po_1p41 l=50

.. list-table::
   :header-rows: 1

   * - Call
     - Message
   * - ``-unit nokit``
     - unknown unit nokit (known: res_xhigh_po)
   * - ``-bits 0``
     - bit count 0 must be a whole number of at least 1
   * - ``-dummies -1``
     - dummy count -1 must be a whole number of at least 0

hav::rstring
------------

::

    hav::rstring -unit res_xhigh_po -units N [-dummies D]

A string is N units of the ladder's own leaf in series, on the ladder's
pitch, so that a divider drawn with it matches the ladder. The units turn at
every end, and the two neighbours at each turn share one met1 bar over their
contacts. Tap k lies between units k-1 and k, from ``t0`` at the top of the
first unit to ``t<N>``, and every tap is a met1 pin on its bar. D dummy
units at each end carry met1 over their whole length and join the end tap
beside them, so LVS drops them as shorted. The p-tap ring is the pin
``sub``, as in the ladder. The cell is ``rs_u<N>_d<D>``.

The LDO draws R1, R2, its bias string and its soft-start resistor with it,
each with one dummy at each end. Only the end taps are wired in the tile,
and LVS merges the units in between, so R2's eleven units are compared as
one resistor of l = 550 um.

Size bounds
-----------

Every size option has an upper bound, and a call past it is refused with the
usual one-line error before anything is drawn. At each bound a cell is about
as large as a SKY130 user project area, 2.92 mm by 3.52 mm, so no design on
this process needs more. Where two options set one dimension together, the
bound is on what they make, such as the fingers of a cell or the gate length
along a row. The bounds are kept in the dict ``hav::limits`` in
``tcl/hav/hav.tcl``.

.. list-table::
   :header-rows: 1

   * - Command
     - Option
     - Bound
     - Reason
   * - ``hav::switch``
     - ``-w``
     - 9000000 um in total
     - At L = 0.5 um the cell covers 10.1 mm², nearly the 10.3 mm² of the user
       project area.
   * - ``hav::switch``
     - ``-w`` over ``-fingers``
     - 3500 um for one finger
     - The cell is 3.50 mm tall.
   * - ``hav::switch``
     - ``-fingers``
     - 3000
     - The row is 3.36 mm long at L = 0.5 um.
   * - ``hav::switch``, ``hav::pair``, ``hav::mirror``
     - ``-l``
     - 3500 um of gate along a row (fingers in the row times L)
     - The gates alone are as long as the user project area.
   * - ``hav::caparray``
     - ``-rows``, ``-cols``, ``-dummies``
     - 168 units on each side, rows or columns plus two per dummy ring
     - 168 units of 20.84 um make 3.50 mm.
   * - ``hav::pair``
     - ``-w``
     - 1750 um
     - The two rows of a centroid pair make a cell 3.51 mm tall. ABBA has the
       same bound, so the pattern never decides whether a W is accepted.
   * - ``hav::pair``, ``hav::mirror``
     - ``-m``, ``-ratio``, ``-dummies``
     - 4400 fingers in the cell, dummies included
     - One row of 4400 fingers is 3.44 mm long at L = 0.5 um. Two such rows
       took 197 s to build, so a centroid pair has the same bound in total.
   * - ``hav::mirror``
     - ``-w``
     - 3500 um
     - The cell is 3.51 mm tall.
   * - ``hav::r2r``
     - ``-bits``, ``-dummies``
     - 1600 units in a row, 3B + 1 plus two per dummy
     - 533 bits make a ladder 3.46 mm long.
   * - ``hav::rstring``
     - ``-units``, ``-dummies``
     - 1600 units in a row, N plus two per dummy
     - The string is as long as the ladder at its bound.

A mirror unit is two fingers, or four when both ratio numbers are odd. Each
number of a ratio, M and every dummy count is also refused on its own when it
is past the bound of the cell that it sets.

The table below gives the time that Magic 8.3.629 takes to build a cell at
the bounds, on one core of this machine. Build time grows faster than the
instance count, so the largest cells take minutes. The test suite builds
only the cells that take a few seconds and checks the others up to the first
drawing step. The slowest mixes draw past the die in one direction, because
the gate bound leaves out the diffusion strips between the gates.

.. list-table::
   :header-rows: 1

   * - Call
     - Cell
     - Time
   * - ``hav::switch -w 7000 -fingers 2``
     - 0.006 x 3.50 mm
     - 4 s
   * - ``hav::switch -w 3000 -fingers 3000``
     - 3.36 x 0.006 mm
     - 11 s
   * - ``hav::switch -w 9000000 -fingers 3000``
     - 3.36 x 3.00 mm
     - 28 s
   * - ``hav::switch -w 3500 -fingers 1 -l 3500``
     - 3.50 x 3.51 mm
     - 32 s
   * - ``hav::switch -w 9000000 -fingers 3000 -l 1.165``
     - 5.36 x 3.00 mm
     - 43 s
   * - ``hav::caparray -rows 168 -cols 1``
     - 0.02 x 3.50 mm
     - 0.03 s
   * - ``hav::caparray -rows 168 -cols 168``
     - 3.50 x 3.50 mm
     - 107 s
   * - ``hav::caparray -rows 1 -cols 1 -dummies 83``
     - 3.48 x 3.48 mm
     - 121 s
   * - ``hav::pair -w 1750 -m 2 -pattern centroid``
     - 0.012 x 3.51 mm
     - 5 s
   * - ``hav::pair -w 1 -m 2 -dummies 0 -l 875``
     - 3.50 x 0.007 mm
     - 6 s
   * - ``hav::pair -w 1 -m 2 -dummies 2198``
     - 3.44 x 0.007 mm
     - 25 s
   * - ``hav::pair -w 1 -m 2200 -dummies 0``
     - 3.43 x 0.007 mm
     - 38 s
   * - ``hav::pair -w 1750 -m 2200 -dummies 0 -l 0.795``
     - 4.73 x 1.76 mm
     - 71 s
   * - ``hav::mirror -w 3500 -ratio 1:4``
     - 0.020 x 3.51 mm
     - 5 s
   * - ``hav::mirror -ratio 1:1 -dummies 0 -l 437.5``
     - 3.51 x 0.007 mm
     - 5 s
   * - ``hav::mirror -ratio 1:2 -dummies 2197 -l 0.5``
     - 3.44 x 0.007 mm
     - 26 s
   * - ``hav::mirror -ratio 2198:2 -dummies 0 -l 0.5``
     - 3.44 x 0.007 mm
     - 60 s
   * - ``hav::mirror -w 3500 -ratio 2:2198 -dummies 0 -l 0.795``
     - 4.73 x 3.51 mm
     - 88 s
   * - ``hav::r2r -bits 1 -dummies 798``
     - 3.06 x 0.06 mm
     - 9 s
   * - ``hav::r2r -bits 533``
     - 3.46 x 1.02 mm
     - 20 s

Magic keeps every coordinate below 2^30 - 4 internal units, about 5.4 m at
5 nm. In Magic 8.3.629 a shape painted up to that edge leaves a wrong
bounding box, and a shape painted or stretched past it ends Magic with a
segmentation fault. The ``hav::switch -w 1e9 -fingers 2`` that crashed a
session stretched its finger by 1e11 internal units. Well short of that
edge, ``hav::finger`` stretches and measures a finger within 5 mm of its
origin, so a finger longer than 5 mm came out short and was refused only
after its file had been written. With the bounds no finger is longer than
3.5 mm, and the longest cell, 5.36 mm, uses about a thousandth of Magic's
range.

Sizes are read as plain decimal digits with an optional point, such as
``4``, ``0.5`` or ``.5``. Tcl itself would read ``0x10`` as 16, ``010`` as
octal 8 and ``1e9`` as a number, so these are refused, as are ``nan``,
``inf``, blanks, a plus sign and units (``4u``). A minus sign is read, and
the minimum then refuses the value. Exponents are refused even where they
would be harmless (``4e0``), because no size here needs one and a single
rule gives clearer errors. Any option whose value holds a control character,
such as a line break, is refused, so every error stays on one line.

.. list-table::
   :header-rows: 1

   * - Call
     - Message
   * - ``hav::switch -w 0x10``
     - W 0x10 must be written in plain decimal digits, such as 0.5
   * - ``hav::switch -w 4u``
     - W 4u is not a number
   * - ``hav::caparray -rows 169``
     - row count 169 is above the maximum of 168
   * - ``hav::caparray -rows 167 -cols 1 -dummies 1``
     - row count 167 with dummy ring count 1 makes the array 169 units tall,
       above the maximum of 168
   * - ``hav::pair -m 2202 -dummies 0``
     - M 2202 with dummy count 0 makes 4404 fingers, above the maximum of 4400
   * - ``hav::switch -w 2 -fingers 2 -l 1750.005``
     - 2 fingers of L 1750.005 um make 3500.01 um of gate in a row, above the
       maximum of 3500 um

hav::block
----------

``hav::block pulser -coarse 3`` draws the pulser's tiles and returns their
names. Each tile is a layout cell named after its subcircuit in
``cells/``, so that it can be signed off against that subcircuit port for
port (``signoff/tiles.toml``). ``-coarse`` counts the coarse settings, 1 to
3. With 1 the SAM tile is left out. ``hav::block -help`` prints the usage,
and anything else is refused with a one-line error before a cell is drawn.

Every tile is drawn by ``hav::tile`` from a list of its devices. Each entry
names an instance, the hav command that makes its cell and the net on each
of the cell's pins:

.. code-block:: tcl

   hav::tile pl_lcs {in out outb vddl vddi vss} {
       {xip {hav::switch -dev pfet_g5v0d10v5 -w 1 -fingers 1 -ring n} {d inb g in s vddl b vddl}}
       ...
   }

Every cell sits inside its own guard ring, so a floating PMOS gets an
n-well of its own tied to the net on its ``b`` pin. How the rows, the
channel and the stubs are laid out is described under "Tiles" below.

A tile's options can name wide nets, the nets that carry the pulse current
in the module tiles. A wide net's track takes ``lanes`` tracks of the
channel and is drawn as one met4 wire across them. Each of its stubs takes as many places
on the pitch where its pin is long enough, with a via array at each end, and
one place where the pin is not (the ring tie, or a sub-tile's port). The
option ``tight`` sets two neighbours that both sit in p-tap rings alone
``tapgap`` apart instead of ``gap``. The level converter, the latch and the
module tiles use it. The LDO does not. Its narrower converters and switches
would move the cells above its channel into a larger arrangement (about
30,700 um² by the cell's box), and its placement was tuned for phase margin.

.. code-block:: tcl

   hav::tile pl_omt {o1 vpulse ph1 ph2 vddl vddi vss} $devices {} {} {wide {o1 vpulse vss} tight 1}

.. list-table:: Tile values (``hav::tilerules``)
   :header-rows: 1

   * - Value
     - µm
     - Use
   * - gap
     - 3.0
     - between cells of a row, so that n-wells at different potentials stay
       2.3 µm apart
   * - tapgap
     - 1.2
     - between two cells in p-tap rings alone, with ``tight``, so that the
       HVI of each, 0.215 µm past its ring, stays 0.7 µm from the next
   * - margin
     - 1.0
     - between a row and the channel
   * - pitch
     - 0.8
     - stub to stub and track to track
   * - wire
     - 0.4
     - met3 stub and met4 track width
   * - via1, via
     - 0.26, 0.32
     - via1, and via2 and via3
   * - jog
     - 0.7
     - met2 from a via1 to its via2
   * - platespace
     - 0.3
     - via3 pad to a capacitor's bottom plate
   * - shortest
     - 0.8
     - shortest track, for met4's minimum area
   * - lanes
     - 2 places
     - taken by a wide net's track and stubs, which are 1.2 µm wide
   * - nudge
     - 0.05
     - step by which a cell moves right until its stubs find places

Guard-ring check
----------------

``hav::ringcheck CELL`` flattens the cell, reads its shapes back and floods
the area outside the tap shapes from every MOS gate. NMOS gates are tested
against p-tap and PMOS gates against n-tap. A gate is enclosed when its flood
never reaches the edge of the layout. The flood also steps diagonally, so two
ring pieces that touch only at a corner count as a gap, as they do
electrically. The check fails when any gate is not enclosed, when the cell
has no layout or cannot be read, and when it meets a device layer that it
does not know. A cell with no MOS device passes with none checked.

Extraction with capacitance only cannot see a missing ring, which is why the
project has this check. The planted faults ``ring_removed`` and
``ring_removed_pair`` in ``signoff/prims.toml`` leave the ring out of
``hav::switch`` and out of the pair and mirror, and each must make
``make ringcheck`` fail.

Tiles
-----

``hav::block pulser`` draws the pulser's tiles with ``hav::tile``, each a
layout cell named exactly like its subcircuit in cells/, so that signoff
compares them port for port (``signoff/tiles.toml``). A tile places hav
cells in rows from y = 0 up, a routing channel above them and more rows
above the channel. Every pin gets a vertical met3 stub to its net's met4
track in the channel. A met1 pin reaches its stub through a via1 and a short
met2 jog, and a MiM cap's top plate leaves on met4 past its bottom plate
before it drops to met3. The layout values are kept once, in the dict
``hav::tilerules``.

Stubs all run through the channel, so no two of them may share an x. Each
cell is placed at the lowest x from the left at which all of its pins find
a place on the stub pitch, and the places are kept. A stub from a lower
device row crosses the rows above it on met3, so cells without met3
(switches, pairs, mirrors and resistor strings) may stand anywhere there.
A cell with met3 of its own, such as a latch or level converter tile, is
moved right in an upper row until no stub from below passes within a pitch
of it. Level converters usually go in the bottom row, since their ports
leave few such gaps, and MiM caps at the top. Nets share a channel track
where their spans leave the pitch between them.

The rows above the channel start from the left each time, and a cell rests
on the highest cell under it, so a stack of short cells can stand beside a
tall one. The LDO tile uses this to put its error amplifier, its output
stage and its two MiM caps beside the ladder and the resistor strings.

A tile can name two rail nets, ``vss`` and ``vddi`` in the LDO. Their met1
pins in the device rows do not take a stub. They strap down on met2 (the
first net) or up (the second) to a met2 rail in the gap beside their row, and
each net's rails meet a met3 riser left of the rows that rises to its
track. Only cells without met2 of their own take straps. In the LDO 39
pins strap to rails instead of taking a stub.

.. list-table::
   :header-rows: 1

   * - Tile
     - Rows
     - Area
   * - ``pl_ldo``
     - five ``pl_lcs`` at the bottom, the ladder switches, bias, reference
       buffer and sink amplifier above them, then the channel, then the
       error amplifier between its replica and the feedback strings, the
       ladder and the bias strings, with the output stage and the MiM caps
       resting on them
     - 243.3 um wide, 28,410 um² (signoff)
   * - ``pl_samt``
     - the ph2 and ph1 converters at the bottom, M3, the bottom pull-down,
       the series gate and the latch above them, then the channel, then C_S
     - 315.2 x 253.0 um, 79,855 um² (signoff)
   * - ``pl_omt``
     - one row: the ph2 and ph1 converters, M7, the pass gate and the latch
     - 430.2 x 23.3 um, 10,112 um² (signoff)

The module tiles name their pulse-current nets wide: o, x, up, vddr and vss
in ``pl_samt``, and o1, vpulse and vss in ``pl_omt``. The vss track of
``pl_samt`` is about 250 um long, 10 ohm of met4 at 1.2 um where it would be
30 ohm at 0.4 um. The two converters side by side are 315.2 um, 1.6 um more
than C_S, and they set the width of ``pl_samt``. Its latch is a tile with
met3 of its own, so it stands in the second row over the ph1 converter
between the stubs of out and outb. ``pl_omt`` stays in one row, because two
rows would add more channel and gap than the row gives up (about 13,500 um²
by the cell's box).

The ``ldo`` bench runs on the extracted tile too (row ``ldo_pm`` in
``signoff/tiles.toml``). The least phase margin is 60.2 degrees, at ff and
125 C with C_DEC alone at code 31, where the schematic has 77.8. Most of the
loss is the 39 fF of wiring on n1, the first stage's output, which we found
by dropping the extracted capacitance one net at a time. Moving xm2, whose
gate is on n1, from the left end of its row to beside the pass device, over
the pair and mirror, raised the margin from 58.0 degrees.

Example instances
-----------------

``cells/prims.tcl`` holds the fixed list of instances that ``make prims``
builds and ``signoff/prims.toml`` names. The build stops if the two lists
differ.

.. list-table::
   :header-rows: 1

   * - Command
     - Cell
   * - ``hav::switch -dev pfet_g5v0d10v5 -w 40 -fingers 8 -ring n``
     - ``sw_p_w40_f8_l0p5_rn``, the README example
   * - ``hav::switch -dev nfet_g5v0d10v5 -w 100 -fingers 10 -ring p``
     - ``sw_n_w100_f10_l0p5_rp``, the NMOS half of the pulser's switches
   * - ``hav::switch -dev pfet_g5v0d10v5 -w 200 -fingers 20 -ring n``
     - ``sw_p_w200_f20_l0p5_rn``, the PMOS half
   * - ``hav::switch -dev nfet_g5v0d10v5 -w 10 -fingers 2 -l 1 -ring p``
     - ``sw_n_w10_f2_l1_rp``, a long gate
   * - ``hav::switch -dev nfet_g5v0d10v5 -w 0.42 -fingers 1 -ring p``
     - ``sw_n_w0p42_f1_l0p5_rp``, the smallest NMOS
   * - ``hav::switch -dev pfet_g5v0d10v5 -w 0.42 -fingers 1 -ring n``
     - ``sw_p_w0p42_f1_l0p5_rn``, the smallest PMOS
   * - ``hav::switch -dev pfet_g5v0d10v5 -w 12 -fingers 3 -l 0.8 -ring n``
     - ``sw_p_w12_f3_l0p8_rn``, an odd finger count with a drain at the right end
   * - ``hav::caparray -unit cap_mim_m3_1 -rows 6 -cols 6 -shield m2``
     - ``cap_m3_r6_c6_sm2``, the README example
   * - ``hav::caparray -unit cap_mim_m3_1 -rows 1 -cols 1``
     - ``cap_m3_r1_c1``, one unit
   * - ``hav::caparray -unit cap_mim_m3_1 -rows 2 -cols 3``
     - ``cap_m3_r2_c3``, no shield
   * - ``hav::caparray -unit cap_mim_m3_1 -rows 4 -cols 4 -stack 2``
     - ``cap_m3_r4_c4_k2``, stacked
   * - ``hav::caparray -unit cap_mim_m3_1 -rows 3 -cols 3 -dummies 1``
     - ``cap_m3_r3_c3_d1``, one ring of dummies
   * - ``hav::caparray -unit cap_mim_m3_1 -rows 10 -cols 15``
     - ``cap_m3_r10_c15``, a flying capacitor of the pulser
   * - ``hav::caparray -unit cap_mim_m3_1 -rows 11 -cols 11 -stack 2``
     - ``cap_m3_r11_c11_k2``, the pulser's reservoir on V_DDR
   * - ``hav::pair -dev nfet_g5v0d10v5 -w 4 -l 0.6 -m 4 -pattern ABBA -dummies 1 -ring p``
     - ``pr_n_w4_l0p6_m4_abba_d1_rp``, the README example
   * - ``hav::mirror -dev pfet_g5v0d10v5 -ratio 1:4 -pattern centroid -ring n``
     - ``mr_p_1to4_w2_l1_d1_rn``, the README example
   * - ``hav::pair -dev pfet_g5v0d10v5 -w 2 -m 4 -pattern centroid -dummies 1 -ring n``
     - ``pr_p_w2_l0p5_m4_cc_d1_rn``, two rows
   * - ``hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 0 -ring p``
     - ``pr_n_w1_l0p5_m2_abba_d0_rp``, single fingers and no dummies
   * - ``hav::mirror -dev pfet_g5v0d10v5 -ratio 1:1 -ring n``
     - ``mr_p_1to1_w2_l1_d1_rn``, doubled units
   * - ``hav::mirror -dev pfet_g5v0d10v5 -ratio 2:3 -ring n``
     - ``mr_p_2to3_w2_l1_d1_rn``
   * - ``hav::mirror -dev nfet_g5v0d10v5 -ratio 1:2 -ring p``
     - ``mr_n_1to2_w2_l1_d1_rp``, an NMOS mirror
   * - ``hav::r2r -unit res_xhigh_po -bits 5 -dummies 2``
     - ``r2r_b5_d2``, the README example
   * - ``hav::r2r -unit res_xhigh_po -bits 1``
     - ``r2r_b1_d0``, one bit
   * - ``hav::r2r -unit res_xhigh_po -bits 3 -dummies 0``
     - ``r2r_b3_d0``
   * - ``hav::r2r -unit res_xhigh_po -bits 8 -dummies 2``
     - ``r2r_b8_d2``
