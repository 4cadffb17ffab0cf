* limiter loop gain at three shunt currents

* rectifier output as three Thevenin sources
* Each source sets one operating point of a strong field: about 10 uA, 300 uA and 3 mA of shunt
* current at the clamp voltages of the three corners. A high open-circuit voltage keeps each current
* within about 15% across the corners.
vopen_10ua open_10ua 0 4.75
xsource_10ua open_10ua vdd_10ua 0 sky130_fd_pr__res_high_po w=1 l=920
xreservoir_10ua vdd_10ua 0 reservoir
vopen_300ua open_300ua 0 4.75
xsource_300ua open_300ua vdd_300ua 0 sky130_fd_pr__res_high_po w=2 l=61
xreservoir_300ua vdd_300ua 0 reservoir
vopen_3ma open_3ma 0 5.5
xsource_3ma open_3ma vdd_3ma 0 sky130_fd_pr__res_high_po w=5.73 l=18
xreservoir_3ma vdd_3ma 0 reservoir

* break each loop at the limiter supply pin
* The series source keeps the DC point. The limiter is a one-port whose only loop passes through this
* pin, so T = -v(vdd)/v(limiter_vdd) is the whole loop gain, the shunt gate path included.
vinject_10ua limiter_10ua vdd_10ua dc 0 ac 1
xlimiter_10ua limiter_10ua 0 limiter
vinject_300ua limiter_300ua vdd_300ua dc 0 ac 1
xlimiter_300ua limiter_300ua 0 limiter
vinject_3ma limiter_3ma vdd_3ma dc 0 ac 1
xlimiter_3ma limiter_3ma 0 limiter

.options num_threads=1

.control
op
let isink_10ua = -i(vinject_10ua)
let isink_300ua = -i(vinject_300ua)
let isink_3ma = -i(vinject_3ma)
echo "operating points: $&v(vdd_10ua) V at $&isink_10ua A, $&v(vdd_300ua) V at $&isink_300ua A, $&v(vdd_3ma) V at $&isink_3ma A"
ac dec 50 10 10g

* find each crossover and its phase
let loop = -v(vdd_10ua)/v(limiter_10ua)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let phase_margin_10ua_deg = -1000
meas ac crossover_10ua_hz when loop_mag=1 fall=1
meas ac phase_10ua_deg find loop_phase at=crossover_10ua_hz
let phase_margin_10ua_deg = 180 + phase_10ua_deg

let loop = -v(vdd_300ua)/v(limiter_300ua)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let phase_margin_300ua_deg = -1000
meas ac crossover_300ua_hz when loop_mag=1 fall=1
meas ac phase_300ua_deg find loop_phase at=crossover_300ua_hz
let phase_margin_300ua_deg = 180 + phase_300ua_deg

let loop = -v(vdd_3ma)/v(limiter_3ma)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let phase_margin_3ma_deg = -1000
meas ac crossover_3ma_hz when loop_mag=1 fall=1
meas ac phase_3ma_deg find loop_phase at=crossover_3ma_hz
let phase_margin_3ma_deg = 180 + phase_3ma_deg

* report each margin and the worst
if (phase_margin_10ua_deg < -999) | (phase_margin_300ua_deg < -999) | (phase_margin_3ma_deg < -999)
  echo "limiter_loop: a crossover was not found"
  quit 1
end
let phase_margin_deg = min(min(phase_margin_10ua_deg, phase_margin_300ua_deg), phase_margin_3ma_deg)
echo "phase_margin_10ua_deg = $&phase_margin_10ua_deg"
echo "phase_margin_300ua_deg = $&phase_margin_300ua_deg"
echo "phase_margin_3ma_deg = $&phase_margin_3ma_deg"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
