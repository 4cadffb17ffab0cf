one reader notch at drive {drive}
.include benches/link.spice
.include benches/drive.spice
.include top/frontend_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param period={1/922e6} emf={drive*emf1} dip={0.2*drive*emf1}
.param vdd_start={drive > 2 ? 1.8 : 1.4} env_start={drive > 2 ? 0.65 : 0.48}

* carrier on over 20 cycles, notch of depth 0.8 with 50% points at 6 us and 9 us and 0.3 us edges
venv env 0 pwl(0 0 {20*period} {emf} 5.85u {emf} 6.15u {dip} 8.85u {dip} 9.15u {emf})
xlink env coil_p coil_n link

* core with the controller outputs in reset and the divider on the core rails
xcore coil_p coil_n vdd 0 demod_out mod_in 0 0 0 test_pin vdd 0 frontend_core
iload vdd 0 40u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

* receiver load
xload demod_out 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* Start the supply and the envelope average near their settled values, because the 560 pF reservoir
* and the 4.4 us average would take tens of microseconds from cold. The bench prints the residual.
.ic v(vdd)={vdd_start} v(xcore.xrect.mid1)={vdd_start/3} v(xcore.xrect.mid2)={2*vdd_start/3}
+ v(xcore.xrect.bn1)=0.48 v(xcore.xrect.bn2)={vdd_start/3+0.48} v(xcore.xrect.bn3)={2*vdd_start/3+0.48}
+ v(xcore.xrect.bp1)={vdd_start/3-0.5} v(xcore.xrect.bp2)={2*vdd_start/3-0.5} v(xcore.xrect.bp3)={vdd_start-0.5}
+ v(xcore.xrect.gn_p1)=0.48 v(xcore.xrect.gn_n1)=0.48 v(xcore.xrect.gp_p1)={vdd_start/3-0.5} v(xcore.xrect.gp_n1)={vdd_start/3-0.5}
+ v(xcore.xrect.gn_p2)={vdd_start/3+0.48} v(xcore.xrect.gn_n2)={vdd_start/3+0.48} v(xcore.xrect.gp_p2)={2*vdd_start/3-0.5} v(xcore.xrect.gp_n2)={2*vdd_start/3-0.5}
+ v(xcore.xrect.gn_p3)={2*vdd_start/3+0.48} v(xcore.xrect.gn_n3)={2*vdd_start/3+0.48} v(xcore.xrect.gp_p3)={vdd_start-0.5} v(xcore.xrect.gp_n3)={vdd_start-0.5}
+ v(xcore.env_det)={env_start} v(xcore.xslc.avg)={env_start}
.options method=gear reltol=1e-3 num_threads=1
.save v(vdd) v(demod_out) v(env) v(xcore.env_det) v(xcore.xslc.avg)

* output grid of 10 ns, step limit from the carrier, 2.5 us after the notch for the end guard
.tran 10n {11064*period} 0 {period/30}

.control
run

* check that the average has settled before the notch
meas tran env_mean avg v(xcore.env_det) from=4.85u to=5.85u
meas tran avg_mean avg v(xcore.xslc.avg) from=4.85u to=5.85u
meas tran vdd_notch_v find v(vdd) at=5.85u
let settle_mv = (env_mean - avg_mean)*1000
echo "env_v = $&env_mean"
echo "average_residual_mv = $&settle_mv"
echo "vdd_before_notch_v = $&vdd_notch_v"

* write the waveform for the pulse measurement
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(demod_out) v(env)
wrdata notch.dat v(vdd) v(demod_out) v(env)
.endc
.end
