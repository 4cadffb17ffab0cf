# Rectifier

The rectifier is three cross-coupled differential-drive cells stacked in DC series between vss, mid1, mid2
and vdd. Every switch pair has its own MIM gate couplers from the coil, so that the coil's swing drives
each gate around a DC bias instead of around the switch's source. The bias of each pair comes from a
five-diode Dickson pump of native devices on the coil, referenced to the pair's source and clamped by a
diode-connected replica of one finger of the switch. The bias therefore sits at the switch's own threshold
at every corner (NMOS 0.42 to 0.60 V, PMOS 0.43 to 0.75 V at 100 nA/um from ff_hot to ss_cold), and the
0.25 V single-ended swing turns the switch on in its half cycle and off in the other. The pumps need no
stage output, so every cell gets its bias from the first cycles of a cold start, and without a carrier
every pair rests on its own source.

| Device | Size | Reason |
|---|---|---|
| NMOS switches | nfet_01v8_lvt 50/0.15, 20 fingers | 100/300 um gave 4 mV less and 200/600 um 58 mV less at 0.50 V |
| PMOS switches | pfet_01v8 150/0.15, 60 fingers | three times the NMOS for the holes' mobility |
| Input couplers | 60 x 60 um MIM, 7.2 pF | 17 mV more VDD at 0.50 V than 4.4 pF |
| Gate couplers | 32 x 32 and 52 x 52 um MIM | 94% of the coil's swing reached the gates of twice these switches |
| Bias pumps | five nfet_03v3_nvt 2/0.9 diodes, four 32 fF MIM | cell-1 biases of 0.58 V (NMOS) and 0.74 V (PMOS) at ss_cold and 0.50 V |
| Replicas | one switch finger, 2.5/0.15, diode-connected | the bias follows the switch's threshold |
| Stage capacitors | 50 x 50 um MIM, 5.1 pF | ripple of each cell |

The figures in the device table come from scratch runs of the rectifier alone at 40 uA, 0.50 V and ss_cold.
The well junctions of the two upper cells (each NMOS p-well on its deep n-well, and the deep n-well on the
substrate) and of the first cell's PMOS n-well on the substrate are in rectifier_wells beside the rectifier,
because Magic extracts no well junction. Adding the first cell's n-well (494 um2 at mid1) moved the budget
bench at ss_cold from 1.197437 V to 1.197439 V (clean-clone CI runs of commits 0f191b6 and 1ccd923).

## Output against swing

The budget bench drives the rectifier alone from an ideal differential source (2.5 Ohm a side) with the
40 uA load and a 5 pF reservoir, and reads VDD over the last 100 of 6000 cycles. The table gives VDD on the
drawn rectifier's extraction (Magic's netlist with its parallel fingers merged, before its resistor pieces were joined), from `signoff sim` of
rectifier_budget with `--at swing=...` at each corner on the tree of commit 67bea31. Every run
moved by less than 1.9 mV over its last 1000 cycles.

| Swing (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.45 | 1.021 | no figure (time step too small) | 1.001 |
| 0.50 | 1.185 | 1.194 | 1.153 |
| 0.55 | 1.326 | 1.347 | 1.291 |
| 0.60 | 1.455 | 1.477 | 1.420 |
| 0.65 | 1.575 | 1.596 | 1.543 |

The architecture's budget, 1.25 V from 0.50 V, is not met: the cell gives 1.15 to 1.19 V there, about
0.1 V more than the previous cell with fixed pump offsets (0.95 V at tt and 1.09 V at ff_hot on the
schematic). At 0.6 V and tt it gives the 1.45 V that the budget assumes. The loss at 0.50 V is the share of
the swing taken by the input nodes' own capacitance and the conduction of both switches near each zero
crossing, where a gate swing of 0.23 V cannot hold one switch fully off while the other is on. The attempts
are in doc/failures.md. On the schematic the same bench gives 1.203, 1.220 and 1.170 V at tt, ss_cold and
ff_hot.

From the warm start VDD first falls to 0.44 V within 0.2 us, while the source ramps up over 20 cycles and the
5 pF stand-in carries the load, and it is back at 1.17 V by 1 us (waveform of a scratch copy of the ss_cold
run of the clean-clone CI run of commit 0e71fdc, which reads 1.197 V at the end). The figure is therefore
read well after the start has been forgotten.

## One operating point

The budget bench starts near its settled point. With `--at warm=0` it starts from cold, with every node at
zero, and with `--at cycles=12000` it runs long enough to settle from there.

| Corner | From 1.2 V (6000 cycles) | From cold (12000 cycles) |
|---|---|---|
| tt | 1.185 | 1.186 |
| ss_cold | 1.194 | 1.188, still rising by 8.5 mV over the last 1000 cycles |
| ff_hot | 1.153 | 1.153 |

Both starts reach the same VDD at tt and ff_hot, and at ss_cold the cold start is still approaching it from
below (`signoff sim` runs on the tree of commit 67bea31). The stack has no second, lower operating point.

## One operating point on the whole core

supply_low drives the whole core at drive 1 and normally starts at 1.40 V. The table gives its VDD from that
start and from cold (`--at vdd_start=0`, every node at zero), with longer runs (`--at cycles=...`), at
ss_cold and ff_hot. The 12,000-cycle figures are those of the clean-clone CI run of commit 36c3859 (gear at a
64th); the others are `signoff sim` runs of the bench on the tree of 36c3859 with the integration given.

| Corner | Start | Cycles | Integration | VDD (V) | Drift over the last 1000 cycles (mV) |
|---|---|---|---|---|---|
| ss_cold | 1.40 V | 12,000 | gear, T/64 | 1.352 | under 0.7 |
| ss_cold | cold | 36,000 | gear, T/64 | 1.3415 | 0.94, rising |
| ss_cold | 1.40 V | 36,000 | trapezoidal, T/40 | 1.3585 | 0.01 |
| ss_cold | cold | 72,000 | trapezoidal, T/40 | 1.3583 | 0.01 |
| ff_hot | 1.40 V | 12,000 | gear, T/64 | 1.336 | under 0.7 |
| ff_hot | cold | 36,000 | gear, T/64 | 1.3350 | 0.13 |

From cold and from above the core settles to the same VDD, 0.2 mV apart at ss_cold and 1 mV apart at
ff_hot, so it has one operating point. At ss_cold it has a slow tail of about 6 mV: the 12,000-cycle run
reads low while it still rises, and from cold VDD was still 17 mV below the settled figure after 36,000 cycles
(39 us, with gear) and within 0.2 mV of it after 72,000 (78 us). The two integrations differ by a few
millivolts here (doc/cpu.md), which does not change the conclusion.

## From schematic to extraction on the whole core

The supply rows simulate the drawn rectifier and limiter from their extractions. The table compares them with
the same benches run on the schematics of both blocks (`signoff sim ... --schematic` of supply_low and
supply_high at each corner on the tree of commit a76e654) and the extracted figures of the clean-clone CI
run of commit 0f191b6, whose circuits are those of a76e654.

| Corner | supply_low, schematic (V) | supply_low, extracted (V) | Shift (mV) | Swing, schematic and extracted (V) | supply_high peak, schematic (V) | supply_high peak, extracted (V) | Shift (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.3124 | 1.4737 | +161 | 0.535, 0.601 | 1.6892 | 1.6837 | -5.5 |
| ss_cold | 1.4991 | 1.3669 | -132 | 0.600, 0.553 | 1.7674 | 1.7591 | -8.3 |
| ff_hot | 0.9675 | 1.3285 | +361 | 0.427, 0.558 | 1.5711 | 1.5674 | -3.7 |

At drive 1 the shift is the tank's, not the rectifier's. The tank is tuned to 922 MHz on the extracted core,
whose couplers add about 0.4 pF of bottom-plate capacitance to the coil that the kit's MIM model leaves out
of the schematic. On the schematic the tank therefore resonates higher: the swing falls at tt and ff_hot, and
at ss_cold, where the capacitors are high, the higher resonance lands nearer the carrier and the swing rises.
At equal swing the rectifier's own shift is small: on the budget bench from an ideal 0.50 V the schematic
gives 1.203, 1.220 and 1.170 V and the extraction 1.186, 1.197 and 1.153 V at tt, ss_cold and ff_hot, a
shift of -17 to -23 mV (section "Output against swing" and the same CI run). At drive 4 the limiter sets the
peak, and the extraction lowers it by 4 to 8 mV.
