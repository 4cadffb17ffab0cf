* tank capacitor
.subckt tank_cap coil_p coil_n vss

* tuning capacitor, two halves with opposite plates on each coil terminal
* Each half is about 1.42 pF. Tuned with the drawn rectifier's extraction, whose coupler bottom plates add
* about 0.4 pF to the coil against its schematic, so that the tank with every block totals about 4.05 pF
* (922 MHz at tt).
xtune_p coil_p coil_n sky130_fd_pr__cap_mim_m3_1 w=26.6 l=26.6
xtune_n coil_n coil_p sky130_fd_pr__cap_mim_m3_1 w=26.6 l=26.6

* coil common-mode bias
* About 200 kOhm a side, far above the few hundred Ohms of the loaded tank, and the only DC path of the coil.
xbias_p coil_p vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xbias_n coil_n vss vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends
