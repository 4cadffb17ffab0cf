* frontend_core
.subckt frontend_core coil_p coil_n vdd gnd demod_out mod_in mod_force sel_div sel_mod test_pin
+ vdd_div gnd_div

* power path
xtank coil_p coil_n gnd tank_cap
xrect coil_p coil_n vdd gnd rectifier
xres vdd gnd reservoir
xlim vdd gnd limiter

* downlink
xenv coil_p coil_n env_det vdd gnd envelope
xslc env_det demod_out vdd gnd slicer

* uplink
xmod coil_p coil_n mod_in mod_force mod_gate vdd gnd modulator

* test access; the divider has its own supply and ground routes to the sensed pads
xdiv vdd_div gnd_div sel_div div_out divider
xmux div_out mod_gate sel_div sel_mod test_pin vdd gnd test_mux
.ends
