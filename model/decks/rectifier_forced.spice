* rectifier with its wells at a forced supply, named as in the core so that the core's start applies
.subckt model_rectifier coil_p coil_n vdd vss
xrect coil_p coil_n vdd vss rect_mid1 rect_mid2 rectifier
xwells rect_mid1 rect_mid2 vdd vss rectifier_wells
.ends
.param period={1/922e6}
.csparam holds={holds} warm={warm} hold={hold}

* differential source, 2.5 Ohm on each side, 20 cycle ramp
vamp amp 0 pwl(0 0 {20*period} {amplitude/2})
bsource_p src_p 0 v = v(amp)*sin(2*pi*922e6*time)
bsource_n src_n 0 v = -v(amp)*sin(2*pi*922e6*time)
vin_p src_p feed_p 0
vin_n src_n feed_n 0
rsource_p feed_p coil_p 2.5
rsource_n feed_n coil_n 2.5
xcore coil_p coil_n vdd 0 model_rectifier

* supply forced at each level in turn through vforce, for swings whose VDD the limiter holds
.param t1={(warm+hold)*period} t2={(warm+2*hold)*period} t3={(warm+3*hold)*period} t4={(warm+4*hold)*period}
.param ramp={200*period}
vforce vdd 0 pwl(0 {load1} {t1} {load1} {t1+ramp} {load2} {t2} {load2} {t2+ramp} {load3}
+ {t3} {load3} {t3+ramp} {load4} {t4} {load4} {t4+ramp} {load5})

.param bias_n=0.55 bias_p=0.65
.include benches/rectifier_start.spice
.options method=trap reltol=1e-3 klu bypass=1 num_threads=1
.save v(coil_p) v(coil_n) i(vin_p) i(vin_n) i(vforce) v(vdd)
.tran {period/steps} {(warm+holds*hold)*period} 0 {period/steps}

.control
run
let w = 2*pi*922e6
let period = 1/922e6
let vd = v(coil_p) - v(coil_n)
let id = (i(vin_p) - i(vin_n))/2
let pin = v(coil_p)*i(vin_p) + v(coil_n)*i(vin_n)

* read each hold over its last 100 cycles, and its VDD 300 cycles earlier for the drift
let k = 1
while k <= holds
  let t2 = (warm + k*hold)*period
  let t1 = t2 - 100*period
  let t0 = t1 - 300*period
  let x = vd*cos(w*time)
  meas tran vd_cos avg x from=$&t1 to=$&t2
  let x = vd*sin(w*time)
  meas tran vd_sin avg x from=$&t1 to=$&t2
  let x = id*cos(w*time)
  meas tran id_cos avg x from=$&t1 to=$&t2
  let x = id*sin(w*time)
  meas tran id_sin avg x from=$&t1 to=$&t2
  meas tran power avg pin from=$&t1 to=$&t2
  meas tran iout avg i(vforce) from=$&t1 to=$&t2
  meas tran vout avg v(vdd) from=$&t1 to=$&t2
  meas tran vout_early avg v(vdd) from=$&t0 to=$&t1
  echo "hold$&k = $&vout $&iout $&vout_early $&vd_cos $&vd_sin $&id_cos $&id_sin $&power"
  let k = k + 1
end
.endc
.end
