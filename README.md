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

The figures below come from the clean-clone run of `.ci/run` on commit c58c03c. The limiter and the
rectifier are simulated from their extracted layouts (the rectifier with its parallel fingers merged), the
other blocks from their schematics, and the model's figures from the model fitted at each corner. Nothing
here is signed off yet: signoff/pending lists what is open, with reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VDD at 0.6 V input, 40 uA | at least 1.2 V | 1.465 V | 1.335 V | 1.392 V |
| Swing at drive 1 (project row) | 0.594 to 0.606 V | 0.598 V |  |  |
| Peak VDD at 2.4 V input, 5 uA, from cold | at most 1.95 V | 1.682 V | 1.758 V | 1.566 V |
| Start-up from cold, whole circuit | at most 30 us | 10.14 us | 22.92 us | 9.61 us |
| First command, whole circuit | 1 pulse | 1 | 1 | 1 |
| Notch pulse width, whole circuit (project row) | 2.25 to 3.75 us | 3.104 us | 2.965 us | 3.080 us |
| Backscatter depth | at least 30% | 55.8% | 45.7% | 43.0% |
| Model VDD against the transistors at 0.6 V input | at most 60 mV | 10.3 mV | 8.7 mV | 9.0 mV |
| Model divider error (project row) | at most 0.3% | 0.251% | 0.263% | 0.252% |
| Quiescent current at 1.5 V | at most 3 uA | 1.154 uA |  |  |
| Limiter phase margin | at least 45 degrees | 64.6 | 60.1 | 70.1 |
| Tank resonance on the whole core (project row) | 917.4 to 926.6 MHz | 914.3 MHz |  |  |
| Conversion efficiency (stretch) | at least 35% | 38.5% |  |  |
| Notch pulses, drive 1 and drive 4 | 1 pulse | 1 and 1 | 1 and 1 | 1 and 1 |
| Notch pulse width, drive 1 and drive 4 | 2.25 to 3.75 us | 3.105 and 3.013 | 3.319 and 3.014 | 3.121 and 3.003 |
| Lowest VDD in the notch, drive 1 and drive 4 (project row) | at least 1.2 V | 1.277 and 1.399 | 1.175 and 1.382 | 1.191 and 1.300 |
| Rectifier's current out of VDD in the notch, drive 1 and drive 4 (project row) | at most 4 uA | 16.30 and 18.98 | 6.81 and 64.29 | 15.96 and 2.83 |
| Notch average residual, drive 1 and drive 4 (project row) | at most 15 mV | 3.48 and 5.16 | 0.04 and 5.44 | 7.66 and 11.03 |
| Notch supply drift, drive 1 and drive 4 (project row) | at most 5 mV | 0.25 and 0.28 | 1.42 and 0.21 | 2.31 and 0.59 |
| Test pin against VDD/4, worst of 30 samples | at most 1% | 0.201% | 0.213% | 0.203% |
| Limiter clamp at 3 mA, 30 samples (project row) | at most 1.90 V | 1.741 V | 1.817 V | 1.628 V |
| Slicer trip point below its average, 30 samples (project row) | 10 to 95 mV | 23.5 to 71.2 mV | 26.9 to 73.3 mV | 36.9 to 81.6 mV |

Every locked row that the transistor-level benches judge is met at every corner, and the model agrees with
the transistors within the specification's 60 mV. Three of the project's own rows are open. The rectifier
still draws current out of VDD through a notch, because its switch pairs stay biased at threshold while the
gate couplers hold the bias, so the lowest VDD in a drive-1 notch falls below 1.2 V at ss_cold and ff_hot
even with the 0.97 nF reservoir. A wider bias replica removed that current but did not start the supply from
cold at ss_cold (doc/rectifier.md, doc/failures.md). The stretch row at 0.5 V input is not measured, because
the calibration did not find that level. The coil-side plates of the rectifier sit over a grounded shield,
so the extracted capacitance to ground is real. doc/model.md describes the model and its records,
doc/failures.md the design failures, doc/design_review.rst the review, doc/cpu.md the integration checks and
CI times, doc/crossings.md the crossings, and doc/rectifier.md the rectifier's attempts and records.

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

The project needs these tools: ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen, a Python
with the klayout module (named by PYTHON_EXE), Python 3 with numpy, scipy and pytest, and `signoff`, the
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

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One leaf block a file |
| top/ | frontend_core (every analog block) and salvage_frontend (with the controller and pull-downs) |
| rtl/ | The test-mode controller |
| benches/ | One ngspice deck a figure group, the link model and the generated drive levels |
| model/ | The model of errors and noise, its fits, its sign-off bench and its records |
| measure/ | Pulse, PIE and efficiency measurements, run as the benches' post scripts |
| scripts/ | Synthesis, netlisting of the controller, drive calibration and the well-junction models |
| layout/ | The layout script of the drawn core and its picture script |
| records/ | Corners and decks of the records run outside CI (crossings, six-symbol stream) |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Design review, design failures, crossings, CPU times and layout pictures |
| tests/ | Tests of the measurement code, their cases and the planted faults |
