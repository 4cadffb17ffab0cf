"""Demodulated pulses of one reader notch.

A pulse is a fall of demod_out followed by a rise, both after VDD first reaches 1.2 V and after the
time given by --count-from-us, which a bench started from initial conditions sets. Both
thresholds sit at half of the VDD just before the notch. demod_out must be above 0.8 VDD for the
2 us before the notch and for the last 2 us of the run, or no pulse is counted, so that a receiver
stuck low never passes.
"""

import sys

import numpy as np

from measure.waveform import WaveformError, crossings, figures_main

VDD_UP = 1.2
GUARD = 2e-6
HIGH_SHARE = 0.8


def notch_edges(time, envelope):
    """Start of the notch (envelope leaves 99% of its running peak) and its 50% width."""
    peak = np.maximum.accumulate(envelope)
    carrier = peak > 0.5 * envelope.max()
    leaving = np.nonzero(carrier & (envelope < 0.99 * peak))[0]
    if len(leaving) == 0:
        raise WaveformError("the envelope has no notch")
    start = leaving[0]
    before = peak[start]
    floor_index = start + np.argmin(envelope[start:])
    floor = envelope[floor_index]
    if floor > 0.5 * before:
        raise WaveformError("the envelope dip is shallower than half its amplitude")
    half = floor + 0.5 * (before - floor)
    falls = crossings(time[start:], envelope[start:], half, -1)
    rises = crossings(time[floor_index:], envelope[floor_index:], half, +1)
    if len(falls) == 0 or len(rises) == 0:
        raise WaveformError("the notch does not end within the run")
    return time[start], rises[0] - falls[0]


def guard_high(time, demod, vdd, start, stop):
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        return False
    return bool(np.all(demod[window] > HIGH_SHARE * vdd[window]))


def measure(time, vdd, demod, envelope, count_from=0.0):
    """Pulse count, the width farthest from the notch's own, and context figures.

    Pulses are counted from count_from (s) on, so that a bench started from initial conditions can leave
    out the time in which it forgets them; a whole run from cold counts from its start.
    """
    notch_start, notch_width = notch_edges(time, envelope)
    result = {"notch_width_us": notch_width * 1e6}

    up = np.nonzero(vdd >= VDD_UP)[0]
    if len(up) == 0:
        result["pulses"] = 0
        return result
    t_up = time[up[0]]
    result["startup_us"] = t_up * 1e6

    after = time >= notch_start
    result["vdd_notch_min_v"] = float(vdd[after].min())

    t_count = max(t_up, count_from)
    if time[-1] - time[0] < 2 * GUARD or notch_start - GUARD < t_count:
        result["pulses"] = 0
        return result
    if not guard_high(time, demod, vdd, notch_start - GUARD, notch_start):
        result["pulses"] = 0
        return result
    if not guard_high(time, demod, vdd, time[-1] - GUARD, time[-1]):
        result["pulses"] = 0
        return result

    level = 0.5 * float(np.interp(notch_start, time, vdd))
    live = time >= t_count
    falls = crossings(time[live], demod[live], level, -1)
    rises = crossings(time[live], demod[live], level, +1)

    widths = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            widths.append(later[0] - fall)
    result["pulses"] = len(widths)
    if widths:
        worst = max(widths, key=lambda width: abs(width - notch_width))
        result["width_us"] = worst * 1e6
    return result


def main(argv=None):
    return figures_main("pulses", "Count and time the demodulated pulses of a notch.",
                        ["v(vdd)", "v(demod_out)", "v(env)"],
                        lambda wave, count_from_us: measure(wave["time"], wave["v(vdd)"], wave["v(demod_out)"],
                                                            wave["v(env)"], count_from_us * 1e-6),
                        argv, [("--count-from-us", {"type": float, "default": 0.0,
                                                    "help": "count pulses from this time on (us)"})])


if __name__ == "__main__":
    sys.exit(main())
