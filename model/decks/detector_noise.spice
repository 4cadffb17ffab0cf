* envelope detector with its slicer at rest, coil held at ground through the probe sources
vprobe_p coil_p 0 dc 0 ac 1
vprobe_n coil_n 0 dc 0
vsupply vdd 0 {vdd_level}
xenv coil_p coil_n env_det vdd 0 envelope
xslc env_det demod_out vdd 0 slicer
.options num_threads=1

.control
noise v(env_det) vprobe_p dec 20 1k 1g
setplot noise2
let env_noise_v = onoise_total
echo "env_noise_v = $&env_noise_v"
.endc
.end
