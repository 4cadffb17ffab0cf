* reader link
.subckt link env coil_p coil_n source_ohm=5

* reader EMF and the resistance that the reader loop reflects into the coil
bemf source coil_n v = v(env)*sin(2*pi*922e6*time)
rsource source series {source_ohm}

* coil model, Q of 30 at 922 MHz
rcoil series winding 1.42
lcoil winding coil_p 7.35n
ccoil coil_p coil_n 49f
.ends
