power conversion efficiency at drive 1
.include benches/link.spice
.include benches/drive.spice
.include benches/core.spice
.param period={1/922e6} vdd_start=1.47

* reader envelope, 20 cycle ramp to drive 1
venv env 0 pwl(0 0 {20*period} {emf1})
xlink env link_p link_n link

* sense the power into the core's coil terminals and the load
* The core's input also feeds the envelope detector and the tank's bias, so the efficiency reads
* slightly low. The rectifier's own output is sensed by vrect_sense in the core's deck.
vrectp link_p coil_p 0
vrectn link_n coil_n 0
vload vdd load 0
iload load 0 40u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

.param bias_n=0.55 bias_p=0.65
.include benches/rectifier_start.spice
.options method=trap reltol=1e-3 klu bypass=1 num_threads=1
.save v(coil_p) v(coil_n) i(vrectp) i(vrectn) v(vdd) i(vload) i(vrect_sense)

* keep the last 1100 cycles, for the drift over the last 1000 and the efficiency over the last 100
.param steps=40
.tran {period/steps} {5000*period} {3900*period} {period/steps}

.control
set wr_singlescale
set wr_vecnames
run

* VDD change over the last 1000 cycles
let period = 1/922e6
let t2 = 5000*period
let t1 = t2 - 100*period
let t0 = t1 - 1000*period
let t0b = t0 + 100*period
meas tran vdd_late avg v(vdd) from=$&t1 to=$&t2
meas tran vdd_early avg v(vdd) from=$&t0 to=$&t0b
let vdd_drift_mv = (vdd_late - vdd_early)*1000
echo "vdd_drift_mv = $&vdd_drift_mv"

* write the waveform for the efficiency measurement
let iload = i(vload)
let irect = -i(vrect_sense)
wrdata pce.dat v(coil_p) v(coil_n) i(vrectp) i(vrectn) v(vdd) iload irect
.endc
.end
