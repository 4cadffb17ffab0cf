* supply from cold at drive 4 with a 5 uA load
.include benches/link.spice
.include benches/drive.spice

.param period={1/922e6}
.param amp={4*emf1}

* carrier on over 20 cycles from an empty reservoir
venv env 0 pwl(0 0 {20*period} {amp})
xlink env coil_p coil_n link
xtank coil_p coil_n 0 tank_cap
xrectifier coil_p coil_n vdd 0 rectifier
xreservoir vdd 0 reservoir
xlimiter vdd 0 limiter
iload vdd 0 5u

.options method=gear reltol=1e-3
.save v(vdd)
* 9220 cycles, 10 us, covers the charge and several time constants of the limiter sense node
.tran {period/30} {9220*period} 0 {period/30} uic

.control
run

* report the peak of the whole run and the mean of the last 100 cycles (9120 to 9220 periods)
meas tran vdd_peak_v max v(vdd)
meas tran vdd_v avg v(vdd) from=9.8915u to=10u
* give no figure when the supply never came up, so a dead rectifier cannot meet the peak limit
if vdd_v < 1.2
  echo "supply_high: VDD settled at $&vdd_v V, below 1.2 V"
  quit 1
end
echo "vdd_peak_v = $&vdd_peak_v"
echo "vdd_v = $&vdd_v"
.endc
.end
