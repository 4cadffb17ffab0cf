* one notch at drive {drive}
.include benches/link.spice
.include benches/drive.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param period=1.0846e-9 emf={drive*emf1} floor={0.2*drive*emf1}
.param vdd_start={drive > 2 ? 1.8 : 1.22} env_start={drive > 2 ? 0.65 : 0.45}

* reader envelope, 20 cycle ramp, notch with 50% points at 6 us and 9 us and 0.3 us edges
venv env 0 pwl(0 0 {20*period} {emf} 5.85u {emf} 6.15u {floor} 8.85u {floor} 9.15u {emf} 12u {emf})
xlink env coil_p coil_n link
xtank coil_p coil_n 0 tank_cap
xrect coil_p coil_n vdd 0 rectifier
xres vdd 0 reservoir
xlimit vdd 0 limiter
iload vdd 0 40u

* receiver with its next stage
xenv coil_p coil_n env_det vdd 0 envelope
xslice env_det demod_out vdd 0 slicer
xload demod_out 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* uplink switch idle
xmod coil_p coil_n 0 0 mod_gate vdd 0 modulator

* start near the settled supply and envelope average
.ic v(vdd)={vdd_start} v(xrect.mid1)={vdd_start/3} v(xrect.mid2)={2*vdd_start/3}
+ v(env_det)={env_start} v(xslice.avg)={env_start}
.options method=gear reltol=1e-3
.save v(vdd) v(demod_out) v(env) v(env_det)

.tran {period/30} {10600*period} 3u {period/30}

.control
run
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(demod_out) v(env)
wrdata notch.dat v(vdd) v(demod_out) v(env)

* estimate the pulse until the measurement script runs
meas tran vdd_before find v(vdd) at=5.8u
let half = vdd_before/2
meas tran t_fall when v(demod_out)=half fall=1 td=5u
meas tran t_rise when v(demod_out)=half rise=1 td=6u
meas tran vdd_min_v min v(vdd)
let notch_est_width_us = (t_rise - t_fall)*1e6
echo "vdd_min_v = $&vdd_min_v"
echo "notch_est_width_us = $&notch_est_width_us"
.endc
.end
