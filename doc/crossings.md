# Crossings

The three sign-off corners pair slow process with cold and fast with hot. The crossings below pair them the
other way, split the process between the two device types, and set the passives against the transistors.
They are run outside CI by `make crossings`, whose corners are in records/records.toml.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.2 V | 70 C | typical |
| ff_cold | ff | 1.95 V | 0 C | typical |
| ff_hot_low | ff | 1.2 V | 70 C | low |
| sf_cold, fs_cold | sf, fs | 1.2 V | 0 C | typical |
| sf_hot, fs_hot | sf, fs | 1.95 V | 70 C | typical |
| ff_rc_high | ff | 1.95 V | 70 C | high |
| ss_rc_low | ss | 1.2 V | 0 C | low |

## Carrier-free benches

The figures in this section come from `signoff sim` of the carrier-free benches at each crossing on commit
b780e4f, whose limiter is still simulated as its schematic with wire estimates, each mismatch row over 30
samples. They have not been repeated on the redesigned rectifier and tank.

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

## Carrier benches

The carrier benches were run on commit 3d555b8, which follows 67bea31 and changes only the configuration
from which the drawn rectifier is extracted, with this command:

```
make -j3 crossings CROSSING_BENCHES="rectifier_budget backscatter quiescent"
```

Each crossing runs the three benches and then the notch bench at drive 1, with the drive levels calibrated
in 67bea31. The limiter and the rectifier are simulated as their extracted layouts, the rectifier with its
parallel fingers merged, and every other block as its schematic. The nine crossings took 52 minutes of wall
time, three at a time.

The working tree was clean when the runs started. While they ran, an uncommitted change to the finger-merging
script rewrote the merged rectifier netlist, joining its resistor pieces in series and dropping couplings under
0.5 fF. For that reason fs_hot, ff_rc_high and ss_rc_low were simulated on the rewritten netlist, and the other
six crossings on the netlist of 3d555b8, the one behind the rectifier's own budget table. An uncommitted change
to the rectifier's start conditions was also present, but it gives every bench here the same initial
conditions as the commit, because all of them start warm.

Note that on this commit the tank was still tuned on the rectifier's schematic. With the extraction, whose
coupler bottom plates add about 0.4 pF to the coil, it resonated at 877 MHz at tt (signoff sim of tank_tune
on commit 3d555b8), so the backscatter, notch and critical-coupling figures below were taken on a detuned tank
and do not describe the tuned design of commit e102d91. The rectifier budget and quiescent figures do not
depend on the tank. The carrier benches have not been run again at the crossings on the re-tuned tank.

The bound line gives the row of the main configuration that judges each figure.

| Crossing | Budget VDD at 0.50 V (V) | Budget drift (mV) | Backscatter depth (%) | Quiescent current (uA) | Notch pulses | Notch width (us) | VDD drift before the notch (mV) | Envelope to average before the notch (mV) |
|---|---|---|---|---|---|---|---|---|
| Bound | at least 1.25 | -2 to 2 | at least 30 | at most 3, tt and 1.5 V | 1 | 2.25 to 3.75 | at most 20 | at most 40 |
| ss_hot | 1.161 | -0.19 | 42.5 | 0.52 | 1 | 3.142 | 2.6 | 3.6 |
| ff_cold | 1.198 | -0.59 | 48.0 | 9255 | 1 | 3.310 | 4.8 | 9.1 |
| ff_hot_low | 1.153 | 0.11 | 58.8 | 0.91 | 1 | 3.084 | 9.1 | 16.4 |
| sf_cold | 1.198 | 0.06 | 44.7 | 0.28 | 0 | none | 8.7 | 49.8 |
| sf_hot | 1.162 | -0.03 | 45.3 | 7954 | 1 | 3.194 | 10.0 | 15.2 |
| fs_cold | 1.174 | -3.27 | 48.0 | 0.63 | 2 | 1.882 | 0.7 | 8.9 |
| fs_hot | 1.154 | -0.24 | 39.9 | 7252 | 2 | 1.253 | 2.7 | 3.6 |
| ff_rc_high | 1.162 | 0.62 | no figure | 8521 | 0 | none | 28.2 | 59.9 |
| ss_rc_low | 1.175 | 1.50 | 67.5 | 0.38 | 1 | 3.160 | 2.5 | 21.2 |

The rectifier misses its budget at every crossing, as it does at the sign-off corners. It gives 1.153 to
1.198 V, which is 0.052 V short at ff_cold and sf_cold and 0.097 V short at ff_hot_low. At fs_cold the run
was still falling by 3.3 mV over its last 1000 cycles, so that figure also misses its settling row and is
not final.

Backscatter keeps its 30% at eight crossings. At ff_rc_high the bench stopped without a figure, because VDD,
which drives the switch gate, had fallen to 0.43 V by the end of the long on-time and the bench requires 0.5 V
on the gate. VDD there had already dropped from 1.2 V to 1.065 V before the reply began. At the other
crossings VDD ends the long on-time at 0.62 to 0.90 V.

The quiescent bench draws 0.28 to 0.91 uA at the 1.2 V crossings. At the 1.95 V crossings it again measures
the limiter in its clamp (7.3 to 9.3 mA), which `signoff sim` reports as missed, although the row is stated
at typical process and 1.5 V only.

The drive-1 notch meets its four rows at ss_hot, ff_cold, ff_hot_low, sf_hot and ss_rc_low. It misses at
four crossings:

- sf_cold gives no pulse. The envelope sits at 0.246 V, 49.8 mV below the slicer's average before the notch,
  while VDD holds 1.25 V.
- fs_cold and fs_hot give two pulses each, and the width farthest from the notch's 3 us is 1.88 us and
  1.25 us.
- ff_rc_high gives no pulse. VDD is down to 0.855 V before the notch and still falling (28.2 mV over 1000
  cycles), and the envelope is 59.9 mV below the average. Drive 1 does not hold the supply with the high
  capacitors at the fast, hot crossing.

## Critical coupling

The drive-1 supply with a critically coupled 1.42 Ohm reader (records/supply_low_critical.spice at tt,
ss_cold and ff_hot) has no result yet. It runs last in `make crossings`, and the run above was terminated
from outside five minutes into its tt simulation, so ss_cold and ff_hot were never started. You can run it
alone with `make build/crossings/critical.log`. Its three 23,000-cycle runs go one after the other.
