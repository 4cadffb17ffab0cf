* rectifier
.subckt rectifier coil_p coil_n vdd vss

* Three cross-coupled differential-drive cells stacked in DC series (vss, mid1, mid2, vdd), after
* "A Sub-Threshold Microwave RFID Tag Chip, Compatible With RFID MIMO Reader Technology", section III-A,
* and the cascaded cell of "Block Design for an RFID Integrated Tag in an Open-Access Technology Node",
* section 4.2.2. Every gate pair is coupled from the coil by its own MIM pair, so its threshold can be
* cancelled. Cross-coupled clamps restore each pair to its device's source, and a bias through 200 kOhm
* lifts the pair towards conduction.
*
* Each bias comes from a small pump on the coil, referenced to the device's source, and not from a stage
* output. An offset that grows with the cell's own voltage starves the cell that lags, and a cold stack
* then stays near 0.6 V. The pumps give about 0.5 V at every supply, so a lagging cell keeps its drive
* and the stack stays balanced from the first cycle. Without a carrier the pumps give nothing, every pair
* rests on its own source, and the stack draws leakage only.

* cell 1, vss to mid1, NMOS in the substrate
* NMOS gate couplers, 2.1 pF against about 0.2 pF of gate, so 90% of the swing reaches the gate
xcnp1 gn_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcnn1 gn_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* PMOS gate couplers, 5.5 pF against about 0.55 pF of gate
xcpp1 gp_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcpn1 gp_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=52 l=52
* 200 kOhm bias, strong enough to hold the offset against the clamps, 0.5 to 1.2 us to settle
xrnp1 gn_p1 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnn1 gn_n1 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpp1 gp_p1 bp1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpn1 gp_n1 bp1 vss sky130_fd_pr__res_high_po w=0.35 l=200
* clamps, 1 um so that they restore the DC level of the pairs without cancelling the pump's offset
xkn11 gn_n1 gn_p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn21 gn_p1 gn_n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp11 gp_n1 gp_p1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp21 gp_p1 gp_n1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xrnp2 gn_p2 bn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnn2 gn_n2 bn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpp2 gp_p2 bp2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpn2 gp_n2 bp2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xkn12 gn_n2 gn_p2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn22 gn_p2 gn_n2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp12 gp_n2 gp_p2 mid2 mid2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp22 gp_p2 gp_n2 mid2 mid2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xrnp3 gn_p3 bn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnn3 gn_n3 bn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpp3 gp_p3 bp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpn3 gp_n3 bp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xkn13 gn_n3 gn_p3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn23 gn_p3 gn_n3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp13 gp_n3 gp_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp23 gp_p3 gp_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp3 in_p3 coil_p sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xcn3 in_n3 coil_n sky130_fd_pr__cap_mim_m3_1 w=47 l=47
xmnp3 in_p3 gn_n3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40 ad=14.5 as=16.3 pd=11.6 ps=38
xmnn3 in_n3 gn_p3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40 ad=14.5 as=16.3 pd=11.6 ps=38
xmpp3 in_p3 gp_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=120 ad=43.5 as=45.3 pd=34.8 ps=61
xmpn3 in_n3 gp_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=120 ad=43.5 as=45.3 pd=34.8 ps=61
xcs3 vdd mid2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
dpwell3 mid2 vdd kit_junction_pw2dn area=300 pj=80
ddnwell3 vss vdd kit_junction_ps2dn area=1500 pj=160

* offset pumps
* Three-diode Dickson pumps of native devices, whose threshold near zero rectifies the 0.3 V
* single-ended swing. Each NMOS pair's bias sits about 0.5 V above its source and each PMOS pair's
* below it. The natives' bulk is the substrate, so the top cell's pumps give about 0.1 V less.

* NMOS bias of cell 1, vss upwards
* 0.9 um channel, the longest native bin, for the lowest reverse leakage
xpn1a vss vss pumpn1_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn1b pumpn1_1 pumpn1_1 pumpn1_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn1c pumpn1_2 pumpn1_2 bn1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 fF carry a few uA of gate bias with a droop of tens of mV
xcpn1a pumpn1_1 coil_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcpn1b pumpn1_2 coil_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn1 bn1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PMOS bias of cell 1, mid1 downwards
xpp1a pumpp1_1 pumpp1_1 mid1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1b pumpp1_2 pumpp1_2 pumpp1_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1c bp1 bp1 pumpp1_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp1a pumpp1_1 coil_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcpp1b pumpp1_2 coil_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp1 mid1 bp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* NMOS bias of cell 2, mid1 upwards
xpn2a mid1 mid1 pumpn2_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2b pumpn2_1 pumpn2_1 pumpn2_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2c pumpn2_2 pumpn2_2 bn2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn2a pumpn2_1 coil_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcpn2b pumpn2_2 coil_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn2 bn2 mid1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PMOS bias of cell 2, mid2 downwards
xpp2a pumpp2_1 pumpp2_1 mid2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2b pumpp2_2 pumpp2_2 pumpp2_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2c bp2 bp2 pumpp2_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp2a pumpp2_1 coil_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcpp2b pumpp2_2 coil_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp2 mid2 bp2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* NMOS bias of cell 3, mid2 upwards
xpn3a mid2 mid2 pumpn3_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3b pumpn3_1 pumpn3_1 pumpn3_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3c pumpn3_2 pumpn3_2 bn3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn3a pumpn3_1 coil_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcpn3b pumpn3_2 coil_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn3 bn3 mid2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PMOS bias of cell 3, vdd downwards
xpp3a pumpp3_1 pumpp3_1 vdd vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3b pumpp3_2 pumpp3_2 pumpp3_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3c bp3 bp3 pumpp3_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp3a pumpp3_1 coil_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcpp3b pumpp3_2 coil_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp3 vdd bp3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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
cw_pumpn1_1 pumpn1_1 vss 2f
cw_pumpn1_2 pumpn1_2 vss 2f
cw_pumpp1_1 pumpp1_1 vss 2f
cw_pumpp1_2 pumpp1_2 vss 2f
cw_pumpn2_1 pumpn2_1 vss 2f
cw_pumpn2_2 pumpn2_2 vss 2f
cw_pumpp2_1 pumpp2_1 vss 2f
cw_pumpp2_2 pumpp2_2 vss 2f
cw_pumpn3_1 pumpn3_1 vss 2f
cw_pumpn3_2 pumpn3_2 vss 2f
cw_pumpp3_1 pumpp3_1 vss 2f
cw_pumpp3_2 pumpp3_2 vss 2f
.ends
