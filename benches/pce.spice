* power conversion efficiency at drive 1
.include benches/link.spice
.include benches/drive.spice
.param period=1.0846e-9 vdd_start=1.40

* reader envelope, 20 cycle ramp to drive 1
venv env 0 pwl(0 0 {20*period} {emf1})
xlink env coil_p coil_n link
xtank coil_p coil_n 0 tank_cap

* sense both rectifier inputs and the load
vrectp coil_p rect_p 0
vrectn coil_n rect_n 0
xrect rect_p rect_n vdd 0 rectifier
xres vdd 0 reservoir
vload vdd load 0
iload load 0 40u

* start near the settled supply, with the offsets of the rectifier's pumps already built up
.ic v(vdd)={vdd_start} v(xrect.mid1)={vdd_start/3} v(xrect.mid2)={2*vdd_start/3}
+ v(xrect.bn1)=0.48 v(xrect.bn2)={vdd_start/3+0.48} v(xrect.bn3)={2*vdd_start/3+0.48}
+ v(xrect.bp1)={vdd_start/3-0.5} v(xrect.bp2)={2*vdd_start/3-0.5} v(xrect.bp3)={vdd_start-0.5}
+ v(xrect.gn_p1)=0.48 v(xrect.gn_n1)=0.48 v(xrect.gp_p1)={vdd_start/3-0.5} v(xrect.gp_n1)={vdd_start/3-0.5}
+ v(xrect.gn_p2)={vdd_start/3+0.48} v(xrect.gn_n2)={vdd_start/3+0.48} v(xrect.gp_p2)={2*vdd_start/3-0.5} v(xrect.gp_n2)={2*vdd_start/3-0.5}
+ v(xrect.gn_p3)={2*vdd_start/3+0.48} v(xrect.gn_n3)={2*vdd_start/3+0.48} v(xrect.gp_p3)={vdd_start-0.5} v(xrect.gp_n3)={vdd_start-0.5}
.options method=gear reltol=1e-3
.save v(coil_p) v(coil_n) i(vrectp) i(vrectn) v(vdd) i(vload)

* write only the last 100 cycles
.tran {period/64} {5000*period} {4900*period} {period/64}

.control
set wr_singlescale
set wr_vecnames
run
let iload = i(vload)
wrdata pce.dat v(coil_p) v(coil_n) i(vrectp) i(vrectn) v(vdd) iload
.endc
.end
