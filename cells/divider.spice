* divider
.subckt divider vdd vss en div_out
* four equal 100 kOhm units, 606 um2 each, so mismatch keeps the ratio within 0.3%
xr1 vdd n1 vss sky130_fd_pr__res_high_po w=1.41 l=430
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=430
xr3 n2 div_out vss sky130_fd_pr__res_high_po w=1.41 l=430
xr4 div_out tail vss sky130_fd_pr__res_high_po w=1.41 l=430
* 20 um enable, about 70 Ohm on against 100 kOhm, 0.05% of ratio error
xmen tail en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
* wire estimate
cw_div_out div_out vss 5f
.ends
