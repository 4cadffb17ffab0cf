* rectifier budget at a 0.50 V swing
.param period={1/922e6} swing=0.50 rsource=2.5 vdd_start=1.2 warm=1 cycles=6000

* differential source, 2.5 Ohm on each side, 20 cycle ramp
vamp amp 0 pwl(0 0 {20*period} {swing/2})
bsource_p src_p 0 v = v(amp)*sin(2*pi*922e6*time)
bsource_n src_n 0 v = -v(amp)*sin(2*pi*922e6*time)
rsource_p src_p coil_p {rsource}
rsource_n src_n coil_n {rsource}

* rectifier with its well junctions and a 5 pF reservoir stand-in
xrect coil_p coil_n vdd 0 mid1 mid2 rectifier
xwells mid1 mid2 vdd 0 rectifier_wells
xres vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* 40 uA load, which fades below 0.1 V as any real load does, so that a cold start cannot drive vdd negative
bload vdd 0 i = 40u*(1 - exp(-max(v(vdd), 0)/0.05))

* start near the settled point, or from cold with warm=0 (recorded in doc/rectifier.md)
.param vs={warm*vdd_start} bn={warm*0.55} bp={warm*0.65}
.ic v(vdd)={vs} v(mid1)={vs/3} v(mid2)={2*vs/3}
+ v(xrect.bn1)={bn} v(xrect.bn2)={vs/3+bn} v(xrect.bn3)={2*vs/3+bn}
+ v(xrect.bp1)={vs/3-bp} v(xrect.bp2)={2*vs/3-bp} v(xrect.bp3)={vs-bp}
+ v(xrect.gn_p1)={bn} v(xrect.gn_n1)={bn} v(xrect.gp_p1)={vs/3-bp} v(xrect.gp_n1)={vs/3-bp}
+ v(xrect.gn_p2)={vs/3+bn} v(xrect.gn_n2)={vs/3+bn} v(xrect.gp_p2)={2*vs/3-bp} v(xrect.gp_n2)={2*vs/3-bp}
+ v(xrect.gn_p3)={2*vs/3+bn} v(xrect.gn_n3)={2*vs/3+bn} v(xrect.gp_p3)={vs-bp} v(xrect.gp_n3)={vs-bp}

.options method=gear reltol=1e-3 klu bypass=1 num_threads=1
.save v(vdd) v(coil_p) v(coil_n)
* --at steps=128 gives the halved-step check (doc/cpu.md)
.param steps=64
.tran {period/steps} {cycles*period} 0 {period/steps} uic

.control
run
let vd = v(coil_p)-v(coil_n)
let t2 = time[length(time)-1]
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
