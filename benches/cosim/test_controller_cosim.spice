* test_controller, Icarus view
.subckt test_controller test_en test_clk test_data sel_div sel_mod mod_force vdd vss

* pads to logic, thresholds near half of the lowest working VDD
.model pad_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-10 fall_delay=1e-10)
apads [test_en test_clk test_data] [en_d clk_d dat_d] pad_in

.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/test_controller_cosim.vvp"]
actl [en_d clk_d dat_d] [div_d mod_d force_d] controller

* logic to the kit buffers that drive the analog blocks, so these see a real driver on VDD
.model drive_out dac_bridge(out_low=0 out_high=1.2 t_rise=1e-9 t_fall=1e-9)
aouts [div_d mod_d force_d] [sel_div_l sel_mod_l mod_force_l] drive_out
xbdiv sel_div_l vss vss vdd vdd sel_div sky130_fd_sc_hd__buf_1
xbmod sel_mod_l vss vss vdd vdd sel_mod sky130_fd_sc_hd__buf_1
xbfrc mod_force_l vss vss vdd vdd mod_force sky130_fd_sc_hd__buf_1
.ends
