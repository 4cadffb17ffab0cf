* rectifier
.subckt rectifier coil_p coil_n vdd gnd

* Three cross-coupled differential-drive cells stacked in DC series (gnd, mid1, mid2, vdd), after
* "A Sub-Threshold Microwave RFID Tag Chip, Compatible With RFID MIMO Reader Technology", section III-A,
* and the cascaded cell of "Block Design for an RFID Integrated Tag in an Open-Access Technology Node",
* section 4.2.2. pfet_01v8 needs about 0.72 V of gate drive at L = 0.15 um, more than the 0.6 V
* differential swing, so the gates do not sit on the cell's own inputs. Each gate pair is coupled from
* the coil by its own MIM pair and biased through res_high_po to a stage output: the pair at mid(k)
* drives the NMOS of cell k and the PMOS of cell k+1. Every device then turns on near the phase at
* which its input crosses its output, with a static offset of half a cell voltage on top of the
* dynamic drive. Cell 1 PMOS gates take the coil directly, whose DC level is gnd.

* gate drive pairs, 1.36 pF couplers against about 0.2 pF of gate load on each node
xcgp1 gate_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcgn1 gate_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcgp2 gate_p2 coil_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcgn2 gate_n2 coil_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcgp3 gate_p3 coil_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcgn3 gate_n3 coil_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* gate bias, about 200 kOhm for a 0.3 us time constant, far longer than the carrier period
xrgp1 gate_p1 mid1 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrgn1 gate_n1 mid1 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrgp2 gate_p2 mid2 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrgn2 gate_n2 mid2 gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrgp3 gate_p3 vdd gnd sky130_fd_pr__res_high_po w=0.35 l=200
xrgn3 gate_n3 vdd gnd sky130_fd_pr__res_high_po w=0.35 l=200

* cell 1, gnd to mid1, NMOS in the substrate
* Couplers of 1.8 pF keep the 21 fC that each passes in a half cycle at 40 uA to about 12 mV.
xcp1 in_p1 coil_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn1 in_n1 coil_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* NMOS 40/0.15 in 16 fingers, wider NMOS raise reverse conduction more than they add forward current
xmnp1 in_p1 gate_n1 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=5.8 as=6.53 pd=4.64 ps=15.2
xmnn1 in_n1 gate_p1 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=5.8 as=6.53 pd=4.64 ps=15.2
* PMOS 120/0.15 in 48 fingers, three times the NMOS for its lower current at the same drive
xmpp1 in_p1 coil_n mid1 mid1 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=48 ad=17.4 as=18.1 pd=13.9 ps=24.5
xmpn1 in_n1 coil_p mid1 mid1 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=48 ad=17.4 as=18.1 pd=13.9 ps=24.5
* stage storage, 2.1 pF
xcs1 mid1 gnd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* cell 2, mid1 to mid2, NMOS in a deep n-well p-well at mid1
xcp2 in_p2 coil_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2 in_n2 coil_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmnp2 in_p2 gate_n2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=5.8 as=6.53 pd=4.64 ps=15.2
xmnn2 in_n2 gate_p2 mid1 mid1 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=5.8 as=6.53 pd=4.64 ps=15.2
xmpp2 in_p2 gate_n1 mid2 mid2 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=48 ad=17.4 as=18.1 pd=13.9 ps=24.5
xmpn2 in_n2 gate_p1 mid2 mid2 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=48 ad=17.4 as=18.1 pd=13.9 ps=24.5
xcs2 mid2 mid1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* p-well of the NMOS pair, 12 x 10 um
xpwell2 mid1 mid2 sky130_fd_pr__model__parasitic__diode_pw2dn area=120 perim=44
* deep n-well under the p-well and the PMOS n-well, 30 x 20 um
xdnwell2 gnd mid2 sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=100

* cell 3, mid2 to vdd, NMOS in a deep n-well p-well at mid2
xcp3 in_p3 coil_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn3 in_n3 coil_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmnp3 in_p3 gate_n3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=5.8 as=6.53 pd=4.64 ps=15.2
xmnn3 in_n3 gate_p3 mid2 mid2 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=5.8 as=6.53 pd=4.64 ps=15.2
xmpp3 in_p3 gate_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=48 ad=17.4 as=18.1 pd=13.9 ps=24.5
xmpn3 in_n3 gate_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=48 ad=17.4 as=18.1 pd=13.9 ps=24.5
xcs3 vdd mid2 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xpwell3 mid2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=120 perim=44
xdnwell3 gnd vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=100

* wire estimates
cw_in_p1 in_p1 gnd 3f
cw_in_n1 in_n1 gnd 3f
cw_in_p2 in_p2 gnd 3f
cw_in_n2 in_n2 gnd 3f
cw_in_p3 in_p3 gnd 3f
cw_in_n3 in_n3 gnd 3f
cw_gate_p1 gate_p1 gnd 4f
cw_gate_n1 gate_n1 gnd 4f
cw_gate_p2 gate_p2 gnd 4f
cw_gate_n2 gate_n2 gnd 4f
cw_gate_p3 gate_p3 gnd 2f
cw_gate_n3 gate_n3 gnd 2f
cw_mid1 mid1 gnd 3f
cw_mid2 mid2 gnd 3f
.ends
