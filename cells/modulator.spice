* backscatter modulator
.subckt modulator coil_p coil_n mod_in mod_force mod_gate vdd vss

* combine the requests
* minimum devices, the gate drives only the driver below
xpa stack mod_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* in series with xpa, so doubled against the pull-down
xpb request mod_force stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum device
xna request mod_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum device
xnb request mod_force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive the switch gate
* 2 um charges the switch gate to 90% in about 3 ns
xpd mod_gate request vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um holds the gate low against coupling from the coil
xnd mod_gate request vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
cw_mod_gate mod_gate vss 5f

* short the tank
* One device across the coil, since the coil's mean is ground and its lower terminal then sets the gate drive.
* Two devices to ground would need four times the width for the same on-resistance.
* The gate follows VDD, which sags to between 0.87 and 1.08 V over a whole-bit on-time at drive 1, and
* the depth follows the gate. Two 5 um fingers give 40.2% at ff_hot, the shallowest corner, against
* 35.7% with two 4 um fingers and 54.3% with four. VDD falls about as far at each of these depths,
* because the rectifier delivers nothing during the on-time.
xsw1 coil_p mod_gate coil_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw2 coil_p mod_gate coil_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
