# salvage-frontend

salvage-frontend is the passive 922 MHz power and data front end of a battery-free SKY130 tool-tracking
tag. The reader's field drives an on-chip coil tuned by a MIM capacitor. A three-cell cross-coupled
differential-drive rectifier charges a 560 pF reservoir, and a shunt limiter holds the supply below the
thin-oxide limit over a 12 dB spread of received signal. An envelope detector and Schmitt trigger receive
the reader's pulse-interval-encoded commands, and a switch across the tank backscatters the reply. For
wafer sort, a serial test-mode controller routes VDD/4 or the modulator gate to one analog test pin.

Every block is hand-written SPICE on the sky130A kit, the controller is SystemVerilog synthesised to
sky130_fd_sc_hd, and the measurements are Python. The rectifier and the limiter are drawn by a klayout.db
script (layout/core.py), and the front end simulates the limiter from its extracted layout.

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

The figures below come from spec/table.md of the full sign-off run of commit 699fb77 (`signoff run` of
the whole configuration). Every row is judged on the schematic with estimated wire loads, so nothing here
is signed off yet. signoff/pending lists what is open, with reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VDD at 0.6 V input, 40 uA | at least 1.2 V | 1.406 V | 1.081 V (see below) | 1.217 V |
| Swing at drive 1 (project row) | 0.594 to 0.606 V | 0.600 V | | |
| Peak VDD at 2.4 V input, 5 uA, from cold | at most 1.95 V | 1.756 V | 1.834 V | 1.644 V |
| Start-up from cold, whole circuit | at most 30 us | 10.18 us | never reaches 1.2 V | 10.25 us |
| First command, whole circuit | 1 pulse | 1 | 0 | 1 |
| Notch pulse width, whole circuit (project row) | 2.25 to 3.75 us | 3.186 us | no pulse | 3.202 us |
| Backscatter depth | at least 30% | 54.2% | 25.3% | 55.4% |
| Notch pulses, drive 1 and drive 4 (see below) | 1 pulse | 1 and 1 | 0 and 1 | 1 and 1 |
| Notch pulse width, drive 1 and drive 4 (see below) | 2.25 to 3.75 us | 3.21 and 2.91 us | none and 2.86 us | 3.23 and 2.95 us |
| Test pin against VDD/4, worst of 30 samples | at most 1% | 0.156% | 0.168% | 0.158% |
| Quiescent current at 1.5 V | at most 3 uA | 1.181 uA | | |
| Limiter phase margin | at least 45 degrees | 68.7 | 67.4 | 71.2 |
| Stray controller outputs at power-up (project row) | 0 | 0 | 0 | 0 |
| Conversion efficiency (stretch) | at least 35% | 68.6% | | |
| VDD at 0.5 V input, 40 uA (stretch) | at least 1.2 V | 1.040 V | | |

The slow corner is short of supply. From cold the whole circuit settles near 1.065 V at ss_cold. The
full run read 1.201 V there from supply_low while VDD was still falling from its 1.40 V start, so that
bench now runs 25 us, and its ss_cold figure of 1.081 V comes from `signoff sim` of that bench alone. The backscatter depth at ss_cold is short for the same reason, because the switch's gate is
VDD. The notch rows come from the clean-clone CI run of commit aa3aa5f, after the notch bench's envelope
start was restored; the full run above started the envelope's average from 0 V and read one pulse at
ss_cold and drive 1, where the restored bench reads none. doc/failures.md records the design failures met on the way, and doc/design_review.rst the review.

## Getting started

You need the tools listed below on the PATH and the sky130A kit under `PDK_ROOT`. Then two commands set
everything up and run it on a fresh machine:

```
make frontend   # builds the controller and runs the whole circuit from cold at tt
make test       # runs the measurement tests, then the whole sign-off, then prints signoff/pending
```

`make calibrate` finds the two drive levels again after a change to the rectifier or the tank and
rewrites benches/drive.spice. `make layout` draws the rectifier and the limiter into build/gds, and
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
