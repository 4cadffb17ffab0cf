* front end core at rest on the tank
.include top/frontend_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* core with the controller outputs in reset and the divider on the core rails
xcore coil_p coil_n vdd 0 demod_out mod_in 0 0 0 test_pin vdd 0 rect_out frontend_core

* rectifier current sense, positive out of vdd into the rectifier
vrect_sense vdd rect_out 0

* receiver load
xload demod_out 0 0 vdd vdd load_y sky130_fd_sc_hd__inv_1
