"""Power conversion efficiency of the rectifier.

PCE is the load power over the power delivered into the core's coil terminals, each averaged over
the same whole carrier cycles at the end of the run. The input power is v(coil_p) i(coil_p) +
v(coil_n) i(coil_n), both against gnd, so common-mode current into the cell is counted too. The
core's input also feeds the envelope detector and the tank's bias, which take well under 1% of it.

The rectifier's own output power is read from its current into VDD (irect), so that the share of
the input that the rectifier delivers can be set beside the share that reaches the load. The
difference is the current of the other blocks on VDD. The mean load current is printed as well,
so that a bench whose load sense also carries another block's current shows it.
"""

import sys

import numpy as np

from measure.waveform import WaveformError, crossings, figures_main

MIN_CYCLES = 20
WINDOW_CYCLES = 100
COLUMNS = ["v(coil_p)", "v(coil_n)", "i(vrectp)", "i(vrectn)", "v(vdd)", "iload", "irect"]


def whole_cycles(time, differential, window=WINDOW_CYCLES):
    """Start and end of the last whole carrier cycles (at most window), and their number."""
    edges = crossings(time, differential, 0.0, +1)
    if len(edges) < 2:
        raise WaveformError("the input has no whole carrier cycle")
    edges = edges[-(window + 1):]
    return edges[0], edges[-1], len(edges) - 1


def cycle_mean(time, signal, start, stop):
    """Mean of signal between start and stop, by the trapezoid rule on its own time points."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def measure(wave, min_cycles=MIN_CYCLES, window=WINDOW_CYCLES):
    time = wave["time"]
    start, stop, cycles = whole_cycles(time, wave["v(coil_p)"] - wave["v(coil_n)"], window)
    if cycles < min_cycles:
        raise WaveformError(f"{cycles} whole carrier cycles, fewer than {min_cycles}")

    # average the powers over the same cycles
    p_in = cycle_mean(time, wave["v(coil_p)"] * wave["i(vrectp)"]
                      + wave["v(coil_n)"] * wave["i(vrectn)"], start, stop)
    p_load = cycle_mean(time, wave["v(vdd)"] * wave["iload"], start, stop)
    p_rect = cycle_mean(time, wave["v(vdd)"] * wave["irect"], start, stop)
    i_load = cycle_mean(time, wave["iload"], start, stop)
    if p_in <= 0:
        raise WaveformError(f"input power {p_in:.3g} W is not positive")
    if p_rect <= 0:
        raise WaveformError(f"rectifier output power {p_rect:.3g} W is not positive")

    return {"pce_pct": 100 * p_load / p_in, "p_in_uw": p_in * 1e6,
            "p_load_uw": p_load * 1e6, "i_load_ua": i_load * 1e6,
            "p_rect_uw": p_rect * 1e6, "rect_pce_pct": 100 * p_rect / p_in, "cycles": cycles}


def main(argv=None):
    return figures_main("pce", "Rectifier power conversion efficiency.", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
