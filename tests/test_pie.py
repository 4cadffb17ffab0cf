import numpy as np
import pytest

from measure import pie
from measure.waveform import WaveformError

TARI = 6.25e-6
DATA1 = 1.75 * TARI
RTCAL = TARI + DATA1


def edges(bits, zero=TARI, one=DATA1):
    lengths = [one if bit else zero for bit in bits]
    return np.concatenate(([0.0], np.cumsum(lengths))) + 5e-6


def test_six_symbols_decode():
    bits = [0, 1, 1, 0, 0, 1]
    assert pie.classify(edges(bits), RTCAL, TARI) == bits


def test_swapped_widths_decode_as_the_complement():
    bits = [0, 1, 1, 0, 0, 1]
    swapped = pie.classify(edges(bits, zero=DATA1, one=TARI), RTCAL, TARI)
    assert swapped == [1 - bit for bit in bits]


def test_symbol_too_long_fails():
    with pytest.raises(WaveformError):
        pie.classify(edges([0, 1], one=2.2 * TARI), RTCAL, TARI)


def test_symbol_too_short_fails():
    with pytest.raises(WaveformError):
        pie.classify(edges([0, 0], zero=0.5 * TARI), RTCAL, TARI)


def test_single_edge_fails():
    with pytest.raises(WaveformError):
        pie.classify([5e-6], RTCAL, TARI)


def test_falling_edges_follow_demod():
    time = np.linspace(0, 20e-6, 2001)
    demod = np.where((time > 5e-6) & (time < 8e-6), 0.0, 1.4)
    found = pie.falling_edges(time, demod, 1.4)
    assert len(found) == 1
    assert found[0] == pytest.approx(5e-6, abs=2e-8)


def stream(bits, step=10e-9, notch=3e-6, vdd_level=1.3):
    """demod_out of a stream that starts with a delimiter notch, one notch ending each symbol."""
    falls = edges(bits, zero=TARI, one=2 * TARI)
    time = np.arange(0.0, falls[-1] + notch + 3e-6, step)
    demod = np.full_like(time, vdd_level)
    for fall in falls:
        demod[(time >= fall) & (time < fall + notch)] = 0.0
    vdd = np.full_like(time, vdd_level)
    vdd[time < 1e-6] = 0.5
    return time, vdd, demod


def test_stream_decodes_its_bits():
    bits = [0, 1, 0, 1, 1, 0]
    figures, decoded = pie.decode(*stream(bits))
    assert decoded == bits
    assert figures["symbols"] == 6
    assert figures["value"] == 0b010110


def test_stream_with_swapped_widths_decodes_differently():
    bits = [0, 1, 0, 1, 1, 0]
    time, vdd, demod = stream([1 - bit for bit in bits])
    figures, decoded = pie.decode(time, vdd, demod)
    assert decoded != bits
    assert figures["value"] == 0b101001


def test_stream_cut_short_fails():
    time, vdd, demod = stream([0, 1, 0, 1, 1, 0])
    keep = time < 8e-6
    with pytest.raises(WaveformError):
        pie.decode(time[keep], vdd[keep], demod[keep])


def test_stream_without_supply_fails():
    time, vdd, demod = stream([0, 1])
    with pytest.raises(WaveformError):
        pie.decode(time, np.zeros_like(vdd), demod)
