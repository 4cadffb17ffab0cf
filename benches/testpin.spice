test pin against VDD/4, VDD forced by the tester
.include benches/link.spice
.include top/frontend_core.spice
.include top/salvage_frontend.spice
.include build/logic/test_controller_routed.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
* Every nanosecond of each 10 ns clock edge is a breakpoint, and two more follow it.
* With 5 ns steps across an edge the flip-flops missed or took clock edges, differently at each corner.
* The three cycles are three sources that end after their cycle, so that no edge breakpoints follow them.
ven en_drv 0 pwl(0 0 10u 0 10.01u {vdd} 10.02u {vdd})
ren en_drv test_en 50
.subckt clock_cycle out ref td=0
vcycle out ref pwl(0 0 1n {0.1*vdd} 2n {0.2*vdd} 3n {0.3*vdd} 4n {0.4*vdd} 5n {0.5*vdd} 6n {0.6*vdd} 7n {0.7*vdd} 8n {0.8*vdd} 9n {0.9*vdd} 10n {vdd} 11n {vdd} 20n {vdd} 500n {vdd}
+ 501n {0.9*vdd} 502n {0.8*vdd} 503n {0.7*vdd} 504n {0.6*vdd} 505n {0.5*vdd} 506n {0.4*vdd} 507n {0.3*vdd} 508n {0.2*vdd} 509n {0.1*vdd} 510n 0 511n 0 520n 0) td={td}
.ends
xcycle1 cycle1 0 clock_cycle td=12u
xcycle2 cycle2 0 clock_cycle td=13u
xcycle3 cycle3 0 clock_cycle td=14u
bclk clk_drv 0 v = v(cycle1) + v(cycle2) + v(cycle3)
rclk clk_drv test_clk 50
vdat dat_drv 0 pwl(0 0 12.5u 0 12.51u {vdd} 13.5u {vdd} 13.51u 0)
rdat dat_drv test_data 50

* Set the charge tolerance to 1 fC, a tenth of the default 10 fC and below the few fC that a gate
* node of the controller holds, so that the step also follows the flip-flops' internal edges; the
* tolerance was checked against 0.001 fC (doc/cpu.md). A 500 ns step limit let two ss_cold samples
* in 90 fail in the supply's ramp (doc/failures.md), so the limit stays at 100 ns.
.options num_threads=1 method=gear chgtol=1e-15
.csparam vdd_set={vdd}
.save v(vdd) v(test_pin) i(vforce) v(xdut.sel_div)
.tran 100n 64.01u

.control
run

* read the pin 50 us after the update edge, the third rising clock edge at 14 us
let pin_v = 1e30
let sel_v = 1e30
let idd_avg = 1e30
meas tran pin_v find v(test_pin) at=64u
meas tran sel_v find v(xdut.sel_div) at=64u
meas tran idd_avg avg i(vforce) from=60u to=64u

* give no figure unless every measure found its point
if (pin_v gt 1e29) | (sel_v gt 1e29) | (idd_avg gt 1e29)
  echo "testpin: a measure found no value"
  quit 1
end

* compare with the forced VDD, which is also the sensed pad voltage
let ideal = vdd_set/4
let error = 100*abs(pin_v - ideal)/ideal
let idd = -idd_avg*1e3
echo "error_pct = $&error"
echo "pin_v = $&pin_v"
echo "sel_div_v = $&sel_v"
echo "idd_ma = $&idd"
.endc
.end
