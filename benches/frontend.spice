whole front end from cold at drive 1, one notch
.include benches/link.spice
.include benches/drive.spice
.include top/frontend_core.spice
.include top/salvage_frontend.spice
.include benches/cosim/test_controller_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period={1/922e6}
.param amp={emf1}
.param centre=45u
.param t1={centre-1.65u}
.param t2={centre-1.35u}
.param t3={centre+1.35u}
.param t4={centre+1.65u}

* carrier on over 20 cycles, one notch of depth 0.8 centred at 45 us, 3 us between 50% points
venv env 0 pwl(0 0 {20*period} {amp} {t1} {amp} {t2} {0.2*amp} {t3} {0.2*amp} {t4} {amp})
xlink env coil_p coil_n link

xdut coil_p coil_n vdd 0 demod_out mod_in test_en test_clk test_data test_pin salvage_frontend
iload vdd 0 40u
vmod mod_drv 0 0
rmod mod_drv mod_in 50
xload demod_out 0 0 vdd vdd load_y sky130_fd_sc_hd__inv_1

.save v(vdd) v(demod_out) v(env)

* The co-simulation bridges drop trtol to 1, and xtrtol in the control block restores it, so the step
* reaches its limit of a twentieth of a period at the default relative tolerance.
.options reltol=1e-3 klu bypass=1 num_threads=1
* output grid of 10 ns keeps the waveform file small; the step limit follows the carrier
.tran 10n {46117*period} 0 {period/20} uic

.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(demod_out) v(env)
wrdata frontend.dat v(vdd) v(demod_out) v(env)
.endc
.end
