test pin against VDD/4, VDD forced by the tester
.include benches/link.spice
.include top/frontend_core.spice
.include top/salvage_frontend.spice
.include build/logic/test_controller.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=1u

* tester: force and sense at the vdd pad, 10 pF on the test pin
vforce vdd 0 pwl(0 0 5u {vdd})
ctester test_pin 0 10p

* no carrier
venv env 0 0
xlink env coil_p coil_n link

xdut coil_p coil_n vdd 0 demod_out mod_in test_en test_clk test_data test_pin salvage_frontend
vmod mod_drv 0 0
rmod mod_drv mod_in 50
vlogic vlogic 0 pwl(0 0 5u {vdd})
xload demod_out 0 0 vlogic vlogic load_y sky130_fd_sc_hd__inv_1

* shift code 010 MSB first at 1 MHz, data changing on the falling clock edge
ven en_drv 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_drv test_en 50
vclk clk_drv 0 pulse(0 {vdd} 12u 10n 10n {period/2-10n} {period} 3)
rclk clk_drv test_clk 50
vdat dat_drv 0 pwl(0 0 12.5u 0 12.51u {vdd} 13.5u {vdd} 13.51u 0)
rdat dat_drv test_data 50

.save v(vdd) v(test_pin) i(vforce) v(xdut.sel_div)
.tran 20n 64.01u

.control
run
* update edge is the third rising clock edge at 14 us
meas tran pin_v find v(test_pin) at=64u
meas tran sel_v find v(xdut.sel_div) at=64u
let ideal = {vdd}/4
let error = 100*abs(pin_v - ideal)/ideal
echo "error_pct = $&error"
echo "pin_v = $&pin_v"
let idd = -i(vforce)[length(i(vforce))-1]*1e3
echo "idd_ma = $&idd"
.endc
.end
