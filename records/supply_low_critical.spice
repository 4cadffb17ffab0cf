supply at drive 1 from a critically coupled reader
.include benches/link.spice
.include benches/drive.spice
.param period={1/922e6} level={emf1} vdd_start=1.40 cycles=12000 steps=64 source_ohm=1.42
.include benches/supply.spice
