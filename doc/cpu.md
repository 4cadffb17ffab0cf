# CPU time

The clean-clone run of `.ci/run` on commit d27c5c9 took 55 minutes on eight cores, of which `make test`
took 3307 s, and ended SIGNOFF OPEN with every failure on the pending list. That is longer than the
30-minute target, which stays open as ci_duration in signoff/pending.

The times below are wall-clock seconds of single runs, each on one core, from the full sign-off run of
commit 699fb77 (`signoff run` with six parallel runs on the eight-core machine, which another simulation
shared for its first 40 minutes). That run took 49.5 minutes in all, of which the three frontend runs,
started last, took the final 32. signoff starts the frontend runs after most of the others whatever the
order of the benches in the configuration, so a whole run takes about the other benches' share of the
cores plus one frontend run.

| Bench | Corner | Simulated | Seconds |
|---|---|---|---|
| frontend | tt, ss_cold, ff_hot | 46117 cycles | 1942, 1886, 1917 |
| notch | tt, ss_cold, ff_hot at drive 1 | 11064 cycles | 296, 292, 332 |
| notch | tt, ss_cold, ff_hot at drive 4 | 11064 cycles | 325, 372, 365 |
| backscatter | tt, ss_cold, ff_hot | 11988 cycles | 321, 331, 326 |
| supply_high | tt, ss_cold, ff_hot | 9220 cycles | 157, 164, 165 |
| supply_low | tt, ss_cold, ff_hot | 6000 cycles | 161, 160, 154 |
| supply_min | tt | 6000 cycles | 205 |
| pce | tt | 6000 cycles | 173 |
| testpin | 30 samples at each corner | 64 us without a carrier | 606, 701, 904 for 30 runs (at most 41 a run) |
| quiescent | tt | 60 us without a carrier | 12 |
| powerup | tt, ss_cold, ff_hot | 30 us without a carrier | 8, 7, 9 |
| limiter_loop | every corner | AC analysis | 1 |

supply_low and supply_min now run 23000 cycles (25 us), because 6000 cycles left the ss_cold supply still
falling by 23 mV per 1000 cycles. Such a run now takes about 800 s (signoff sim of supply_low at ss_cold), which finishes well inside
the frontend runs.

The front end holds about 120 transistors, and the kit's BSIM4 models cost about 1.5 ms a time point. At
the default relative tolerance of 1e-3, the co-simulated controller holds the step near a fortieth of a
carrier period, twice as many points as the same netlist without it, so the frontend bench sets a
tolerance of 3e-3 and reaches its step limit of a twentieth of a period. The architecture budgets
25 minutes of CPU for all three frontend runs, against about 96 minutes here, and the whole CI run is
therefore longer than its 30-minute target (pending as ci_duration).
