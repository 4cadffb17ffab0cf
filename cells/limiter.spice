* shunt limiter
.subckt limiter vdd vss

* sense chain
* A pfet_01v8 diode stacked on an nfet_01v8 diode, after the stacked-diode limiter of "Block Design for
* an RFID Integrated Tag in an Open-Access Technology Node", section 4.2.3. Two pfet_01v8 diodes on a
* sense resistor put the knee near 2 V, and pfet_01v8_lvt diodes move by about 0.3 V each between
* ss_cold and ff_hot, so the stack ends in an nfet diode whose current is mirrored into the gain stage.
* 4/4 holds its share of the knee near 1 V, and its gate area keeps the mismatch of the knee small
xchain_p chain chain vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/1 sets about 60 nA in the chain at 1.5 V and tt
xchain_n chain chain vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage
* four times the chain diode, so the idle current stays under 0.4 uA at 1.5 V and tt
xsense_fet mirror chain vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* short mirror pair keeps the mirror pole above the loop's crossover
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 MOhm carries the sense current until it reaches about 0.35 uA, so the mirror stays off at idle and
* its output grows from zero above the knee
xdead vdd mirror vss sky130_fd_pr__res_high_po w=0.35 l=2007
* 60 times the input device, so about 20 uA of output lifts the shunt gate to 0.95 V
xmirror_out gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 47 kOhm holds the shunt off at idle and puts the gate pole near 35 MHz, twice the crossover at 3 mA
xpulldown gate vss vss sky130_fd_pr__res_high_po w=0.35 l=47

* shunt
* 14 um at minimum length sinks 3 mA near 1.3 V of gate drive at ss_cold, and limits the current to
* about 8.6 mA with VDD forced to 1.95 V at ff_hot
xshunt1 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xshunt2 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xshunt3 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xshunt4 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends
