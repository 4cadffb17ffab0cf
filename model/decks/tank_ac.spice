* every block on the tank but the rectifier, driven differentially at the carrier
vac_p coil_p 0 dc 0 ac 0.5
vac_n coil_n 0 dc 0 ac 0.5 180
vsupply vdd 0 1.5
vmod mod_in 0 0
xtank coil_p coil_n 0 tank_cap
xenv coil_p coil_n env_det vdd 0 envelope
xslc env_det demod_out vdd 0 slicer
xmod coil_p coil_n mod_in 0 mod_gate vdd 0 modulator
.options num_threads=1

.control
let w = 2*pi*922e6
ac lin 1 922e6 922e6
let yd = (i(vac_n) - i(vac_p))/2
let g = real(yd)
let c = imag(yd)/w
echo "tank = $&g $&c"

* switch on at each supply, since the switch gate follows vdd
foreach level 0.9 1.1 1.2 1.3 1.5 1.7
  alter vsupply dc = $level
  alter vmod dc = $level
  ac lin 1 922e6 922e6
  let yd = (i(vac_n) - i(vac_p))/2
  let g = real(yd)
  let c = imag(yd)/w
  echo "switch = $level $&g $&c"
end
.endc
.end
