supply from cold at drive 4 with a 5 uA load
.include benches/link.spice
.include benches/drive.spice
.include benches/core.spice
.param period={1/922e6} amp={4*emf1}

* carrier on over 20 cycles from an empty reservoir
venv env 0 pwl(0 0 {20*period} {amp})
xlink env coil_p coil_n link
iload vdd 0 5u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

.options method=trap reltol=1e-3 klu bypass=1 num_threads=1
.save v(vdd)

* 9220 cycles, 10 us, cover the charge and several time constants of the limiter's sense node
.param steps=40
.tran {period/steps} {9220*period} 0 {period/steps} uic

.control
run

* report the peak of the whole run and the mean of the last 100 cycles
let period = 1/922e6
let t2 = 9220*period
let t1 = t2 - 100*period
let t0 = t1 - 1000*period
let t0b = t0 + 100*period
meas tran peak max v(vdd)
meas tran vdd_mean avg v(vdd) from=$&t1 to=$&t2
meas tran vdd_early avg v(vdd) from=$&t0 to=$&t0b
let vdd_peak_v = peak
let vdd_v = vdd_mean
let vdd_drift_mv = abs(vdd_mean - vdd_early)*1000

* give no figure when the supply never came up, so a dead rectifier cannot meet the peak limit
if vdd_v < 1.2
  echo "supply_high: VDD settled at $&vdd_v V, below 1.2 V"
  quit 1
end
echo "vdd_peak_v = $&vdd_peak_v"
echo "vdd_v = $&vdd_v"
echo "vdd_drift_mv = $&vdd_drift_mv"
.endc
.end
