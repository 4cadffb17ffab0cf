backscatter depth at drive 1
.include benches/link.spice
.include benches/drive.spice
.include benches/core.spice
.param period={1/922e6} edge=10n
.param half=3.125u start=1.5u cycles=12910

* settled supply and envelope at each corner, told apart by the corner's supply setting
.param low_corner={vdd < 1.3} high_corner={vdd > 1.7}
.param vdd_start={low_corner ? 1.38 : (high_corner ? 1.36 : 1.47)}
.param env_start={low_corner ? 0.31 : (high_corner ? 0.43 : 0.45)}
.param high={vdd_start}

* carrier on over 20 cycles to drive 1
venv env 0 pwl(0 0 {20*period} {emf1})
xlink env coil_p coil_n link

iload vdd 0 40u

* FM0 reply 0, 1 with a 3.125 us half-bit (160 kHz), through 50 Ohm with 10 ns edges
* The data-1 holds the switch on for a whole bit, the longest on-time of an FM0 reply, after one
* subcarrier cycle has pulled the supply down. More cycles would exceed the bench's CPU budget.
vreply reply 0 pwl(0 0 {start} 0 {start+edge} {high}
+ {start+half} {high} {start+half+edge} 0
+ {start+2*half} 0 {start+2*half+edge} {high})
rreply reply mod_in 50

* Start the supply and the envelope near their settled values at drive 1, as the notch bench does. The
* reply starts 1.5 us in, and the bench prints VDD's drift over the 1000 cycles before it.
* Start the gate biases lower at ff_hot, where they settle about 0.1 V below the typical starts. From the
* typical starts the ff_hot stack conducts backwards until its biases settle, and VDD dips by 50 mV and
* takes about 9 us to recover.
.param bias_n={high_corner ? 0.47 : 0.55} bias_p={high_corner ? 0.53 : 0.65}
.include benches/rectifier_start.spice
.ic v(xcore.env_det)={env_start} v(xcore.xslc.avg)={env_start}
.options reltol=1e-3 klu bypass=1 num_threads=1
.save v(vdd) v(coil_p) v(coil_n) v(xcore.mod_gate)

* end with the long on-time
* The trapezoidal method at a fortieth of a period moves the depth by 1.4 points from a twentieth.
.param steps=40
.tran {period/steps} {cycles*period} 0 {period/steps}
.csparam start={start} half={half} run_end={cycles*period}

.control
run
let vd = v(coil_p)-v(coil_n)
let span = 20/922e6

* take the swing over 20 cycles at the end of the long on-time and of the off half-bit before it
let t_on = run_end - 15e-9
let t_off = start + 2*half - 15e-9
let t_first = start + half - 15e-9
let t_early = start - 1000/922e6
let t_on0 = t_on - span
let t_off0 = t_off - span
meas tran on_max max vd from=$&t_on0 to=$&t_on
meas tran on_min min vd from=$&t_on0 to=$&t_on
meas tran off_max max vd from=$&t_off0 to=$&t_off
meas tran off_min min vd from=$&t_off0 to=$&t_off
meas tran gate_on avg v(xcore.mod_gate) from=$&t_on0 to=$&t_on
meas tran vdd_on find v(vdd) at=$&t_on
meas tran vdd_off find v(vdd) at=$&t_off
meas tran vdd_first find v(vdd) at=$&t_first
meas tran vdd_reply find v(vdd) at=$&start
meas tran vdd_early find v(vdd) at=$&t_early
meas tran vdd_min min v(vdd)
let a_on = (on_max - on_min)/2
let a_off = (off_max - off_min)/2

* check that every window was found and the switch was driven
if (length(on_max) = 0) or (length(off_max) = 0) or (a_off <= 0)
  echo "backscatter: swing windows not found"
  quit 1
end
if gate_on < 0.5
  echo "backscatter: switch gate not driven in the on window"
  quit 1
end
let depth_pct = 100*(1 - a_on/a_off)
let vdd_drift_mv = abs(vdd_reply - vdd_early)*1000
echo "vdd_drift_mv = $&vdd_drift_mv"
echo "a_on_v = $&a_on"
echo "a_off_v = $&a_off"
echo "vdd_on_v = $&vdd_on"
echo "vdd_off_v = $&vdd_off"
echo "vdd_first_on_v = $&vdd_first"
echo "vdd_reply_start_v = $&vdd_reply"
echo "gate_on_v = $&gate_on"
echo "vdd_min_v = $&vdd_min"
echo "depth_pct = $&depth_pct"
.endc
.end
