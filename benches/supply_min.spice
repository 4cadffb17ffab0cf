* supply at the 0.5 V level
.include benches/link.spice
.include benches/drive.spice
.param period=1.0846e-9 vdd_start=1.0

* reader envelope, 20 cycle ramp to the 0.5 V level
venv env 0 pwl(0 0 {20*period} {emf_min})
xlink env coil_p coil_n link
xtank coil_p coil_n 0 tank_cap
xrect coil_p coil_n vdd 0 rectifier
xres vdd 0 reservoir
iload vdd 0 40u

* start near the settled supply, with the offsets of the rectifier's pumps already built up
.ic v(vdd)={vdd_start} v(xrect.mid1)={vdd_start/3} v(xrect.mid2)={2*vdd_start/3}
+ v(xrect.bn1)=0.48 v(xrect.bn2)={vdd_start/3+0.48} v(xrect.bn3)={2*vdd_start/3+0.48}
+ v(xrect.bp1)={vdd_start/3-0.5} v(xrect.bp2)={2*vdd_start/3-0.5} v(xrect.bp3)={vdd_start-0.5}
+ v(xrect.gn_p1)=0.48 v(xrect.gn_n1)=0.48 v(xrect.gp_p1)={vdd_start/3-0.5} v(xrect.gp_n1)={vdd_start/3-0.5}
+ v(xrect.gn_p2)={vdd_start/3+0.48} v(xrect.gn_n2)={vdd_start/3+0.48} v(xrect.gp_p2)={2*vdd_start/3-0.5} v(xrect.gp_n2)={2*vdd_start/3-0.5}
+ v(xrect.gn_p3)={2*vdd_start/3+0.48} v(xrect.gn_n3)={2*vdd_start/3+0.48} v(xrect.gp_p3)={vdd_start-0.5} v(xrect.gp_n3)={vdd_start-0.5}
.options method=gear reltol=1e-3
.save v(vdd) v(coil_p) v(coil_n)

* A step of a 64th of a period is needed, because a 30th reads VDD about 20 mV high.
.tran {period/64} {23000*period} 0 {period/64}

.control
run
let vd = v(coil_p)-v(coil_n)
let t2 = 23000*1.0846e-9
let t1 = t2 - 100*1.0846e-9
let t0 = t1 - 1000*1.0846e-9
let t0b = t0 + 100*1.0846e-9
meas tran vdd_v avg v(vdd) from=$&t1 to=$&t2
meas tran vdd_early avg v(vdd) from=$&t0 to=$&t0b

* average the peak of each of the last 100 cycles
let k = 0
let total = 0
while k < 100
  let ta = t1 + k*1.0846e-9
  let tb = ta + 1.0846e-9
  meas tran peak max vd from=$&ta to=$&tb
  let total = total + peak
  let k = k + 1
end
let swing_v = total/100
let drift = (vdd_v - vdd_early)*1000
echo "vdd_v = $&vdd_v"
echo "swing_v = $&swing_v"
echo "vdd_drift_mv = $&drift"
.endc
.end
