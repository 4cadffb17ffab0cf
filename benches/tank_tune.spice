* tank tuning check
.include benches/link.spice
.include benches/drive.spice
.param period=1.0846e-9 vdd_start=1.22

* reader envelope, 20 cycle ramp to drive 1
venv env 0 pwl(0 0 {20*period} {emf1})
xlink env coil_link coil_n link
vcoil coil_link coil_p 0
xtank coil_p coil_n 0 tank_cap
vrect coil_p rect_p 0
xrect rect_p coil_n vdd 0 rectifier
xres vdd 0 reservoir
iload vdd 0 40u

* Stand-ins for the envelope input (50 fF) and the modulator switch off (0.15 pF). Remove them
* once those cells are instantiated here.
cenvelope coil_p coil_n 50f
cmodulator coil_p coil_n 0.15p

.ic v(vdd)={vdd_start} v(xrect.mid1)={vdd_start/3} v(xrect.mid2)={2*vdd_start/3}
+ v(xrect.bn1)=0.48 v(xrect.bn2)={vdd_start/3+0.48} v(xrect.bn3)={2*vdd_start/3+0.48}
+ v(xrect.bp1)={vdd_start/3-0.5} v(xrect.bp2)={2*vdd_start/3-0.5} v(xrect.bp3)={vdd_start-0.5}
+ v(xrect.gn_p1)=0.48 v(xrect.gn_n1)=0.48 v(xrect.gp_p1)={vdd_start/3-0.5} v(xrect.gp_n1)={vdd_start/3-0.5}
+ v(xrect.gn_p2)={vdd_start/3+0.48} v(xrect.gn_n2)={vdd_start/3+0.48} v(xrect.gp_p2)={2*vdd_start/3-0.5} v(xrect.gp_n2)={2*vdd_start/3-0.5}
+ v(xrect.gn_p3)={2*vdd_start/3+0.48} v(xrect.gn_n3)={2*vdd_start/3+0.48} v(xrect.gp_p3)={vdd_start-0.5} v(xrect.gp_n3)={vdd_start-0.5}
.options method=gear reltol=1e-3
.save v(coil_p) v(coil_n) i(vcoil) i(vrect) v(vdd)
.tran {period/64} {3000*period} {2900*period} {period/64}

.control
run
let w = 2*pi*922e6
let vd = v(coil_p)-v(coil_n)
let t2 = 3000*1.0846e-9
let t1 = t2 - 100*1.0846e-9

* fundamental phasors over the last 100 cycles
let x = vd*cos(w*time)
meas tran vc avg x from=$&t1 to=$&t2
let x = vd*sin(w*time)
meas tran vs avg x from=$&t1 to=$&t2
let x = i(vcoil)*cos(w*time)
meas tran lc avg x from=$&t1 to=$&t2
let x = i(vcoil)*sin(w*time)
meas tran ls avg x from=$&t1 to=$&t2
let x = i(vrect)*cos(w*time)
meas tran rc avg x from=$&t1 to=$&t2
let x = i(vrect)*sin(w*time)
meas tran rs avg x from=$&t1 to=$&t2

* capacitance that the coil sees, and the rectifier's own part of it
let vv = vc*vc + vs*vs
let c_load = (lc*vs - ls*vc)/vv/w
let c_rect = (rc*vs - rs*vc)/vv/w
let r_rect = vv/(rs*vs + rc*vc)
let f_res = 1/(2*pi*sqrt(7.35e-9*(c_load + 49e-15)))
let c_tank_pf = (c_load + 49e-15)*1e12
let c_rect_pf = c_rect*1e12
let f_res_mhz = f_res/1e6
echo "f_res_mhz = $&f_res_mhz"
echo "c_tank_pf = $&c_tank_pf"
echo "c_rect_pf = $&c_rect_pf"
echo "r_rect_ohm = $&r_rect"
.endc
.end
