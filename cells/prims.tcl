# example instances of the hav commands; signoff/prims.toml lists the same cells
hav::switch -dev pfet_g5v0d10v5 -w 40 -fingers 8 -ring n
hav::switch -dev nfet_g5v0d10v5 -w 100 -fingers 10 -ring p
hav::switch -dev pfet_g5v0d10v5 -w 200 -fingers 20 -ring n
hav::switch -dev nfet_g5v0d10v5 -w 10 -fingers 2 -l 1 -ring p
hav::switch -dev nfet_g5v0d10v5 -w 0.42 -fingers 1 -ring p
hav::switch -dev pfet_g5v0d10v5 -w 0.42 -fingers 1 -ring n
hav::switch -dev pfet_g5v0d10v5 -w 12 -fingers 3 -l 0.8 -ring n
hav::caparray -unit cap_mim_m3_1 -rows 6 -cols 6 -shield m2
hav::caparray -unit cap_mim_m3_1 -rows 1 -cols 1
hav::caparray -unit cap_mim_m3_1 -rows 2 -cols 3
hav::caparray -unit cap_mim_m3_1 -rows 4 -cols 4 -stack 2
hav::caparray -unit cap_mim_m3_1 -rows 3 -cols 3 -dummies 1
hav::caparray -unit cap_mim_m3_1 -rows 10 -cols 15
hav::caparray -unit cap_mim_m3_1 -rows 11 -cols 11 -stack 2
hav::pair -dev nfet_g5v0d10v5 -w 4 -l 0.6 -m 4 -pattern ABBA -dummies 1 -ring p
hav::mirror -dev pfet_g5v0d10v5 -ratio 1:4 -pattern centroid -ring n
hav::pair -dev pfet_g5v0d10v5 -w 2 -m 4 -pattern centroid -dummies 1 -ring n
hav::pair -dev nfet_g5v0d10v5 -w 1 -m 2 -dummies 0 -ring p
hav::mirror -dev pfet_g5v0d10v5 -ratio 1:1 -ring n
hav::mirror -dev pfet_g5v0d10v5 -ratio 2:3 -ring n
hav::mirror -dev nfet_g5v0d10v5 -ratio 1:2 -ring p
hav::r2r -unit res_xhigh_po -bits 5 -dummies 2
hav::r2r -unit res_xhigh_po -bits 1
hav::r2r -unit res_xhigh_po -bits 3 -dummies 0
hav::r2r -unit res_xhigh_po -bits 8 -dummies 2
hav::pair -dev pfet_g5v0d10v5 -w 2 -l 1 -m 4 -pattern ABBA -dummies 1 -ring n
hav::mirror -dev nfet_g5v0d10v5 -ratio 1:1 -w 0.5 -l 2 -ring p
