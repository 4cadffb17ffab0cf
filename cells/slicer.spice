* slicer
.subckt slicer env demod_out vdd vss

* average the envelope
* 3 MOhm and 1.46 pF give a 4.4 us average, slow against the 3 us notch and settled 15 us after start-up.
* A larger resistor would hold env up less in a notch but would add its poly capacitance to env and slow its fall.
xra env avg vss sky130_fd_pr__res_high_po w=0.35 l=3000
* sets the average time constant with xra
xca avg vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* wire estimate
cw_avg avg vss 2f

* bias reference
* 4 MOhm sets about 0.24 uA at 1.5 V and still 0.07 uA at 0.8 V
xrb bias vss vss sky130_fd_pr__res_high_po w=0.35 l=4000
* Every pfet here is at minimum length, because pfet_01v8 needs about 1 V of gate drive at l=2.
xmb bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate
cw_bias bias vss 3f

* input pair
* half the reference current slews the first stage in well under 0.1 us
xmt tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 um against 10 um on the average side puts the trip point 48, 51 and 61 mV below the average at tt,
* ss_cold and ff_hot, with a mismatch sigma of about 13 mV (slicer_offset); a notch opens about 200 mV
xme sense env tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* joins the sense side while the output is low, which raises the release point to about 7 mV below the average
* The release point lies above the average in 8 of 30 mismatch samples at tt (slicer_offset started at the
* average), so a slicer left low with a steady carrier stays low until the envelope next rises above its
* average, as it does at start-up and at the end of every notch.
xmx extra env tail tail sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sets both offsets against xme and xmx
xmr first avg tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long lvt mirror keeps its gate low, so the pair stays saturated at 0.8 V
xmd sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xmd
xmo first sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum switch, it carries only the extra branch current
xms extra second sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire estimate
cw_tail tail vss 1f

* second stage
* a quarter of the reference current, which is the mirror current at the trip point, drawn only while the carrier is present
xml second bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* A copy of xmd at the same current trips exactly where the first stage balances. The first stage gains only
* about 10 with minimum-length pfets, so any other threshold would add tens of millivolts of offset.
xmg second first vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
cw_first first vss 1f

* output inverter
* minimum devices drive one inv_1
xpo demod_out second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum devices drive one inv_1
xno demod_out second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
