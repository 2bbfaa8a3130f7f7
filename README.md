# havstep

havstep is a set of Magic Tcl procedures that tile hand-drawn leaf cells into matched analog structures on SKY130 5 V devices. Each command draws a DRC-clean cell and writes a SPICE subcircuit from what it placed, so LVS compares like with like. The structures are the parts of an amplitude-trimmed, supply-multiplying pulse driver, which the project builds with them and signs off over corners and mismatch after extraction.

## Getting started

    make prims     # builds every example instance and its SPICE view into build/
    make check     # builds everything, runs the tests and signoff on every configuration

`make check` is the test command. It also prints the pending list, signoff/pending, which holds every figure, cell and fault not met or built yet.

## The commands

Inside `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`:

    lappend auto_path /path/to/havstep/tcl
    package require hav
    hav::switch -dev pfet_g5v0d10v5 -w 40 -fingers 8 -ring n

Each command returns the name of the cell it made. Layouts go to build/mag and subcircuits to build/spice. A bad argument is refused with a one-line error before anything is drawn, and `-help` prints the usage.

| Command | Makes | State |
|---|---|---|
| `hav::switch -dev D -w W -fingers F -ring p\|n [-l L]` | a wide switch of total width W in F fingers inside its own guard ring | written |
| `hav::caparray -unit cap_mim_m3_1 -rows R -cols C [-shield m2] [-stack 2] [-dummies N]` | an array of 20 um MiM units with an optional met2 shield, second layer or dummy rings | written |
| `hav::pair -dev nfet_g5v0d10v5 -w 4 -l 0.6 -m 4 -pattern ABBA -dummies 1 -ring p` | a differential pair, interdigitated or in two common-centroid rows, with dummies and one shared ring | written |
| `hav::mirror -dev pfet_g5v0d10v5 -ratio 1:4 -pattern centroid -ring n` | a ratioed current mirror in a centroid placement, input diode-connected | written |
| `hav::r2r -unit res_xhigh_po -bits 5 -dummies 2` | an R-2R ladder of identical xhigh_po units with the MSB leg in the middle, dummies and a p-tap ring | written |
| `hav::rstring -unit res_xhigh_po -units 11 -dummies 1` | a string of the ladder's units in series with every tap on a pin, dummies and a p-tap ring | written |
| `hav::block pulser -coarse 3` | the pulse driver's tiles, each rows of hav cells around a met4 routing channel and named after its subcircuit in cells/; the assembled block is not written yet | tiles written |

![hav::pair example](doc/pictures/pr_n_w4_l0p6_m4_abba_d1_rp.png)

## The pulser

The pulse driver is drawn as a transistor-level schematic in cells/: the switching core `pulser_core`, the LDO `pl_ldo` and the top cell `pulser` (doc/pulser.rst). Until `hav::block` lays it out, `signoff run signoff/pulser.toml` judges its rows on that schematic with the `top`, `codes`, `drive`, `ldo` and `mc` benches, and `tests/pulserhand.tcl` compares their figures at tt with hand values and second simulations. `make sim CELL=pulser BENCH=latch CORNER=ss` runs one bench, here the latch study, at the ss corners.

The amplitude model, its proof against an ideal-switch run at the first reference paper's values (`ngspice -b benches/proof.sp`) and the fit are in doc/model.rst. The `codes` bench fits C_S and C_P at its corner and writes the calibration table, request intervals with their coarse and fine codes, to calibration.txt in its run folder.

`make tiles` draws the pulser's tiles with `hav::block pulser -coarse 3` (cells/tiles.tcl), and `signoff run signoff/tiles.toml` signs each one off against its own subcircuit: DRC, LVS, extraction, the level converter's delay and the LDO's phase margin on their extracted netlists, and the removed-ring fault.

`hav::ringcheck CELL` tests that every MOS device of a cell lies inside a closed tap ring of its type (`make ringcheck` runs it on every example instance and every tile). The generator reference is doc/generators.rst.

## Make targets

| Target | Does |
|---|---|
| `make prims` | runs cells/prims.tcl, the fixed list of example instances that signoff/prims.toml names |
| `make test` | the tcltest suite in tests/, inside Magic |
| `make tiles` | runs cells/tiles.tcl, which draws the tiles that signoff/tiles.toml names |
| `make ringcheck` | the guard-ring check on every example instance and every tile |
| `make pictures` | redraws the PNGs of the examples and the tiles in doc/pictures from Magic's GDS |
| `make check` | `make prims`, `make tiles`, `make test` and `make ringcheck`, then `signoff run` on every configuration, the hand calculations of every primitive row (`make hand`) and those of the pulser's figures (`tests/pulserhand.tcl`) |
| `make drc lvs pex sim CELL=... CORNER=...` | thin calls of `signoff` for one check, extraction or bench, on the configuration of the cell (pulser, a tile named pl_..., or a primitive); `sim` runs every bench of the cell's configuration, or `BENCH=...`, at the corner or at every corner of a process (`CORNER=ss`) |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every figure of the specification. Only a last line of SIGNOFF PASS is signed off. |
| Magic 8.3 | the generators, the ring check and the tests |
| ngspice | the benches and the hand calculations |
| netgen, KLayout | used by signoff; KLayout also draws the pictures |
| tclsh with tcllib | the own scripts |
| the SKY130 PDK (sky130A) in $PDK_ROOT | devices, models and rules |

.ci/run installs the Debian packages it needs (tcl, tcllib, make, patch) and runs `make check`.
