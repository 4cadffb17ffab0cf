"""Pulse-interval-encoded symbols from demodulated pulses.

A PIE symbol runs from one falling edge of demod_out to the next. The reader's RTcal, the length
of a data-0 plus a data-1, sets the pivot at RTcal/2: a shorter symbol is a 0, a longer one a 1.
"""

import sys

import numpy as np

from measure.waveform import WaveformError, crossings, figures_main

TARI = 6.25e-6
RTCAL = 3 * TARI
VDD_UP = 1.2


def falling_edges(time, demod, vdd_level):
    """Falling edges of demod_out at half of the given VDD."""
    return crossings(time, demod, 0.5 * vdd_level, -1)


def classify(edges, rtcal, tari):
    """Bits of the symbols between successive falling edges.

    A symbol shorter than a Tari less 1% or longer than RTcal less a Tari plus 1% (the longest
    data-1) is no PIE symbol and raises WaveformError.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise WaveformError("fewer than two falling edges, so no whole symbol")
    if rtcal <= tari:
        raise WaveformError("RTcal must be longer than a Tari")
    intervals = np.diff(edges)
    shortest = 0.99 * tari
    longest = 1.01 * (rtcal - tari)
    bad = (intervals < shortest) | (intervals > longest)
    if np.any(bad):
        first = intervals[np.argmax(bad)]
        raise WaveformError(f"symbol of {first * 1e6:.3g} us is outside {shortest * 1e6:.3g} "
                            f"to {longest * 1e6:.3g} us")
    return [int(interval > rtcal / 2) for interval in intervals]


def decode(time, vdd, demod, rtcal=RTCAL, tari=TARI):
    """Bits of a PIE stream from demod_out, taking edges at half of the VDD of the moment once VDD is up."""
    up = np.nonzero(vdd >= VDD_UP)[0]
    if len(up) == 0:
        raise WaveformError(f"VDD never reaches {VDD_UP} V")
    live = slice(up[0], None)
    edges = crossings(time[live], demod[live] - 0.5 * vdd[live], 0.0, -1)
    bits = classify(edges, rtcal, tari)
    value = int("".join(str(bit) for bit in bits), 2)
    return {"symbols": len(bits), "ones": sum(bits), "value": value,
            "vdd_min_v": float(vdd[live].min())}, bits


def measure(wave):
    figures, bits = decode(wave["time"], wave["v(vdd)"], wave["v(demod_out)"])
    print("pie: decoded " + " ".join(str(bit) for bit in bits), flush=True)
    return figures


def main(argv=None):
    return figures_main("pie", "Decode a PIE stream from demod_out.", ["v(vdd)", "v(demod_out)"], measure, argv)


if __name__ == "__main__":
    sys.exit(main())
