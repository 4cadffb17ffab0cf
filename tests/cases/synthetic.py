"""Synthetic waveforms of known answer for the measurement tests."""

import numpy as np

CARRIER = 922e6


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def demod_run(falls=(10.3e-6,), rises=(13.3e-6,), stop=20e-6, vdd_final=1.4, step=5e-9,
              notch=(10e-6, 3e-6), low_from_start=False, edge=10e-9):
    """VDD ramping up over 4 us, an envelope with one notch, and demod_out with given edges."""
    time = np.arange(0.0, stop + step / 2, step)
    vdd = vdd_final * np.clip(time / 4e-6, 0, 1)

    start, width = notch
    ramp = 0.3e-6
    envelope = np.ones_like(time)
    down = np.clip((time - start) / ramp, 0, 1)
    up = np.clip((time - (start + width)) / ramp, 0, 1)
    envelope = envelope - 0.8 * down + 0.8 * up

    level = np.zeros_like(time) if low_from_start else np.ones_like(time)
    for fall in falls:
        level = level - np.clip((time - fall) / edge + 0.5, 0, 1)
    for rise in rises:
        level = level + np.clip((time - rise) / edge + 0.5, 0, 1)
    demod = np.clip(level, 0, 1) * vdd
    return {"time": time, "v(vdd)": vdd, "v(demod_out)": demod, "v(env)": 0.1 * envelope}


def rectifier_run(amplitude=0.6, current=50e-6, phase=0.0, vdd=1.4, load=40e-6, cycles=40,
                  points=64):
    """Differential sine drive with a current in phase (or not) and a DC load."""
    time = np.arange(cycles * points + 1) / (points * CARRIER)
    wave = np.sin(2 * np.pi * CARRIER * time)
    shifted = np.sin(2 * np.pi * CARRIER * time + phase)
    return {"time": time,
            "v(coil_p)": 0.5 * amplitude * wave, "v(coil_n)": -0.5 * amplitude * wave,
            "i(vrectp)": current * shifted, "i(vrectn)": -current * shifted,
            "v(vdd)": np.full_like(time, vdd), "iload": np.full_like(time, load)}
