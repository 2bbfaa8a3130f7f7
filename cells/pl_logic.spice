* pl_logic: coarse decode and non-overlapping phases from sky130_fd_sc_hd cells
.subckt pl_logic en_om en_om_d en_s1 en_s1_d en_s2 en_s2_d c0 c1
+ ph1_om ph2_om ph1_s1 ph2_s1 ph1_s2 ph2_s2 vddl vss
* coarse decode: SAM1 at coarse 1 and above, SAM2 at coarse 2 (c1 set)
xsel c0 c1 vss vss vddl vddl sel1 sky130_fd_sc_hd__or2_1
* output module, every coarse setting
xo1 en_om en_om_d vss vss vddl vddl ph1_om sky130_fd_sc_hd__and2_2
xo2 en_om en_om_d vss vss vddl vddl ph2_om sky130_fd_sc_hd__nor2_2
* first supply adder module
xa1 en_s1 en_s1_d sel1 vss vss vddl vddl ph1_s1 sky130_fd_sc_hd__and3_2
xa2 en_s1 en_s1_d sel1 vss vss vddl vddl ph2_s1 sky130_fd_sc_hd__o21ai_2
* second supply adder module
xb1 en_s2 en_s2_d c1 vss vss vddl vddl ph1_s2 sky130_fd_sc_hd__and3_2
xb2 en_s2 en_s2_d c1 vss vss vddl vddl ph2_s2 sky130_fd_sc_hd__o21ai_2
.ends
