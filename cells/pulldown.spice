* pulldown
.subckt pulldown pad vdd gnd
* 20 um long channel sets about 1 uA with the pad at vdd, inside the 0.1 to 5 uA window at every corner
xm1 pad vdd gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
