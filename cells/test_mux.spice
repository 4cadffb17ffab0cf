* test_mux
.subckt test_mux div_out mod_gate sel_div sel_mod test_pin vdd vss
* select inverters, minimum size
xmsdp sel_div_b sel_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsdn sel_div_b sel_div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsmp sel_mod_b sel_mod vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsmn sel_mod_b sel_mod vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* divider gate, 0.5 um channels hold off-leakage under 1 nA at 70 C and still pass 0.3 V at a few kOhm
xmdn div_out sel_div test_pin vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp div_out sel_div_b test_pin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* modulator gate, the same pair because that node swings rail to rail
xmmn mod_gate sel_mod test_pin vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmp mod_gate sel_mod_b test_pin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate, the route to the pad
cw_test_pin test_pin vss 20f
.ends
