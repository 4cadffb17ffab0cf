# Rectifier

The rectifier is three cross-coupled differential-drive cells stacked in DC series between vss, mid1, mid2
and vdd. Every switch pair has its own MIM gate couplers from the coil, so that the coil's swing drives
each gate around a DC bias instead of around the switch's source. The bias of each pair comes from a
five-diode Dickson pump of native devices on the coil, referenced to the pair's source and clamped by a
diode-connected replica of one finger of the switch, so the bias sits at the switch's threshold and
follows it over process and temperature (NMOS 0.42 to 0.60 V, PMOS 0.43 to 0.75 V at 100 nA/um from
ff_hot to ss_cold). The 0.30 V single-ended swing at drive 1 turns the switch on in its half cycle and
off in the other. The pumps need no
stage output, so every cell gets its bias from the first cycles of a cold start, and without a carrier
every pair rests on its own source.

| Device | Size | Reason |
|---|---|---|
| NMOS switches | nfet_01v8_lvt 50/0.15, 20 fingers | 100/300 um gave 4 mV less and 200/600 um 58 mV less at 0.50 V |
| PMOS switches | pfet_01v8 150/0.15, 60 fingers | three times the NMOS for the holes' mobility |
| Input couplers | 60 x 60 um MIM, 7.2 pF | 17 mV more VDD at 0.50 V than 4.4 pF |
| Gate couplers | 32 x 32 and 52 x 52 um MIM | 94% of the coil's swing reached the gates of twice these switches |
| Bias pumps | five nfet_03v3_nvt 2/0.9 diodes, four 32 fF MIM | smaller capacitors let the bias fall with the swing |
| Replicas | 2.5/0.15, one finger, diode-connected | bias at threshold; wider replicas lost start-up at ss_cold (below) |
| Stage capacitors | 50 x 50 um MIM, 5.1 pF | ripple of each cell |

The figures for the switches and couplers come from scratch runs of the rectifier alone at 40 uA, 0.50 V
and ss_cold. The well junctions of the two upper cells (each NMOS p-well on its deep n-well, and the deep
n-well on the substrate) and of the first cell's PMOS n-well on the substrate are in rectifier_wells beside
the rectifier, because Magic extracts no well junction.

Each group of coil-side MIM plates sits over metal 1 strips (2.5 um wide, 0.5 um apart) joined by a p+ tap
ring, so the plates' capacitance to ground ends on tapped metal rather than on the substrate under them,
whose resistance would dissipate at the carrier. The extraction gives 0.91 pF from each coil terminal to
vss, and the tank capacitor (two halves of 25.75 x 25.75 um) is tuned with it.

The shield was added after a record of the substrate's loss. Magic extracts capacitance only, so the
unshielded plates appeared as 0.358 pF from each coil terminal to an ideal vss. The record put a resistor
in series with each of those two capacitors in a copy of the merged extraction and ran supply_low at ff_hot
(`signoff sim` on the tree of commit 51746ce, outside CI):

| Series resistance (Ohm) | VDD (V) | Swing (V) | Drift over the last 1000 cycles (mV) |
|---|---|---|---|
| 0 | 1.3288 | 0.5583 | 0.03 |
| 50 | 1.2987 | 0.5469 | 0.07 |
| 100 | 1.2816 | 0.5387 | 0.72 |
| 200 | 1.2172 | 0.5169 | 3.28, still falling |

50 Ohm cost 30 mV, so the substrate under the plates could not be left to chance.

## Bias margin and reverse conduction

You can read the rectifier's own current out of VDD as i(vrect_sense) in every bench that includes the
core's deck. Through a drive-1 notch (10.0 to 13.0 us) a bias at threshold let the stack conduct
backwards while the gate couplers held the bias for their 0.4 to 1.1 us time constants. The table gives
the attempts at tt, each from scratch copies of the schematic and the merged extraction with only the
pump capacitors and replicas changed.

| Pump capacitors | Replica | Mean notch current, drive 1 (uA) | VDD at 0.50 V, budget bench (V) |
|---|---|---|---|
| 4 x 4 um | 2.5 um, 1 finger (this cell, unshielded) | 13.3 | 1.186 |
| 2 x 2 um | 10 um | 2.90 | not run |
| 2 x 2 um | 20 um | 1.95 | 0.860 |
| 4 x 4 um | 20 um | 4.08 | 1.123 |
| 4 x 4 um | 10 um | not run | 1.152 |
| 4 x 4 um | 40 um | 2.39 | 1.066 |

Smaller pump capacitors save pump power, but the pump's current then falls with the swing and takes the
bias down with it, so they cost far more at a 0.50 V swing than a wider replica does. The 40 um replica
met the notch-current row at drive 1 at every corner (1.84, 0.41 and 2.45 uA at tt, ss_cold and ff_hot), but
the whole circuit from cold with the 0.97 nF reservoir never reached 1.2 V at ss_cold (1.10 V at 43 us) and
supply_low fell to 1.232 V there (`signoff run` of the front end's configuration on the tree of commit
1b7aafb). Start-up is a locked row, so the drawn cell keeps the one-finger replica, and its current out of
VDD in a notch stays on the pending list. The figures below are those of the 40 um replica.

At drive 1 and tt the efficiency bench reads 57.2% (load power over the core's input), and the rectifier
delivers 58.5% of the core's input into VDD, against 36.4% and 42.1% for the one-finger replica (`signoff sim`
of the pce deck on each tree, the one-finger replica's run still rising by 7.0 mV over its last 1000 cycles and
this one by 0.16 mV). The recalibrated drive 1 needs an EMF of 0.105 V against 0.1131 V.

With the 40 um replica at its recalibrated drive 1 and tt, the rectifier draws a mean of 1.93 uA from VDD through
the notch, VDD falls at 0.052 V/us over the notch's first 0.2 us, and its lowest value in the notch is
1.288 V (scratch copy of the notch bench with i(vrect_sense) measured).

## Output against swing

The budget bench drives the rectifier alone from an ideal differential source (2.5 Ohm a side) with the
40 uA load and a 5 pF reservoir, and reads VDD over the last 100 of 6000 cycles. The table compares the
drawn cell with the previous one (one-finger replicas, no shield), whose figures come from `signoff sim`
of rectifier_budget on the tree of commit 67bea31.

| Swing (V) | Corner | One-finger replica, unshielded (V) | 40 um replica, shielded (V) | Run |
|---|---|---|---|---|
| 0.50 | tt | 1.185 | 1.074 | `signoff sim` of rectifier_budget |
| 0.50 | tt, from cold, 12,000 cycles | 1.186 | 1.076 | scratch copy with warm=0 |
| 0.55 | ss_cold | 1.347 | 1.277 | scratch extraction of the same sizes, still falling by 6.6 mV |
| 0.55 | ff_hot | 1.291 | 1.240 | scratch extraction of the same sizes |

The architecture's budget, 1.25 V from 0.50 V, is missed by more than before, because the bias now sits
below threshold and a 0.25 V gate swing turns the switches on less. From the warm start and from cold the
cell settles to the same VDD at tt (1.074 and 1.076 V, drift 0.63 and -0.20 mV over the last 1000 cycles),
so it has one operating point there.

## Records without the shield

The sections below were recorded on the same cell before the shield was drawn and the tank tuned again, and
were not run again since.

### One operating point

The budget bench starts near its settled point. With `--at warm=0` it starts from cold, with every node at
zero, and with `--at cycles=12000` it runs long enough to settle from there.

| Corner | From 1.2 V (6000 cycles) | From cold (12000 cycles) |
|---|---|---|
| tt | 1.185 | 1.186 |
| ss_cold | 1.194 | 1.188, still rising by 8.5 mV over the last 1000 cycles |
| ff_hot | 1.153 | 1.153 |

Both starts reach the same VDD at tt and ff_hot, and at ss_cold the cold start is still approaching it from
below (`signoff sim` runs on the tree of commit 67bea31). The stack has no second, lower operating point.

### One operating point on the whole core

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

### From schematic to extraction on the whole core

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
