# Crossings

The three sign-off corners pair slow process with cold and fast with hot. The crossings below pair them the
other way, split the process between the two device types, and set the passives against the transistors.
They are run outside CI by `make crossings`, whose corners are in records/records.toml. Every figure here
comes from `signoff sim` of the carrier-free benches at each crossing on commit b780e4f, whose limiter is
still simulated as its schematic with wire estimates, each mismatch row over 30 samples.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.2 V | 70 C | typical |
| ff_cold | ff | 1.95 V | 0 C | typical |
| ff_hot_low | ff | 1.2 V | 70 C | low |
| sf_cold, fs_cold | sf, fs | 1.2 V | 0 C | typical |
| sf_hot, fs_hot | sf, fs | 1.95 V | 70 C | typical |
| ff_rc_high | ff | 1.95 V | 70 C | high |
| ss_rc_low | ss | 1.2 V | 0 C | low |

## Results

| Crossing | Clamp at 3 mA, worst of 30 (V) | Current at 1.95 V (mA) | Limiter at 1.30 V (uA) | Phase margin (deg) | Slicer offset, 30 samples (mV) | Test pin error, worst of 30 (%) | Stray outputs |
|---|---|---|---|---|---|---|---|
| ss_hot | 1.665 | 6.87 | 0.115 | 65.1 | 25.3 to 72.0 | 0.182 | 0 |
| ff_cold | 1.785 | 9.32 | 0.021 | 66.1 | 22.6 to 67.6 | 0.144 | 0 |
| ff_hot_low | 1.632 | 8.58 | 0.176 | 69.0 | 27.2 to 77.7 | 0.178 | 0 |
| sf_cold | 1.806 | 8.72 | 0.013 | 59.2 | 32.7 to 78.7 | 0.163 | 0 |
| sf_hot | 1.636 | 8.01 | 0.123 | 62.9 | 36.9 to 85.2 | 0.152 | 0 |
| fs_cold | 1.817 | 7.95 | 0.019 | 65.0 | 13.4 to 59.6 | 0.170 | 0 |
| fs_hot | 1.648 | 7.30 | 0.168 | 69.7 | 26.5 to 70.2 | 0.155 | 0 |
| ff_rc_high | 1.598 | 8.60 | 0.186 | 69.6 | 37.3 to 82.8 | 0.150 | 0 |
| ss_rc_low | 1.848 | 7.52 | 0.013 | 58.5 | 24.5 to 67.4 | 0.183 | 0 |

Every block that these benches cover keeps its rows at every crossing: the limiter's clamp stays under its
1.90 V bound and its forced-supply current under 10 mA, the loop keeps more than 58 degrees, the slicer's
trip point stays between 10 and 95 mV below its average, the test pin stays within 0.19% of VDD/4, and the
controller starts in reset.

Two figures are read at a supply that their rows do not name. The quiescent bench ramps VDD to the
crossing's supply, so at 1.95 V it measures the limiter in its clamp (7.2 to 9.2 mA) rather than the
quiescent current of the specification, which is stated at 1.5 V and typical. At 70 C the limiter draws 5.9
to 136 uA at 1.5 V, because its knee falls by about 2.4 mV/K. Its current at 1.30 V, which loads the drive-1
supply, stays under 0.19 uA at every crossing.

The fs_cold slicer sample closest to its bound trips 13.4 mV below the average, 3.4 mV inside the 10 mV
floor. That is the smallest margin of these runs.

## Not run yet

The carrier benches (rectifier_budget, the drive-1 notch and backscatter) and the drive-1 supply with a
critically coupled 1.42 Ohm reader (records/supply_low_critical.spice at tt, ss_cold and ff_hot) have not
been run at the crossings. They wait for the rectifier that meets its budget at the capacitor corners, and
are on the pending list.
