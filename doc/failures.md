# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that gave
them: a `signoff sim` run names its bench and corner, and a scratch run names its condition.

## Rectifier

**Cross-coupled gates alone do not turn the PMOS on.** With each gate tied to the opposite input node, as
in the plain differential-drive cell, the 0.6 V differential swing leaves pfet_01v8 in weak inversion. A
three-cell stack with 40/120 um devices reached only 1.26 V unloaded and fell below zero at 40 uA (scratch
run, ideal 0.6 V differential source, tt). The gates are now coupled from the coil by their own MIM pairs
and biased to a stage output, which cancels about one cell voltage of threshold.

**A larger offset made the cells conduct backwards.** Biasing the gates higher than one cell voltage kept
the devices on through the reverse half cycle and lowered VDD. The bias point is one stage output, so each
device sees an offset of one cell voltage.

**The first cut was too weak.** With 40/120 um devices the stack delivered at most 47 uA, at 1.2 V, and
only 16 uA at 1.4 V (scratch run, VDD forced, ideal 0.6 V differential source, tt), which left no current
to charge the reservoir during start-up. Devices and couplers were scaled by 2.5. With the switched bias and PMOS switches, that variant gave
69 uA at 1.2 V (scratch run, same conditions), and the final cell has an input capacitance of 0.91 pF
against the 1.2 pF budget (scratch run, VDD forced 1.2 V).

**A static threshold bias oscillates and draws current without a carrier.** With VDD forced or ramped and
no carrier, gates biased to the stage outputs turn on both devices of every half cell. The stack drew
13 uA at 1.5 V (scratch operating point, tt), and the cross-coupled pairs, with a gain above the tank's
loss, oscillated with the coil at 0.2 to 0.25 V. The carrier-free benches then took minutes of CPU for
each microsecond and never finished; one reached signoff's 30-minute time-out. The bias is now switched
in only while a carrier detector sees a carrier, and without one every gate pair rests on its own
device's source. The stack then draws about 7 nA at 1.5 V (scratch operating point, tt).

**A replica rectifier was too slow to supply the bias.** A small unloaded copy of the stack, tried as the
bias source, had to charge six 4 pF gate nodes through 200 kOhm and reached 0.2 V at the top after 3 us
(scratch run, tt). The bias comes from the main stack through switches, and only the switch gates hang
on the detector.

**A thin-oxide detector does not start at the slow corner.** A two-cell differential-drive detector of
minimum devices reached 0.05 V at ss_cold with the 0.49 V detuned swing (scratch run, VDD forced 1.3 V), so
the bias never switched on. The detector is a four-diode Dickson chain of native nfet_03v3_nvt devices,
which gives 0.79 V at ss_cold, 0.83 V at tt and 0.50 V at ff_hot with a carrier, and nothing without one
(scratch runs, ideal source).

**PMOS bias switches open at low VDD.** A PMOS switch from mid1 has only mid1 of gate drive, so during
start-up the bias was cut off and the stack settled at 0.56 V (calibration run, tt). The switches are
transmission gates whose NMOS is driven by the detector.

**Offsets tied to the cell's own voltage collapse the stack at a cold start.** With each pair biased to a
stage output, a cell's drive grows with its own voltage, so under the 40 uA load the cell that lags
loses its drive. From cold with 560 pF, VDD was 0.23 V after 10 us, rising ever more slowly, and with
20 pF mid1 fell to -0.47 V (scratch runs, tt, 0.12 V of EMF). Three other bias sources did no better:
taps of a switched divider on VDD (0.26 V after 10 us), threshold-referenced diodes fed from VDD, which
have no current while VDD is low (stuck at 0.31 V), and a native Dickson booster on VDD, which loaded the
tank to 0.37 V of swing (0.18 V). Doubling every device let the tank collapse further (VDD below zero
after 2 us). Cross-coupled clamps on every gate pair now set the DC level of each gate to its device's
source from the first cycle, which doubles the gate swing without a static offset. Clamps alone reached
0.85 V after 10 us but settled at 1.06 V, so the switched offsets stay on top of them; with both, VDD
reached 1.18 V after 2 us with 20 pF (scratch runs, tt).

**A resting level beyond the clamp's source forward-biases its drain.** Pulling the PMOS pairs to VDD and
the NMOS pairs to gnd without a carrier drove 6 uA through the clamps' drain junctions into the wells
(scratch operating point, VDD forced 1.5 V, tt). Each pair rests on its own device's source.

**A coarse step reads VDD low with gear and high with the trapezoidal method.** Gear damps the tank
numerically: the tank and rectifier at tt read 1.4120 V at a 128th and a 64th of a period, 1.3718 V at a
30th and 1.2528 V at a 20th (shortened stand-in decks at tt). An earlier version of this note gave the
wrong sign. The trapezoidal method does not damp, but it places the tank's resonance about 0.8% low at a
20th of a period, which moves the detuned ff_hot tank towards the carrier: the whole core read 1.2675 V
there against 1.2233 V with gear at a 64th (stand-in decks at ff_hot). The supply, notch and backscatter
benches now use gear at a 64th, and the frontend bench the trapezoidal method at a 20th, whose figures
(start-up time and pulse width) move by far less than a tenth of their margins when the step is halved
(doc/cpu.md).

**Calibration restarted from a collapsed supply.** A secant step that overshot left VDD near zero, and the
next run started there and never settled within its cycle count. Each run now starts from a floor, and the
calibration settles on a 20 pF stand-in for the reservoir, which reaches the same settled point in a few
hundred cycles.

**The kit's well junctions made every rectifier run slow.** The combined library's pw2dn and ps2dn models
scale a series resistance of 900e-12 by the junction area in um2, which leaves a few picoohms for the
rectifier's wells. The matrix is then nearly singular, the stack's currents chatter by 30 to 100 uA from step
to step, and a 12 us run of the rectifier took 27 s instead of 3.6 s with the resistance removed (scratch
runs, tt). With the controller at transistor level and a charge tolerance of 1e-18, the quiescent and powerup
runs reached signoff's 30-minute time-out at tt. The junctions are now the kit's models with the stand-alone
parasitic models' series resistance of 900 per unit of area, written into build/ by scripts/kit_junctions.py.
The quiescent run now takes 8 s and the powerup run 6 s (signoff sim, tt), and supply_low takes 204 s
instead of 497 s (signoff sim, tt, against the CI run of commit 010f00f).

**The stack had a lower operating point at drive 1, which a cold start found.** Started on its upper
operating point, the previous cell held 1.320 V at tt (CI run of commit 010f00f), but from cold the same
drive left VDD near 0.62 V (scratch run, tt, 20 pF stand-in). Two causes were found. The stack delivered
only 34 uA with VDD at 0 V, less than the 40 uA load, because the gates swung only 0.28 V each way and the
clamps never turned on. Above that, each cell's offset came from its own stage voltage, so a lagging cell
lost its drive (mid1 fell to -0.03 V with VDD forced at 0.6 V). Each gate pair is now biased by a small
three-diode pump of native devices on the coil, referenced to its switch's source, which gives about
0.5 V at any supply and nothing without a carrier. That made the carrier detector and the bias switches
unnecessary, and they were removed. From cold with 560 pF and 40 uA, VDD reaches 1.2 V after 9.25 us
and settles at 1.408 V with a 0.601 V swing (scratch runs, tt). Tried on the way: peak detectors from
each gate pair into its own bias node (68, 43 and 17 uA at 0, 0.6 and 1.2 V forced, too little because the
clamps hold the gate level down); two-diode pumps (24 uA at 1.2 V); 400 kOhm bias resistors with 2 um
clamps (reached 1.2 V but settled at 1.26 V, as the clamps pulled the offset back); 0.42 um clamps (the
cells conducted backwards); native diodes at L = 0.5 um (5.5 uA of reverse leakage, against 0.2 uA at
0.9 um).

A second fix was tried alongside. Each cell's storage was split into two halves, both gate pairs were
clamped to the centre node with 4/0.35 um lvt clamps, and a switched 2 x 400 kOhm divider held that centre.
VDD reached 1.2 V after 15.6 us from cold and settled near 1.37 V, but with a 0.574 V swing and 1.07 pF of
input capacitance (scratch runs, tt), so the pumped offsets were kept. On the way, a full cell voltage of
offset through the clamp sources settled at 1.194 V because the devices conducted backwards, and
offsets referenced to diodes on floating nodes collapsed to -0.34 V when the carrier arrived (scratch runs,
tt, 20 pF stand-in).

**The 0.5 V level could not be calibrated.** With the previous cell the stack collapsed from its upper
point at 0.081 V of EMF and ngspice stopped with a time step too small at mid1 (calibration runs, tt).
With the pumped offsets the calibration finds it at 0.086 V of EMF on its first run.

**VDD did not recover after the tank was shorted or notched.** In backscatter at tt VDD fell from 1.255 V
to 0.440 V by the end of the 6.25 us on-time and kept falling through the off half-bit, so the depth was
3.8% (the signoff deck run by plain ngspice, with the previous rectifier). The stack dropped to its lower
operating point once its supply sagged. With the pumped offsets the depth is 54.2% at tt, and the lowest
VDD of a drive-1 notch is 1.124 V (full sign-off run of commit 699fb77).

**The drawn rectifier was weaker than its schematic.** On the 0.50 V budget bench the extraction of the
previous cell gave 0.665 V at tt against 0.951 V for the schematic (scratch runs of the budget bench, 3000
cycles, not settled in either), mostly from 18 to 21 fF of wiring on each 50 fF pump node, and its 1,089
transistors cost 20 to 27 CPU-minutes a corner. The present cell's pumps drive replicas that hold each bias
near the switch's threshold, so pump wiring matters less: its extraction gives 1.185 V at tt against 1.203 V
for the schematic (signoff sim of rectifier_budget at tt on commit 67bea31). Magic writes every finger as
its own device, which kept the extraction slow, so scripts/merge_fingers.py merges parallel fingers into one
`w nf` device each and keeps every capacitance. The merge is exact: 20 fingers of nfet_01v8_lvt 2.5/0.15,
the same device with m=20 and `w=50 nf=20` carry the same 46.0 uA at 0.6 V of gate drive, and pfet_01v8
`w=150 nf=60` the same 39.1 uA as 60 fingers (scratch DC runs at tt). An earlier note that separate fingers
carry less current than a `w nf` device was not borne out by these runs.

**The rectifier misses its 1.25 V budget at 0.50 V.** The previous cell, with native pumps giving a fixed
0.5 V offset, gave 0.855 V at ss_cold and 1.089 V at ff_hot from an ideal 0.50 V swing (scratch runs of the
rectifier alone, 40 uA, 5 pF, 6000 to 10000 cycles, settled). The pfet_01v8 threshold spreads from 0.43 V at
ff_hot to 0.75 V at ss_cold (100 nA/um), so that offset left the PMOS off at ss_cold. Three attempts
followed, all on the same scratch bench.
1. Replica clamps. Each pump was given four stages and clamped by a diode-connected replica of the switch,
   without the cross-coupled clamps: 1.198 V at ss_cold and 1.132 V at ff_hot. Putting the clamps back
   lowered ss_cold to 1.092 V.
2. Bias level. Replicas of 1, 2.5, 10 and 25 um and stronger pumps moved VDD by at most 30 mV (best 1.203 V
   at ss_cold and 1.149 V at ff_hot, with 2.5 um). Load hardly mattered (1.247 V at 5 uA against 1.201 V at
   40 uA), so the loss is not the switches' on-resistance. It is the share of the swing lost on the input
   nodes (93% of the coil's swing reached them) and the conduction of both switches near each zero crossing,
   which a gate swing of 0.23 V around the threshold cannot avoid.
3. Sizes. Halving the switches and widening the input couplers from 4.4 to 7.2 pF gave 1.222 V and 1.175 V;
   9 pF couplers gave 1.231 V and 1.186 V, and doubled switches 1.143 V and 1.051 V.
The cell now uses the third attempt with 7.2 pF couplers and 32 fF pump capacitors. Its extraction gives
1.185, 1.194 and 1.153 V at tt, ss_cold and ff_hot (signoff sim on commit 67bea31), so rectifier_budget
stays pending. The supply row depends on the swing that the tank actually delivers at drive 1, which is
above 0.50 V at both capacitor corners.

**The tank detuned to 877 MHz on the extracted rectifier.** The tank was tuned at 922 MHz with the
rectifier's schematic. Simulated from the extraction, the couplers' bottom plates on the coil and the extra
coupling that Magic's netlist holds across every MIM plate (about 0.086 fF/um2) add about 0.42 pF, and the whole core resonated at 877 MHz at
tt (signoff sim of tank_tune on commit 3d555b8). A notch at tt then read VDD 1.25 V before the notch. The
carrier benches at the crossings ran on that tank. The tank halves are now 26.6 um, which gives 923.4 MHz on
the extraction (clean-clone CI run of commit 0e71fdc), and the calibration simulates the extraction too.

**The reduced extraction moved coupling between two joined resistor nets to the wrong net.** When a capacitor
joined the inner nets of two resistor chains, scripts/merge_fingers.py moved its first end to the chain's ends
and then paired the second with the first end's old name. No net was left floating, but about 7 fF of
coupling on the bias nodes was counted as under 0.5 fF and dropped. Both ends are now moved in turn, and 38.3
instead of 45.8 fF are dropped.

**The six-symbol stream was lost at ss_cold.** From cold at drive 1 and ss_cold, VDD peaked at 1.032 V at
29.85 us and fell to 0.598 V during the stream, so no symbol was decoded (make pie_stream on commit b780e4f).
This was the rectifier's shortfall at the slow capacitor corner. With the redesigned rectifier and the tank
tuned on its extraction, the same run decodes all six symbols (0 1 0 1 1 0, value 22) and VDD stays above
0.993 V (signoff sim of pie_stream at ss_cold on the tree of commit 0e71fdc).

## Reservoir

**mult= on a kit capacitor is ignored.** The kit's MIM subcircuit uses mult for mismatch only, so a
reservoir written with mult held 1.82 pF instead of 560 pF. It is written with m, which ngspice applies to
the subcircuit instance.

## Limiter

**The first loop was too sharp.** A long mirror and a wide shunt put a second pole near the loop's
crossover. A 0.5 pF speed-up capacitor across the sense diode, a short mirror pair and a 14 um shunt give a
phase margin of 68.7 degrees at tt (limiter_loop, tt).

**The shunt ran away at the forced supply.** A 40 um shunt sank tens of milliamps with the tester forcing
1.95 V at ff_hot, where the knee sits lowest. At 14 um it sinks 8.6 mA there (scratch run, limiter alone).

**The idle current was over budget.** The first gain stage drew more than 0.5 uA at 1.5 V. A 4/1 sense
device in weak inversion and a 1:20 mirror give 0.37 uA at 1.5 V tt (scratch operating point).

**A stacked chain on a sense resistor spread too wide.** Two nfet_01v8_lvt 1/1 diodes above the 2.5 MOhm
drop and the sense device put the 3 mA clamp at 1.912, 2.035 and 1.758 V at tt, ss_cold and ff_hot, and two
pfet_01v8_lvt diodes in their own wells put the knee at 1.528, 1.882 and 1.113 V (scratch DC runs, limiter
alone). Each threshold in series adds about 0.1 V of spread between the corners. The chain is now one pfet
and one nfet diode, and the nfet diode's current is mirrored, so only two thresholds set the knee.

**A stacked chain with a plain mirror was too soft.** A pfet 0.42/2 diode on an nfet 0.42/4 diode, a 1:1 sense
device and a 20 times mirror reached 10 uA only at 2.047 V and never 3 mA below 2.3 V (scratch DC run, tt).
The chain current grows one decade for about 170 mV of VDD, and a linear mirror cannot span the decades
between idle and clamp. A 2 MOhm res_high_po across the mirror input now keeps the mirror off until the sense
current reaches about 0.35 uA, and a 60 times mirror into 47 kOhm follows. The 3 mA clamp is at 1.717, 1.792
and 1.604 V (signoff sim limiter_clamp).

**Too much mirror gain cost phase margin.** An 8/8 pfet diode, a 6 times sense device and an 80 times mirror
gave only 37.4 degrees at 3 mA and tt, because the wide output device's gate capacitance put the mirror pole
below the crossover (scratch loop run). With a 4/4 diode, a 4 times sense device and a 60 times mirror the
worst margin is 63.9 degrees at tt and 60.9 degrees at ss_cold (signoff sim limiter_loop).

**The chain does not cancel its temperature slope.** At ss the 3 mA clamp moves from 1.792 V at 0 C to
1.621 V at 70 C, about 2.4 mV/K (scratch DC runs), and res_high_po's +0.5e-3/K cannot cancel that. The spread
of the 3 mA clamp from ss_cold to ff_hot is 0.19 V, inside the 0.40 V that the supply window allows, so no
cancelling stage was added.

**The drawn limiter moved the loop's phase margin.** With the extracted limiter the margin at 3 mA of shunt
current is 48.2 degrees at ss_cold (signoff sim limiter_loop at ss_cold), against 60.9 degrees on the
schematic with wire estimates, close to the 45 degree floor.

## Pad pull-down

**The long pull-down has no operating point at ss_cold.** The kit's ss model of a 0.42 um wide
nfet_01v8 gives NaN at zero gate voltage once the channel is about 19.9 um or longer, so every bench with
the pads failed at ss_cold. The pull-down is three 10 um devices in series, for 0.49, 1.15 and 2.30 uA
with the pad high at ss_cold, tt and ff_hot (scratch runs).

## Controller in the carrier-free benches

**The flip-flops missed a clock edge at ff_hot.** With 5 ns steps across the 10 ns clock edge, the
controller's first flip-flop missed an edge and testpin read 99.9% error; with 1 ns steps it is correct.
The benches set a breakpoint every nanosecond around each edge and a charge tolerance below the charge
that a gate node holds: 0.001 fC until commit e609da8, and 1 fC in the test-pin bench since, which gives
the same figures (doc/cpu.md).

**A 500 ns step limit let the test-pin bench fail in the supply's ramp.** Commit b358b9b raised the
test-pin bench's step limit from 100 ns to 500 ns with the 1 fC charge tolerance. Its 90 samples passed in
`signoff sim` and in the CI run of that commit, but in the CI run of commit 943575b two ss_cold samples in
90 (12 and 22) stopped at 2.9 and 2.8 us, in the forced supply's ramp, with 'timestep too small' after the
reservoir's varactor model overflowed its cosh. The sign-off netlist of kit cells lists each cell's
capacitors in an order that changes from run to run, so the same deck and seed took a different path. The
same two decks pass with a 100 ns limit at 1 fC, 0.1 fC and 0.001 fC, with the figures of the earlier runs
(0.116167% and 0.0179667%). The limit is back at 100 ns and the tolerance stays at 1 fC.

**The control register missed its update edge in one mismatch sample in four.** The pad clock reached all
seven flip-flops with its 10 ns edge. Their switching thresholds differ by mismatch, so the counter flipped
first, and the control register's input changed before that register had sampled it. 8 of 30 testpin
samples at tt read the pin off (signoff sim, tt). The controller now buffers the pad clock once with
sky130_fd_sc_hd__clkbuf_1, and all 30 samples read within 0.216% (signoff sim, tt).

## Benches

**A parameter named floor stopped the notch bench.** ngspice reads floor as its own function, so the first
notch bench did not run at all. The parameter is named dip.

**A cold start could meet the peak limit with a dead rectifier.** supply_high judged only the maximum of
VDD, which a supply that never rises also meets. The bench now gives no figure when VDD settles below
1.2 V.

**A ground port named gnd is the global ground.** ngspice reads a node named gnd as node 0 inside every
subcircuit, so the ground routes of salvage_frontend, rwgnd and rwgdiv, carried no current and the test pin
was judged without its ground drop. Every cell's ground port is now vss. The salvage_frontend port keeps the
name gnd, because it is the pad.

**The notch and backscatter benches lost their envelope start.** When their starting voltages were
rewritten for the pumped rectifier, the continuation line that starts the envelope detector and the
slicer's average near their settled values was dropped with the rectifier's old lines. The runs of commits
699fb77 and d27c5c9 therefore started the 4.4 us average from 0 V and gave one pulse at every corner and
drive. With the line restored, ss_cold at drive 1 gives none (clean-clone CI run of commit aa3aa5f),
because its start values are the tt ones and its supply settles near 1.08 V; that row is pending.

**A pulse clock in testpin missed clock edges.** With the clock written as a PULSE source, whose only
breakpoints are the corners of each 10 ns edge, 23 of 30 mismatch samples at ff_hot read the pin off, and
with four breakpoints an edge 27 did (signoff sim testpin at ff_hot, 30 samples). The clock is now one
cycle with a breakpoint every nanosecond of its edges, repeated by the PWL source and gated to three cycles,
and it gives the figures of the long form exactly (0.158% worst at ff_hot, 0.168% at ss_cold).

**The slicer offset bench found the slicer resting low.** Started at its operating point with the envelope
at its own average, 8 of 30 mismatch samples at tt rested with demod_out low, because the release point,
about 7 mV below the average, lies above it in about a third of the samples. In operation the envelope rises
above its average at start-up and after every notch, which releases the slicer. The bench now raises the
envelope first, as the carrier does, and the slicer's comment states the hazard.

**An envelope start above the settled envelope held the slicer low.** With the notch bench's envelope and
average started midway between the corners (0.685 V at drive 4), the average began 57 mV above the ff_hot
envelope, past the slicer's offset, so demod_out went low at the start and stayed low, and the drive-4 notch
at ff_hot gave no pulse (clean-clone CI run of commit cf8d984). This is the resting-low hazard of the slicer's
release point (V6 in the design review). The envelope now starts below its settled value at every corner
(0.40 V at drive 1, 0.62 V at drive 4), and that run gives one pulse of 2.954 us (signoff sim of notch at
ff_hot, drive 4).

**The notch's residual bound was raised twice.** notch_average_settled was first set at 15 mV before any
corner had run. With the starts midway, ss_cold at drive 4 read 31.4 mV (signoff sim at ss_cold), and the
bound went to 25 mV. With the envelope started below its settled value, as the slicer needs, it reads
39.0 mV there (signoff sim at ss_cold, drive 4), and the bound is now 40 mV, 1 mV above it. The bound rests
on the envelope's fall of about 1 V/us, so 40 mV moves each pulse edge by about 40 ns, under the 56 ns that
is a tenth of the width's margin. A longer run before the notch would leave less residual and allow a
tighter bound, at about 20% more CPU for each notch run. notch_supply_settled went from 5 mV, set before any
run, to 20 mV, because the slicer's trip point moves by under 1 mV for 20 mV of supply; ss_cold at drive 1
still misses it with 35.8 mV and is pending.

**The limiter fault went uncaught once the limiter was drawn.** The front end simulates the limiter's
extraction, so the fault's patch on the limiter's schematic no longer changed quiescent_current, and the
clean-clone CI run of commit cf8d984 reported the fault as not caught. The fault now runs in the drawn
limiter's configuration, where LVS catches the wrong device flavour (signoff run of signoff/limiter.toml).

**Four new rows lacked the reason that signoff asks of a row without a corner supply.** supply_settled,
notch_supply_settled, notch_average_settled and limiter_clamp_mismatch gave errors in the same CI run,
because their benches do not use {vdd}. Each now states that VDD is harvested or swept by the bench.

**The rectifier budget bench stops at two corners.** At tt and ss_cold ngspice stopped with a time step too
small at the deep n-well junction of cell 3 (clean-clone CI run of commit cf8d984), and at ff_hot its
3000-cycle run was still moving by 30.6 mV. The bench is open with the rectifier.

**The drive-1 notch gave no pulse at ss_cold with the redesigned rectifier.** The envelope settles at 0.34 V
there against 0.47 V at tt, so a start of 0.40 V left the slicer's average above the envelope and
demod_out low until the notch (signoff sim of notch at ss_cold, drive 1, tree of commit e102d91). The
envelope and its average now start at 0.33 V, below their settled value at every corner, and the notch
comes 10 us in, so that the average at tt has time to rise (18.6 mV left, against 40 mV).

**The calibration did not converge in 4000 cycles.** After the tank was tuned on the extraction, each run
still moved by 2 to 7 mV over its last 1000 cycles, the secant search chased that noise, and six runs ended
without a level. Runs now take 6000 cycles and start near the previous levels.

**supply_low ran into the 30-minute limit.** With 23,000 cycles on the extraction and a loaded machine, the
three supply_low runs were stopped by signoff's default limit before printing a figure. The supply benches
now take 12,000 cycles, which move VDD by under 1.5 mV (scratch copies at ss_cold and ff_hot), and have
60 minutes.

**Gear at a 64th had not converged on the redesigned core.** Its step had been halved on the previous
rectifier only. On copies of supply_low cut to 3000 cycles, halving gear's step moved the tt swing by 1.8 mV,
three times the tenth of the drive-one swing row's margin, and at ff_hot gear read VDD about 8 mV above
the converged trapezoidal figure (doc/cpu.md). The supply benches and the calibration now use the
trapezoidal method, at a 64th where the swing is read and at a fortieth elsewhere, which converges and
costs less.

**The 12,000-cycle supply run reads ss_cold about 6 mV low.** At ss_cold the whole core has a slow tail:
from 1.40 V it read 1.3524 V after 12,000 cycles with 0.7 mV of drift over the last 1000, but 1.3585 V
after 36,000 cycles, and from cold 1.3583 V after 72,000 cycles (doc/rectifier.md). The settling row bounds
the drift at 2 mV a thousand cycles, which lets a tail of a few millivolts through. The error is on the safe
side, since VDD is still rising, and small against the 0.15 V margin; the longer runs cost too much for CI.

**The test-pin clock went on making breakpoints.** Its repeating ramp source kept a breakpoint every
nanosecond of each edge to the end of the 64 us run, long after the clock was gated off, and tripled the
run's time points. Three sources of one cycle each now make the clock (doc/cpu.md).

**The notch bench counted its own start as a pulse at sf_cold.** The bench starts the envelope and its
average from initial values, but the envelope's input couplers start uncharged. At sf_cold they pulled the
detector's output below the slicer's trip point for the first 2.4 us, which the post script counted as a
second pulse of 1.83 us (crossing run, doc/crossings.md). The post script now counts pulses from 6 us, 4 us
before the notch; the whole-circuit run from cold still counts from its start.

**The tank was tuned on an unconverged reading.** tank_tune read the resonance with gear at a 64th, which
shifts the phase of the coil's current: it gave 923.33 MHz, and 924.31 and 924.47 MHz at a 128th and a
256th. The bench now uses the trapezoidal method at a 128th (924.43 MHz, 924.44 MHz when halved). The tank
therefore sits 0.26% above the carrier instead of 0.14%, still inside the 0.5% row; it was not tuned again.

**The efficiency bench's load sense also carried the receiver's inverter.** benches/core.spice named the
output of the receiver's load inverter `load`, and the efficiency bench used the same node name for its
40 uA load behind the sensing source. The inverter's output, driven low by a high demod_out, was thus tied
to VDD through the sense, and drew about 79 uA more: VDD sat at 1.14 V and the bench read 65.0% (clean-clone
CI run of commit dabdb32), counting the inverter's current as load power. Found by reading the bench's
waveform file in review. The inverter's output is now load_y, as in the other benches, measure/pce.py also
prints the mean load current, and the project row pce_load_current holds it to 40 uA within 1%. The bench
now reads 37.27% at tt against the stretch row's 35% (`signoff sim` of pce on the tree of commit ad73668 with
that fix).

## Layout

**Contacts off their local interconnect.** Float rounding placed contact arrays 5 nm off their li pads, and
Magic reported contact-width and li.5 errors on about 130 contacts. Positions are now rounded with a small
tolerance before snapping to the grid.

**Poly contacts beyond the gate bar.** A single 0.15 or 0.25 um gate had its poly contact sticking out of the
bar (licon.8). Poly bars now run 0.08 um past their outer contacts.

**A narrow resistor implant.** The 47 um pull-down drawn in one piece got a 0.75 um resistor implant, under
the 1.27 um minimum (rpm.1a). Implant and marker boxes are now at least 1.4 um.

**A ring through the resistor heads.** The limiter's resistor ring was placed from the highest end pad instead
of the tallest resistor (poly.9). It is now placed from the resistor outlines.

**Port labels on their own islands.** The first limiter put its vdd and vss labels on metal 3 pieces apart from
the supply lines, so LVS saw both ports open. Labels now sit on the lines.

**Thin metal around an end via.** A via at the end of a vertical supply line had 0.025 um of metal 3 around it
(met3.4). The lines now run past their end vias.

**Overlapping centre blocks.** The rectifier's centre blocks were drawn from x = 0 instead of centred. They are
now measured in a trial drawing and centred.

**Capacitor tabs next to their neighbours.** A sign error put the top-plate tabs in the gap beside the next
plate (met4.2, met4.5a/b), and the pump storage capacitor's bottom-plate tab sat 0.5 um from a coil plate
(capm.11). Both tabs now sit under their own plates.

**Short strap and bar ends.** On the clamp rows the gate bar's metal 1 and the metal 2 straps did not enclose
their contacts enough in one direction (met1.5, met2.5). They were lengthened.

**Coupling capacitors too close.** Coil capacitors 1 um apart and joined only along their bottom 5 um broke the
1.2 um bottom-plate spacing (capm.2b). Every capacitor is now 3 um from the next.

**Long pump tracks.** With the pump capacitors placed outermost, each pump node carried 45 fF of wiring over
about 150 um of track. Placed innermost, it carries 18 to 21 fF.

**The extraction step read back the project's own netlist.** With `extracted` set for the rectifier,
`signoff extract` of that configuration writes the configured netlist instead of Magic's, so a second
`make build` merged an already merged netlist. The Makefile extracts from layout/extract.toml, which sets no
netlist of its own.

**The bias at threshold let the stack conduct backwards.** With each switch pair biased by a one-finger
replica, the pair sat at its threshold near every zero crossing and through the first microsecond of a
notch, while the gate couplers held the bias. The rectifier drew a mean of 13.3 uA from VDD through the
drive-1 notch at tt, and VDD fell at 0.215 V/us over the notch's first 0.2 us, against the 0.071 V/us that
the load alone takes (scratch copy of the notch bench with i(vrect_sense) measured, on the extraction of the
previous cell). The efficiency bench read 36.4%, still rising by 7.0 mV over its last 1000 cycles (scratch
run of the new pce deck at tt). The replica is now sixteen fingers wide, so the bias sits below threshold
by a margin that follows it. Five attempts were run at tt, each as scratch copies of the schematic and the
merged extraction with only the pump capacitors and replicas changed:

| Attempt | Pump capacitors | Replica | Notch current, drive 1 (uA) | VDD at 0.50 V, budget bench (V) |
|---|---|---|---|---|
| Previous cell | 4 x 4 um | 2.5 um, one finger | 13.3 | 1.186 |
| B | 2 x 2 um | 10 um | 2.90 | not run |
| C | 2 x 2 um | 20 um | 1.95 | 0.860 |
| D | 4 x 4 um | 20 um | 4.08 | 1.123 |
| E | 4 x 4 um | 10 um | not run | 1.152 |
| G (kept) | 4 x 4 um | 40 um | 2.39 | 1.066 |

The smaller pump capacitors of B and C saved about a quarter of the input power (efficiency 47.6% and
49.7% at the old drive level, pce deck, VDD still rising), but the pump's current then falls with the swing,
and the bias with it, so C gave 0.26 V less than D at a 0.50 V swing. Attempts B and C ran on the previous
tank and extraction without the shield, and D, E and G on the shielded extraction with the tank tuned
again. The budget bench of G reads 1.074 V at tt on the drawn block, 1.240 V at ff_hot and 1.277 V at
ss_cold (still falling by 6.6 mV over its last 1000 cycles) at a 0.55 V swing, against 1.291 V and 1.347 V
for the previous cell, so the row drawn_rectifier_budget now misses by more.

**Coil plates over an untapped substrate.** The coil-side MIM bottom plates sat over substrate tapped only in
the centre column, up to 240 um away, and the extraction showed 0.358 pF from each coil terminal to an ideal
vss. With 50 Ohm in series with each, supply_low at ff_hot fell by 30 mV (1.3288 to 1.2987 V, `signoff sim`
runs of the record of that case). Each group of coil plates now has metal 1 strips under it, joined by a
p+ tap ring, so the extraction gives 0.91 pF to a tapped ground. The tank capacitor was reduced to match.

**The model's rectifier fit at forced supplies.** The model bench first fitted the rectifier with VDD held at
2.05 and 2.45 times the source amplitude for 1200 cycles each. At ff_hot the upper voltage lay above the
rectifier's open-circuit voltage, the stack conducted backwards (-14 and -29 uA) and was still moving by 6 to
7 uA over 300 cycles, and the model read 1.2756 V against 1.3333 V on the transistors, 57.6 mV apart
(`signoff sim` of the model bench at ff_hot, scratch configuration, on the working tree of commit 51746ce
with the reservoir raised to about 0.95 nF). Driving the rectifier from the link and tank instead settled worse and read 64.7 mV
apart (scratch run of the bench at ff_hot). The fix holds the load instead of VDD, runs 3000 cycles before
the first reading because the gate biases settle over microseconds, and reads the tank's other blocks at
the same swing. The same scratch runs then read 1.3, 17.7 and 22.7 mV at tt, ss_cold and ff_hot.

**The model's held load dropped VDD under mid2.** A 1 mA load stepped onto the rectifier at a 0.40 V swing
pulled VDD below mid2 within a few cycles, the p-well junction of the third cell conducted forward, and
ngspice stopped with a time step of 3e-23 s (records fit at tt on the tree of commit 51746ce). The steps now
ramp over 200 cycles, the load fades below about 1 V, the records apply loads of 250 uA and more only from
a 0.8 V swing up, and the fit reads the sensed current. A rectifier run of the records that still fails is
left out of the fit and listed with the records.

## Storage, reply and notch bench

**A gate capacitor in the reservoir read as a 23 uA load.** To raise the storage to about 0.95 nF, 308
nfet_01v8 gates of 13 um square (401 pF) were first placed under the MIM, gate on vdd and channel on vss. The
drive-1 notch at tt then read 1.327 V just before the notch and still falling, where the MIM alone read
1.452 V (scratch runs of the notch deck at tt). A sense source in series with the gates read a mean of 27.7 uA
from 1 to 3 us with the benches' bypass=1, and 4.5 uA, the charging current, with bypass=0 (scratch copies of
that run cut at 3 us). ngspice's device bypass keeps a BSIM4 device's charges when its voltages barely move,
and in a device this large the error acts as a direct current. The reservoir now uses the kit's n-well
varactor (cap_var_lvt), whose charge is a behavioural expression: with bypass=1 it read 1.4308 V at 3 us,
against 1.4309 V with an ideal 401 pF capacitor in the same copy.

**The notch bench started every corner from one supply and one envelope.** With the settling rows back at 15
and 5 mV, the residual of the slicer's average read 18.3 mV at tt and drive 1 (CI run of commit 337c1a4),
because the average started 0.14 V below the envelope and has a 4.4 us time constant. The bench now picks its
starts from the corner's supply setting and the drive, a little below each settled envelope and near each
settled supply, and reads a residual of 0.02 to 6.3 mV and a drift of 0.30 to 1.38 mV (`signoff sim` of notch
at tt, ss_cold and ff_hot and at both drives).

**A whole-bit reply emptied the reservoir.** The backscatter bench started at 1.2 V, and eight 4 um switch
fingers gave depths of 52.9 to 63.2% while VDD fell to 0.834, 0.804 and 0.640 V at tt, ss_cold and ff_hot (CI
run of commit 337c1a4). Started from the settled supply with the larger reservoir, four fingers still gave
54.3% at ff_hot and two gave 35.7% (`signoff sim` of backscatter at ff_hot). Two 5 um fingers give 56.5, 48.3
and 40.2%, and VDD falls to 1.084, 1.004 and 0.869 V (`signoff sim` of backscatter at tt, ss_cold and ff_hot).
VDD still leaves 1.2 V during the on-time, because the rectifier delivers nothing while the tank is shorted,
and VDD falls faster than the 40 uA load alone would take it, as it does in a notch.

**VDD left 1.2 V in every notch.** The 560 pF reservoir let VDD fall to 1.138, 1.093 and 1.015 V at drive 1 in
the notch bench (tt, ss_cold and ff_hot, CI run of commit 337c1a4). With 409 pF of varactor under the MIM, the
lowest VDD is 1.275, 1.182 and 1.156 V at drive 1 and 1.403, 1.391 and 1.278 V at drive 4 (`signoff sim` of
notch), and start-up from cold takes 18.5 us at ss_cold (`signoff sim` of frontend, before the modulator was
narrowed). ss_cold and ff_hot still miss 1.2 V at drive 1, because the rectifier draws 7.4 and 14.4 uA from
VDD through the notch on top of the load.

**A bias below threshold did not start the supply at ss_cold.** With the replicas sixteen switch fingers wide,
the rectifier's mean current out of VDD through the notch fell to 1.84, 0.41 and 2.45 uA at drive 1 (tt,
ss_cold, ff_hot) and the efficiency rose to 57.2% at tt, but the weaker switches also lowered the supply:
supply_low read 1.449, 1.232 (still falling by 7.3 mV over its last 1000 cycles) and 1.311 V, and the whole
circuit from cold with the 0.97 nF reservoir reached 1.2 V only at 14.5 us at tt and never at ss_cold, where
VDD was 1.10 V at 43 us and rising by about 1 mV/us (`signoff run` of the front end's configuration in the
tree of commit 1b7aafb). Start-up and the first command are locked rows, so the one-finger replicas came
back, with the shield and the tuned tank kept, and the rectifier's notch current stays pending with the
attempts in doc/rectifier.md. A bias margin that tracks the swing (below threshold only when the carrier
drops) would keep both.

**The tank was tuned for a bias replica that was then removed.** The tank capacitor's halves (25.75 um square)
were sized by calculation with the 40 um replicas on the tank. With the one-finger replicas restored the
whole core resonated at 914.3 MHz at tt, 0.8% below the carrier (tank_tune in the clean-clone CI run of commit
c58c03c), and drive 1 had been calibrated on that detuned tank. The halves are now 25.42 um square, sized from
the measured tank capacitance (4.1223 pF, to be scaled by (914.34/922)^2), and tank_tune reads 921.72 MHz at
tt (`signoff sim` of tank_tune). `make calibrate` then found emf1 = 0.11370 V (swing 0.6019 V, VDD 1.4739 V,
drift 1.62 mV), against 0.11447 V on the detuned tank.

**The reply bench at ff_hot started from biases that were not its own.** With the supply started at each
corner's settled value, VDD still drifted by 11.99 mV over the 1000 cycles before the reply at ff_hot, against
0.13 and 4.06 mV at tt and ss_cold (`signoff run` of the front end's configuration on the tree of commit
570ba5b). A run of the notch deck at ff_hot that printed the rectifier's bias nodes showed why: from the
typical bias starts (0.55 and 0.65 V) the p biases settle about 0.1 V lower, the stack conducts backwards
meanwhile, and VDD dips from 1.360 to 1.309 V in the first microsecond and needs about 9 us to come back
(scratch copy of the notch deck at ff_hot). Starting the reply 3 us in instead of 1.5 us still read 11.5 mV
(`signoff sim` of backscatter at ff_hot with `--at start=3u --at cycles=14293`). Starting every corner from
its own biases as read at 2 us in that run (0.60 and 0.75 V at ss_cold, 0.56 and 0.68 V at tt, 0.47 and 0.53
V at ff_hot) met the bound at ff_hot (2.88 mV) but read 6.75 mV at tt and 7.74 mV at ss_cold, because those
biases were still moving at 2 us (`signoff sim` of backscatter at each corner). The bench now starts ff_hot
alone from 0.47 and 0.53 V and the other corners from the typical starts. The deck that includes
benches/rectifier_start.spice now sets bias_n and bias_p itself.

**The routed controller's ports came in the flow's order.** The first netlist of the routed controller with
its parasitics (scripts/logic_parasitics.py) took its port order from the flow's Verilog, which lists the
ports alphabetically, while the parent cell connects them in the RTL's order. Outputs then drove inputs:
test_pin_error read 96.5% at tt, with sel_div at 0.42 V, and the power-up outputs sat at 0.42 to 0.53 V
(`signoff sim` of testpin and powerup at tt). The script now takes the port order from the synthesised
netlist and fails when the two port sets differ. With that fix test_pin_error reads at most 0.201% at tt,
quiescent_current 1.154 uA and every output starts low (`signoff sim` of the three benches at tt).

**The drive-1 notch at ff_hot still ended below 1.2 V.** With 308 reservoir units (about 0.97 nF at tt) the
lowest VDD in the drive-1 notch at ff_hot was 1.166 V (clean-clone CI run of commit c5efea3): 194 mV of
droop from 1.360 V over 3.2 us, about 56 uA from about 0.93 nF at that corner, of which about 15 uA is the
rectifier's own current (notch_rectifier_current). The five attempts on that current are in
doc/rectifier.md. The reservoir now has 420 units, about 1.32 nF at tt, which reads 1.212 V at ff_hot and
1.261 V at ss_cold in the drive-1 notch (`signoff sim` of notch at each corner with drive 1), and the whole
circuit still starts from cold at ss_cold in 22.11 us with its first command decoded (`signoff sim` of
frontend at ss_cold), against 18.06 us before. The MIM area of the reservoir grows from 0.277 to 0.378 mm2.

**A command before the supply settles takes VDD under 1.2 V.** From cold at drive 1 the 1.32 nF reservoir
and the rectifier's gate biases are still charging when the first command comes: VDD is 1.314 V at ss_cold
at 42 us against the 1.384 V that supply_low settles to, and the notch takes it to 1.198 V (1.309 V at tt and
1.227 V at ff_hot; frontend bench of the clean-clone CI run of commit a061e72). In the six-symbol stream the
notches follow each other before VDD recovers, and its lowest VDD is 1.149 V at ss_cold and 1.132 V at
ff_hot (`make pie_stream` on the tree of commit 1d6c7f9), although every symbol is decoded. No row of the
specification judges these two runs' lowest VDD; notch_supply_floor starts from the settled supply and is
met. The circuit is not changed for it: a larger reservoir would charge more slowly from cold, and the
wider bias replica that removed the notch's own current did not start the supply from cold at ss_cold
(doc/rectifier.md). The datasheet tells the tag designer to keep the logic's state down to about 1.13 V
during a command at the weakest field.
