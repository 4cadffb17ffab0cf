# Model of errors and noise

The model predicts VDD at a given reader EMF, load current and corner from a handful of block
simulations at that corner. Every parameter is fitted from those runs or read from the netlist and
the link deck, so the model follows whatever circuit is in the tree. It is numpy and scipy code in
model/frontend_model.py, the fits are in model/fit.py, and the bench that runs the blocks is
model/bench.py with its decks in model/decks.

## Equations

The reader drives the coil through the source resistance. With the series impedance
Zs = Rsource + Rcoil + jwL and the admittance Y across the coil terminals, the peak differential
swing is

    A = |E / (1 + Zs Y)|,   Y = jw Ccoil + Grest + jw Crest + Grect(A, I) + jw Crect(A, I)

where E is the EMF peak and w = 2 pi 922 MHz. Rsource, Rcoil, L and Ccoil are read from the link deck.
Grest and Crest are every block on the tank but the rectifier (tank capacitor, envelope detector,
modulator off), read at the carrier from a transient at each swing of the rectifier runs. The loaded Q
printed by the bench is wL / (Rsource + Rcoil + (wL)^2 Re Y).

The rectifier's output voltage and its input conductance and capacitance are tabulated against the
current I that it delivers, at a few swings:

    V = Vrect(A, I),   Grect(A, I),   Crect(A, I)

At each swing the table is piecewise linear in I and continued linearly past its ends, so two held
loads make it a Thevenin source, V = Voc(A) - Rout(A) I. Between swings every column is interpolated
linearly in A. The swing falls a little as the load grows, so each point's VDD is referred to its run's
mean swing with the slope between runs. The rectifier never takes current back from VDD.

VDD feeds the load, the limiter and the other blocks at rest:

    I = Iload + Ilim(V) + Irest(V)

The limiter follows a diode law with a knee up to 3 mA, the clamp current of the specification,

    V = Vk + Vs ln(1 + Ilim/Ik) + Rs Ilim

and its DC sweep above that, where the shunt saturates and no diode law holds. Irest is the DC sweep
of the other blocks without a carrier.

The settled point solves the current balance for V, with the swing found for each trial V. During a
reply or a notch the reservoir C carries the difference:

    C dV/dt = I(A(V), V) - Iload - Ilim(V) - Irest(V)

With the modulator on, its switch admittance, read from the same AC run with the gate at VDD, is
added to Y. The model treats the rectifier as settled at each instant, so the microsecond time
constants of its gate biases are not in a droop.

The divider error is its DC error into the test mux at the corner plus three sigma of the ratio from
the kit's sheet-resistance mismatch coefficient:

    sigma(ratio)/ratio = sqrt( sum_i (s_i sigma_i)^2 ),   sigma_i = Amm / sqrt(W_i L_i)

where s_i is the sensitivity of the ratio to unit i (R_i/R_bottom for a unit below the tap, less
R_i/R_total for every unit). For four equal units this is sqrt(3)/2 times the unit's sigma. The test
mux carries no DC current, so its mismatch adds no error, and its leakage is in the DC run.

The detector noise is an estimate. ngspice has no periodic noise analysis, so a .noise run of the
envelope detector with its slicer at rest integrates the noise at the envelope node from 1 kHz to
1 GHz. The switching noise of the pass devices under a carrier is not in it.

## Block runs

| Run | Deck | Gives |
|---|---|---|
| supply_sweep | DC sweep of the limiter and of the other blocks, 0 to 2.1 V | Vk, Vs, Rs, Irest |
| tank_NNNmv | Tank capacitor, envelope detector, slicer and modulator (off) from the rectifier runs' source at one amplitude | Grest, Crest at one swing |
| tank_ac | AC at 922 MHz of the same blocks, modulator off and with its gate at each VDD | Switch admittance against VDD |
| reservoir_ac | AC at 1 MHz of the reservoir at 1.5 V | C |
| detector_noise | .noise of the envelope detector and slicer | Detector noise (estimate) |
| divider_error | Operating point of the divider into the test mux | DC error |
| rectifier_NNNmv | Rectifier and its well junctions from an ideal differential source through 2.5 Ohm a side, a 20 pF MIM on VDD and a load held at each current in turn | Vrect, Grect, Crect at one swing |
| core_drive1 | Whole core at drive 1 and 40 uA, 5000 cycles | Transistor VDD for the agreement |

The sign-off bench fits the rectifier at source amplitudes of 0.52 and 0.64 V, which bracket the drive-1
swing at every corner, with loads of 20 and 80 uA. The records fit it at seven amplitudes from 0.40 to
1.55 V with loads of 20 and 80 uA, and of 250 and 600 uA too from 0.80 V up. A point whose VDD fell
below 0.3 V or rose above 2.2 V is left out, and so is a records run that fails.

The rectifier starts as in the core (benches/rectifier_start.spice) and runs 3000 cycles before its first
hold, because its gate biases settle over microseconds. Each hold then lasts 800 cycles and is read over
its last 100 (2000 and 600 cycles in the records), and the bench prints the largest VDD change over the 300 cycles before a reading
(rectifier_driftN_mv). A first attempt held VDD at fixed voltages instead of the load. At ff_hot the
upper voltage lay above the open-circuit voltage, the stack conducted backwards, and the fit missed
the transistors by 58 mV, so the loads are held now. Every run uses the trapezoidal method at a fortieth
of a period.

## Agreement with the transistors

The bench runs the whole core at drive 1 with the 40 uA load, the extracted rectifier and limiter and
the receiver's inverter, from benches/rectifier_start.spice at 1.40 V. A 20 pF MIM stands in for the
reservoir, because the rectifier's gate biases, not the reservoir, then set how long VDD takes to settle.
VDD is the mean of the last 100 of 5000 cycles, and the drift is its change from the first 100 of the
last 1000.

The transistor reading counts only when its drift is at most 5 mV. The `signoff run` of the front end's
configuration on the tree of commit 570ba5b (tuned tank, 0.97 nF reservoir, shielded rectifier) gave:

| Corner | Model VDD (V) | Transistor VDD (V) | Error (mV) | Drift (mV) | Model swing (V) | Transistor swing (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.4809 | 1.4744 | 6.5 | 1.35 | 0.6098 | 0.6078 | 334 |
| ss_cold | 1.3825 | 1.3765 | 6.0 | 4.63 | 0.5655 | 0.5617 | 324 |
| ff_hot | 1.3502 | 1.3662 | 16.0 | 1.37 | 0.5723 | 0.5785 | 330 |

The same run from cold, from 1.40 V and from 1.70 V settles to one VDD within 0.8 mV at tt when it is long
enough (Start from cold and from above, under Records). The 5000-cycle run starts at 1.40 V, because from cold
the gate biases settle with a time constant of roughly 9 us (estimated from the drift of a cold run on the
tree of commit 51746ce, 3.4 mV a thousand cycles at 12,000 cycles, about 30 mV short of its end), so a cold
run needs tens of thousands of cycles.

At ff_hot the tank sits above resonance, where the model's swing is most sensitive to its capacitance. In
earlier scratch runs of the bench at ff_hot the fitted tank read 0.02 pF less than the whole core's own
admittance at its operating point, and the trapezoidal method's warping of the coil (0.2% at a fortieth
of a period) accounted for about 5 mV of the error.

The bench prints these figures:

| Figure | Meaning |
|---|---|
| vdd_error_mv | Model VDD less transistor VDD at drive 1, magnitude |
| model_vdd_v, transistor_vdd_v | The two VDDs |
| transistor_drift_mv | Drift of the transistor run |
| model_swing_v, transistor_swing_v | Swing at the coil |
| rectifier_swingN_v, rectifier_vocN_v, rectifier_routN_ohm, rectifier_driftN_mv | Rectifier fit at each swing, Rout taken at 40 uA |
| rectifier_input_pf, tank_rest_pf, loaded_q | Tank at the model's operating point |
| limiter_knee_v, limiter_knee_ua, limiter_slope_mv, limiter_series_ohm, limiter_fit_residual_mv | Limiter law |
| reservoir_pf | Reservoir capacitance |
| detector_noise_estimate_uv | Detector noise, an estimate from .noise |
| cpu_s | CPU time of the bench's simulations |

The divider's error is printed by a bench of its own, model_divider (`python3 -m model.bench --divider`),
which runs the divider_error deck alone and prints divider_error_pct and divider_sigma_pct. Its row and the
planted divider fault then rerun one operating point at each corner instead of the whole fit.

## Running it

You run the bench at one corner with

    signoff sim signoff/salvage_frontend.toml model --corner tt

and it writes model_parameters.json beside its decks in the run folder. `make model` makes the records
below, which are too long for CI.

## Records

The records below were made by `make model` on the tree of commit a061e72 (its uncommitted changes were to documents only), which fits the model at each corner through `signoff sim` of the bench `model_records` (the model bench on the wide grid of swings) and reads the parameters that it writes into its run folder under build/model. The transistor points use the same header and netlist, with the reservoir of the netlist itself, and each runs 3000 cycles from the model's VDD.

### Dynamic range

VDD at 40 uA from 0.45 V to 4.8 V of input is drawn in doc/model_sweep.png, with the model as lines and the whole core as points.

| Corner | Input (V) | Model VDD (V) | Transistor VDD (V) | Drift (mV) | Transistor run |
|---|---|---|---|---|---|
| tt | 0.60 | 1.4719 | 1.4708 | 1.06 | build/model/tt/spec/model_records/tt/points/core_600mv.sp |
| tt | 2.40 | 1.6916 | 1.6800 | -0.03 | build/model/tt/spec/model_records/tt/points/core_2400mv.sp |
| tt | 4.80 | 1.7111 | 1.7064 | -0.19 | build/model/tt/spec/model_records/tt/points/core_4800mv.sp |
| ss_cold | 0.60 | 1.3720 | 1.3791 | 2.50 | build/model/ss_cold/spec/model_records/ss_cold/points/core_600mv.sp |
| ss_cold | 2.40 | 1.7683 | 1.7576 | -0.41 | build/model/ss_cold/spec/model_records/ss_cold/points/core_2400mv.sp |
| ss_cold | 4.80 | 1.7865 | 1.7808 | -0.50 | build/model/ss_cold/spec/model_records/ss_cold/points/core_4800mv.sp |
| ff_hot | 0.60 | 1.3351 | 1.3170 | 10.46 | build/model/ff_hot/spec/model_records/ff_hot/points/core_600mv.sp |
| ff_hot | 2.40 | 1.5764 | 1.5639 | -0.05 | build/model/ff_hot/spec/model_records/ff_hot/points/core_2400mv.sp |
| ff_hot | 4.80 | 1.5988 | 1.5957 | -0.10 | build/model/ff_hot/spec/model_records/ff_hot/points/core_4800mv.sp |

These points drifted by more than 5 mV over their last 1000 cycles and had not settled: ff_hot at 0.60 V (10.5 mV).

### Start from cold and from above

The agreement run of the model bench (whole core at drive 1 and 40 uA, 20 pF stand-in reservoir) from cold, from its own start and from above, each for 48000 cycles. The drift is VDD's change over the last 1000 cycles.

| Corner | Start (V) | VDD (V) | Drift (mV) | Run |
|---|---|---|---|---|
| tt | 0.00 | 1.4760 | 0.07 | build/model/tt/spec/model_records/tt/starts/core_from_0mv.sp |
| tt | 1.40 | 1.4766 | -0.00 | build/model/tt/spec/model_records/tt/starts/core_from_1400mv.sp |
| tt | 1.70 | 1.4768 | -0.03 | build/model/tt/spec/model_records/tt/starts/core_from_1700mv.sp |

### Six-symbol decode

The symbols 0 1 0 1 1 0 follow a delimiter at a Tari of 6.25 us. The envelope detector and slicer are simulated on the model's tank swing and VDD, and seeded noise at the estimated detector noise (an estimate from .noise, see above) is added in series with the envelope. measure/pie.py decodes demod_out.

| Corner | Input (V) | Swing (V) | Notch swing (V) | VDD (V) | Noise, estimate (uV rms) | Bits | Run |
|---|---|---|---|---|---|---|---|
| tt | 0.6 | 0.608 | 0.152 | 1.472 | 179 | 010110 | build/model/tt/spec/model_records/tt/pie_600mv/pie.sp |
| tt | 2.4 | 0.944 | 0.542 | 1.692 | 179 | 010110 | build/model/tt/spec/model_records/tt/pie_2400mv/pie.sp |

### Reply limits

The longest on-time is the modulator on-time at drive 1 after which VDD, from its settled value, reaches 1.2 V. The reply input is the lowest input at which 16 FM0 data-1 bits, which hold the switch on for whole bits, keep VDD at or above 1.2 V.

| Corner | Longest on-time (us) | Reply input at 40 kHz (V) | Reply input at 160 kHz (V) | Reply input at 640 kHz (V) |
|---|---|---|---|---|
| tt | 8.85 | 1.37 | 0.60 | 0.56 |
| ss_cold | 5.89 | 1.32 | 0.65 | 0.61 |
| ff_hot | 4.18 | 1.32 | 0.66 | 0.61 |

### Failures

None in this run.
