slicer trip point against its own average
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param level=0.5 fall=30e3

* supply and receiver load
vsupply vdd 0 {vdd}
xslc env demod_out vdd 0 slicer
xload demod_out 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* envelope rising to the drive-1 level as the carrier arrives, held, then falling at 30 mV/us
* The rise releases the slicer as at start-up, since at rest its release point can lie above the average.
* The average follows with its 4.4 us time constant, so the falling envelope pulls away from it by up
* to 120 mV and the slicer trips where the gap reaches its offset.
vramp drive 0 pwl(0 {level-0.1} 2u {level-0.1} 2.3u {level} 20u {level} 30u {level-10u*fall})
xsource drive env 0 sky130_fd_pr__res_high_po w=0.35 l=29

.options method=gear reltol=1e-3 num_threads=1
.save v(vdd) v(env) v(xslc.avg) v(demod_out)
.tran 10n 30u uic

.control
run

* read the gap between envelope and average where demod_out falls through half the supply
let half = mean(v(vdd))/2
let gap = v(xslc.avg) - v(env)
meas tran high_before find v(demod_out) at=19u
let trip_time = -1
meas tran trip_time when v(demod_out)=$&half fall=1 from=20u
if trip_time < 0
  echo "slicer_offset: demod_out never fell"
  quit 1
end
if high_before < half
  echo "slicer_offset: demod_out was low before the envelope fell"
  quit 1
end
meas tran gap_at_trip find gap at=$&trip_time
let trip_offset_mv = gap_at_trip*1000
echo "trip_offset_mv = $&trip_offset_mv"
.endc
.end
