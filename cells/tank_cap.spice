* tank capacitor
.subckt tank_cap coil_p coil_n vss

* tuning capacitor, two halves with opposite plates on each coil terminal
* Each half is about 1.31 pF. Tuned with the drawn rectifier's extraction, whose coil-side bottom plates
* sit over a grounded shield and put about 0.9 pF from each coil terminal on vss that the schematic does
* not have. The halves are sized from the whole core's measured tank capacitance, and the core resonates at
* 921.9 MHz at tt (tank_tune in the clean-clone CI run of commit 70417c7).
xtune_p coil_p coil_n sky130_fd_pr__cap_mim_m3_1 w=25.42 l=25.42
xtune_n coil_n coil_p sky130_fd_pr__cap_mim_m3_1 w=25.42 l=25.42

* coil common-mode bias
* About 200 kOhm a side, far above the few hundred Ohms of the loaded tank, and the only DC path of the coil.
xbias_p coil_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xbias_n coil_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends
