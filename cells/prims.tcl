# example instances of the hav commands; signoff/prims.toml lists the same cells
hav::switch -dev pfet_g5v0d10v5 -w 40 -fingers 8 -ring n
hav::switch -dev nfet_g5v0d10v5 -w 100 -fingers 10 -ring p
hav::switch -dev pfet_g5v0d10v5 -w 200 -fingers 20 -ring n
hav::switch -dev nfet_g5v0d10v5 -w 10 -fingers 2 -l 1 -ring p
hav::switch -dev nfet_g5v0d10v5 -w 0.42 -fingers 1 -ring p
hav::switch -dev pfet_g5v0d10v5 -w 0.42 -fingers 1 -ring n
hav::switch -dev pfet_g5v0d10v5 -w 12 -fingers 3 -l 0.8 -ring n
