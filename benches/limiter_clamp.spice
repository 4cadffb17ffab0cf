* limiter clamp and idle current, no carrier

* supply swept through the tester's force line
* The figures are read against v(vdd) on the far side of the line, as the tester's sense does.
vsupply supply 0 0
rline supply vdd 10
xlimiter vdd 0 limiter

.options num_threads=1
.save v(vdd) i(vsupply)

.control
dc vsupply 0 2.1 1m
let isink_ua = -i(vsupply)*1e6
let isink_ma = -i(vsupply)*1e3

* read the idle currents, the clamp and the forced-supply current
let idd_1v30_ua = -1
let idd_1v50_ua = -1
let clamp_3ma_v = -1
let shunt_1v95_ma = -1
meas dc idd_1v30_ua find isink_ua when v(vdd)=1.30
meas dc idd_1v50_ua find isink_ua when v(vdd)=1.50
meas dc clamp_3ma_v find v(vdd) when isink_ma=3
meas dc shunt_1v95_ma find isink_ma when v(vdd)=1.95

* fail the run when a reading is missing
if (idd_1v30_ua < 0) | (idd_1v50_ua < 0) | (clamp_3ma_v < 0) | (shunt_1v95_ma < 0)
  echo "limiter_clamp: a reading was not found in the sweep"
  quit 1
end
.endc
.end
