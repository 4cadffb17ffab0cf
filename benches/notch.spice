one reader notch at drive {drive}
.include benches/link.spice
.include benches/drive.spice
.include benches/core.spice
.param period={1/922e6} emf={drive*emf1} dip={0.2*drive*emf1}

* settled supply and envelope at each corner, told apart by the corner's supply setting
.param low_corner={vdd < 1.3} high_corner={vdd > 1.7}
.param vdd_start={drive > 2 ? (low_corner ? 1.76 : (high_corner ? 1.57 : 1.68)) : (low_corner ? 1.38 : (high_corner ? 1.36 : 1.47))}
.param env_start={drive > 2 ? (low_corner ? 0.69 : (high_corner ? 0.60 : 0.65)) : (low_corner ? 0.31 : (high_corner ? 0.43 : 0.45))}

* carrier on over 20 cycles, notch of depth 0.8 with 50% points at 10 us and 13 us and 0.3 us edges
venv env 0 pwl(0 0 {20*period} {emf} 9.85u {emf} 10.15u {dip} 12.85u {dip} 13.15u {emf})
xlink env coil_p coil_n link

iload vdd 0 40u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

* Start the supply and the envelope average near their settled values, because the reservoir and the
* 4.4 us average would take tens of microseconds from cold. The run has no handle on the corner other
* than its supply setting (1.5, 1.2 and 1.95 V at tt, ss_cold and ff_hot), so the starts above are chosen
* by it. The supply's drift and the residual of the average, printed just before the notch, show that the
* run has forgotten its start by then.
* The envelope starts below its settled value at every corner, because an average started above the
* envelope by more than the slicer's offset holds demod_out low until the notch. A residual of 10 mV
* moves each pulse edge by about 10 ns, since the envelope falls at about 1 V/us.
* The envelope's input couplers start uncharged, and at sf_cold they pull env_det 0.11 V down for about
* 2.5 us, which holds demod_out low (crossing run). The bench's post script therefore counts pulses from
* 6 us on, 4 us before the notch. The whole-circuit run from cold counts from its start.
.param bias_n=0.55 bias_p=0.65
.include benches/rectifier_start.spice
.ic v(xcore.env_det)={env_start} v(xcore.xslc.avg)={env_start}
.options reltol=1e-3 klu bypass=1 num_threads=1
.save v(vdd) v(demod_out) v(env) v(xcore.env_det) v(xcore.xslc.avg) i(vrect_sense)

* output grid of 10 ns, step limit from the carrier, 2.5 us after the notch for the end guard
* A fortieth of a period: at a twentieth the notch's lowest VDD moved by 11 to 28 mV when the step was halved.
.param steps=40
.tran 10n {14752*period} 0 {period/steps}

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

* rectifier's own current out of vdd through the notch
let rectifier_mean = 1e30
meas tran rectifier_mean avg i(vrect_sense) from=10u to=13u
if rectifier_mean > 1e29
  echo "notch: no rectifier current measured"
  quit 1
end
let rectifier_notch_ua = rectifier_mean*1e6
echo "rectifier_notch_ua = $&rectifier_notch_ua"

* write the waveform for the pulse measurement
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(demod_out) v(env)
wrdata notch.dat v(vdd) v(demod_out) v(env)
.endc
.end
