* divider enabled into the test mux, supply forced
vsupply vdd 0 {vdd_level}
vsel sel_div 0 {vdd_level}
xdiv vdd 0 sel_div div_out divider
xmux div_out mod_gate sel_div 0 test_pin vdd 0 test_mux
rgate mod_gate 0 1e6
ctester test_pin 0 10p
.options num_threads=1

.control
op
let divider_ratio = v(div_out)/v(vdd)
let pin_ratio = v(test_pin)/v(vdd)
echo "divider_ratio = $&divider_ratio"
echo "pin_ratio = $&pin_ratio"
.endc
.end
