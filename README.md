# salvage-frontend

salvage-frontend is the passive 922 MHz power and data front end of a battery-free SKY130 tool-tracking
tag. The reader's field drives an on-chip coil tuned by a MIM capacitor. A three-cell cross-coupled
differential-drive rectifier charges a 560 pF reservoir, and a shunt limiter holds the supply below the
thin-oxide limit over a 12 dB spread of received signal. An envelope detector and Schmitt trigger receive
the reader's pulse-interval-encoded commands, and a switch across the tank backscatters the reply. For
wafer sort, a serial test-mode controller routes VDD/4 or the modulator gate to one analog test pin.

Every block is hand-written SPICE on the sky130A kit, the controller is SystemVerilog synthesised to
sky130_fd_sc_hd, and the measurements are Python. The rectifier and the limiter are drawn by a klayout.db
script (layout/core.py), and the front end simulates both from their extracted layouts.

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
     (MIM)    (3 cells)    |      switch+driver  |    (MIM)       (chain+shunt)  (/4)    |
                  |        v         ^  ^        |                                        v
                  +--vdd  slicer     |  mod_force|           test_pin <--- test_mux <-- div_out
                           |       mod_in        |                          ^   ^-- mod_gate
                      demod_out                  |   test_en, test_clk,     |
                                                 +-- test_data --> test_controller
```

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 70417c7. The limiter and the
rectifier are simulated from their extracted layouts (the rectifier with its parallel fingers merged), the
other blocks from their schematics, and the model's figures from the model fitted at each corner. Nothing
here is signed off yet: signoff/pending lists what is open, with reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VDD at 0.6 V input, 40 uA | at least 1.2 V | 1.474 V | 1.382 V | 1.362 V |
| Swing at drive 1 (project row) | 0.594 to 0.606 V | 0.602 V |  |  |
| Peak VDD at 2.4 V input, 5 uA, from cold | at most 1.95 V | 1.682 V | 1.758 V | 1.566 V |
| Start-up from cold, whole circuit | at most 30 us | 9.85 us | 18.06 us | 10.03 us |
| First command, whole circuit | 1 pulse | 1 | 1 | 1 |
| Notch pulse width, whole circuit (project row) | 2.25 to 3.75 us | 3.104 us | 3.062 us | 3.096 us |
| Backscatter depth | at least 30% | 56.4% | 50.5% | 44.2% |
| Supply drift before the reply (project row) | at most 5 mV | 0.13 mV | 4.06 mV | 2.88 mV |
| Model VDD against the transistors at 0.6 V input | at most 60 mV | 6.5 mV | 6.0 mV | 16.0 mV |
| Model divider error (project row) | at most 0.3% | 0.251% | 0.263% | 0.252% |
| Model transistor run drift (project row) | at most 5 mV | 1.35 mV | 4.62 mV | 1.37 mV |
| Quiescent current at 1.5 V | at most 3 uA | 1.154 uA |  |  |
| Limiter phase margin | at least 45 degrees | 64.6 | 60.1 | 70.1 |
| Tank resonance on the whole core (project row) | 917.4 to 926.6 MHz | 921.9 MHz |  |  |
| Conversion efficiency (stretch) | at least 35% | 37.8% |  |  |
| Notch pulses, drive 1 and drive 4 | 1 pulse | 1 and 1 | 1 and 1 | 1 and 1 |
| Notch pulse width, drive 1 and drive 4 | 2.25 to 3.75 us | 3.093 and 3.026 | 3.239 and 3.011 | 3.147 and 2.992 |
| Lowest VDD in the notch, drive 1 and drive 4 (project row) | at least 1.2 V | 1.286 and 1.405 | 1.221 and 1.399 | 1.166 and 1.283 |
| Rectifier's current out of VDD in the notch, drive 1 and drive 4 (project row) | at most 4 uA | 16.79 and 16.79 | 8.09 and 57.25 | 14.66 and 8.65 |
| Notch average residual, drive 1 and drive 4 (project row) | at most 15 mV | 1.58 and 8.84 | 11.40 and 4.27 | 11.74 and 6.01 |
| Notch supply drift, drive 1 and drive 4 (project row) | at most 5 mV | 0.48 and 0.24 | 1.37 and 0.07 | 2.12 and 0.32 |
| Test pin against VDD/4, worst of 30 samples | at most 1% | 0.201% | 0.213% | 0.203% |
| Limiter clamp at 3 mA, 30 samples (project row) | at most 1.90 V | 1.741 V | 1.817 V | 1.628 V |
| Slicer trip point below its average, 30 samples (project row) | 10 to 95 mV | 23.5 to 71.2 mV | 26.9 to 73.3 mV | 36.9 to 81.6 mV |

Every locked row that the transistor-level benches judge is met at every corner, and the model agrees with
the transistors within the specification's 60 mV. Three of the project's own rows are open: the drawn
rectifier's budget from an ideal source, and the two notch rows below. The rectifier
still draws current out of VDD through a notch, because its switch pairs stay biased at threshold while the
gate couplers hold the bias, so the lowest VDD in a drive-1 notch falls below 1.2 V at ff_hot even with the
0.97 nF reservoir. A wider bias replica removed that current but did not start the supply from cold at
ss_cold (doc/rectifier.md, doc/failures.md). The stretch row at 0.5 V input is not measured, because the
calibration did not find that level. doc/model.md describes the model and its records (the dynamic range,
the six-symbol decode and the reply's limits), doc/failures.md the design failures, doc/design_review.rst the
review, doc/cpu.md the integration checks and CI times, doc/crossings.md the crossings, and doc/rectifier.md
the rectifier's attempts and records.

## Getting started

You need the tools listed below on the PATH and the sky130A kit under `PDK_ROOT`. Then two commands set
everything up and run it on a fresh machine:

```
make frontend   # builds the controller and runs the whole circuit from cold at tt
make test       # runs the measurement tests, then the whole sign-off, then prints signoff/pending
```

`make model` runs the model's records outside CI (the dynamic-range sweep, the six-symbol decode and the
reply's limits at each corner) and rewrites doc/model.md and doc/model_sweep.png. `make calibrate` finds the two drive levels again after a change to the rectifier or the tank and
rewrites benches/drive.spice. `make build` also extracts the drawn rectifier with Magic and merges its
parallel fingers into build/merged/rectifier.spice, the netlist that the benches simulate. `make layout` draws the rectifier and the limiter into build/gds, and
`make pictures` redraws doc/layout_rectifier.png and doc/layout_limiter.png from them. Two records run
outside CI: `make crossings` runs the blocks' benches at the crossings of the specification's ranges
(doc/crossings.md), and `make pie_stream` runs six PIE symbols at drive 1 from cold at ss_cold and ff_hot.

The project needs these tools: ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen, OpenROAD
with the stock OpenROAD flow (named by FLOW_HOME), a Python with the klayout module (named by PYTHON_EXE),
Python 3 with numpy, scipy and pytest, and `signoff`, the
project's sign-off command. `signoff run signoff/salvage_frontend.toml` judges every row of the
specification at every corner, and signoff/rectifier.toml and signoff/limiter.toml judge the drawn blocks
(DRC, LVS and a row on the extracted block). Each prints a verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in
signoff/pending, which `make test` prints at the end of every run.

## Ports

| Port | Direction | Function |
|---|---|---|
| coil_p, coil_n | analog | Coil terminals, tank and rectifier input |
| vdd | supply | Harvested supply, 1.2 to 1.95 V, forced by the tester in test mode |
| gnd | ground | Substrate and rectifier reference (every cell's ground port is named vss) |
| demod_out | output | 1 while the carrier is present, 0 during a notch |
| mod_in | input | 1 turns the backscatter switch on |
| test_en | input, pulled down | 0 holds the test controller in reset |
| test_clk | input, pulled down | Serial clock, 1 MHz at most |
| test_data | input, pulled down | Serial data, MSB first, sampled on the rising clock edge |
| test_pin | analog output | VDD/4 or the modulator gate, high impedance when off |

The controller shifts three bits in on test_clk, and every third rising edge after test_en rises copies
them to its control register. Bits [2:1] select the test pin source (00 off, 01 VDD/4, 10 modulator
gate, 11 off) and bit 0 forces the modulator on. With the pads floating, the pull-downs hold test_en low
and the controller in reset.

The controller has a self-checking Icarus testbench around its own reference model
(benches/logic/controller_bench.sv, run by scripts/logic_bench.sh). It applies every code, back-to-back
frames, frames cut short by test_en, clocks in reset and data moving up to 50 ns from the clock edge, and
prints the vectors and mismatches that logic_bench_vectors and logic_bench_mismatches hold. The reset test
(benches/logic/controller_reset.sv) counts unknown output bits at power-up, after test_en falls in a frame
and with test_clk running in reset, on the RTL and on the synthesised netlist with the kit's cell models,
and logic_reset_unknowns holds the worse count at zero.

scripts/logic_flow.py takes the controller through the stock OpenROAD flow on sky130hd (flow/config.mk and
flow/constraint.sdc: test_clk at 1 MHz, the tester's data launched on the falling edge, slow and fast
Liberty corners with a 5% derate) and prints the router's violations and the worst setup and hold slack.
The slow corner's Liberty is the kit's slowest, at 1.28 V and -40 C, so the slack covers the controller at
1.28 V and above, not at the 1.2 V end of VDD. The flow's `make lvs` fails as installed and is not used.
doc/controller_routed.png shows the routed block (`make controller_picture`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One leaf block a file |
| top/ | frontend_core (every analog block) and salvage_frontend (with the controller and pull-downs) |
| rtl/ | The test-mode controller |
| benches/ | One ngspice deck a figure group, the link model, the generated drive levels and the controller's Icarus benches |
| model/ | The model of errors and noise, its fits, its sign-off bench and its records |
| measure/ | Pulse, PIE and efficiency measurements, run as the benches' post scripts |
| scripts/ | Synthesis, netlisting of the controller, drive calibration and the well-junction models |
| layout/ | The layout script of the drawn core and its picture script |
| records/ | Corners and decks of the records run outside CI (crossings, six-symbol stream) |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Design review, design failures, crossings, CPU times and layout pictures |
| tests/ | Tests of the measurement code, their cases and the planted faults |
