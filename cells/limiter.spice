* shunt limiter
.subckt limiter vdd vss

* sense chain
* The chain is one long pfet_01v8 diode on a res_high_po drop, after the stacked-diode limiter of
* "Block Design for an RFID Integrated Tag in an Open-Access Technology Node", section 4.2.3. A second
* pfet diode is left out because this kit's pfet needs about 1.05 V at the chain's 0.2 uA, which would
* put the knee above 2 V, and each diode adds about 0.15 V of corner spread.
* W/L = 1/4 keeps the diode near 1.1 V with less corner shift than a short device
xchain sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.5 MOhm sets 0.15 uA in the chain at 1.5 V and 0.2 uA at the knee
xdrop sense vss vss sky130_fd_pr__res_high_po w=0.35 l=2700
* 0.5 pF across the diode cancels the pole of the 2.5 MOhm node and passes fast VDD edges to the gain stage
xspeedup vdd sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* wire estimate
cw_sense sense vss 2f

* gain stage
* Each stage runs in weak inversion at idle, and its current grows with VDD above the knee.
* 4/1 turns on near 0.55 V of drop, with 23 nA at 1.5 V
xsense_fet mirror sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* short mirror pair keeps the mirror pole near 100 MHz
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 times the input device, so about 40 uA lifts the shunt gate to 1.2 V at 2 mA of shunt current
xmirror_out gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 31 kOhm gate pull-down holds the shunt off at idle and sets the gate pole above 50 MHz
xpulldown gate vss vss sky130_fd_pr__res_high_po w=0.35 l=33
* wire estimate
cw_gate gate vss 5f

* shunt
* 14 um at minimum length sinks 3 mA at 1.85 V at ss_cold with the gate near VDD, and limits the
* current to about 8.6 mA with VDD forced to 1.95 V at ff_hot.
xshunt1 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xshunt2 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xshunt3 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xshunt4 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends
