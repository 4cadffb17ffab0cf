# test-mode controller constraints

current_design test_controller

# tester clock, 1 MHz
set period 1000.0
create_clock -name test_clk -period $period [get_ports test_clk]
set_clock_uncertainty 0.1 [get_clocks test_clk]

# derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pads driven through 50 ohm with 10 ns edges
set inputs [get_ports {test_en test_data}]
set_input_transition 10.0 [all_inputs]

# The tester changes test_data and test_en on the falling clock edge, half a period before the
# rising edge that samples them, and its pad path adds at most 20 ns.
set_input_delay -clock test_clk -clock_fall -max 20.0 $inputs
set_input_delay -clock test_clk -clock_fall -min 0.0 $inputs

# outputs into the test mux, the divider enable and the modulator gate
set outputs [all_outputs]
set_load 0.08 $outputs
set_output_delay -clock test_clk -max 200.0 $outputs
set_output_delay -clock test_clk -min 0.0 $outputs
