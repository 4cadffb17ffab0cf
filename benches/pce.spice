power conversion efficiency at drive 1
.include benches/link.spice
.include benches/drive.spice
.include benches/core.spice
.param period={1/922e6} vdd_start=1.40

* reader envelope, 20 cycle ramp to drive 1
venv env 0 pwl(0 0 {20*period} {emf1})
xlink env link_p link_n link

* sense the power into the core's coil terminals and the load
* The core's input power includes the envelope detector and the tank bias besides the rectifier, so the
* efficiency reads slightly low.
vrectp link_p coil_p 0
vrectn link_n coil_n 0
vload vdd load 0
iload load 0 40u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

.include benches/rectifier_start.spice
.options method=trap reltol=1e-3 klu bypass=1 num_threads=1
.save v(coil_p) v(coil_n) i(vrectp) i(vrectn) v(vdd) i(vload)

* write only the last 100 cycles
.param steps=40
.tran {period/steps} {5000*period} {4900*period} {period/steps}

.control
set wr_singlescale
set wr_vecnames
run
let iload = i(vload)
wrdata pce.dat v(coil_p) v(coil_n) i(vrectp) i(vrectn) v(vdd) iload
.endc
.end
