* reservoir
.subckt reservoir vdd vss
* 308 units of 30 um square, 560 pF at tt and 498 pF at cap low, so a 3.2 us notch at 42 uA droops 0.27 V
* m, not mult, because the kit model reads mult only in its mismatch term
xc1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=308
.ends
