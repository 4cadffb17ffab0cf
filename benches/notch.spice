one reader notch at drive {drive}
.include benches/link.spice
.include benches/drive.spice
.include benches/core.spice
.param period={1/922e6} emf={drive*emf1} dip={0.2*drive*emf1}
.param vdd_start={drive > 2 ? 1.67 : 1.4} env_start={drive > 2 ? 0.62 : 0.33}

* carrier on over 20 cycles, notch of depth 0.8 with 50% points at 10 us and 13 us and 0.3 us edges
venv env 0 pwl(0 0 {20*period} {emf} 9.85u {emf} 10.15u {dip} 12.85u {dip} 13.15u {emf})
xlink env coil_p coil_n link

iload vdd 0 40u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

* Start the supply and the envelope average near their settled values, because the 560 pF reservoir
* and the 5 to 10 us average would take tens of microseconds from cold. The notch comes 10 us in, so
* that an average started 0.14 V low at tt has settled to within 25 mV. The envelope starts below its
* settled value at every corner, because an average started above the envelope by more than the slicer's
* offset holds demod_out low until the notch. The bench prints what is left of the difference before the
* notch. A residual of 40 mV moves each pulse edge by about 40 ns, since the envelope falls at about 1 V/us.
* The envelope's input couplers start uncharged, and at sf_cold they pull env_det 0.11 V down for about
* 2.5 us, which holds demod_out low (crossing run). The bench's post script therefore counts pulses from
* 6 us on, 4 us before the notch; the whole-circuit run from cold counts from its start.
.include benches/rectifier_start.spice
.ic v(xcore.env_det)={env_start} v(xcore.xslc.avg)={env_start}
.options reltol=1e-3 klu bypass=1 num_threads=1
.save v(vdd) v(demod_out) v(env) v(xcore.env_det) v(xcore.xslc.avg)

* output grid of 10 ns, step limit from the carrier, 2.5 us after the notch for the end guard
* The trapezoidal method at a twentieth of a period gives the pulse width of gear at a 64th within 1 ns.
.tran 10n {14752*period} 0 {period/20}

.control
run

* check that the average has settled before the notch
meas tran env_mean avg v(xcore.env_det) from=8.85u to=9.85u
meas tran avg_mean avg v(xcore.xslc.avg) from=8.85u to=9.85u
meas tran vdd_notch_v find v(vdd) at=9.85u
meas tran vdd_early_v find v(vdd) at=8.765u
meas tran env_high max v(xcore.env_det) from=9.8u to=9.85u
meas tran env_low min v(xcore.env_det) from=9.8u to=9.85u
let average_residual_mv = abs(env_mean - avg_mean)*1000
let env_ripple_mv = (env_high - env_low)*1000
let vdd_drift_mv = abs(vdd_notch_v - vdd_early_v)*1000
echo "env_v = $&env_mean"
echo "average_residual_mv = $&average_residual_mv"
echo "vdd_before_notch_v = $&vdd_notch_v"
echo "vdd_drift_mv = $&vdd_drift_mv"
echo "env_ripple_mv = $&env_ripple_mv"

* the largest gap between average and envelope that the notch opens, against the slicer's offset
let gap = v(xcore.xslc.avg) - v(xcore.env_det)
meas tran gap_peak max gap from=9.85u to=13.5u
let notch_gap_mv = gap_peak*1000
echo "notch_gap_mv = $&notch_gap_mv"

* write the waveform for the pulse measurement
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(demod_out) v(env)
wrdata notch.dat v(vdd) v(demod_out) v(env)
.endc
.end
