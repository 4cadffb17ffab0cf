supply at the 0.5 V level
.include benches/link.spice
.include benches/drive.spice
.param period={1/922e6} level={emf_min} vdd_start=1.10 cycles=12000 steps=40 source_ohm=5
.include benches/supply.spice
