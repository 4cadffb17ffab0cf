* pulldown
.subckt pulldown pad vdd vss
* Three 10 um channels in series set about 0.5, 1.1 and 2.3 uA with the pad high at ss_cold, tt and
* ff_hot. A single nfet_01v8 of 20 um or more is avoided, because the kit's ss model of that length
* gives no operating point at zero gate voltage.
xm1 pad vdd stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2 stack1 vdd stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3 stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
