* frontend_core
.subckt frontend_core coil_p coil_n vdd vss demod_out mod_in mod_force sel_div sel_mod test_pin
+ vdd_div gnd_div rect_out

* power path
* The rectifier's output is a port of its own, so that a testbench can sense its current; every parent
* ties it to vdd.
xtank coil_p coil_n vss tank_cap
xrect coil_p coil_n rect_out vss rect_mid1 rect_mid2 rectifier
xwells rect_mid1 rect_mid2 rect_out vss rectifier_wells
xres vdd vss reservoir
xlim vdd vss limiter

* downlink
xenv coil_p coil_n env_det vdd vss envelope
xslc env_det demod_out vdd vss slicer

* uplink
xmod coil_p coil_n mod_in mod_force mod_gate vdd vss modulator

* test access; the divider has its own supply and ground routes to the sensed pads
xdiv vdd_div gnd_div sel_div div_out divider
xmux div_out mod_gate sel_div sel_mod test_pin vdd vss test_mux
.ends
