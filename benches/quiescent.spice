quiescent supply current, no carrier
.include benches/link.spice
.include top/frontend_core.spice
.include top/salvage_frontend.spice
.include build/logic/test_controller.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply ramped to the corner VDD through 100 Ohm, then held
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 100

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

.save v(vdd) i(vsup)
.tran 50n 60u

.control
run
meas tran idd_avg avg i(vsup) from=40u to=60u
meas tran vdd_v avg v(vdd) from=40u to=60u
let idd = -idd_avg*1e6
echo "idd_ua = $&idd"
.endc
.end
