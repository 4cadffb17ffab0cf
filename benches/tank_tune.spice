* tank tuning check
.include benches/link.spice
.include benches/drive.spice
.include benches/core.spice
.param period={1/922e6} vdd_start=1.40

* reader envelope, 20 cycle ramp to drive 1
venv env 0 pwl(0 0 {20*period} {emf1})
xlink env coil_link coil_n link
vcoil coil_link coil_p 0
iload vdd 0 40u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

.param bias_n=0.55 bias_p=0.65
.include benches/rectifier_start.spice
.options method=trap reltol=1e-3 klu bypass=1 num_threads=1
.save v(coil_p) v(coil_n) i(vcoil) v(vdd)
* The resonance is read from the phase of the coil's current, which the integrator shifts: gear at a 64th
* read it 1.1 MHz low. The trapezoidal method at a 128th moves by 0.01 MHz when halved (doc/cpu.md).
.param steps=128
.tran {period/steps} {3000*period} {2900*period} {period/steps}

.control
run
let w = 2*pi*922e6
let vd = v(coil_p)-v(coil_n)
let t2 = 3000/922e6
let t1 = t2 - 100/922e6

* fundamental phasors over the last 100 cycles
let x = vd*cos(w*time)
meas tran vc avg x from=$&t1 to=$&t2
let x = vd*sin(w*time)
meas tran vs avg x from=$&t1 to=$&t2
let x = i(vcoil)*cos(w*time)
meas tran lc avg x from=$&t1 to=$&t2
let x = i(vcoil)*sin(w*time)
meas tran ls avg x from=$&t1 to=$&t2

* capacitance that the coil sees
let vv = vc*vc + vs*vs
let c_load = (lc*vs - ls*vc)/vv/w
let f_res = 1/(2*pi*sqrt(7.35e-9*(c_load + 49e-15)))
let c_tank_pf = (c_load + 49e-15)*1e12
let f_res_mhz = f_res/1e6
echo "f_res_mhz = $&f_res_mhz"
echo "c_tank_pf = $&c_tank_pf"
.endc
.end
