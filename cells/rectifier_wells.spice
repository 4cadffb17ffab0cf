* rectifier_wells
.subckt rectifier_wells mid1 mid2 vdd vss

* Junctions of the rectifier's wells. In each upper cell the NMOS p-well (23.3 x 12.6 um) sits on its deep
* n-well, and the deep n-well under it and the PMOS n-well (26.7 x 38.6 um) on the substrate. The first
* cell's NMOS sit in the substrate itself, and its PMOS n-well (494 um2 and 89 um of edge as drawn) sits at
* mid1 on the substrate. Magic extracts no well junction, so they stay in the schematic beside the drawn
* rectifier rather than inside it. The models are the kit's pw2dn, ps2dn and, for the n-well on the
* substrate, pd2nw, with the stand-alone models' series resistance of 900 per unit of area in place of the
* combined library's picoohms, which stall every time step; scripts/kit_junctions.py writes them from the kit.
dpwell2 mid1 mid2 kit_junction_pw2dn area=293 pj=72
ddnwell2 vss mid2 kit_junction_ps2dn area=1032 pj=131
dpwell3 mid2 vdd kit_junction_pw2dn area=293 pj=72
ddnwell3 vss vdd kit_junction_ps2dn area=1032 pj=131
dnwell1 vss mid1 kit_junction_nwell area=494 pj=89
.ends
