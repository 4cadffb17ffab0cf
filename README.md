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

The figures below come from the clean-clone run of `.ci/run` on commit dabdb32. The limiter and the
rectifier are simulated from their extracted layouts (the rectifier with its parallel fingers merged), the
other blocks from their schematics. Nothing here is signed off yet: signoff/pending lists what is open,
with reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VDD at 0.6 V input, 40 uA | at least 1.2 V | 1.474 V | 1.367 V | 1.328 V |
| Swing at drive 1 (project row) | 0.594 to 0.606 V | 0.601 V | | |
| Peak VDD at 2.4 V input, 5 uA, from cold | at most 1.95 V | 1.684 V | 1.760 V | 1.568 V |
| Start-up from cold, whole circuit | at most 30 us | 6.83 us | 14.91 us | 6.64 us |
| First command, whole circuit | 1 pulse | 1 | 1 | 1 |
| Notch pulse width, whole circuit (project row) | 2.25 to 3.75 us | 3.141 us | 3.087 us | 3.155 us |
| Backscatter depth | at least 30% | 63.2% | 58.5% | 52.9% |
| Notch pulses, drive 1 and drive 4 | 1 pulse | 1 and 1 | 1 and 1 | 1 and 1 |
| Notch pulse width, drive 1 and drive 4 | 2.25 to 3.75 us | 3.097 and 2.991 us | 3.404 and 2.975 us | 3.141 and 2.984 us |
| Test pin against VDD/4, worst of 30 samples | at most 1% | 0.171% | 0.183% | 0.173% |
| Quiescent current at 1.5 V | at most 3 uA | 1.154 uA | | |
| Limiter phase margin, worst of 10 uA, 300 uA and 3 mA | at least 45 degrees | 51.7 | 48.2 | 56.8 |
| Slicer trip point below its average, 30 samples (project row) | 10 to 95 mV | 23.5 to 71.2 mV | 26.9 to 73.3 mV | 36.9 to 81.6 mV |
| Limiter clamp at 3 mA, 30 samples (project row) | at most 1.90 V | 1.741 V | 1.817 V | 1.628 V |
| Tank resonance on the whole core (project row) | 917.4 to 926.6 MHz | 924.4 MHz | | |
| Drawn rectifier alone from an ideal 0.50 V swing (its configuration's row) | at least 1.25 V | 1.186 V (open) | 1.197 V (open) | 1.153 V (open) |
| Conversion efficiency (stretch) | at least 35% | 37.3% (1) | | |
| VDD at 0.5 V input, 40 uA (stretch) | at least 1.2 V | 1.2007 V | | |

(1) That CI run read 65.0%, because the bench's load sense also carried the receiver's inverter
(doc/failures.md). The figure here is from `signoff sim` of pce at tt on the tree of commit ad73668 with
that fixed, which also gives 40.0 uA for the new row pce_load_current.

Every row of the specification that the transistor-level benches judge is met at every corner, and so is
the stretch row at 0.5 V input, by 0.7 mV. The rectifier biases each switch pair from a small pump on the
coil, clamped at the switch's own threshold by a replica (doc/rectifier.md). It still misses the
architecture's 1.25 V budget from an ideal 0.50 V swing, but the tank delivers 0.553 V at ss_cold and
0.558 V at ff_hot at drive 1, which leaves the supply at least 0.128 V above its limit. The drawn rectifier
and limiter pass DRC, LVS and their layout faults in their own configurations. doc/failures.md records the
design failures met on the way, doc/design_review.rst the review, doc/cpu.md the integration checks and CI
times, doc/crossings.md the crossings and the critical coupling, and doc/rectifier.md the rectifier's output
against swing, its one operating point from cold and from above, and the shift from schematic to extraction.

## Getting started

You need the tools listed below on the PATH and the sky130A kit under `PDK_ROOT`. Then two commands set
everything up and run it on a fresh machine:

```
make frontend   # builds the controller and runs the whole circuit from cold at tt
make test       # runs the measurement tests, then the whole sign-off, then prints signoff/pending
```

`make calibrate` finds the two drive levels again after a change to the rectifier or the tank and
rewrites benches/drive.spice. `make build` also extracts the drawn rectifier with Magic and merges its
parallel fingers into build/merged/rectifier.spice, the netlist that the benches simulate. `make layout` draws the rectifier and the limiter into build/gds, and
`make pictures` redraws doc/layout_rectifier.png and doc/layout_limiter.png from them. Two records run
outside CI: `make crossings` runs the blocks' benches at the crossings of the specification's ranges
(doc/crossings.md), and `make pie_stream` runs six PIE symbols at drive 1 and ss_cold from cold.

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
| measure/ | Pulse, PIE and efficiency measurements, run as the benches' post scripts |
| scripts/ | Synthesis, netlisting of the controller, drive calibration and the well-junction models |
| layout/ | The layout script of the drawn core and its picture script |
| records/ | Corners and decks of the records run outside CI (crossings, six-symbol stream) |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Design review, design failures, crossings, CPU times and layout pictures |
| tests/ | Tests of the measurement code, their cases and the planted faults |
