test pin against VDD/4, VDD forced by the tester
.include benches/link.spice
.include top/frontend_core.spice
.include top/salvage_frontend.spice
.include build/logic/test_controller.spice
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
* The enable and clock edges carry a point every nanosecond for 20 ns, which the simulator takes as
* breakpoints. With coarser steps across an edge the flip-flops missed or took clock edges,
* differently at each corner.
ven en_drv 0 pwl(0 0
+ 10u 0 10.001u {0.1*vdd} 10.002u {0.2*vdd} 10.003u {0.3*vdd} 10.004u {0.4*vdd} 10.005u {0.5*vdd} 10.006u {0.6*vdd} 10.007u {0.7*vdd} 10.008u {0.8*vdd} 10.009u {0.9*vdd} 10.01u {vdd} 10.011u {vdd} 10.012u {vdd} 10.013u {vdd} 10.014u {vdd} 10.015u {vdd} 10.016u {vdd} 10.017u {vdd} 10.018u {vdd} 10.019u {vdd} 10.02u {vdd})
ren en_drv test_en 50
vclk clk_drv 0 pwl(0 0
+ 12u 0 12.001u {0.1*vdd} 12.002u {0.2*vdd} 12.003u {0.3*vdd} 12.004u {0.4*vdd} 12.005u {0.5*vdd} 12.006u {0.6*vdd} 12.007u {0.7*vdd} 12.008u {0.8*vdd} 12.009u {0.9*vdd} 12.01u {vdd} 12.011u {vdd} 12.012u {vdd} 12.013u {vdd} 12.014u {vdd} 12.015u {vdd} 12.016u {vdd} 12.017u {vdd} 12.018u {vdd} 12.019u {vdd} 12.02u {vdd}
+ 12.5u {vdd} 12.501u {0.9*vdd} 12.502u {0.8*vdd} 12.503u {0.7*vdd} 12.504u {0.6*vdd} 12.505u {0.5*vdd} 12.506u {0.4*vdd} 12.507u {0.3*vdd} 12.508u {0.2*vdd} 12.509u {0.1*vdd} 12.51u 0 12.511u 0 12.512u 0 12.513u 0 12.514u 0 12.515u 0 12.516u 0 12.517u 0 12.518u 0 12.519u 0 12.52u 0
+ 13u 0 13.001u {0.1*vdd} 13.002u {0.2*vdd} 13.003u {0.3*vdd} 13.004u {0.4*vdd} 13.005u {0.5*vdd} 13.006u {0.6*vdd} 13.007u {0.7*vdd} 13.008u {0.8*vdd} 13.009u {0.9*vdd} 13.01u {vdd} 13.011u {vdd} 13.012u {vdd} 13.013u {vdd} 13.014u {vdd} 13.015u {vdd} 13.016u {vdd} 13.017u {vdd} 13.018u {vdd} 13.019u {vdd} 13.02u {vdd}
+ 13.5u {vdd} 13.501u {0.9*vdd} 13.502u {0.8*vdd} 13.503u {0.7*vdd} 13.504u {0.6*vdd} 13.505u {0.5*vdd} 13.506u {0.4*vdd} 13.507u {0.3*vdd} 13.508u {0.2*vdd} 13.509u {0.1*vdd} 13.51u 0 13.511u 0 13.512u 0 13.513u 0 13.514u 0 13.515u 0 13.516u 0 13.517u 0 13.518u 0 13.519u 0 13.52u 0
+ 14u 0 14.001u {0.1*vdd} 14.002u {0.2*vdd} 14.003u {0.3*vdd} 14.004u {0.4*vdd} 14.005u {0.5*vdd} 14.006u {0.6*vdd} 14.007u {0.7*vdd} 14.008u {0.8*vdd} 14.009u {0.9*vdd} 14.01u {vdd} 14.011u {vdd} 14.012u {vdd} 14.013u {vdd} 14.014u {vdd} 14.015u {vdd} 14.016u {vdd} 14.017u {vdd} 14.018u {vdd} 14.019u {vdd} 14.02u {vdd}
+ 14.5u {vdd} 14.501u {0.9*vdd} 14.502u {0.8*vdd} 14.503u {0.7*vdd} 14.504u {0.6*vdd} 14.505u {0.5*vdd} 14.506u {0.4*vdd} 14.507u {0.3*vdd} 14.508u {0.2*vdd} 14.509u {0.1*vdd} 14.51u 0 14.511u 0 14.512u 0 14.513u 0 14.514u 0 14.515u 0 14.516u 0 14.517u 0 14.518u 0 14.519u 0 14.52u 0)
rclk clk_drv test_clk 50
vdat dat_drv 0 pwl(0 0 12.5u 0 12.51u {vdd} 13.5u {vdd} 13.51u 0)
rdat dat_drv test_data 50

* Set the charge tolerance far below the default 10 fC, more than a gate node of the controller
* holds, so that the step also follows the flip-flops' internal edges.
.options num_threads=1 method=gear chgtol=1e-18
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
