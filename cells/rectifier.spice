* rectifier
.subckt rectifier coil_p coil_n vdd vss

* Three cross-coupled differential-drive cells stacked in DC series (vss, mid1, mid2, vdd), after
* "A Sub-Threshold Microwave RFID Tag Chip, Compatible With RFID MIMO Reader Technology", section III-A,
* and the cascaded cell of "Block Design for an RFID Integrated Tag in an Open-Access Technology Node",
* section 4.2.2. The 0.6 V differential swing is too small to turn pfet_01v8 on from the cell's own
* inputs, so every gate pair is coupled from the coil by its own MIM pair and its threshold is cancelled
* in two ways. Cross-coupled clamps restore each pair to the device's source, which doubles the gate
* swing from the first cycle and carries the start-up. With a carrier present, the pairs are also biased
* one cell voltage towards conduction (NMOS of cell k to mid(k), PMOS of cell k to mid(k-1)).
*
* The bias is switched in only while a carrier detector sees a carrier. A static bias with VDD forced
* and no carrier turns on both devices of every half cell, which draws over 10 uA through the stack and
* makes the cross-coupled pairs oscillate with the coil. Without a carrier every pair sits at its own
* source, and the stack draws leakage only.

* cell 1, vss to mid1, NMOS in the substrate
* NMOS gate couplers, 2.1 pF against about 0.2 pF of gate, so 90% of the swing reaches the gate
xcnp1 gn_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcnn1 gn_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* PMOS gate couplers, 5.5 pF against about 0.55 pF of gate
xcpp1 gp_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcpn1 gp_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=52 l=52
* 400 kOhm bias, a 1 to 2.4 us time constant against the 1.08 ns carrier period
xrnp1 gn_p1 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrnn1 gn_n1 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrpp1 gp_p1 bp1 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrpn1 gp_n1 bp1 vss sky130_fd_pr__res_high_po w=0.35 l=400
* clamps, small because they only restore the DC level of the gate pairs
xkn11 gn_n1 gn_p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn21 gn_p1 gn_n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp11 gp_n1 gp_p1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp21 gp_p1 gp_n1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input couplers, 4.4 pF keep the 54 fC passed in a half cycle at 100 uA to about 12 mV
xcp1 in_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xcn1 in_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=47 l=47
* NMOS 100/0.15 in 40 fingers, 2.5 times the first cut, which delivered only 47 uA at 1.2 V
xmnp1 in_p1 gn_n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40 ad=14.5 as=16.3 pd=11.6 ps=38
xmnn1 in_n1 gn_p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40 ad=14.5 as=16.3 pd=11.6 ps=38
* PMOS 300/0.15 in 120 fingers, three times the NMOS for its lower current at the same drive
xmpp1 in_p1 gp_n1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=120 ad=43.5 as=45.3 pd=34.8 ps=61
xmpn1 in_n1 gp_p1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=120 ad=43.5 as=45.3 pd=34.8 ps=61
* stage storage, 5.1 pF
xcs1 mid1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* cell 2, mid1 to mid2, NMOS in a deep n-well p-well at mid1
xcnp2 gn_p2 coil_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcnn2 gn_n2 coil_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcpp2 gp_p2 coil_p sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcpn2 gp_n2 coil_n sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xrnp2 gn_p2 bn2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrnn2 gn_n2 bn2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrpp2 gp_p2 bp2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrpn2 gp_n2 bp2 vss sky130_fd_pr__res_high_po w=0.35 l=400
xkn12 gn_n2 gn_p2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn22 gn_p2 gn_n2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp12 gp_n2 gp_p2 mid2 mid2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp22 gp_p2 gp_n2 mid2 mid2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp2 in_p2 coil_p sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xcn2 in_n2 coil_n sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xmnp2 in_p2 gn_n2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40 ad=14.5 as=16.3 pd=11.6 ps=38
xmnn2 in_n2 gn_p2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40 ad=14.5 as=16.3 pd=11.6 ps=38
xmpp2 in_p2 gp_n2 mid2 mid2 sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=120 ad=43.5 as=45.3 pd=34.8 ps=61
xmpn2 in_n2 gp_p2 mid2 mid2 sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=120 ad=43.5 as=45.3 pd=34.8 ps=61
xcs2 mid2 mid1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* p-well of the NMOS, 30 x 10 um, and the deep n-well under it and the PMOS n-well, 50 x 30 um. The
* junctions are the kit's pw2dn and ps2dn models with the stand-alone models' series resistance of 900 per
* unit of area (3 and 0.6 Ohm here) in place of the combined library's picoohms, which stall every time
* step; scripts/kit_junctions.py writes them from the kit.
dpwell2 mid1 mid2 kit_junction_pw2dn area=300 pj=80
ddnwell2 vss mid2 kit_junction_ps2dn area=1500 pj=160

* cell 3, mid2 to vdd, NMOS in a deep n-well p-well at mid2
xcnp3 gn_p3 coil_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcnn3 gn_n3 coil_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcpp3 gp_p3 coil_p sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcpn3 gp_n3 coil_n sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xrnp3 gn_p3 bn3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrnn3 gn_n3 bn3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrpp3 gp_p3 bp3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xrpn3 gp_n3 bp3 vss sky130_fd_pr__res_high_po w=0.35 l=400
xkn13 gn_n3 gn_p3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn23 gn_p3 gn_n3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp13 gp_n3 gp_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp23 gp_p3 gp_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp3 in_p3 coil_p sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xcn3 in_n3 coil_n sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xmnp3 in_p3 gn_n3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40 ad=14.5 as=16.3 pd=11.6 ps=38
xmnn3 in_n3 gn_p3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40 ad=14.5 as=16.3 pd=11.6 ps=38
xmpp3 in_p3 gp_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=120 ad=43.5 as=45.3 pd=34.8 ps=61
xmpn3 in_n3 gp_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=120 ad=43.5 as=45.3 pd=34.8 ps=61
xcs3 vdd mid2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
dpwell3 mid2 vdd kit_junction_pw2dn area=300 pj=80
ddnwell3 vss vdd kit_junction_ps2dn area=1500 pj=160

* carrier detector
* Native devices rectify the 0.25 V single-ended swing of the slow corner, where a thin-oxide diode is
* still off. The four-diode Dickson chain gives about 0.8 V at drive 1 and nothing without a carrier.
xdca det_a coil_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdcb det_b coil_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdcc det_c coil_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* minimum native devices, they charge 0.2 pF only
xdd1 vss vss det_a vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd2 det_a det_a det_b vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd3 det_b det_b det_c vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd4 det_c det_c det vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcs det vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bias enable
* long pull-up, about 0.1 uA while a carrier is present
xmen bias_off det vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu bias_off vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp bias_on bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn bias_on bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias switches
* Transmission gates, because the PMOS alone has no gate drive while the stack is still low at start-up.
xtsbn1 bn1 bias_off mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnbn1 bn1 det mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsbn2 bn2 bias_off mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnbn2 bn2 det mid2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsbn3 bn3 bias_off vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnbn3 bn3 det vdd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsbp1 bp1 bias_off vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnbp1 bp1 det vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsbp2 bp2 bias_off mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnbp2 bp2 det mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsbp3 bp3 bias_off mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnbp3 bp3 det mid2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rest levels without a carrier
* Each pair rests on its own device's source, since a level beyond it would forward-bias the clamp's drain.
xpdbn1 bn1 bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdbn2 bn2 bias_off mid1 mid1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdbn3 bn3 bias_off mid2 mid2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpubp1 bp1 bias_on mid1 mid1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpubp2 bp2 bias_on mid2 mid2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpubp3 bp3 bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw_in_p1 in_p1 vss 6f
cw_in_n1 in_n1 vss 6f
cw_gn_p1 gn_p1 vss 5f
cw_gn_n1 gn_n1 vss 5f
cw_gp_p1 gp_p1 vss 5f
cw_gp_n1 gp_n1 vss 5f
cw_bn1 bn1 vss 3f
cw_bp1 bp1 vss 3f
cw_in_p2 in_p2 vss 6f
cw_in_n2 in_n2 vss 6f
cw_gn_p2 gn_p2 vss 5f
cw_gn_n2 gn_n2 vss 5f
cw_gp_p2 gp_p2 vss 5f
cw_gp_n2 gp_n2 vss 5f
cw_bn2 bn2 vss 3f
cw_bp2 bp2 vss 3f
cw_in_p3 in_p3 vss 6f
cw_in_n3 in_n3 vss 6f
cw_gn_p3 gn_p3 vss 5f
cw_gn_n3 gn_n3 vss 5f
cw_gp_p3 gp_p3 vss 5f
cw_gp_n3 gp_n3 vss 5f
cw_bn3 bn3 vss 3f
cw_bp3 bp3 vss 3f
cw_mid1 mid1 vss 5f
cw_mid2 mid2 vss 5f
cw_det det vss 2f
cw_bias_off bias_off vss 2f
cw_bias_on bias_on vss 2f
.ends
