* power conversion efficiency at drive 1
.include benches/link.spice
.include benches/drive.spice
.param period=1.0846e-9 vdd_start=1.22

* reader envelope, 20 cycle ramp to drive 1
venv env 0 pwl(0 0 {20*period} {emf1})
xlink env coil_p coil_n link
xtank coil_p coil_n 0 tank_cap

* sense the rectifier input and the load
vrect coil_p rect_p 0
xrect rect_p coil_n vdd 0 rectifier
xres vdd 0 reservoir
vload vdd load 0
iload load 0 40u

.ic v(vdd)={vdd_start} v(xrect.mid1)={vdd_start/3} v(xrect.mid2)={2*vdd_start/3}
.options method=gear reltol=1e-3
.save v(coil_p) v(coil_n) i(vrect) v(vdd) i(vload)

* write only the last 100 cycles
.tran {period/64} {5000*period} {4900*period} {period/64}

.control
set wr_singlescale
set wr_vecnames
run
wrdata pce.dat v(coil_p) v(coil_n) i(vrect) v(vdd) i(vload)
.endc
.end
