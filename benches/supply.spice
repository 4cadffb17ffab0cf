* settled supply at a fixed drive level, read over the last 100 of the including deck's cycles
.include benches/core.spice

* reader envelope, 20 cycle ramp to the level
venv env 0 pwl(0 0 {20*period} {level})
xlink env coil_p coil_n link source_ohm={source_ohm}
iload vdd 0 40u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

.param bias_n=0.55 bias_p=0.65
.include benches/rectifier_start.spice
.options method=trap reltol=1e-3 klu bypass=1 num_threads=1
.save v(vdd) v(coil_p) v(coil_n)

* The trapezoidal method does not damp the tank, but it lowers its resonance by about (2 pi/steps)^2/12,
* where the including deck sets the steps per period (doc/cpu.md gives the halved-step checks).
.tran {period/steps} {cycles*period} 0 {period/steps}

.control
run
let vd = v(coil_p)-v(coil_n)
let period = 1/922e6
let t2 = time[length(time)-1]
let t1 = t2 - 100*period
let t0 = t1 - 1000*period
let t0b = t0 + 100*period
meas tran vdd_mean avg v(vdd) from=$&t1 to=$&t2
let vdd_v = vdd_mean
meas tran vdd_early avg v(vdd) from=$&t0 to=$&t0b

* average the peak of each of the last 100 cycles
let k = 0
let total = 0
while k < 100
  let ta = t1 + k*period
  let tb = ta + period
  meas tran peak max vd from=$&ta to=$&tb
  let total = total + peak
  let k = k + 1
end
let swing_v = total/100
let vdd_drift_mv = abs(vdd_v - vdd_early)*1000
echo "vdd_v = $&vdd_v"
echo "swing_v = $&swing_v"
echo "vdd_drift_mv = $&vdd_drift_mv"
.endc
.end
