# CPU time

The times below are wall-clock seconds of single runs, each on one core, taken from the run folders of
the clean-clone run of `.ci/run` on commit 010f00f (eight cores, with two other simulations sharing the
machine for its first minutes). That run had not finished when this page was written, so the benches
that had not finished are listed as not measured. Its whole time is therefore not known yet.

| Bench | Corner | Simulated | Seconds |
|---|---|---|---|
| supply_low | tt | 6000 cycles | 497 |
| supply_high | tt | 9220 cycles | 358 |
| supply_high | ss_cold | 9220 cycles | 771 |
| supply_high | ff_hot | 9220 cycles | 715 |
| supply_low | ff_hot | 6000 cycles | about 1150 |
| supply_low | ss_cold | 6000 cycles | time-out at 1800 |
| backscatter | every corner | 5.5 carrier half-bits | time-out at 1800 |
| notch | both drives | 11064 cycles | not measured |
| frontend | every corner | 46117 cycles | not measured |
| testpin, quiescent, powerup | every corner | 60, 60 and 30 us without a carrier | not measured |

The rectifier dominates the cost. With its clamps, bias switches and carrier detector it holds 49
transistors, and a scratch run of the rectifier and tank alone ran 730 time points a second, against
3400 for the first cut of 16 transistors. The carrier-free runs of the whole circuit took about 500 s each
in scratch runs at tt, because the controller at transistor level and a charge tolerance of 1e-18 keep the
step short. The architecture budgets 13 s for each of the 90 testpin runs, so testpin is cut at one minute
a run (`minutes = 1`) and is listed as pending, and frontend is allowed 45 minutes a run.
