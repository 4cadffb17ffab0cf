# CPU time and integration

Every carrier bench runs one ngspice thread with `.options klu bypass=1` at the default relative tolerance
of 1e-3. KLU gives the same figures as the default sparse solver at less cost, and bypass moves VDD by under
0.3 mV. The frontend bench also sets `xtrtol=7` before `run`, because the co-simulation bridges otherwise drop
trtol to 1 and hold the step near a fortieth of a period.

## Integration settings

The tank must not be damped or detuned by the integrator. Gear damps it at coarse steps. The trapezoidal
method does not damp, but it places the tank's resonance low by about (2 pi/N)^2/12 at N steps a period:
0.8% at a twentieth, 0.2% at a fortieth and 0.08% at a 64th. On the detuned ff_hot tank that moves the
resonance towards the carrier and reads the supply high.

The supply benches now use the trapezoidal method: supply_low, the drive calibration (scripts/calibrate.py)
and the critical-coupling record at a 64th of a period, and supply_min, supply_high and pce at a fortieth.
Until the tree of commit 36c3859 they used gear at a 64th, which was checked on the previous rectifier
(first table below) but had not converged on the present core. In copies of supply_low cut to 3000 cycles
(`signoff sim` of scratch decks, the drive of commit 36c3859), halving gear's step from a 64th to a 128th
moved the swing at tt by 1.8 mV, three times the tenth of the drive-one swing row's margin:

| Corner | Setting | VDD after 3000 cycles (V) | Swing (V) |
|---|---|---|---|
| tt | gear, T/64 | 1.4478 | 0.59337 |
| tt | gear, T/128 | 1.4522 | 0.59518 |
| tt | trapezoidal, T/32 | 1.4488 | 0.59415 |
| tt | trapezoidal, T/64 | 1.4513 | 0.59507 |
| ff_hot | gear, T/64 | 1.3149 | 0.55594 |
| ff_hot | trapezoidal, T/32 | 1.3161 | 0.55600 |
| ff_hot | trapezoidal, T/40 | 1.3128 | 0.55519 |
| ff_hot | trapezoidal, T/64 | 1.3095 | 0.55349 |

The trapezoidal figures at ff_hot fall with the step as the square of the step, as its frequency error
does, and put the converged VDD near 1.307 V, about 8 mV below gear at a 64th. At tt the trapezoidal method
at a 64th is within 0.1 mV of gear at a 128th. In the same copies the trapezoidal method at a fortieth
took 93 s and gear at a 64th 126 s at ff_hot.

Each setting was checked once at tt, outside CI, by halving the maximum step (`--at steps=...` on the
bench itself). A figure counts as converged when the halved step moves it by less than a tenth of its row's
margin. The supply runs below were made on the tree of commit 36c3859 with its drive levels, except pce,
which was run again on the tree of commit ad73668 after its load sense was separated from the receiver's
inverter (doc/failures.md); before that it read 65.01% and 65.17%.

| Bench | Setting | Figure | At the setting | Halved step | Change | Tenth of margin |
|---|---|---|---|---|---|---|
| supply_low | trapezoidal, T/64 | vdd_v | 1.47375 | 1.4736 | 0.15 mV | 27 mV |
| supply_low | trapezoidal, T/64 | swing_v | 0.60144 | 0.60124 | 0.20 mV | 0.46 mV |
| supply_low | trapezoidal, T/64 | vdd_drift_mv | 0.266 | 0.328 | 0.06 mV | 0.17 mV |
| supply_high | trapezoidal, T/40 | vdd_peak_v | 1.6837 | 1.6821 | 1.6 mV | 27 mV |
| pce | trapezoidal, T/40 | pce_pct | 37.268 | 37.263 | 0.005 points | 0.23 points |

The two benches without the supply deck's settings were checked the same way, on the tree of commit
1ccd923 (tank_tune's trapezoidal runs as a copy of the bench with only its method changed):

| Bench | Setting | Figure | At the setting | Halved step | Change | Tenth of margin |
|---|---|---|---|---|---|---|
| rectifier_budget | gear, T/64 | vdd_v | 1.185891 | 1.185917 | 0.03 mV | no margin (row unmet) |
| tank_tune | trapezoidal, T/128 | f_res_mhz | 924.43 | 924.44 | 0.01 MHz | 0.22 MHz |

The budget bench has an ideal source and no tank, so gear's damping does not touch it. tank_tune ran with
gear at a 64th until commit 1ccd923 and read 923.33 MHz; halving that step gave 924.31 MHz and a 256th
924.47 MHz, a change of about three tenths of the margin. It now runs with the trapezoidal method at a
128th. The tank was tuned with the earlier reading, so it resonates at 924.4 MHz, 0.26% above the carrier
and inside the row's 0.5%. The supply benches simulate the tank as it is, so their figures already carry
that detuning, and the calibration sets the drive-1 swing on it.

supply_low at a fortieth was also run: 1.4736 V and 0.6007 V, against 1.4744 V and 0.60134 V at an 80th.
The swing then moved by 0.64 mV, more than the tenth of its margin, so supply_low and the calibration that
sets its swing use a 64th. The calibration with the trapezoidal method found the same emf1 (0.11310 V, swing
0.6013 V) and moved emf_min from 0.09121 to 0.09111 V.

Earlier checks, on the previous rectifier, whose supply settings are no longer used:

| Bench | Setting | Figure | At the setting | Halved step | Change | Tenth of margin | Runs |
|---|---|---|---|---|---|---|---|
| frontend | trapezoidal, T/20 | startup_us | 10.15 | 10.04 | 0.11 us | 1.98 us | scratch copies of the bench at tt |
| frontend | trapezoidal, T/20 | width_us | 3.191 | 3.207 | 16 ns | 56 ns | same runs |
| notch, drive 1 | trapezoidal, T/20 | width_us | 3.1912 | 3.2037 | 12.5 ns | 56 ns | scratch copies at tt; gear at T/64 gave 3.1913 |
| backscatter | trapezoidal, T/40 | depth_pct | 50.84 | T/20 gave 49.45 | 1.39 points | 1.95 points | scratch copies at tt; gear at T/64 gave 50.41 |
| supply_low | gear, T/64 | vdd_v | 1.4041 | 1.4050 | 0.9 mV | 20 mV | scratch copies shortened to 2000 cycles at tt |
| supply_low | gear, T/64 | swing_v | 0.59656 | 0.59663 | 0.07 mV | 0.26 mV | same runs |
| supply_high | gear, T/64 | vdd_peak_v | 1.6884 | 1.6896 | 1.2 mV | 26 mV | the bench and a scratch copy at tt |
| pce | gear, T/64 | pce_pct | 65.43 | 65.91 | 0.49 points | 3.0 points | the bench and a scratch copy at tt |

For backscatter the coarser step was run instead of the finer one, so the table shows that a twentieth is
already within a tenth of the margin and the bench runs at a fortieth. These runs were made on the schematic
of the present rectifier before the limiter was drawn. They were not repeated with the extracted limiter, which
only the supply_high peak and the notch rows at drive 4 depend on.

## Checks on the redesigned rectifier

The rectifier with replica-clamped bias pumps, simulated from its extraction, changed the settling, so the
carrier benches were checked again at tt by halving the step, each a scratch copy of the bench with only its
step changed, run by `signoff sim` on the tree of commit e102d91 against the sign-off run of the same tree.

| Bench | Setting | Figure | At the setting | Halved step | Change | Tenth of margin |
|---|---|---|---|---|---|---|
| frontend | trapezoidal, T/20 | startup_us | 6.82 | 6.70 | 0.12 us | 2.3 us |
| frontend | trapezoidal, T/20 | width_us | 3.1415 | 3.161 | 20 ns | 61 ns |
| notch, drive 1 | trapezoidal, T/20 | width_us | 3.0877 | 3.100 | 12 ns | 66 ns |
| backscatter | trapezoidal, T/40 | depth_pct | 63.21 | 64.80 | 1.59 points | 3.3 points |

The notch bench then moved its notch from 6 us to 10 us, which leaves its step unchanged. VDD itself is
less robust than these figures: before the notch at tt the trapezoidal method read 1.251 V at T/20 and
1.292 V at T/40 on a tank still tuned on the schematic (scratch copies of the notch deck), so the notch,
backscatter and frontend benches are not used for supply figures. supply_low was shortened from 23,000 to
12,000 cycles after the sign-off run: the shorter run reads 1.3524 V at ss_cold and 1.3362 V at ff_hot
against 1.3511 V and 1.3357 V, with at most 0.7 mV of drift over its last 1000 cycles (scratch copies of the
bench). Halving its gear step on 3000-cycle copies later showed that gear at a 64th had not converged on
this core, and the supply benches moved to the trapezoidal method (above).

The sign-off run of the main configuration on the tree of commit e102d91, beside the scratch runs above on
the same eight cores, took 51.7 minutes of wall time and 288 CPU-minutes, with supply_low and supply_min at
23,000 cycles.

## Checks after the reservoir and modulator changes

With the 0.97 nF reservoir and the narrower modulator switch, the notch bench's lowest VDD had not converged
at a twentieth of a period. The runs below are `signoff sim` of the notch deck with `--at steps=...` on a
snapshot of the tree of commit 51746ce with the new reservoir, modulator and bench starts, on the unshielded
rectifier. A tenth of the supply floor's margin is 7.5 mV at tt.

| Corner, drive | Setting | Lowest VDD (V) | Width (us) | CPU (s) |
|---|---|---|---|---|
| tt, 1 | trapezoidal, T/20 | 1.2753 | 3.082 | 255 |
| tt, 1 | trapezoidal, T/40 | 1.2859 | 3.110 | 402 |
| tt, 1 | trapezoidal, T/80 | 1.2851 | 3.0885 | 725 |
| ss_cold, 1 | trapezoidal, T/20 | 1.1817 | 3.303 | 237 |
| ss_cold, 1 | trapezoidal, T/40 | 1.2101 | 3.224 | 406 |
| ff_hot, 1 | trapezoidal, T/20 | 1.1564 | 3.106 | 235 |
| ff_hot, 1 | trapezoidal, T/40 | 1.1374 | 3.152 | 395 |

The T/20 runs at tt and ss_cold had two 4 um modulator fingers instead of the two 5 um ones of the others,
which differ only in the switch's off-state capacitance on the tank. A fortieth moved the lowest VDD by 0.8 mV and the width by 22 ns when halved at tt, so the
notch bench now runs at a fortieth, at about 400 s a run against 250 s. The backscatter bench at ff_hot read
a depth of 40.2% at a fortieth and 40.4% at an 80th, against a tenth of margin of 1.0 points. The model
bench's transistor run at tt read 1.4721 V at a fortieth and 1.4732 V at an 80th (the model's error 4.1 and
2.9 mV), on the tree of commit 51746ce with the model's files added.

## Reply bench's drift

The reply bench's drift before the reply (backscatter_settled) was checked at ff_hot, its worst corner in
the CI run, by halving the step (`signoff sim` of backscatter at ff_hot with `--at steps=80`, on the tree of
commit 70417c7). A tenth of the row's margin is 0.21 mV.

| Setting | VDD at the reply's start (V) | Drift (mV) | Depth (%) |
|---|---|---|---|
| trapezoidal, T/40 | 1.3498 | 2.884 | 44.22 |
| trapezoidal, T/80 | 1.3483 | 3.954 | 43.97 |
| trapezoidal, T/160 | 1.3473 | 4.824 | 43.62 |

The depth moved by 0.25 and 0.36 points, well inside a tenth of its margin, but the drift grew by 1.07 and
0.87 mV with each halving, several times a tenth of its margin, and is still growing at a 160th. That figure
has not converged, its converged value may lie above the 5 mV bound, and it stays on the pending list
(backscatter_settled_step). The VDD before the reply falls with the step at ff_hot, as the supply benches'
figures do there (first table), so the reply bench's start at ff_hot lies a few millivolts above the supply
that a finer step settles to.

With the reservoir at 420 units the same check on the tree of commit a061e72 read 2.696 mV at a fortieth
(clean-clone CI run), 3.549 mV at an 80th and 4.232 mV at a 160th (`signoff sim` of backscatter at ff_hot
with `--at steps=80` and `--at steps=160`). The drift grows by 0.85 and 0.68 mV with each halving, so it
still has not converged, and its trend puts the converged figure near 5 mV.

## Test-pin bench

The test-pin bench shifts its code with three clock cycles whose edges are ramps with a breakpoint every
nanosecond. Until commit 36c3859 one repeating source made the cycles, and its breakpoints went on at every
microsecond to the end of the 64 us run, after the clock had been gated off. A scratch copy of the CI run's
tt sample 1 took 7728 time points and 24 s; with three sources of one cycle each, which end after their
cycle, it took 2577 time points and 12 s, with the same test-pin voltage to 1 uV (0.374853 V). The 30
samples at ss_cold then took 9.0 CPU-minutes (`signoff sim` of the bench), against about 18 in the CI run of
commit 36c3859.

With the routed controller and its parasitics (scripts/logic_parasitics.py) a sample takes about twice as
long: the 30 samples at tt took 874 s from deck to log beside two other benches (`signoff sim` of testpin at
tt on the tree of commit c5efea3), and one sample alone 31.6 s of user time. Halving the maximum step of
that tt sample 3, the worst, from 100 ns to 50 ns in a scratch copy of its deck left test_pin_error at
0.20128% and took the same time, because the clock's breakpoints and the charge tolerance set the step, not
its maximum. A tenth of the row's margin is 0.08 points.

The bench then ran with a charge tolerance of 0.001 fC and a 100 ns maximum step, and about two thirds of
its time points lay on the three clock cycles (1858 of 2889 in the deck of tt sample 1, run by ngspice
without the sign-off start-up file), where the tolerance held the step near 25 ps while each clock edge
crossed the gates' threshold. Commit b358b9b raised the tolerance to 1 fC, a tenth of the
default and still below the few fC that a gate node of the controller holds, and the step limit to 500 ns.
On the tree of commit e609da8 (`signoff sim` of testpin with 30 samples at each corner, one corner at a time
on eight cores) those settings gave the same 30 figures at tt as the old ones to the last printed digit
(worst 0.20128% at sample 3), 0.2132% at ss_cold and 0.20287% at ff_hot, as in the CI run of commit
a061e72 that the datasheet quotes, and the 30 tt samples took 328 CPU-seconds against 694 with the old
settings. The deck of tt sample 3, run by ngspice with the sign-off start-up file at those settings, at
a 250 ns step limit and at the old settings, read the same test-pin voltage each time, 0.375755 V.

The 500 ns limit then failed two ss_cold samples in the CI run of commit 943575b (doc/failures.md), so the
limit is back at 100 ns with the 1 fC tolerance. On the tree with that change, three `signoff sim` runs of
the 30 samples at each corner (270 runs, each with the netlist of kit cells written anew) all passed and
gave the same 90 figures as the runs above, with the code 010 taken in every sample (sel_div at VDD); a
corner's 30 samples took 413 to 587 CPU-seconds, against 694 for the old settings at tt on the same
machine. The two failed decks pass at 100 ns with the figures of the earlier runs.

## Notch floor at ff_hot

With the reservoir at 420 units, the drive-1 notch at ff_hot has the least margin of the notch rows, so its
lowest VDD was read at three steps (clean-clone CI run of commit a061e72 at a fortieth, `signoff sim` of
notch at ff_hot with drive 1 and `--at steps=80` on that tree, and its deck run by ngspice alone at a 160th,
because `signoff sim` stopped it at its 30-minute limit):

| Setting | VDD before the notch (V) | Lowest VDD (V) | Droop (mV) | Drift (mV) | Average residual (mV) |
|---|---|---|---|---|---|
| trapezoidal, T/40 | 1.3571 | 1.2118 | 145.3 | 2.34 | 12.20 |
| trapezoidal, T/80 | 1.3534 | 1.2089 | 144.5 | 2.17 | 2.46 |
| trapezoidal, T/160 | 1.3497 | 1.2045 | 145.2 | 2.01 | 8.01 |

The droop is within 0.8 mV at every step, but the supply before the notch falls by 3.7 mV with each halving,
so the lowest VDD moves by 2.9 and 4.4 mV against a tenth of its margin of 1.2 mV, and has not converged.
The bench starts the rectifier's gate biases at their typical values, which at ff_hot lie about 0.1 V above
where they settle, and the supply is still recovering from that start at the notch. A copy of the deck
that started them at ff_hot's own values (0.47 and 0.53 V, as the reply bench does) read a supply of 1.3646
and 1.3609 V before the notch and a lowest VDD of 1.2192 and 1.2164 V at T/40 and T/80, against the
1.3616 V that supply_low settles to at ff_hot. Its average residual, however, read 16.04 mV at T/40 against
the 15 mV bound (0.42 mV at T/80), so the bench was left as it was. Every reading is above 1.2 V, and the
pending row notch_floor_step keeps the figure's convergence open.

## CI time

The clean-clone run of `.ci/run` on commit 18a6a66, with the test-pin bench at a 100 ns step limit and a
1 fC charge tolerance, alone on the same eight-core machine as the two runs below, passed (SIGNOFF OPEN for
the front end and the drawn rectifier, SIGNOFF PASS for the drawn limiter, every fault caught) with the same
figures in every row (scripts/datasheet_tables.py on its run left the datasheet's and the README's tables
unchanged). `make test` took 1810 s of wall time (30.2 minutes) and 11,822 s of user plus 134 s of system
CPU time (199.3 CPU-minutes). Summed from deck to log, frontend took 2706 s, notch 2592 s, supply_low 1736
s, backscatter 1138 s, testpin 1073 s, supply_high 840 s and tank_tune 238 s. tank_tune started last, at
1411 s, and ended the rows alone at 1649 s. On this machine both the 30 minutes and the 150 CPU-minutes
are missed, and a two-core machine would need about 100 minutes, inside the two-hour limit.

The clean-clone run of `.ci/run` on commit 943575b, the same decks as commit b358b9b, alone on the same
machine, failed: two ss_cold samples of testpin gave no figure (doc/failures.md), so the front end ended
SIGNOFF FAIL. `make test` took 1938 s of wall time and 12,634 s of user plus 145 s of system CPU time (213
CPU-minutes), on a machine whose speed had fallen again.

The clean-clone run of `.ci/run` on commit b358b9b, with the test-pin bench at the 500 ns step limit (above), alone on
another eight-core machine, passed the same way (SIGNOFF OPEN for the front end and the drawn
rectifier, SIGNOFF PASS for the drawn limiter, every fault caught), with the same figures in every row
(scripts/datasheet_tables.py on its run left the datasheet's and the README's tables unchanged). `make test`
took 1734 s of wall time (28.9 minutes) and 11,207 s of user plus 128 s of system CPU time (188.9
CPU-minutes). Summed from deck to log, testpin took 878 s, but every carrier bench, whose deck did not
change, took 40% to 72% longer than in the run of commit 152b8ba: frontend 2644 s, notch 2461 s, supply_low
1640 s, backscatter 1062 s, supply_high 781 s and tank_tune 253 s. The old test-pin deck also ran slower on
this machine (694 CPU-seconds for the 30 tt samples, about 23 s a sample, against about 18 s a sample in the
run of 152b8ba), so the machine, not the decks, made the difference. On the machine of the three runs below,
the same cut would have put the run near 135 CPU-minutes (an estimate from their bench sums, not a run).
tank_tune starts last, at 1325 s, and ends the rows alone at 1578 s, so the wall time is within two
minutes of the 30-minute aim on this machine.

The clean-clone run of `.ci/run` on commit c474c16, which changes documents and the pending list only, alone
on the eight-core machine with nothing else running, passed the same way with the same figures in every row,
and took 1401 s of wall time (23.3 minutes) and 9341 s of user plus 111 s of system CPU time (157.5
CPU-minutes), over the 150 CPU-minutes. Summed from deck to log, testpin took 2089 s (1606 s in the run of
152b8ba below), frontend 1875 s, notch 1868 s, supply_low 1159 s, backscatter 729 s and supply_high 527 s.
The three runs on this machine, 146.7, 146.3 and 157.5 CPU-minutes on decks that did not change, put the CPU
time at the limit with a spread of about 7%, so ci_duration stays on the pending list. The wall time is met
in all three.

The clean-clone run of `.ci/run` on commit 152b8ba, alone on the eight-core machine, passed (SIGNOFF OPEN for
the front end and the drawn rectifier, SIGNOFF PASS for the drawn limiter, the three faults of the front end
caught). `make test` took 1354 s of wall time (22.6 minutes) and 8691 s of user plus 109 s of system CPU time
(146.7 CPU-minutes), inside the 30 minutes and the 150 CPU-minutes, with 3.3 CPU-minutes to spare in
that run. Summed
from each run's deck to its log, the main configuration's benches took:

| Bench | Runs | Seconds | Started (s) | Ended (s) |
|---|---|---|---|---|
| frontend | 3 | 1892 | 0 | 634 |
| notch | 6 | 1657 | 589 | 950 |
| testpin | 90 | 1606 | 698 | 1066 |
| supply_low | 3 | 1167 | 0 | 600 |
| backscatter | 3 | 679 | 444 | 742 |
| supply_high | 3 | 454 | 295 | 589 |
| tank_tune | 1 | 157 | 1054 | 1211 |
| pce, limiter_clamp, slicer_offset and the carrier-free benches | | 203 | | |

The clean-clone run of commit a2fe4ae, which put the bench list back in its order, passed the same way and
took 1314 s of wall time and 8670 s of user plus 108 s of system CPU time (146.3 CPU-minutes), with the same
figures in every row (scripts/datasheet_tables.py on its run left the datasheet's and the README's tables
unchanged). The model bench ran from the start to 295 s. The decks are those of the earlier runs, so the whole
gain is this machine's speed: the same benches took 243 CPU-minutes on the machine of the run of commit
c5efea3 below. The margin to 150 CPU-minutes therefore depends on the machine, and a two-core machine would
need about 75 minutes. The run of commit 1d6c7f9, the same tree before the six-symbol stream's figures were
quoted, ran beside `make pie_stream` (two ngspice threads) and a `signoff sim` of testpin at tt, and took 1772
s of wall time and 8899 s of user plus 121 s of system CPU time (150.3 CPU-minutes) with the same figures in
every row.

signoff starts the benches in the order of the first row that reads each, the locked rows first: commit
152b8ba listed the benches longest first, and tank_tune still started last, at 1054 s, because only the
configuration's own tank_resonance row reads it. Its 157 s run ends the rows alone. The list was put back
in its earlier order, since the order of [[bench]] entries does not change when a bench starts.

The clean-clone run of `.ci/run` on commit a061e72, which raises the reservoir to 420 units, ran beside the
model's records and two six-symbol records runs on the same machine, so its times are not comparable with
the others: `make test` took 2771 s of wall time and 15,401 s of user plus 187 s of system CPU time (260
CPU-minutes), with every bench 25% to 45% slower than in the run of commit c5efea3 (frontend 4519 s, notch
3972 s, testpin 3001 s). It ended SIGNOFF FAIL for the front end for one reason, the pending row of
notch_supply_floor, under which nothing failed any more; that row was then removed.

The clean-clone run of `.ci/run` on commit c5efea3, which moves the test-pin, quiescent and power-up benches
to the routed controller with its parasitics and runs the flow in `make build`, passed on the eight-core
machine (SIGNOFF OPEN for the front end and the drawn rectifier, SIGNOFF PASS for the drawn limiter).
`make test` took 2188 s of wall time (36.5 minutes) and 14,443 s of user plus 167 s of system CPU time (243
CPU-minutes). The benches' sum from deck to log was 14,487 s: frontend 3164 s, notch 3046 s, testpin 2572 s,
supply_low 1804 s, backscatter 1283 s, model 986 s, supply_high 895 s and tank_tune 293 s. Only testpin
changed its deck's netlist, and it took twice its time on the gate netlist (1277 s). The flow in `make
build` adds about 75 CPU-seconds. Both the 30-minute aim and the 150 CPU-minutes are missed, so ci_duration
stays pending.

The clean-clone run of `.ci/run` on commit bcd4046, which adds the controller's bench, reset test and flow and
two planted faults, passed on the eight-core machine (SIGNOFF OPEN for the front end and the drawn rectifier,
SIGNOFF PASS for the drawn limiter). `make test` took 2033 s of wall time (33.9 minutes) and 13,861 s of user
plus 153 s of system CPU time (234 CPU-minutes). The benches' sum from deck to log was 13,851 s: frontend
3374 s, notch 3013 s, supply_low 2029 s, backscatter 1357 s, testpin 1277 s, model 1114 s, supply_high 1005 s,
and the flow 75 s, the controller's bench and reset test under a second each. The carrier benches, whose
decks did not change from the run of commit 70417c7 below, took 5% to 18% longer, which is the spread of this
machine's load noted under the earlier runs.

The clean-clone run of `.ci/run` on commit 70417c7, on the eight-core machine, passed (SIGNOFF OPEN for the
front end and the drawn rectifier, SIGNOFF PASS for the drawn limiter). `make test` took 1859 s of wall time
(31.0 minutes) and 12,623 s of user plus 124 s of system CPU time (212 CPU-minutes). Summed from each run's
deck to its log, the main configuration's benches took:

| Bench | Runs | Seconds | Share |
|---|---|---|---|
| frontend | 3 | 2976 | 24% |
| notch | 6 | 2954 | 23% |
| supply_low | 3 | 1790 | 14% |
| testpin | 90 | 1230 | 10% |
| backscatter | 3 | 1148 | 9% |
| model | 3 | 1036 | 8% |
| supply_high | 3 | 862 | 7% |
| tank_tune, pce, limiter_clamp, slicer_offset and the carrier-free benches | | 633 | 5% |

The divider's fault now reruns the model_divider bench, one operating point a corner (3 s in all), instead
of the whole model bench, which took about 15 CPU-minutes in the run of commit c58c03c. Both the 30-minute
aim and the 150 CPU-minutes are still missed, so ci_duration stays pending. A two-core machine would need
about 110 minutes, inside the two-hour limit.

The clean-clone run of `.ci/run` on commit c58c03c, on the eight-core machine, took 2331 s of wall time
(38.9 minutes) and 14,263 s of user plus 143 s of system CPU time (240 CPU-minutes) for `make test`, with the
model bench and its fault, the 0.97 nF reservoir and the notch at a fortieth of a period. Its main
configuration's rows took 1920 s of wall time. The model's records (`make model`) ran beside it at low
priority. Both the 30-minute aim and the 150 CPU-minutes are missed, so ci_duration stays pending.

The clean-clone run of `.ci/run` on commit dabdb32, on the eight-core machine, passed (SIGNOFF OPEN for the
front end and the drawn rectifier, SIGNOFF PASS for the drawn limiter). `make test` took 1454 s of wall time
(24.2 minutes) and 9721 s of user plus 64 s of system CPU time (163 CPU-minutes). That commit reads the
tank's resonance at a 128th of a period with the trapezoidal method, which adds about two CPU-minutes; every
other bench is as in the two runs before it.

The clean-clone run of `.ci/run` on commit 1ccd923, on the eight-core machine, passed (SIGNOFF OPEN for the
front end and the drawn rectifier, SIGNOFF PASS for the drawn limiter). `make test` took 1696 s of wall time
(28.3 minutes) and 12,305 s of user plus 90 s of system CPU time (206 CPU-minutes). The run before it, on
commit 0f191b6, whose benches and settings are the same (1ccd923 adds one well junction), took 1426 s
(23.8 minutes) and 10,148 s of user plus 68 s of system CPU time (170 CPU-minutes). Every bench took 2% to
51% longer in the later run (testpin the most), so the CPU time on this machine varies by about a fifth with
its load, which this project does not control. Summed over the runs of the run of 0f191b6 (from each run's
deck to its log; 12,887 s in the run of 1ccd923 against 10,840 s), the benches took:

| Bench | Runs | Seconds | Share |
|---|---|---|---|
| frontend | 3 | 2954 | 27% |
| supply_low | 3 | 1816 | 17% |
| notch | 6 | 1478 | 14% |
| testpin | 90 | 1176 | 11% |
| backscatter | 3 | 1040 | 10% |
| supply_high | 3 | 995 | 9% |
| rectifier_budget (drawn rectifier) | 3 | 586 | 5% |
| supply_min, pce, tank_tune and the carrier-free benches | | 789 | 7% |

Against the run of commit 36c3859 (248 CPU-minutes), four changes took the time off in the run of 0f191b6: the test-pin clock
(3318 s to 1176 s), the trapezoidal method in supply_high, supply_min and pce (2440 s to 1488 s), the budget
bench run once instead of in both configurations (about 490 s), and supply_low at the trapezoidal method and a
64th (2016 s to 1816 s). The frontend, notch and backscatter runs, whose settings did not change, took 10%
less than in that run (6077 s to 5472 s), which shows the same spread of the machine's load. The wall time meets
the 30-minute aim in the three runs, and a two-core machine would need about 80 to 105 minutes, inside the
two-hour limit. The 150 CPU-minutes are missed in all three, so ci_duration stays on the pending list. Each carrier run costs about 0.9 ms a
time step on the extracted core (739 circuit equations, 65% of the time in device evaluation; ngspice's
rusage on a short copy of supply_low at tt), and the frontend's 50 us, the notch's 16 us and supply_low's
13 us at the steps that converge are what the rows need, so no further cut was found that keeps every
figure converged.

The clean-clone run of commit 0e71fdc, with the supply benches at gear and a 64th and the budget bench in both
configurations, took 2173 s of wall time (36 minutes) and 277 CPU-minutes. On the budget bench at tt the
merged netlist, before its resistor pieces were joined and small couplings dropped, took 264 s of CPU
against 155 s for the schematic, and that reduction took about a fifth off again (scratch timings).

Earlier runs, with the previous rectifier:

The clean-clone run of `.ci/run` on commit 0cf21dc, on the eight-core machine, passed (SIGNOFF OPEN for the
front end and the drawn rectifier, SIGNOFF PASS for the drawn limiter, every failure on the pending list).
`make test` took 1619 s of wall time (27 minutes) and 12,030 s of user plus 125 s of system CPU time
(203 CPU-minutes). The front end's rows took 1615 s, with the three frontend runs and the three
23,000-cycle supply_low runs as the longest, and the drawn rectifier's configuration ran beside it, spending
1586 s on its one row, the budget bench at tt on the 1,089-transistor extraction. The wall time meets the
30-minute aim on eight cores, but the CPU time is over the 150 CPU-minutes, so a two-core machine would
need about 100 minutes. ci_duration stays on the pending list with these figures.

The earlier clean-clone run on commit cf8d984, with the configurations one after the other, took 2399 s of
wall time and 180 CPU-minutes.
