* rectifier budget at a 0.50 V swing
.param period={1/922e6} swing=0.50 rsource=2.5

* differential source, 2.5 Ohm on each side, 20 cycle ramp
vamp amp 0 pwl(0 0 {20*period} {swing/2})
bsource_p src_p 0 v = v(amp)*sin(2*pi*922e6*time)
bsource_n src_n 0 v = -v(amp)*sin(2*pi*922e6*time)
rsource_p src_p coil_p {rsource}
rsource_n src_n coil_n {rsource}

* rectifier, 40 uA load and a 20 pF reservoir stand-in
xrect coil_p coil_n vdd 0 rectifier
xres vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
iload vdd 0 40u

.options method=gear reltol=1e-3 klu bypass=1 num_threads=1
.save v(vdd) v(coil_p) v(coil_n)
.tran {period/64} {3000*period} 0 {period/64} uic

.control
run
let vd = v(coil_p)-v(coil_n)
let t2 = 3000/922e6
let t1 = t2 - 100/922e6
let t0 = t2 - 1000/922e6
let t0b = t0 + 100/922e6
meas tran vdd_v avg v(vdd) from=$&t1 to=$&t2
meas tran vdd_early avg v(vdd) from=$&t0 to=$&t0b

* average the peak of each of the last 100 cycles
let k = 0
let total = 0
while k < 100
  let ta = t1 + k/922e6
  let tb = ta + 1/922e6
  meas tran peak max vd from=$&ta to=$&tb
  let total = total + peak
  let k = k + 1
end
let swing_v = total/100
let drift_mv = (vdd_v - vdd_early)*1000
echo "swing_v = $&swing_v"
echo "drift_mv = $&drift_mv"
.endc
.end
