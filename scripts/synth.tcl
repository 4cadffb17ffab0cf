# test_controller to sky130_fd_sc_hd

yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/test_controller.sv
synth -top test_controller -flatten

# map with the typical library, keeping to ordinary cells
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean
check -assert
tee -o build/logic/synth_stat.txt stat -liberty $liberty

write_json build/logic/test_controller.json
write_verilog -noattr build/logic/test_controller.v
