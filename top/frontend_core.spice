* frontend_core
.subckt frontend_core coil_p coil_n vdd vss demod_out mod_in mod_force sel_div sel_mod test_pin
+ vdd_div gnd_div

* power path
xtank coil_p coil_n vss tank_cap
xrect coil_p coil_n vdd vss rect_mid1 rect_mid2 rectifier
xwells rect_mid1 rect_mid2 vdd vss rectifier_wells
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
