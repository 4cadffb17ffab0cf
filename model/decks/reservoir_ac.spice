* reservoir at the supply, small-signal capacitance at 1 MHz
vsupply vdd 0 dc {vdd_level} ac 1
xres vdd 0 reservoir
.options num_threads=1

.control
ac lin 1 1e6 1e6
let reservoir_f = -imag(i(vsupply))/(2*pi*1e6)
echo "reservoir_f = $&reservoir_f"
.endc
.end
