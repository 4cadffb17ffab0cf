* every block on the tank but the rectifier, modulator off, from the rectifier runs' source
.param period={1/922e6}
vamp amp 0 pwl(0 0 {20*period} {amplitude/2})
bsource_p src_p 0 v = v(amp)*sin(2*pi*922e6*time)
bsource_n src_n 0 v = -v(amp)*sin(2*pi*922e6*time)
vin_p src_p feed_p 0
vin_n src_n feed_n 0
rsource_p feed_p coil_p 2.5
rsource_n feed_n coil_n 2.5
vsupply vdd 0 {vdd_level}
vmod mod_in 0 0
xtank coil_p coil_n 0 tank_cap
xenv coil_p coil_n env_det vdd 0 envelope
xslc env_det demod_out vdd 0 slicer
xmod coil_p coil_n mod_in 0 mod_gate vdd 0 modulator

.options method=trap reltol=1e-3 klu bypass=1 num_threads=1
.save v(coil_p) v(coil_n) i(vin_p) i(vin_n)
.tran {period/steps} {cycles*period} 0 {period/steps}

.control
run
let w = 2*pi*922e6
let period = 1/922e6
let vd = v(coil_p) - v(coil_n)
let id = (i(vin_p) - i(vin_n))/2
let pin = v(coil_p)*i(vin_p) + v(coil_n)*i(vin_n)
let t2 = time[length(time)-1]
let t1 = t2 - 100*period
let x = vd*cos(w*time)
meas tran vd_cos avg x from=$&t1 to=$&t2
let x = vd*sin(w*time)
meas tran vd_sin avg x from=$&t1 to=$&t2
let x = id*cos(w*time)
meas tran id_cos avg x from=$&t1 to=$&t2
let x = id*sin(w*time)
meas tran id_sin avg x from=$&t1 to=$&t2
meas tran power avg pin from=$&t1 to=$&t2
echo "rest = $&vd_cos $&vd_sin $&id_cos $&id_sin $&power"
.endc
.end
