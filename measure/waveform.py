"""ngspice wrdata files."""

import argparse
import os
import sys

import numpy as np


class WaveformError(Exception):
    """A waveform that cannot be measured."""


def run_path(path):
    """A relative path names a file in the run folder, when signoff gives one in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_wrdata(path, columns, min_rows=10):
    """Read a file written with wr_singlescale and wr_vecnames; return {name: array} for columns."""
    path = run_path(path)
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise WaveformError(f"{path} is empty")

    names = lines[0].split()
    missing = [name for name in ["time", *columns] if name not in names]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)} (has {' '.join(names)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path} line {number}: {error}") from error
    if len(rows) < min_rows:
        raise WaveformError(f"{path} has {len(rows)} rows, fewer than {min_rows}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    time = data[:, names.index("time")]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, names.index(name)] for name in ["time", *columns]}


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def figures_main(prog, description, columns, measure, argv=None, options=()):
    """Read one wrdata file, measure it and print its figures as name = value, or fail with a reason.

    options are (flag, argparse keywords) pairs; their values reach measure as keyword arguments.
    """
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("waveform", help="wrdata file with " + ", ".join(columns))
    for flag, keywords in options:
        parser.add_argument(flag, **keywords)
    args = vars(parser.parse_args(argv))
    path = args.pop("waveform")

    print(f"{prog}: reading {path}")
    try:
        result = measure(read_wrdata(path, columns), **args)
    except WaveformError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
