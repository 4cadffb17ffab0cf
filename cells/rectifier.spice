* rectifier
.subckt rectifier coil_p coil_n vdd vss mid1 mid2

* Three cross-coupled differential-drive cells stacked in DC series (vss, mid1, mid2, vdd), after
* "A Sub-Threshold Microwave RFID Tag Chip, Compatible With RFID MIMO Reader Technology", section III-A,
* and the cascaded cell of "Block Design for an RFID Integrated Tag in an Open-Access Technology Node",
* section 4.2.2. Every gate pair is coupled from the coil by its own MIM pair, so that its threshold
* can be cancelled: a bias through 200 kOhm holds each pair's gates near its own threshold, and the
* coil's swing then turns the switch hard on at its half cycle and off at the other.
*
* Each bias is a small charge pump on the coil, referenced to the switch's source, clamped by a
* diode-connected replica of the switch (NMOS 0.42 to 0.60 V, PMOS 0.43 to 0.75 V at 100 nA/um from
* ff_hot to ss_cold), so that it follows the switch's own threshold over process and temperature.
* The replica is one finger of the switch, so the bias sits at threshold. A replica sixteen fingers wide
* set the bias below threshold and cut the stack's current out of VDD in a notch from 13 to 2 uA, but the
* weaker switches then left VDD at 1.10 V after 43 us from cold at ss_cold with the 0.97 nF reservoir.
* The pumps need no stage output, so a lagging cell keeps its drive and a cold stack starts from the
* first cycles. Without a carrier the pumps give nothing, every pair rests on its source, and the
* stack draws leakage only.
*
* Sizes are set by the 0.50 V swing that the capacitor corners leave: at that swing the loss is the
* share of the coil's swing lost on the input nodes' own capacitance, so the switches are kept small and
* the input couplers large. In scratch runs of the rectifier alone at 40 uA, 0.50 V and ss_cold, halving
* the switches from 100/300 um moved VDD by 4 mV, doubling them to 200/600 um lost 58 mV, and couplers of
* 7.2 pF instead of 4.4 pF gained 17 mV.

* cell 1, vss to mid1, NMOS in the substrate
* NMOS gate couplers, 2.1 pF against about 0.1 pF of gate; 94% of the coil's swing reached the gates
* of twice these switches (scratch run at ss_cold)
xcnp1 gn_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcnn1 gn_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* PMOS gate couplers, 5.5 pF against about 0.3 pF of gate
xcpp1 gp_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcpn1 gp_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=52 l=52
* 200 kOhm from the bias, 0.4 to 1.1 us with the couplers, long against a period, short against a notch
xrnp1 gn_p1 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnn1 gn_n1 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpp1 gp_p1 bp1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpn1 gp_n1 bp1 vss sky130_fd_pr__res_high_po w=0.35 l=200
* input couplers, 7.2 pF against the switches' drains and wiring
xcp1 in_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcn1 in_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=60 l=60
* NMOS 50/0.15 in 20 fingers of 2.5 um; wider adds drain capacitance that costs more than it gains at
* 0.50 V, where a stack with twice these switches lost only 46 mV from 5 to 40 uA (scratch runs at ss_cold)
xmnp1 in_p1 gn_n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=20 ad=7.25 as=8.15 pd=5.8 ps=19
xmnn1 in_n1 gn_p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=20 ad=7.25 as=8.15 pd=5.8 ps=19
* PMOS 150/0.15 in 60 fingers, three times the NMOS for the holes' lower mobility
xmpp1 in_p1 gp_n1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.65 pd=17.4 ps=30.5
xmpn1 in_n1 gp_p1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.65 pd=17.4 ps=30.5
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
xcp2 in_p2 coil_p sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcn2 in_n2 coil_n sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xmnp2 in_p2 gn_n2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=20 ad=7.25 as=8.15 pd=5.8 ps=19
xmnn2 in_n2 gn_p2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=20 ad=7.25 as=8.15 pd=5.8 ps=19
xmpp2 in_p2 gp_n2 mid2 mid2 sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.65 pd=17.4 ps=30.5
xmpn2 in_n2 gp_p2 mid2 mid2 sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.65 pd=17.4 ps=30.5
xcs2 mid2 mid1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* cell 3, mid2 to vdd, NMOS in a deep n-well p-well at mid2
xcnp3 gn_p3 coil_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcnn3 gn_n3 coil_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcpp3 gp_p3 coil_p sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcpn3 gp_n3 coil_n sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xrnp3 gn_p3 bn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnn3 gn_n3 bn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpp3 gp_p3 bp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrpn3 gp_n3 bp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xcp3 in_p3 coil_p sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcn3 in_n3 coil_n sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xmnp3 in_p3 gn_n3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=20 ad=7.25 as=8.15 pd=5.8 ps=19
xmnn3 in_n3 gn_p3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=20 ad=7.25 as=8.15 pd=5.8 ps=19
xmpp3 in_p3 gp_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.65 pd=17.4 ps=30.5
xmpn3 in_n3 gp_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.65 pd=17.4 ps=30.5
xcs3 vdd mid2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias pumps
* Five-diode Dickson pumps of native devices, whose threshold near zero rectifies the 0.25 V
* single-ended swing. The natives' bulk is the substrate, so the upper cells' pumps lose some of their
* headroom to body effect, which four stages cover. 32 fF pump capacitors give about 0.15 MOhm of
* output resistance. Smaller ones save some of the pumps' power, but the bias then falls with the
* swing: with 8 fF pumps and a replica of eight fingers VDD fell by 0.26 V at a 0.50 V swing.

* NMOS bias of cell 1, vss upwards
* 0.9 um channel, the longest native bin, for the lowest reverse leakage
xpn1a vss vss pumpn1_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn1b pumpn1_1 pumpn1_1 pumpn1_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn1c pumpn1_2 pumpn1_2 pumpn1_3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn1d pumpn1_3 pumpn1_3 pumpn1_4 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn1e pumpn1_4 pumpn1_4 bn1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 32 fF each, a small load on the coil
xcpn1a pumpn1_1 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpn1b pumpn1_2 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpn1c pumpn1_3 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpn1d pumpn1_4 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* replica of one NMOS finger, diode-connected on the cell's source
xqn1 bn1 bn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 50 fF holds the bias against the coupled ripple
xcsn1 bn1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PMOS bias of cell 1, mid1 downwards
xpp1a pumpp1_1 pumpp1_1 mid1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1b pumpp1_2 pumpp1_2 pumpp1_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1c pumpp1_3 pumpp1_3 pumpp1_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1d pumpp1_4 pumpp1_4 pumpp1_3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1e bp1 bp1 pumpp1_4 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp1a pumpp1_1 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpp1b pumpp1_2 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpp1c pumpp1_3 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpp1d pumpp1_4 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* replica of one PMOS finger, diode-connected on the cell's source
xqp1 bp1 bp1 mid1 mid1 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcsp1 mid1 bp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* NMOS bias of cell 2, mid1 upwards
xpn2a mid1 mid1 pumpn2_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2b pumpn2_1 pumpn2_1 pumpn2_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2c pumpn2_2 pumpn2_2 pumpn2_3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2d pumpn2_3 pumpn2_3 pumpn2_4 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2e pumpn2_4 pumpn2_4 bn2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn2a pumpn2_1 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpn2b pumpn2_2 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpn2c pumpn2_3 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpn2d pumpn2_4 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xqn2 bn2 bn2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcsn2 bn2 mid1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PMOS bias of cell 2, mid2 downwards
xpp2a pumpp2_1 pumpp2_1 mid2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2b pumpp2_2 pumpp2_2 pumpp2_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2c pumpp2_3 pumpp2_3 pumpp2_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2d pumpp2_4 pumpp2_4 pumpp2_3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2e bp2 bp2 pumpp2_4 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp2a pumpp2_1 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpp2b pumpp2_2 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpp2c pumpp2_3 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpp2d pumpp2_4 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xqp2 bp2 bp2 mid2 mid2 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcsp2 mid2 bp2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* NMOS bias of cell 3, mid2 upwards
xpn3a mid2 mid2 pumpn3_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3b pumpn3_1 pumpn3_1 pumpn3_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3c pumpn3_2 pumpn3_2 pumpn3_3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3d pumpn3_3 pumpn3_3 pumpn3_4 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3e pumpn3_4 pumpn3_4 bn3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn3a pumpn3_1 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpn3b pumpn3_2 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpn3c pumpn3_3 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpn3d pumpn3_4 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xqn3 bn3 bn3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcsn3 bn3 mid2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PMOS bias of cell 3, vdd downwards
xpp3a pumpp3_1 pumpp3_1 vdd vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3b pumpp3_2 pumpp3_2 pumpp3_1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3c pumpp3_3 pumpp3_3 pumpp3_2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3d pumpp3_4 pumpp3_4 pumpp3_3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3e bp3 bp3 pumpp3_4 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp3a pumpp3_1 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpp3b pumpp3_2 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpp3c pumpp3_3 coil_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpp3d pumpp3_4 coil_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xqp3 bp3 bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcsp3 vdd bp3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends
