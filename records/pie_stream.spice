six-symbol PIE stream at drive 1 from cold
.include benches/link.spice
.include benches/drive.spice
.include benches/core.spice
.param period={1/922e6} emf={emf1} dip={0.2*emf1}

* carrier on over 20 cycles, a delimiter notch at 30 us, then the symbols 0 1 0 1 1 0 at a Tari of
* 6.25 us, data-0 one Tari and data-1 two, each ending in a 3 us notch of depth 0.8 with 0.3 us edges
venv env 0 pwl(0 0 {20*period} {emf}
+ 29.85u {emf} 30.15u {dip} 32.85u {dip} 33.15u {emf}
+ 36.1u {emf} 36.4u {dip} 39.1u {dip} 39.4u {emf}
+ 48.6u {emf} 48.9u {dip} 51.6u {dip} 51.9u {emf}
+ 54.85u {emf} 55.15u {dip} 57.85u {dip} 58.15u {emf}
+ 67.35u {emf} 67.65u {dip} 70.35u {dip} 70.65u {emf}
+ 79.85u {emf} 80.15u {dip} 82.85u {dip} 83.15u {emf}
+ 86.1u {emf} 86.4u {dip} 89.1u {dip} 89.4u {emf})
xlink env coil_p coil_n link
iload vdd 0 40u

* tag logic holds the modulator off
vmod mod_drv 0 0
rmod mod_drv mod_in 50

.options reltol=1e-3 klu bypass=1 num_threads=1
.save v(vdd) v(demod_out)

* 84594 cycles end 2.5 us after the last notch
* A fortieth of a period, because the notch's lowest VDD had not converged at a twentieth
.tran 10n {84594*period} 0 {period/40} uic

.control
run

* lowest VDD once the supply is up, from the delimiter on
meas tran vdd_stream_min_v min v(vdd) from=29u
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(demod_out)
wrdata pie_stream.dat v(vdd) v(demod_out)
.endc
.end
