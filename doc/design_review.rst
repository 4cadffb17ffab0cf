Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand and ran no simulation. Each finding below
was fixed in the plan, and the table gives the test or run that covers it and the figure that run gives
now. A second reading of the plan found four more cases, which follow the first table.

Figures name their run. The full sign-off run of commit 699fb77 is ``signoff run`` of the whole
configuration on that commit, whose times are in doc/cpu.md, and a scratch run is a deck outside the
project that simulates one block at one condition.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and the figure now
   * - R1
     - Cap high at ss_cold detunes the tank, so the fixed drive-1 EMF gives about 0.49 V of swing
       instead of 0.60 V, and a rectifier budgeted at 1.32 V at tt gives 1.0 to 1.15 V.
     - Blocks supply_at_low_input, startup and first_command at ss_cold
     - Rectifier budget set on the detuned swing (1.25 V from 0.50 V at ss_cold)
     - supply_at_low_input at every corner. 1.406 V from a 0.600 V swing at tt, 1.201 V from a 0.565 V swing at ss_cold and 1.217 V from a 0.533 V swing at ff_hot (the full sign-off run of commit 699fb77).
   * - R2
     - A drive-1 notch leaves the reservoir to carry 42 uA for 3.2 us, and 300 pF droops below the
       slicer's floor.
     - Blocks the drive-1 notch rows and first_command
     - Reservoir of at least 500 pF (560 pF at tt), slicer working down to 0.8 V
     - notch rows at drive 1, frontend.vdd_notch_min_v. The reservoir is 560 pF at tt. The lowest VDD of the drive-1 notch is 1.124 V at tt, 0.797 V at ss_cold and 0.998 V at ff_hot (the full sign-off run of commit 699fb77). With the bench's envelope start restored, ss_cold at drive 1 gives no pulse (clean-clone CI run of commit aa3aa5f, pending).
   * - R3
     - Stacked pfet diodes move about 0.7 V over four devices between the corners, against a
       1.30 to 1.90 V window.
     - Blocks supply_at_high_input at ss_cold or supply_at_low_input at ff_hot
     - A temperature-compensated chain with a gain stage. The chain here is one long pfet diode on a
       res_high_po drop, since two diodes put the knee above 2 V in this kit.
     - supply_at_high_input and quiescent_current. Peak VDD 1.756, 1.834 and 1.644 V at tt, ss_cold and ff_hot, and 1.181 uA of quiescent current at tt (the full sign-off run of commit 699fb77). The limiter alone draws 0.37 uA at 1.5 V tt (scratch operating point).
   * - R4
     - From cold at drive 4, VDD crosses the clamp in about 10 ns while a gain stage biased at a few
       microamperes needs about 18 ns.
     - Costs the 50 mV margin at ss_cold
     - The budget is the peak of a cold start, the gain stage's current grows above the knee, and a
       0.5 pF speed-up capacitor passes fast VDD edges to it
     - supply_high.vdd_peak_v, limiter_loop. Peaks as R3. Phase margin 68.7, 67.4 and 71.2 degrees at tt, ss_cold and ff_hot (the full sign-off run of commit 699fb77).
   * - R5
     - At drive 4 and ff_hot the notch dip is only 15 to 25% of the clamped tank amplitude.
     - Blocks the drive-4 notch rows
     - Slicer referenced to the envelope's own average, budgeted on a 15% dip
     - notch rows at drive 4. One pulse of 2.906, 2.860 and 2.953 us at tt, ss_cold and ff_hot (clean-clone CI run of commit aa3aa5f).
   * - R6
     - A slicer whose bias never starts leaves demod_out low, and one low level counts as a pulse.
     - Lets first_command pass falsely
     - A pulse is a fall then a rise after VDD reaches 1.2 V, with demod_out high before the notch and
       at the end
     - tests/test_pulses.py (stuck low, low from the start, never rising): passing in CI
   * - R7
     - A control flip-flop without asynchronous reset powering up at 1 would force the modulator on,
       while benches that tie the controller outputs low pass.
     - Lets start-up and first_command pass on another circuit
     - Asynchronous reset from test_en, pads floating behind pull-downs in frontend, a powerup bench
       with the flip-flops started at 1
     - powerup.stray_outputs at every corner. 0 at tt, ss_cold and ff_hot (the full sign-off run of commit 699fb77).
   * - R8
     - With VDD forced to 1.95 V at ff_hot the shunt sinks milliamps, and the force line's drop reads
       as test-pin error.
     - Costs most of the 1% margin at ff_hot
     - Force and sense at the pad, the limiter active in test mode, its current listed
     - test_pin_error at ff_hot, testpin.idd_ma. At most 8.57 mA of supply current and 0.158% test-pin error over 30 samples at 1.95 V and ff_hot (the full sign-off run of commit 699fb77).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and the figure now
   * - C1
     - Nothing sets the coil's DC level, so a short bench starts with the coil at 0 V and overstates
       the switch's gate drive.
     - Overstates backscatter_depth
     - Two 200 kOhm res_high_po resistors from coil_p and coil_n to ground in tank_cap, the only DC path
       of the coil. link.spice has none.
     - backscatter. The bias resistors are in tank_cap, and link.spice holds no DC path. The depth is 54.2% at tt, 25.3% at ss_cold (unmet, pending) and 55.4% at ff_hot (the full sign-off run of commit 699fb77).
   * - C2
     - A command has several notches in a row, and the reservoir is budgeted for one, so VDD starts
       each notch lower.
     - Can lose a command at ss_cold
     - Not built yet. The six-symbol stream belongs to the model and an outside-CI run, and is on the
       pending list.
     - signoff/pending
   * - C3
     - The modulator's on-time is undefined, and its gate drive is VDD, which sags while the tank is
       shorted.
     - Overstates backscatter_depth for long replies
     - The depth is read at the end of the third 3.125 us on-time of a 160 kHz reply, with the gate
       on the sagging VDD
     - backscatter. The modulator switch is eight 4 um fingers. The depth at the end of the third on-time is 54.2% at tt, 25.3% at ss_cold (unmet, pending) and 55.4% at ff_hot (the full sign-off run of commit 699fb77).
   * - C4
     - The tester forces 1.95 V on a fast, hot die whose limiter clamps low, and the shunt current's
       drop on shared rails reads as test-pin error.
     - Fails good dies at sort
     - The shunt is sized to limit its current at the forced supply, the divider has its own routes
       to the pads, and the testbench includes the pad and route resistances
     - testpin.error_pct and idd_ma at ff_hot. Every cell's ground port is named vss, so the ground routes carry the shunt's current in the bench. The worst error over 30 samples is 0.156%, 0.168% and 0.158% at tt, ss_cold and ff_hot, with up to 8.57 mA of supply current at ff_hot (the full sign-off run of commit 699fb77).

Review of the built design
--------------------------

After the whole front end was built and run at the three corners, the cells, parents and benches were read
with the specification, and short one-corner simulations of stand-in decks measured the supply and the
simulator's accuracy. The table keeps what that review found and where each finding stands now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and the figure now
   * - V1
     - The capacitor corners detune the tank to about 0.54 V of swing at ss_cold and 0.53 V at ff_hot, and
       the rectifier falls steeply below 0.6 V (about 0.93 V from an ideal 0.50 V at ss_cold).
     - Fails supply_at_low_input at ss_cold and ff_hot, and with it start-up, first_command, the drive-1
       notch and backscatter at ss_cold
     - Each switch pair's bias now comes from a pump clamped by a replica of the switch, so it follows the
       threshold; the switches are narrower and the input couplers wider; the tank is tuned on the
       extraction. The cell gives 1.15 to 1.20 V from an ideal 0.50 V, short of the 1.25 V budget.
     - supply_at_low_input: 1.474, 1.367 and 1.328 V at tt, ss_cold and ff_hot, from swings of 0.601, 0.553
       and 0.558 V; the drawn rectifier's budget 1.186, 1.197 and 1.153 V, pending (clean-clone CI run of
       commit dabdb32).
   * - V2
     - supply_low, supply_min, pce, supply_high and the drive calibration held only the tank and rectifier,
       not the envelope, modulator and slicer loads that the tank was tuned with.
     - Makes the supply figures and the drive calibration untrustworthy
     - Every carrier bench and scripts/calibrate.py now instantiate frontend_core with the controller outputs
       low (benches/core.spice)
     - drive_one_swing and the supply rows. The whole core, with the rectifier's extraction, resonates at
       924.4 MHz at tt (clean-clone CI run of commit dabdb32; V9).
   * - V3
     - supply_low at ss_cold settles where it starts (1.081 V from 1.40 V, 1.146 V from 1.16 V).
     - Makes the ss_cold figure untrustworthy; a risk of two operating points
     - Every bench that starts from .ic prints its drift or residual at the reading point, bounded by
       supply_settled (2 mV), notch_supply_settled (20 mV) and notch_average_settled (40 mV). The start
       include benches/rectifier_start.spice serves every bench. The redesigned rectifier reaches the same
       VDD from cold and from above (doc/rectifier.md).
     - The settling rows at every corner. The drive-1 notch bench moves by at most 2.2 mV before the notch
       (signoff sim of notch on commit 0e71fdc), and the budget bench from cold gives 1.153 V at ff_hot and
       1.186 V at tt, as from above. supply_low on the whole core gives 1.3583 V at ss_cold from cold after
       72,000 cycles and 1.3585 V from 1.40 V after 36,000, and 1.3350 V at ff_hot from cold against
       1.336 V from above (doc/rectifier.md, signoff sim on the tree of commit 36c3859).
   * - V4
     - The frontend bench read the ff_hot supply 44 mV high with the trapezoidal method at a twentieth of a
       period and reltol 3e-3.
     - Makes the whole-circuit ff_hot figures untrustworthy
     - reltol 1e-3 with KLU, bypass and xtrtol, which cost less than the old setting. The trapezoidal
       method's error at ff_hot is a shift of the tank's resonance, and the frontend's figures (start-up
       time and pulse width) move by far less than a tenth of their margins when the step is halved.
     - doc/cpu.md: at tt, halving the step moves startup_us by 0.11 us against a tenth of margin of 1.98 us,
       and width_us by 16 ns against 56 ns (scratch copies of the bench).
   * - V5
     - Gear at a thirtieth of a period damps the tank in notch, backscatter and supply_high, and a failure
       note gave the wrong sign.
     - Makes the notch and backscatter figures pessimistic
     - Notch at the trapezoidal method and a twentieth, backscatter at the trapezoidal method and a fortieth;
       the note is corrected. The supply benches used gear at a 64th until that too proved unconverged on the
       redesigned core (V7).
     - doc/cpu.md: the drive-1 notch width is 3.1912 us at the trapezoidal twentieth, 3.2037 us at a
       fortieth and 3.1913 us with gear at a 64th; the backscatter depth is 49.45%, 50.84% and 50.41%.
   * - V6
     - The slicer's release point, about 7 mV below its average, lies above the average in 8 of 30 mismatch
       samples at tt, so a slicer left low with a steady carrier stays low.
     - Would hold demod_out low after a disturbance without a notch
     - None in the circuit yet. Start-up and the end of every notch raise the envelope above its average,
       which releases it. The slicer_offset bench raises the envelope first, and the cell's comment states it.
     - slicer_trip_offset at every corner over 30 samples: 23.5 to 71.2 mV at tt, 26.9 to 73.3 mV at ss_cold
       and 36.9 to 81.6 mV at ff_hot (signoff sim of slicer_offset), against 10 to 95 mV.
   * - V7
     - Gear at a 64th of a period, the supply benches' setting, had not converged on the redesigned core:
       halving its step moved the tt swing by 1.8 mV, and at ff_hot it read VDD about 8 mV above the
       converged figure (copies of supply_low cut to 3000 cycles).
     - Makes drive_one_swing unconverged; small against the supply rows' margins
     - The supply benches and the calibration use the trapezoidal method, at a 64th where the swing is read
       and at a fortieth elsewhere
     - doc/cpu.md: halving the step moves the supply_low swing by 0.20 mV against a tenth of margin of
       0.46 mV, the supply_high peak by 1.6 mV and pce by 0.005 points (signoff sim at tt on the tree of
       commit 36c3859, and for pce on that of ad73668 with its load sense fixed, V10).
   * - V8
     - The notch bench starts the envelope's output from an initial value, but its input couplers start
       uncharged; at the sf_cold crossing that held demod_out low for 2.4 us, counted as a second pulse.
     - A false miss of notch_pulses at one crossing; the receiver itself gives one 3.08 us pulse there
     - The notch bench counts pulses from 6 us, 4 us before the notch; the frontend run from cold counts from
       its start
     - notch_pulses at every corner and crossing: one pulse of 3.06 to 3.28 us at the nine crossings
       (doc/crossings.md).
   * - V9
     - tank_tune read the resonance with gear at a 64th, which moved by 0.98 MHz when halved, three tenths
       of the row's margin; the tank was tuned on that reading.
     - The tank sits 0.26% above the carrier instead of 0.14%; the row and every supply figure hold
     - tank_tune uses the trapezoidal method at a 128th; the tank was not tuned again
     - tank_resonance: 924.43 MHz in the clean-clone CI run of commit dabdb32, 924.44 MHz at a 256th
       (doc/cpu.md).
   * - V10
     - The efficiency bench's load-sense node had the same name as the output of the receiver's load
       inverter in benches/core.spice, so the inverter pulled about 79 uA through the sense and VDD sat at
       1.14 V.
     - conversion_efficiency read 65.0% where the bench as intended gives 37.3%; a stretch row, so no gate
       moved
     - The inverter's output is load_y; the bench prints its mean load current, and pce_load_current holds
       it to 40 uA within 1%
     - conversion_efficiency and pce_load_current at tt: 37.27% and 40.0 uA (signoff sim of pce on the tree
       of commit ad73668 with the fix; halving the step gave 37.26%).

The review also found that the slicer's comment gave its offset as 25 mV, where it is 48 mV at tt, and that
the envelope's comment gave its ripple as under 1 mV, where it is 68 mV peak to peak at twice the carrier at
drive 4 and ff_hot (signoff sim of notch). Both comments now give the measured figures.

Review of the drawn core
------------------------

After the rectifier and limiter were drawn and the corners closed, the cells, parents, benches, extraction
flow and records were read again with the specification, beside the waveforms of the clean-clone CI run of
commit 337c1a4 and a split of the core's input power by block in scratch copies of the efficiency bench.
No row judged V11 to V15 then, so every row passed. The figures now come from the clean-clone CI run of
commit 70417c7 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and the figure now
   * - V11
     - In the drive-1 notch at tt VDD fell at 0.22 V/us over the first 0.2 us, three times what the 40 uA
       load takes from 560 pF, because each switch pair stayed biased at its threshold while the gate
       couplers held the bias and the stack conducted from VDD.
     - VDD lost about 70 mV more than the load takes in every notch
     - Five attempts with wider bias replicas and smaller pump capacitors (doc/rectifier.md). A replica
       sixteen fingers wide cut the current to 1.84, 0.41 and 2.45 uA at drive 1, but the whole circuit
       then did not start from cold at ss_cold (doc/failures.md), so the one-finger replica stays.
     - notch_rectifier_current at both drives and every corner, pending: 16.79, 8.09 and 14.66 uA at
       drive 1 and 16.79, 57.25 and 8.65 uA at drive 4 (tt, ss_cold, ff_hot) against 4 uA.
   * - V12
     - VDD left the 1.2 V floor in every notch (1.138, 1.093 and 1.015 V at drive 1), and 560 pF was too
       small at ss_cold and ff_hot even without V11.
     - The supply of the tag's logic left its range during every command
     - A thin-oxide varactor (cap_var_lvt, 13 x 12.5 um) under every MIM unit of the reservoir adds about
       409 pF, for about 0.97 nF at tt. An nfet gate capacitor was tried first and drew a false 23 uA under
       the benches' device bypass (doc/failures.md).
     - notch_supply_floor at both drives and every corner, met since the reservoir was raised to 1.32 nF
       (V24): 1.331, 1.261 and 1.212 V at drive 1 and 1.449, 1.454 and 1.328 V at drive 4 (clean-clone CI
       run of commit a061e72), and start-up from cold takes 12.70, 22.11 and 13.14 us against 30 us. The
       six-symbol stream from cold decodes 0 1 0 1 1 0 at ss_cold and ff_hot with its lowest VDD at 1.149
       and 1.132 V (make pie_stream on the tree of commit 1d6c7f9). With 0.97 nF the drive-1 notch read
       1.286, 1.221 and 1.166 V, start-up took 9.85, 18.06 and 10.03 us, and the stream's lowest VDD was
       1.122 and 1.086 V (make pie_stream on the tree of commit 570ba5b).
   * - V13
     - The backscatter bench started at 1.2 V, below the settled supply, and one FM0 data-1 bit at 160 kHz
       took VDD to 0.834, 0.804 and 0.640 V.
     - The depth was read on a supply outside its range, and a reply starves the supply
     - The bench starts from each corner's settled supply, envelope and, at ff_hot, gate biases, and its
       drift before the reply is bounded by backscatter_settled (doc/failures.md). The modulator switch is two 5 um fingers instead of eight 4 um ones, for about 40% at the
       shallowest corner. The model gives the reply's limits (doc/model.md).
     - backscatter_depth at every corner: 56.4, 50.5 and 44.2 %. backscatter_settled: 0.13, 4.06 and
       2.88 mV. vdd_min_v through the whole-bit reply: 1.086, 1.026 and 0.914 V, so a reply at drive 1
       still takes VDD below 1.2 V. The model's reply limits are in doc/model.md.
   * - V14
     - The extraction put 0.358 pF from each coil terminal on an ideal vss, through substrate tapped only in
       the centre column, so the substrate's loss at 922 MHz was in no simulation.
     - supply_at_low_input at ff_hot could be false in silicon
     - A record with resistance in series with those capacitors cost 30 mV at 50 Ohm at ff_hot
       (doc/rectifier.md), so metal 1 strips joined by a p+ tap ring now lie under the coil-side plates.
       The extraction gives 0.91 pF to that ground, and the tank was tuned and drive 1 calibrated again.
     - supply_at_low_input at every corner: 1.474, 1.382 and 1.362 V. tank_resonance: 921.9 MHz, after
       the tank's halves were resized from its measured capacitance (doc/failures.md).
   * - V15
     - The rectifier's own efficiency had halved (37.5%, 38.2% settled), because the switch cells conducted
       backwards near every zero crossing with their pairs at threshold and the twelve bias pumps took a
       quarter of the load power.
     - The tag needed more field than its previous cell
     - The efficiency bench starts near its settled point, prints its drift and the rectifier's own output
       power beside the core's input. The 40 um replica reached 57.2% at tt (doc/rectifier.md) but was not
       kept (V11).
     - conversion_efficiency at tt: 37.8 %; pce_settled: 1.53 mV.
   * - V16
     - notch_average_settled had been raised from 15 to 40 mV and notch_supply_settled from 5 to 20 mV after
       runs missed them.
     - A gate that follows its figure guards nothing
     - Both bounds are back at 15 and 5 mV. The notch bench starts its supply and envelope near each
       corner's settled values, and runs at a fortieth of a period, because at a twentieth the lowest VDD
       moved by 11 to 28 mV when the step was halved.
     - notch_average_settled: at most 11.74 mV. notch_supply_settled: at most 2.13 mV.

Review of the controller's flow and the datasheet
-------------------------------------------------

After the controller was taken through the stock OpenROAD flow and the carrier-free benches were moved to
its routed netlist, the RTL, the flow's configuration and reports, the routed netlist with its parasitics,
the three benches that simulate it and the waveforms of the whole-circuit run were read again with the
specification. The figures come from the clean-clone CI run of commit a061e72 unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and the figure now
   * - V17
     - The flow writes the routed controller's ports in alphabetical order, and the parent cell connects
       them in the RTL's order. With that order the outputs drove the inputs: test_pin_error read 96.5% at
       tt with sel_div at 0.42 V (`signoff sim` of testpin).
     - The test pin would read nothing that the tester selects
     - scripts/logic_parasitics.py takes the port order from the synthesised netlist and stops when the
       two port sets differ (doc/failures.md).
     - test_pin_error at every corner: 0.201, 0.213 and 0.203%. stray_outputs_at_power_up: 0 at every corner.
   * - V18
     - The slowest Liberty of the kit is characterised at 1.28 V and -40 C, so the flow's slack does not
       cover the controller at the 1.2 V end of VDD.
     - A frame at 1.2 V is not timed by the flow
     - No 1.2 V Liberty exists on this machine. The datasheet states the supply that the slack covers, and
       the test-pin bench shifts a frame into the routed controller at 1 MHz with 10 ns edges at ss_cold,
       where VDD is forced to 1.2 V.
     - logic_setup_slack 471.96 ns and logic_hold_slack 0.148 ns at 1.28 V. At 1.2 V, test_pin_error at
       ss_cold: 0.213%, with sel_div at VDD.
   * - V19
     - The flow replaces the synthesised cells with larger ones: a clock tree of three clkbuf_8, a
       clkdlybuf4s50_1 on test_en and test_data, buf_4 output buffers and mux2_4 cells. Each leaks from the
       harvested supply, and the benches had simulated the synthesised netlist without junction areas or
       wire loads.
     - The quiescent and test-pin figures could be optimistic
     - The test-pin, quiescent and power-up benches simulate the routed netlist, each kit cell extracted
       by Magic for its junction areas, with 44.9 fF of wire to ground and 19.3 fF between nets from the
       flow's extraction.
     - quiescent_current at tt: 1.1542 uA on the routed netlist, against 1.1541 uA on the synthesised
       netlist (clean-clone CI run of commit 258fd6b).
   * - V20
     - The reset test ran on the RTL and the synthesised netlist only, while the routed netlist puts a delay
       buffer between the test_en pad and every flip-flop's asynchronous reset.
     - A reset path of the routed block was untested
     - The reset test also runs the routed netlist with the kit's cell models.
     - logic_reset_unknowns: 0 on the RTL and the synthesised netlist in that run, and 0 on the routed netlist in a scratch run of the bench on the same tree with the routed view added on each of the RTL, the synthesised and the routed netlist.
   * - V21
     - With the tester's 10 ns input edges the flow reports three maximum-slew violations on the input
       pins, which no row judges.
     - Slow edges at the pads could double-clock a flip-flop
     - None in the flow. The routed block buffers the clock through its tree, and the test-pin bench
       drives every pad through 50 Ohm with 10 ns ramps at each corner.
     - test_pin_error at every corner (above); the logic bench's data moves up to 50 ns from the clock edge
       with 0 mismatches.
   * - V22
     - In the whole-circuit run from cold, VDD has not settled by the first command at 45 us, and with the
       0.97 nF reservoir the notch took it to 1.266, 1.166 and 1.178 V (clean-clone CI run of commit
       c5efea3). No row judges the lowest VDD of that run.
     - The first command after a cold start left the 1.2 V range at two corners
     - The larger reservoir of V24, whose cause is the same. The datasheet states the figures.
     - The frontend bench's waveform: 1.309, 1.198 and 1.227 V at tt, ss_cold and ff_hot, so still 2 mV
       under the range at ss_cold, drawn in doc/curve_cold_start.png.
   * - V23
     - The README described a 560 pF reservoir, which is about 0.97 nF since V12.
     - A user would size the hold-up time from the wrong capacitor
     - The README and the datasheet give the reservoir's size, now 1.32 nF (V24).
     - Read in the README and doc/datasheet.md.
   * - V24
     - With the 0.97 nF reservoir the drive-1 notch at ff_hot still ended at 1.166 V (V12), and the analysis
       behind its pending row had looked only at the rectifier's own current, not at the reservoir.
     - The supply of the tag's logic left its range during every command at one corner
     - The reservoir has 420 units instead of 308, about 1.32 nF at tt (doc/failures.md).
     - notch_supply_floor at both drives and every corner: 1.331, 1.261 and 1.212 V at drive 1 and 1.449, 1.454 and 1.328 V at drive 4 (tt, ss_cold, ff_hot); at ff_hot and drive 1 the figure reads 1.209 and 1.205 V at a half and a quarter of the step, not converged but above 1.2 V (notch_floor_step, doc/cpu.md). Start-up from cold: 12.70, 22.11 and 13.14 us against 30 us.
       Lowest VDD of the first command after a cold start: 1.309, 1.198 and 1.227 V.
