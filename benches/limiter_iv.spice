* limiter current against VDD

* supply stepped through the test voltages
* Each level is held 4 us, about ten time constants of the sense node, and read over its last 1 us.
vsupply vdd 0 pwl(0 0 1u 1.30 5u 1.30 5.2u 1.50 9.2u 1.50 9.4u 1.80 13.4u 1.80 13.6u 1.95 17.6u 1.95)
xlimiter vdd 0 limiter

.options method=gear reltol=1e-3
.save v(vdd) i(vsupply)
.tran 2n 17.6u

.control
run

* read the plateau currents
let idd = -i(vsupply)
meas tran i130 avg idd from=4u to=5u
meas tran i150 avg idd from=8.2u to=9.2u
meas tran i180 avg idd from=12.4u to=13.4u
meas tran i195 avg idd from=16.6u to=17.6u
let idd_1v30_ua = i130*1e6
let idd_1v50_ua = i150*1e6
let idd_1v80_ma = i180*1e3
let idd_1v95_ma = i195*1e3
echo "idd_1v30_ua = $&idd_1v30_ua"
echo "idd_1v50_ua = $&idd_1v50_ua"
echo "idd_1v80_ma = $&idd_1v80_ma"
echo "idd_1v95_ma = $&idd_1v95_ma"

* find the clamp voltage at the shunt currents of a strong field
dc vsupply 1.2 2.0 0.001
let isink = -i(vsupply)
meas dc v1ma when isink=1m
meas dc v2ma when isink=2m
meas dc v3ma when isink=3m
echo "clamp_1ma_v = $&v1ma"
echo "clamp_2ma_v = $&v2ma"
echo "clamp_3ma_v = $&v3ma"
.endc
.end
