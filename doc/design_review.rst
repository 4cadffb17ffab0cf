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
