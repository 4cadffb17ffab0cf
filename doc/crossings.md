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

The figures in this section come from `signoff sim` of the carrier-free benches at the nine crossings on the
tree of commit a76e654, the limiter simulated from its extraction, each mismatch row over 30 samples at
every crossing. The test-pin bench ran with its present clock of three single-cycle sources.

| Crossing | Clamp at 3 mA, worst of 30 (V) | Current at 1.95 V (mA) | Limiter at 1.30 V (uA) | Phase margin (deg) | Slicer offset, 30 samples (mV) | Test pin error, worst of 30 (%) | Stray outputs |
|---|---|---|---|---|---|---|---|
| ss_hot | 1.659 | 6.87 | 0.115 | 55.2 | 25.3 to 72.0 | 0.244 | 0 |
| ff_cold | 1.787 | 9.33 | 0.021 | 52.1 | 22.6 to 67.6 | 0.205 | 0 |
| ff_hot_low | 1.628 | 8.58 | 0.177 | 56.8 | 27.2 to 77.7 | 0.240 | 0 |
| sf_cold | 1.807 | 8.72 | 0.013 | 47.7 | 32.7 to 78.7 | 0.225 | 0 |
| sf_hot | 1.633 | 8.02 | 0.123 | 52.0 | 36.9 to 85.2 | 0.214 | 0 |
| fs_cold | 1.809 | 7.96 | 0.019 | 51.9 | 13.4 to 59.6 | 0.232 | 0 |
| fs_hot | 1.636 | 7.31 | 0.172 | 58.3 | 26.5 to 70.2 | 0.216 | 0 |
| ff_rc_high | 1.595 | 8.60 | 0.191 | 55.4 | 37.3 to 82.8 | 0.211 | 0 |
| ss_rc_low | 1.844 | 7.52 | 0.013 | 48.1 | 24.5 to 67.4 | 0.245 | 0 |

Every block that these benches cover keeps its rows at every crossing: the limiter's clamp stays under its
1.90 V bound and its forced-supply current under 10 mA, the loop keeps at least 47.7 degrees (sf_cold)
against 45, the slicer's trip point stays between 10 and 95 mV below its average, the test pin stays
within 0.25% of VDD/4, and the controller starts in reset.

Two figures are read at a supply that their rows do not name. The quiescent bench ramps VDD to the
crossing's supply, so at 1.95 V it measures the limiter in its clamp (carrier benches below) rather than the
quiescent current of the specification, which is stated at 1.5 V and typical. At 70 C the limiter draws 6.6
to 160 uA at 1.5 V (typical samples; up to 1.1 mA among the 30 samples at ff_rc_high), because its knee falls
with temperature; `signoff sim` prints limiter_idle_typical as missed there, a row stated at tt only. Its
current at 1.30 V, which loads the drive-1 supply, stays under 0.2 uA at every crossing.

The fs_cold slicer sample closest to its bound trips 13.4 mV below the average, 3.4 mV inside the 10 mV
floor, and the sf_cold loop's 47.7 degrees is 2.7 degrees above its bound. These are the smallest margins of
these runs.

## Carrier benches

The carrier benches were run on the tree of commit 36c3859, whose tank is tuned on the extracted core
(923.4 MHz at tt), with this command:

```
make -j4 crossings CROSSING_BENCHES="rectifier_budget backscatter quiescent"
```

Each crossing runs the three benches and then the notch bench at drive 1, with the drive levels of that
commit (emf1 = 0.11310 V). The limiter and the rectifier are simulated as their extracted layouts, the
rectifier with its parallel fingers merged, and every other block as its schematic. The nine crossings took
43 minutes of wall time, four at a time, beside other runs. While they ran, uncommitted changes touched only
decks that these benches do not include (the supply decks and the test-pin bench) and added the budget bench
to records/records.toml, with the same deck and settings, for the crossings that started after it was moved
out of the main configuration. The notch pulses below were counted again from each crossing's waveform with
the notch bench's present post script, which counts from 6 us on (`python3 -m measure.pulses notch.dat
--count-from-us 6`); the run's own post script counted from the start.

The bound line gives the row that judges each figure: the budget is the drawn rectifier's row, and the other
figures are rows of the main configuration.

| Crossing | Budget VDD at 0.50 V (V) | Budget drift (mV) | Backscatter depth (%) | Quiescent current (uA) | Notch pulses | Notch width (us) | VDD drift before the notch (mV) | Envelope to average before the notch (mV) |
|---|---|---|---|---|---|---|---|---|
| Bound | at least 1.25 | -2 to 2 | at least 30 | at most 3, tt and 1.5 V | 1 | 2.25 to 3.75 | at most 20 | at most 40 |
| ss_hot | 1.162 | -0.11 | 56.4 | 0.52 | 1 | 3.079 | 0.6 | 20.5 |
| ff_cold | 1.199 | -0.46 | 68.5 | 9255 | 1 | 3.132 | 0.7 | 17.7 |
| ff_hot_low | 1.153 | 0.14 | 52.9 | 0.91 | 1 | 3.141 | 0.6 | 13.2 |
| sf_cold | 1.198 | 0.07 | 63.0 | 0.28 | 1 | 3.076 | 0.4 | 11.4 |
| sf_hot | 1.162 | -0.01 | 58.1 | 7954 | 1 | 3.056 | 0.3 | 11.3 |
| fs_cold | 1.177 | -2.75 | 69.2 | 0.63 | 1 | 3.111 | 3.6 | 29.6 |
| fs_hot | 1.154 | -0.24 | 55.2 | 7252 | 1 | 3.078 | 1.6 | 25.2 |
| ff_rc_high | 1.162 | 0.62 | 49.7 | 8521 | 1 | 3.192 | 0.9 | 16.3 |
| ss_rc_low | 1.176 | 1.51 | 50.7 | 0.38 | 1 | 3.277 | 0.2 | 8.0 |

The rectifier misses its budget at every crossing, as it does at the sign-off corners (signoff/pending). It
gives 1.153 to 1.199 V, 0.051 V short at ff_cold and 0.097 V short at ff_hot_low. At fs_cold the run was
still falling by 2.75 mV over its last 1000 cycles, so that figure also misses the settling row and is not
final.

Backscatter keeps 49.7% or more at every crossing. At ff_rc_high, which gave no figure on the detuned tank,
VDD ends the long on-time at 0.63 V, above the 0.5 V gate drive that the bench requires.

The quiescent bench draws 0.28 to 0.91 uA at the 1.2 V crossings. At the 1.95 V crossings it measures the
limiter in its clamp (7.3 to 9.3 mA), which `signoff sim` reports as missed, although the row is stated at
typical process and 1.5 V only.

The drive-1 notch gives one pulse of 3.06 to 3.28 us at every crossing, with VDD settled before the notch
and the envelope within 30 mV of the slicer's average. At sf_cold the run's own post script counted two
pulses: the envelope's input couplers start uncharged in this bench, and at sf_cold they pull the detector's
output 0.11 V below its start value in the first 0.2 us and hold it below the slicer's trip point until
2.4 us (scratch copy of the run cut at 3 us). That low stretch before the notch was counted as a second
pulse of 1.83 us. It is a property of the bench's initial conditions, not of the receiver in use: from cold
the couplers charge while VDD is still rising. The notch bench now counts pulses from 6 us on, and
doc/failures.md has the note.

## Critical coupling

The drive-1 supply with a critically coupled reader, whose source resistance equals the coil's 1.42 Ohm
instead of the link model's 5 Ohm (records/supply_low_critical.spice, the supply_low deck with that source
and the same EMF), was run by `make build/crossings/critical.log` on the tree of commit a76e654: 12,000
cycles at the trapezoidal method and a 64th of a period, starting at 1.40 V.

| Corner | VDD (V) | Swing (V) | Drift over the last 1000 cycles (mV) |
|---|---|---|---|
| tt | 1.6556 | 0.7154 | 0.12 |
| ss_cold | 1.7279 | 0.7095 | 0.10 |
| ff_hot | 1.5307 | 0.6759 | 0.16 |

The lower source resistance raises the swing by 0.11 to 0.16 V over the link model's and VDD by 0.18 to
0.38 V, every figure settled, and VDD stays inside the specification's 1.2 to 1.95 V range at every corner.
An earlier run of the same record, made while the supply deck's integration was being changed, gave 1.6553,
1.7266 and 1.5307 V.
