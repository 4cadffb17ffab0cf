controller outputs after power-up with the flip-flops started at 1
.include benches/link.spice
.include top/frontend_core.spice
.include top/salvage_frontend.spice
.include build/logic/test_controller_routed.spice
.include build/logic/flops_at_one_routed.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramped from 0 through 1 kOhm into the reservoir, pads floating
vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vdd 1k

venv env 0 0
xlink env coil_p coil_n link

xdut coil_p coil_n vdd 0 demod_out mod_in test_en test_clk test_data test_pin salvage_frontend
vmod mod_drv 0 0
rmod mod_drv mod_in 50
vlogic vlogic 0 pwl(0 0 20u {vdd})
xload demod_out 0 0 vlogic vlogic load_y sky130_fd_sc_hd__inv_1

* Set the charge tolerance far below the few fC that a gate node of the controller holds, so that
* the step follows the flip-flops' internal edges; one run a corner, so its cost is small.
.options num_threads=1 method=gear chgtol=1e-18
.save v(vdd) v(xdut.sel_div) v(xdut.sel_mod) v(xdut.mod_force)
.tran 50n 30u uic

.control
run

* read the controller outputs 10 us after the ramp
let vdd_end = 1e30
let div_end = 1e30
let mod_end = 1e30
let force_end = 1e30
meas tran vdd_end find v(vdd) at=30u
meas tran div_end find v(xdut.sel_div) at=30u
meas tran mod_end find v(xdut.sel_mod) at=30u
meas tran force_end find v(xdut.mod_force) at=30u

* give no figure unless every measure found its point and VDD came up far enough to judge a logic level
if (vdd_end gt 1e29) | (div_end gt 1e29) | (mod_end gt 1e29) | (force_end gt 1e29)
  echo "powerup: a measure found no value"
  quit 1
end
if vdd_end lt 1.0
  echo "powerup: VDD of $&vdd_end V is too low to judge the outputs"
  quit 1
end
let half = vdd_end/2
let stray = (div_end gt half) + (mod_end gt half) + (force_end gt half)
echo "stray_outputs = $&stray"
echo "vdd_v = $&vdd_end"
.endc
.end
