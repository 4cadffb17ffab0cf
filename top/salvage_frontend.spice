* salvage_frontend
.subckt salvage_frontend coil_p coil_n vdd gnd demod_out mod_in test_en test_clk test_data test_pin

* pad to core rails, wire estimate: 10 squares of metal 4 each way
rwvdd vdd vdd_core sky130_fd_pr__res_generic_m4 w=20 l=200
rwgnd gnd gnd_core sky130_fd_pr__res_generic_m4 w=20 l=200

* own divider routes from the pads, wire estimate: 100 squares of metal 2 carrying 5 uA at most
rwvdiv vdd vdd_div sky130_fd_pr__res_generic_m2 w=2 l=200
rwgdiv gnd gnd_div sky130_fd_pr__res_generic_m2 w=2 l=200

xcore coil_p coil_n vdd_core gnd_core demod_out mod_in mod_force sel_div sel_mod test_pin
+ vdd_div gnd_div vdd_core frontend_core

* test-mode controller, from build/logic in the view the bench includes
xctl test_en test_clk test_data sel_div sel_mod mod_force vdd_core gnd_core test_controller

* pad pull-downs, so the controller stays in reset with the pads floating
xpden test_en vdd_core gnd_core pulldown
xpdclk test_clk vdd_core gnd_core pulldown
xpddat test_data vdd_core gnd_core pulldown
.ends
