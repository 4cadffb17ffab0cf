* limiter and the other blocks on vdd, each through its own current sense
vsupply vdd 0 0
vlimiter vdd vdd_limiter 0
xlimiter vdd_limiter 0 limiter
vrest vdd vdd_rest 0

* the other blocks at rest without a carrier, controller outputs low
xtank coil_p coil_n 0 tank_cap
xenv coil_p coil_n env_det vdd_rest 0 envelope
xslc env_det demod_out vdd_rest 0 slicer
xmod coil_p coil_n 0 0 mod_gate vdd_rest 0 modulator
xmux div_out mod_gate 0 0 test_pin vdd_rest 0 test_mux
rdiv_out div_out 0 1e6
.options num_threads=1
.save v(vdd) i(vlimiter) i(vrest)

.control
dc vsupply 0 2.1 5m
let limiter_a = i(vlimiter)
let rest_a = i(vrest)
set wr_singlescale
set wr_vecnames
wrdata supply_sweep.dat limiter_a rest_a
.endc
.end
