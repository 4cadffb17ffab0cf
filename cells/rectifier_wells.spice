* rectifier_wells
.subckt rectifier_wells mid1 mid2 vdd vss

* Junctions of the rectifier's upper cells: each NMOS p-well (23.3 x 12.6 um) on its deep n-well, and the
* deep n-well under it and the PMOS n-well (26.7 x 38.6 um) on the substrate. Magic extracts no well
* junction, so they stay in the schematic beside the drawn rectifier rather than inside it. The models are
* the kit's pw2dn and ps2dn with the stand-alone models' series resistance of 900 per unit of area (3 and
* 0.6 Ohm here) in place of the combined library's picoohms, which stall every time step;
* scripts/kit_junctions.py writes them from the kit.
dpwell2 mid1 mid2 kit_junction_pw2dn area=293 pj=72
ddnwell2 vss mid2 kit_junction_ps2dn area=1032 pj=131
dpwell3 mid2 vdd kit_junction_pw2dn area=293 pj=72
ddnwell3 vss vdd kit_junction_ps2dn area=1032 pj=131
.ends
