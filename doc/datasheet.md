# salvage-frontend datasheet

salvage-frontend is the passive 922 MHz power and data front end of a battery-free tool-tracking tag on
SKY130. You connect an on-chip coil across coil_p and coil_n, and the IP harvests the tag's supply from the
reader's field, receives the reader's pulse-interval-encoded (PIE) commands, and backscatters the reply by
switching a load across the tank. A serial test mode lets a wafer-sort tester read VDD/4 or the modulator
gate on one analog pin while it forces VDD.

The IP contains these blocks:

- a MIM tuning capacitor that resonates the coil at 922 MHz;
- a three-cell cross-coupled differential-drive rectifier with dynamic threshold cancellation, charging a
  reservoir of about 1.32 nF (MIM units over thin-oxide varactors);
- a shunt limiter, in which a stacked chain of diode-connected devices senses VDD and drives an NMOS shunt;
- an envelope detector and a Schmitt trigger, whose output demod_out falls during each notch of the carrier;
- a backscatter switch across the tank with its own inverter driver;
- a VDD/4 divider of res_high_po resistors and transmission-gate muxes to the test pin, set by a serial
  SystemVerilog controller taken through sky130_fd_sc_hd.

The rectifier and the limiter form the drawn core. Every figure below says whether it comes from the model,
the schematic or an extracted layout, and names the run that made it.

## Block diagram

```
 reader EMF   5 ohm   coil 7.35 nH, 1.42 ohm, 49 fF
   (~)---/\/\---+----LLL----+ coil_p                                  vdd
                |           |                                          |
                +-----------+ coil_n                                   |
                            |                                          |
        +---------+--------+---------+-----------+       +-------------+----------+
        |         |        |         |           |       |             |          |
    tank_cap  rectifier  envelope  modulator     |   reservoir      limiter    divider --+
     (MIM)    (3 cells)    |      switch+driver  |   (1.32 nF)    (chain+shunt)  (/4)    |
                  |        v         ^  ^        |                                        v
                  +--vdd  slicer     |  mod_force|           test_pin <--- test_mux <-- div_out
                           |       mod_in        |                          ^   ^-- mod_gate
                      demod_out                  |   test_en, test_clk,     |
                                                 +-- test_data --> test_controller
```

The reader, its 5 Ohm source and the coil are the link model of the testbenches (benches/link.spice), not
part of the IP.

## Ports

| Port | Direction | Function |
|---|---|---|
| coil_p, coil_n | analog | Coil terminals, tank and rectifier input |
| vdd | supply | Harvested supply, 1.2 to 1.95 V, forced by the tester in test mode |
| gnd | ground | Substrate and rectifier reference |
| demod_out | output | 1 while the carrier is present. It falls during a notch and also while the backscatter switch is on, so ignore it while you reply |
| mod_in | input | 1 turns the backscatter switch on |
| test_en | input, pulled down | 0 holds the test controller in reset |
| test_clk | input, pulled down | Serial clock, 1 MHz at most |
| test_data | input, pulled down | Serial data, MSB first, sampled on the rising clock edge |
| test_pin | analog output | VDD/4 or the modulator gate, high impedance when off |

demod_out and mod_in are logic levels of the vdd domain. The three test inputs have on-chip pull-downs, so
with the pads floating in the field the controller stays in reset and the test pin is off.

## Test mode

### Register

The controller holds a 3-bit shift register and a 3-bit control register that drives the muxes and the
modulator. Its outputs come straight from flip-flops, so the test pin never shows a half-shifted code.

| Bits | Field | Values |
|---|---|---|
| [2:1] | Test pin source | 00 off, 01 VDD/4 (divider enabled), 10 modulator gate, 11 off |
| [0] | mod_force | 1 turns the backscatter switch on, whatever mod_in is |

Code 11 is kept free for a later temperature channel behind the same pin.

### Frame

You raise test_en, then shift three bits in, MSB first, on three rising edges of test_clk. The third edge
copies the code into the control register, and the next frame starts on the following edge, so frames can
follow back to back. Change test_data on the falling edge of test_clk. Lowering test_en resets both
registers at once and turns the test pin off, also in the middle of a frame.

```
test_en   ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
test_clk  _________/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\_______
test_data ______X    b2   X    b1   X    b0   X    b2'  X    b1'  X    b0'  X_______
                   ^         ^         ^         ^         ^         ^
                   1         2         3         1         2         3
sel_div   =============================X=============================X===X 000
sel_mod                                code of frame 1               frame 2  reset
mod_force
```

The numbers count the rising edges of each frame. The outputs take the new code just after edge 3, and
all three return to 0 as soon as test_en falls.

| Parameter | Min | Max | Unit |
|---|---|---|---|
| test_clk frequency | | 1 | MHz |
| test_data and test_en change after the falling edge of test_clk | 0 | 20 | ns |
| Input edges at the pads (10% to 90%) | | 10 | ns |
| Test pin settled within 1% of VDD/4 into 10 pF, after the update edge | | 50 | us |

The controller's setup and hold slack, from the stock OpenROAD flow at the slow and fast Liberty corners
with a 5% derate, is in the results table below. The kit's slowest Liberty is characterised at 1.28 V and
-40 C, so the slack covers the controller at 1.28 V and above, not at the 1.2 V end of VDD. The transistor
benches of the test pin run the routed controller at every corner, from ss_cold at 1.2 V up. The flow's
`make lvs` fails as installed, so the routed block has no LVS of its own.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Carrier frequency | | 922 | | MHz |
| VDD, harvested or forced | 1.2 | 1.5 | 1.95 | V |
| Temperature | 0 | 27 | 70 | C |
| Peak differential swing at the rectifier input, at tt with 40 uA (drive 1 to drive 4) | 0.6 | | 2.4 | V |
| Load current from vdd at 0.6 V input | | | 40 | uA |
| Load current from vdd at 2.4 V input | 5 | | | uA |
| Notch of the downlink, width at 50% | | 3 | | us |
| Notch edges, linear from 0% to 100% of the fall and of the rise | | 0.3 | | us |
| Notch modulation index | | 0.8 | | |

An input level is the reader EMF that gives the stated swing at tt with a 40 uA load, and that EMF is held
at every corner. Drive 1 (0.6 V) is the weakest field and drive 4 (2.4 V) the strongest, 12 dB higher. The
corners are tt (1.5 V, 27 C), ss_cold (slow devices, high resistance and capacitance, 1.2 V, 0 C) and
ff_hot (fast devices, low resistance and capacitance, 1.95 V, 70 C). Where the carrier supplies VDD the
corner's VDD is not applied, and the supply is what the rectifier harvests.

The pulse widths hold for these notch edges. Slower edges widen the pulse, and at ss_cold and 0.6 V input,
edges of 1 us from 10% to 90% give a pulse wider than the 3.75 us limit (one transistor run of the whole
front end with the extracted core, made outside the benches and CI).

## What you must know to use the IP

### Supply in a notch and in a reply

The reservoir carries the 40 uA load through each notch. At drive 1 the lowest VDD in a 3 us notch is 1.331
V at tt, 1.261 V at ss_cold and 1.212 V at ff_hot, and at drive 4 it stays at or above 1.328 V (notch bench
of the clean-clone CI run of commit a061e72, extracted core). The reservoir also supplies the rectifier's
own current out of VDD through the notch (9.2 to 73.3 uA), because the rectifier's switch pairs stay biased
at threshold while the carrier is off. That row is unmet and listed below, and the ff_hot floor has 12 mV of
margin at the step that CI runs. Finer steps read 1.209 and 1.205 V, so that figure has not converged
(doc/cpu.md).

The first command after a cold start comes before VDD has settled, and its notch takes VDD to 1.309, 1.198
and 1.227 V (frontend bench of the same run, curve below), so at ss_cold the first command dips 2 mV under
the 1.2 V range. The six-symbol stream from cold at drive 1 decodes 0 1 0 1 1 0 at ss_cold and ff_hot with
its lowest VDD at 1.149 and 1.132 V (`make pie_stream` on the tree of commit 1d6c7f9, extracted core).
Plan the tag's logic so that it keeps its state down to about 1.13 V during a command at the weakest field.

A reply loads the tank. One FM0 data-1 bit at 160 kHz, which holds the switch on for a whole bit, takes VDD
from its settled value at drive 1 down to 1.170, 1.107 and 1.011 V (tt, ss_cold, ff_hot; backscatter bench
of the clean-clone CI run of commit a061e72, extracted core). The model gives the limits of a reply at each
corner (make model on the tree of commit a061e72, doc/model.md):

| Corner | Longest on-time at drive 1 (us) | Lowest input for a reply at 40 kHz (V) | at 160 kHz (V) | at 640 kHz (V) |
|---|---|---|---|---|
| tt | 8.85 | 1.37 | 0.60 | 0.56 |
| ss_cold | 5.89 | 1.32 | 0.65 | 0.61 |
| ff_hot | 4.18 | 1.32 | 0.66 | 0.61 |

The longest on-time is how long the switch can stay on at drive 1 before VDD falls from its settled value to
1.2 V. The lowest input for a reply is the input at which 16 FM0 data-1 bits keep VDD at or above 1.2 V. The
model treats the rectifier as settled at each instant, so its figures are estimates beside the transistor
runs above.

### Forcing VDD at wafer sort

The limiter stays active when the tester forces VDD. At 1.95 V it sinks 8.08, 7.58 and 8.58 mA (tt,
ss_cold, ff_hot; limiter_clamp of the clean-clone CI run of commit a061e72, extracted limiter), so your
force line must source about 9 mA at the top of the range. The test pin's 1% is held against the voltage at
the vdd pad, so sense VDD there on its own line. At 1.5 V the limiter draws 0.33 uA, and the whole IP
1.154 uA with test mode and the modulator off (quiescent bench of the same run). The divider has its own
supply and ground routes to the sensed pads.

### Input capacitance and tank tuning

With every block on the tank, the coil of 7.35 nH resonates at 921.9 MHz at tt (tank_tune of the
clean-clone CI run of commit a061e72, extracted core), a total of 4.055 pF across the coil with its own
49 fF. The tuning capacitor is two MIM squares of 25.42 um, about 2.6 pF, so the rectifier, envelope
detector and modulator present about 1.4 pF across coil_p and coil_n. The squares were sized from the
measured tank capacitance. To use another coil, resize them in cells/tank_cap.spice so that the total
matches your coil at 922 MHz, then rerun tank_tune and `make calibrate`. The capacitor corners detune the
tank by design, and no row judges the resonance away from tt.

### Area

| Block | Width (um) | Height (um) | Area (mm2) |
|---|---|---|---|
| Rectifier, with its pump and storage capacitors | 483.2 | 322.4 | 0.156 |
| Limiter | 37.2 | 104.7 | 0.0039 |
| Test controller, routed (die of the flow) | 60 | 60 | 0.0036 |

The drawn core is about 0.160 mm2 (bounding boxes of build/gds/rectifier.gds and build/gds/limiter.gds from
`make layout` on the tree of commit c5efea3, whose drawn core is that of a061e72). The tank capacitor,
reservoir, envelope detector, slicer, modulator, divider and muxes are schematics and not drawn yet. The
reservoir's 420 MIM units of 30 um square alone take 0.378 mm2, with its varactors under them.

## Results

The tables below are generated from one run. Each figure is marked by what was simulated:

| View | Meaning |
|---|---|
| extracted core | The rectifier and the limiter from their Magic extractions (the rectifier with its parallel fingers merged), every other block from its schematic |
| extracted core, routed controller | As above, with the controller as the routed netlist of kit cells, each cell extracted by Magic for its junction areas, and the wire loads of the flow's extraction |
| extracted rectifier, extracted limiter | The drawn block alone, from its extraction |
| schematic | The block alone, from its schematic |
| model | The Python model, with parameters from block runs at the same corner |
| RTL, gate netlist, routed controller | The controller's logic benches and the OpenROAD flow |

A margin is the distance from the worst figure over the corners to the limit, negative for a missed row.
Rows with several samples show their worst sample, and rows with a lower and an upper limit show the range
of the samples.

### Key parameters

<!-- key_parameters -->
Figures of the clean-clone CI run of commit a061e72, generated by scripts/datasheet_tables.py (do not edit by hand).

| Parameter | Min | Typ (tt) | Max | Unit | View |
|---|---|---|---|---|---|
| VDD at 0.6 V input, 40 uA | 1.362 | 1.471 | 1.471 | V | extracted core |
| Peak VDD at 2.4 V input, 5 uA | 1.565 | 1.681 | 1.758 | V | extracted core |
| Start-up from cold to 1.2 V | 12.7 | 12.7 | 22.11 | us | extracted core |
| Lowest VDD in a notch | 1.212 | 1.331 to 1.449 | 1.454 | V | extracted core |
| Schmitt pulse width, 3 us notch | 2.982 | 3.021 to 3.072 | 3.198 | us | extracted core |
| Backscatter depth | 47.14 | 58.63 | 58.63 | % | extracted core |
| Quiescent current at 1.5 V | 1.154 | 1.154 | 1.154 | uA | extracted core, routed controller |
| Limiter current, VDD forced to 1.95 V | 7.575 | 8.079 | 8.584 | mA | extracted limiter |
| Limiter clamp at 3 mA, 30 samples | 1.566 | 1.68 to 1.741 | 1.817 | V | extracted limiter |
| Limiter loop phase margin | 66.57 | 70.36 | 74.84 | deg | extracted core |
| Slicer trip point below its average, 30 samples | 23.48 | 23.48 to 71.24 | 81.57 | mV | schematic |
| Test pin against VDD/4, 30 samples | 0.002567 | 0.00928 to 0.2013 | 0.2132 | % | extracted core, routed controller |
| Tank resonance | 921.9 | 921.9 | 921.9 | MHz | extracted core |
| Conversion efficiency | 37.69 | 37.69 | 37.69 | % | extracted core |
| Model against the transistors at 0.6 V input | 6.009 | 6.526 | 15.99 | mV | model |
| Controller setup slack | 472 | 472 | 472 | ns | routed controller |
| Controller hold slack | 0.148 | 0.148 | 0.148 | ns | routed controller |
<!-- end key_parameters -->

### Every row at every corner

<!-- rows -->
Figures of the clean-clone CI run of commit a061e72, generated by scripts/datasheet_tables.py (do not edit by hand).

| Row | Limit | tt | ss_cold | ff_hot | Margin | View | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from cold, 0.6 V input: time for VDD to reach 1.2 V | at most 30 us | 12.7 |  |  | 17.3 us | extracted core | met |
| Whole circuit from cold: Schmitt pulses once VDD is up, for one notch | exactly 1 | 1 |  |  | 0 | extracted core | met |
| Whole circuit from cold, 0.6 V input: time for VDD to reach 1.2 V | at most 30 us | 12.7 | 22.11 | 13.14 | 7.89 us | extracted core | met |
| Whole circuit from cold: Schmitt pulses once VDD is up, for one notch | exactly 1 | 1 | 1 | 1 | 0 | extracted core | met |
| Model VDD at 0.6 V input against the transistors | at most 60 mV | 6.526 | 6.009 | 15.99 | 44.01 mV | model | met |
| VDD at 0.6 V input, 40 uA load | at least 1.2 V | 1.471 | 1.384 | 1.362 | 0.1616 V | extracted core | met |
| Peak VDD at 2.4 V input, 5 uA load | at most 1.95 V | 1.681 | 1.758 | 1.565 | 0.1921 V | extracted core | met |
| VDD at 0.5 V input, 40 uA load | at least 1.2 V |  |  |  |  | extracted core | not measured (stretch) |
| Load power over power into the rectifier, 0.6 V input | at least 35 % | 37.69 |  |  | 2.69 % | extracted core | met (stretch) |
| Router violations of the controller through the stock flow | at most 0 | 0 |  |  | 0 | routed controller | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 472 |  |  | 472 ns | routed controller | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.148 |  |  | 0.148 ns | routed controller | met |
| Tank amplitude change, modulator on against off, 0.6 V input | at least 30 % | 58.63 | 53.74 | 47.14 | 17.14 % | extracted core | met |
| Schmitt pulses for one 3 us notch, index 0.8, at 0.6 V and 2.4 V input (drive 1 and 4) | exactly 1 | 1 and 1 | 1 and 1 | 1 and 1 | 0 | extracted core | met |
| Schmitt pulse width for one 3 us notch, index 0.8, at 0.6 V and 2.4 V input (drive 1 and 4) | 2.25 to 3.75 us | 3.072 and 3.021 | 3.198 and 3.01 | 3.136 and 2.982 | 0.5521 us | extracted core | met |
| Test pin against VDD/4 into 10 pF, 50 us after selection, VDD forced | at most 1 % | 0.2013 | 0.2132 | 0.2029 | 0.7868 % | extracted core, routed controller | met |
| Supply current at 1.5 V, test mode and modulator off, no carrier | at most 3 uA | 1.154 |  |  | 1.846 uA | extracted core, routed controller | met |
| Shunt limiter loop phase margin at the 2.4 V input operating point | at least 45 deg | 70.36 | 66.57 | 74.84 | 21.57 deg | extracted core | met |
| Vectors checked by the self-checking bench of the test-mode controller | at least 1000 | 7082 |  |  | 6082 | RTL | met |
| Controller outputs that differ from its reference model | at most 0 | 0 |  |  | 0 | RTL | met |
| Controller output bits unknown after reset, in Icarus | at most 0 | 0 |  |  | 0 | RTL and gate netlist | met |
| Peak differential swing at the rectifier input at drive 1, which the calibration sets | 0.594 to 0.606 V | 0.6006 |  |  | 0.005359 V | extracted core | met |
| Schmitt pulse width of the notch in the whole-circuit run from cold | 2.25 to 3.75 us | 3.08 | 3.005 | 3.09 | 0.6599 us | extracted core | met |
| Resonance of the coil with every block on the tank, within 0.5% of the carrier | 917.4 to 926.6 MHz | 921.9 |  |  | 4.503 MHz | extracted core | met |
| Mean current through the efficiency bench's load sense, which must carry the 40 uA load alone | 39.6 to 40.4 uA | 40 |  |  | 0.4 uA | extracted core | met |
| VDD change over the last 1000 cycles of the drive-1 supply run, which starts near its settled point | at most 2 mV | 1.485 | 1.06 | 0.457 | 0.515 mV | extracted core | met |
| VDD change over the 1000 cycles before the notch (drive 1 and 4) | at most 5 mV | 0.544 and 0.052 | 1.214 and 0.089 | 2.335 and 0.295 | 2.665 mV | extracted core | met |
| Gap between the envelope and the slicer's average over the microsecond before the notch (drive 1 and 4) | at most 15 mV | 1.483 and 8.813 | 11.51 and 4.057 | 12.2 and 5.978 | 2.802 mV | extracted core | met |
| Slicer trip point below its own average, slicer alone on a slowly falling envelope | 10 to 95 mV | 23.48 to 71.24 | 26.92 to 73.32 | 36.9 to 81.57 | 13.43 mV | schematic | met |
| VDD at which the limiter alone sinks 3 mA, 30 mismatch samples; the drive-4 peak sits at least 25 mV below it | at most 1.9 V | 1.741 | 1.817 | 1.628 | 0.08343 V | extracted limiter | met |
| Limiter current with the tester forcing VDD to 1.95 V | at most 10 mA | 8.079 | 7.575 | 8.584 | 1.416 mA | extracted limiter | met |
| Limiter current at 1.5 V, its share of the quiescent budget | at most 0.5 uA | 0.3313 |  |  | 0.1687 uA | extracted limiter | met |
| Limiter current at 1.30 V, so that drive 1 keeps VDD at 1.2 V or above | at most 2 uA |  |  | 0.177 | 1.823 uA | extracted limiter | met |
| Controller outputs high after VDD ramps from 0 with the flip-flops started at 1 | at most 0 | 0 | 0 | 0 | 0 | extracted core, routed controller | met |
| VDD change over the last 1000 cycles of the model's transistor run at drive 1, which starts near its settled point | at most 5 mV | 1.347 | 4.625 | 1.37 | 0.375 mV | model | met |
| Divider ratio error in the model, its DC error into the test mux plus three sigma of the kit's mismatch | at most 0.3 % | 0.251 | 0.263 | 0.2522 | 0.03704 % | model | met |
| VDD change over the last 1000 cycles of the efficiency bench, which starts near its settled point | -2 to 2 mV | 1.302 |  |  | 0.698 mV | extracted core | met |
| Rectifier's own mean current out of VDD over the notch, 10.0 to 13.0 us (drive 1 and 4) | at most 4 uA | 18.69 and 26.55 | 9.151 and 73.32 | 15.74 and 17.37 | -69.32 uA | extracted core | missed, pending |
| Lowest VDD from the start of the notch to the end of the run (drive 1 and 4) | at least 1.2 V | 1.331 and 1.449 | 1.261 and 1.454 | 1.212 and 1.328 | 0.01177 V | extracted core | met |
| VDD change over the 1000 cycles before the reply, which starts from each corner's settled supply | at most 5 mV | 0.259 | 2.965 | 2.696 | 2.035 mV | extracted core | met |
| VDD of the drawn rectifier from an ideal 0.50 V swing, 40 uA load | at least 1.25 V | 1.185 | 1.197 | 1.152 | -0.09789 V | extracted rectifier | missed, pending |
| Change of VDD over the last 1000 cycles of the drawn rectifier's budget run | -2 to 2 mV | -0.299 | 0.747 | 0.137 | 1.253 mV | extracted rectifier | met |
| VDD at which the drawn limiter sinks 3 mA; the drive-4 peak sits at least 25 mV below it | at most 1.9 V | 1.709 | 1.785 | 1.596 | 0.1151 V | extracted limiter | met |
<!-- end rows -->

### Unmet rows

Three rows are not met in the clean-clone CI run of commit a061e72. Each is on the pending list with its attempts.

| Row | Best figure | Reason |
|---|---|---|
| Rectifier's own current out of VDD in a notch | 9.15 uA (ss_cold, drive 1), 73.32 uA at worst, against 4 uA | The one-finger bias replicas hold each switch pair at threshold. Five attempts with wider replicas and smaller pumps are in doc/rectifier.md. The 40 um replica met the row (1.84, 0.41 and 2.45 uA at drive 1) but did not start the supply from cold at ss_cold. |
| Drawn rectifier's VDD from an ideal 0.50 V swing | 1.197 V (ss_cold), against 1.25 V | A budget of the project's own. Three attempts are in doc/failures.md, and supply_at_low_input is met at every corner on the swing that the tank delivers. |
| VDD at 0.5 V input (stretch) | not measured | The calibration did not find the 0.5 V level in six runs, so the stretch bench has no drive level. |

The reply bench's settling figure (backscatter_settled) is met at the step that CI runs, but it moves by
more than a tenth of its margin when the step is halved (2.70, 3.55 and 4.23 mV at a 40th, 80th and 160th of
a period at ff_hot: the same CI run, then `signoff sim` of backscatter at ff_hot with `--at steps=80` and
`--at steps=160` on that tree), so it has not converged and is listed too (doc/cpu.md). Its worst corner at a
40th is ss_cold, 2.97 mV, which was not run at finer steps. The lowest VDD of the drive-1 notch at ff_hot is
listed for the same reason (notch_floor_step): it reads 1.212, 1.209 and 1.205 V at those steps (the same CI
run, `signoff sim` of notch with `--at steps=80`, and the deck run by ngspice alone at a 160th), every reading
above 1.2 V.

### Schematic and extraction

Where a block was simulated both ways, the figures sit side by side below. The limiter's pair comes from
the plot script's runs of its clamp bench (curve above); the rectifier's from doc/rectifier.md.

| Figure | Corner | Schematic | Extracted | Runs |
|---|---|---|---|---|
| Limiter clamp at 3 mA | tt | 1.717 V | 1.709 V | scripts/datasheet_plots.py with the corner models of the clean-clone CI run of commit a061e72 |
| | ss_cold | 1.792 V | 1.785 V | same |
| | ff_hot | 1.604 V | 1.596 V | same |
| Drawn rectifier from an ideal 0.50 V swing, 40 uA | tt | 1.203 V | 1.186 V | doc/rectifier.md, clean-clone CI run of commit 0f191b6 |
| | ss_cold | 1.220 V | 1.197 V | same |
| | ff_hot | 1.170 V | 1.153 V | same |
| Quiescent current at 1.5 V (controller as gate netlist, then routed with parasitics) | tt | 1.1541 uA | 1.1542 uA | clean-clone CI runs of commits 258fd6b and c5efea3 |
| Test pin against VDD/4, worst of 30 (controller as gate netlist, then routed with parasitics) | tt | 0.201% | 0.201% | same |
| | ss_cold | 0.213% | 0.213% | same |
| | ff_hot | 0.203% | 0.203% | same |

The extraction lowers the limiter's clamp by about 8 mV and the rectifier's output by 17 to 23 mV. The
routed controller's larger cells and wires change neither the quiescent current nor the test pin at the
figures' resolution, because the controller idles in reset and the divider sets the pin.

## Curves

The curves are drawn by scripts/datasheet_plots.py (`make datasheet`) from the waveforms of the clean-clone
CI run of commit a061e72, except the six-symbol stream, which comes from `make pie_stream`.

![Cold start and first command](curve_cold_start.png)

The whole front end starts from cold at drive 1 with a 40 uA load and receives its first command, one notch
of depth 0.8 centred at 45 us (frontend bench, extracted core, controller co-simulated from its RTL). VDD
reaches 1.2 V at 12.70, 22.11 and 13.14 us (tt, ss_cold, ff_hot). At 42 us it is still rising (1.453, 1.314
and 1.376 V), and the notch takes it down to 1.309, 1.198 and 1.227 V. demod_out gives one pulse of 3.080,
3.005 and 3.090 us.

![Notch at drive 1 and drive 4](curve_notch.png)

VDD and demod_out through a 3 us notch of depth 0.8, each corner started near its settled supply (notch
bench, extracted core). The drive-1 panel shows the ff_hot floor, 12 mV above 1.2 V at the step that CI runs.

![Six PIE symbols](curve_pie_stream.png)

Six PIE symbols at drive 1 from cold after a delimiter at 30 us decode 0 1 0 1 1 0 at ss_cold and ff_hot.
VDD falls to 1.149 V at ss_cold and 1.132 V at ff_hot in the notches (`make pie_stream` on the tree of commit 1d6c7f9, extracted core).

![Limiter clamp](curve_limiter_clamp.png)

The limiter's sink current against VDD, extraction solid and schematic dashed (limiter_clamp bench, run by
the plot script with the corner models of the clean-clone CI run of commit a061e72). The extraction sinks 3
mA at 1.709, 1.785 and 1.596 V and the schematic at 1.717, 1.792 and 1.604 V (tt, ss_cold, ff_hot), both
under the 1.90 V limit.

![VDD against input level](model_sweep.png)

VDD at 40 uA against the input level from 0.45 to 4.8 V at the three corners, the model as lines and the
transistor runs as points (make model on the tree of commit a061e72, doc/model.md).

![Drawn rectifier](layout_rectifier.png)

The drawn rectifier (483 by 322 um), from layout/core.py.

![Drawn limiter](layout_limiter.png)

The drawn limiter (37 by 105 um).

![Routed controller](controller_routed.png)

The test controller after the stock OpenROAD flow on sky130hd, 60 by 60 um (`make controller_picture`).

## Views

| View | Files |
|---|---|
| Schematics, one block a file | cells/*.spice, top/frontend_core.spice, top/salvage_frontend.spice |
| Layout script of the drawn core | layout/core.py, with layout/pictures.py for its pictures |
| Extracted netlists | Made by `make build`: build/extracted/rectifier.spice (Magic), build/merged/rectifier.spice (fingers merged by scripts/merge_fingers.py); the limiter's extraction is made by the sign-off run from build/gds/limiter.gds |
| Model | model/frontend_model.py (equations), model/fit.py (fits from block runs), model/bench.py (its sign-off bench), model/records.py (records); doc/model.md describes it |
| RTL | rtl/test_controller.sv |
| Gate netlist | build/logic/test_controller.v from scripts/synth.tcl (Yosys) |
| Routed controller | flow/config.mk and flow/constraint.sdc, run by scripts/logic_flow.py; build/logic/test_controller_routed.spice from scripts/logic_parasitics.py |
| Transistor testbenches | benches/*.spice, with the link model benches/link.spice and the drive levels benches/drive.spice |
| Logic testbenches | benches/logic/controller_bench.sv, benches/logic/controller_reset.sv and .py |
| Sign-off configurations | signoff/salvage_frontend.toml, signoff/rectifier.toml, signoff/limiter.toml, with the specification's limits in signoff/salvage_frontend.limits.toml |

`signoff run` of each configuration judges every row above. Only SIGNOFF PASS is signed off, and the front
end ends SIGNOFF OPEN while the unmet rows are on the pending list.
