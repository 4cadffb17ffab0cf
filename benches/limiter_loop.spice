* limiter loop gain at the strong-field operating point

* rectifier output as its Thevenin equivalent
* 4 V behind 1.1 kOhm of res_high_po delivers about 2 mA at the clamp, the upper end of the drive-4
* shunt current. The crossover lies near 28 MHz, where the reservoir's 0.1 S swamps any source
* conductance of a few mS, so the phase margin does not hinge on this choice.
vopen open 0 4
xsource open vdd 0 sky130_fd_pr__res_high_po w=5.73 l=18
xreservoir vdd 0 reservoir

* break the loop at the limiter supply pin
* The series source keeps the DC point. The limiter is a one-port whose only loop passes through this
* pin, so T = -v(vdd)/v(limiter_vdd) is the whole loop gain, the shunt gate path included.
vinject limiter_vdd vdd dc 0 ac 1
xlimiter limiter_vdd 0 limiter

.control
op
let isink = -i(vinject)
echo "operating point: vdd $&v(vdd) V, limiter current $&isink A"
ac dec 50 1k 10g

* find the crossover and its phase
let loop = -v(vdd)/v(limiter_vdd)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
meas ac dc_gain find loop_mag at=1k
let phase_margin_deg = 180 + crossover_phase
echo "loop_gain_dc = $&dc_gain"
let crossover_mhz = crossover_hz/1e6
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
