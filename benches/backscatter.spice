* backscatter depth at drive 1
.include benches/link.spice
.include benches/drive.spice
.param period=1.0846e-9 vdd_start=1.2 half=3.125u start=0.5u

* reader envelope, 20 cycle ramp to drive 1
venv env 0 pwl(0 0 {20*period} {emf1})
xlink env coil_p coil_n link
xtank coil_p coil_n 0 tank_cap
xrect coil_p coil_n vdd 0 rectifier
xres vdd 0 reservoir
iload vdd 0 40u

* reply, a 160 kHz square wave through 50 Ohm with 10 ns edges
vreply reply 0 pulse(0 {vdd_start} {start} 10n 10n {half-10n} {2*half})
rreply reply mod_in 50
xmod coil_p coil_n mod_in 0 mod_gate vdd 0 modulator

* start near the settled supply
.ic v(vdd)={vdd_start} v(xrect.mid1)={vdd_start/3} v(xrect.mid2)={2*vdd_start/3}
.options method=gear reltol=1e-3
.save v(vdd) v(coil_p) v(coil_n) v(mod_gate)

* end with the third on-time
.tran {period/30} {start+5*half} 0 {period/30}

.control
run
let vd = v(coil_p)-v(coil_n)
let span = 20*1.0846e-9

* measure the swing at the end of the third on-time and the off-time before it
let t_on = 0.5e-6 + 5*3.125e-6 - 15e-9
let t_off = 0.5e-6 + 4*3.125e-6 - 15e-9
let t_on0 = t_on - span
let t_off0 = t_off - span
meas tran on_max max vd from=$&t_on0 to=$&t_on
meas tran on_min min vd from=$&t_on0 to=$&t_on
meas tran off_max max vd from=$&t_off0 to=$&t_off
meas tran off_min min vd from=$&t_off0 to=$&t_off
meas tran gate_on avg v(mod_gate) from=$&t_on0 to=$&t_on
meas tran vdd_min min v(vdd)
let a_on = (on_max - on_min)/2
let a_off = (off_max - off_min)/2

* check that every window was found
if (length(on_max) = 0) or (length(off_max) = 0) or (a_off <= 0)
  echo "backscatter: swing windows not found"
  quit 1
end
if gate_on < 0.5
  echo "backscatter: switch gate not driven in the on window"
  quit 1
end
let depth_pct = 100*(1 - a_on/a_off)
echo "a_on_v = $&a_on"
echo "a_off_v = $&a_off"
echo "vdd_min_v = $&vdd_min"
echo "depth_pct = $&depth_pct"
.endc
.end
