* reader envelope, 20 cycle ramp to the level
.param period={1/922e6}
venv env 0 pwl(0 0 {20*period} {level})
xlink env link_p coil_n link
vcoil link_p coil_p 0
iload vdd 0 {load}

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

.param bias_n=0.55 bias_p=0.65
.include benches/rectifier_start.spice
.options method=trap reltol=1e-3 klu bypass=1 num_threads=1
.save v(vdd) v(coil_p) v(coil_n) i(vcoil)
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
meas tran vdd_early avg v(vdd) from=$&t0 to=$&t0b
meas tran vdd_peak max v(vdd)

* swing as the fundamental's amplitude, as the model gives it
let w = 2*pi*922e6
let x = vd*cos(w*time)
meas tran vd_cos avg x from=$&t1 to=$&t2
let x = vd*sin(w*time)
meas tran vd_sin avg x from=$&t1 to=$&t2
let swing = 2*sqrt(vd_cos^2 + vd_sin^2)

* admittance of the core at the coil terminals, for the model's tank
let x = i(vcoil)*cos(w*time)
meas tran id_cos avg x from=$&t1 to=$&t2
let x = i(vcoil)*sin(w*time)
meas tran id_sin avg x from=$&t1 to=$&t2
let vv = vd_cos^2 + vd_sin^2
let core_conductance_s = (id_cos*vd_cos + id_sin*vd_sin)/vv
let core_capacitance_f = (id_cos*vd_sin - id_sin*vd_cos)/vv/w
echo "core_conductance_s = $&core_conductance_s"
echo "core_capacitance_f = $&core_capacitance_f"
let drift = (vdd_mean - vdd_early)*1000
echo "core_vdd_v = $&vdd_mean"
echo "core_drift_mv = $&drift"
echo "core_swing_v = $&swing"
echo "core_peak_v = $&vdd_peak"
.endc
.end
