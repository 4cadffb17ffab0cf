* reservoir
.subckt reservoir vdd vss

* MIM plates
* 420 units of 30 um square, 764 pF at tt, 856 pF at ss_cold and 675 pF at ff_hot
* Sized so that the drive-1 notch at ff_hot, where the rectifier's own current adds about 15 uA to the
* load, ends above 1.2 V. 308 units left it at 1.166 V.
* m, not mult, because the kit model reads mult only in its mismatch term
xc1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=420

* varactors under the plates
* One thin-oxide n-well varactor sits under every MIM unit, gate on vdd, well and substrate on vss, so it
* is in accumulation above 0.8 V. Together they add 558 pF at 1.2 V and tt (524 pF at ss_cold, 588 pF
* at ff_hot), within 0.3% of that from 0.8 to 1.9 V at tt.
* An nfet gate capacitor of this size draws a false direct current of about 23 uA under the benches'
* bypass=1, so a varactor is used, whose charge model does not.
* The kit's models carry no gate tunnelling, so no bench shows the leakage of these 68,000 um2 of 4.2 nm
* oxide. At 1.5 V it is estimated at tens of nA.
xv1 vdd vss vss sky130_fd_pr__cap_var_lvt w=13 l=12.5 m=420
.ends
