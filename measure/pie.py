"""Pulse-interval-encoded symbols from demodulated pulses.

A PIE symbol runs from one falling edge of demod_out to the next. The reader's RTcal, the length
of a data-0 plus a data-1, sets the pivot at RTcal/2: a shorter symbol is a 0, a longer one a 1.
"""

import numpy as np

from measure.waveform import WaveformError, crossings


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
