* envelope detector
.subckt envelope coil_p coil_n env vdd vss

* couple the coil
* 0.29 pF is ten times the node capacitance behind it, so the cell keeps 90% of the swing
xcp coil_p in_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* matches xcp
xcn coil_n in_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* wire estimate
cw_in_p in_p vss 2f
* wire estimate
cw_in_n in_n vss 2f

* clamp the low input to ground
* lvt at l=0.5 conducts ten times more than at l=0.15 for the same gate area, so the input common mode reaches A/2
xmnp in_p in_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xmnp
xmnn in_n in_p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pass the high input to env
* The gates sit on the opposite coil node, whose mean is ground, so the peak gate drive is 1.5 times the swing.
* 6 um at minimum length keeps env above 0.15 V at a 0.49 V swing at ss_cold, where pfet_01v8 barely conducts.
xmpp env coil_n in_p env sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xmpp
xmpn env coil_p in_n env sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold and discharge
* 2.4 MOhm keeps the load near 0.1 uA, which the weak pass devices can supply
xrd env vss vss sky130_fd_pr__res_high_po w=0.35 l=2400
* Only 18 fF, because the two poly resistors on env already add about 90 fF to ground, and 0.11 pF in all
* keeps the fall near 0.15 us. The ripple at twice the carrier is 3 mV peak to peak at drive 1 and tt but
* 68 mV at drive 4 and ff_hot (notch); the slicer's 4.4 us average and its slow first stage filter it.
xch env vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* wire estimate
cw_env env vss 3f
.ends
