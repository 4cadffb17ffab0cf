quiescent supply current, no carrier
.include benches/link.spice
.include top/frontend_core.spice
.include top/salvage_frontend.spice
.include build/logic/test_controller_routed.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tester forces the vdd pad, ramped to the corner VDD and then held
vsup vdd 0 pwl(0 0 10u {vdd})

* no carrier
venv env 0 0
xlink env coil_p coil_n link

* test pads float behind their pull-downs, modulator held off by the tag logic
xdut coil_p coil_n vdd 0 demod_out mod_in test_en test_clk test_data test_pin salvage_frontend
vmod mod_drv 0 0
rmod mod_drv mod_in 50

* receiver load on its own supply, so its current is not counted
vlogic vlogic 0 pwl(0 0 10u {vdd})
xload demod_out 0 0 vlogic vlogic load_y sky130_fd_sc_hd__inv_1

.options num_threads=1
.csparam vdd_set={vdd}
.save v(vdd) i(vsup)

* The average starts 30 us after the ramp, because the coil common mode, lifted by the
* rectifier couplers during the ramp, relaxes through the tank bias with a 5 us time constant.
.tran 50n 60u

.control
run

* average the supply current once settled
let idd_avg = 1e30
let vdd_v = 1e30
meas tran idd_avg avg i(vsup) from=40u to=60u
meas tran vdd_v avg v(vdd) from=40u to=60u

* give no figure unless the run reached the end of the window and VDD the corner value
* An average over a window past the end of the run reads 0 rather than failing.
let run_end = time[length(time)-1]
if (idd_avg gt 1e29) | (run_end lt 59.9u)
  echo "quiescent: no supply current measured"
  quit 1
end
if abs(vdd_v - vdd_set) gt 0.01*vdd_set
  echo "quiescent: VDD of $&vdd_v V is not at the corner value"
  quit 1
end
let idd = -idd_avg*1e6
echo "idd_ua = $&idd"
.endc
.end
