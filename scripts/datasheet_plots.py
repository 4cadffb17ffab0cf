#!/usr/bin/env python3
# Datasheet curves
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import pie, pulses  # noqa: E402
from measure.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

DOC = ROOT / "doc"
SCRATCH = ROOT / "build" / "plots"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
DEMOD_COLOUR = "tab:green"
VDD_FLOOR = 1.2
CLAMP_CURRENT_MA = 3.0
CLAMP_LIMIT_V = 1.90
WIDTH_IN = 9.0
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
DPI = 100


class PlotError(Exception):
    """An input that is missing or cannot be read."""


def read(path, columns):
    if not path.is_file():
        raise PlotError(f"missing input {path}")
    try:
        return read_wrdata(str(path), columns)
    except WaveformError as error:
        raise PlotError(str(error)) from error


def read_sweep(path, columns):
    if not path.is_file():
        raise PlotError(f"missing input {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = lines[0] if lines else []
    if any(name not in names for name in columns) or len(lines) < 10:
        raise PlotError(f"{path} lacks {' '.join(columns)} or rows")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path} has a short row or a value that is not finite")
    return {name: data[:, names.index(name)] for name in columns}


def pulse_figures(path, wave, count_from=0.0):
    try:
        figures = pulses.measure(wave["time"], wave["v(vdd)"], wave["v(demod_out)"], wave["v(env)"], count_from)
    except WaveformError as error:
        raise PlotError(f"{path}: {error}") from error
    return ", ".join(f"{key} {value:.4g}" for key, value in figures.items())


def save(figure, name, sources):
    path = DOC / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"datasheet_plots: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB) from")
    for source in sources:
        print(f"    {source}")


def cold_start(run):
    columns = ["v(vdd)", "v(demod_out)", "v(env)"]
    tt_path = run / "spec/frontend/tt/frontend.dat"
    wave = read(tt_path, columns)
    sources = [tt_path]

    # add the other corners' supply when the run has them
    others = {}
    for corner in CORNERS[1:]:
        path = run / f"spec/frontend/{corner}/frontend.dat"
        if path.is_file():
            others[corner] = read(path, columns)
            sources.append(path)

    for corner, data in [("tt", wave), *others.items()]:
        print(f"cold_start: {corner}: {pulse_figures(run / f'spec/frontend/{corner}', data)}")

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    time_us = wave["time"] * 1e6
    for corner, data in others.items():
        whole.plot(data["time"] * 1e6, data["v(vdd)"], color=COLOURS[corner], linewidth=0.9,
                   label=f"VDD, {corner}")
    whole.plot(time_us, wave["v(vdd)"], color=COLOURS["tt"], linewidth=1.4, label="VDD, tt")
    whole.plot(time_us, wave["v(demod_out)"], color=DEMOD_COLOUR, linewidth=0.9, label="demod_out, tt", zorder=1)
    whole.plot(time_us, wave["v(env)"], color="grey", linewidth=0.5, label="envelope input (EMF), tt")
    whole.axvspan(42, 48, color="grey", alpha=0.12, linewidth=0)
    whole.set_xlim(0, time_us[-1])
    whole.set_xlabel("Time (us)")
    whole.set_ylabel("Voltage (V)")
    whole.set_title("From cold at drive 1, 40 uA load", fontsize=9)
    whole.legend(fontsize=7, loc="center right")
    whole.grid(True, linewidth=0.3)

    window = (time_us >= 42) & (time_us <= 48)
    zoom.plot(time_us[window], wave["v(vdd)"][window], color=COLOURS["tt"], linewidth=1.4, label="VDD, tt")
    zoom.plot(time_us[window], wave["v(demod_out)"][window], color=DEMOD_COLOUR, linewidth=0.9,
              label="demod_out, tt", zorder=1)
    zoom.plot(time_us[window], wave["v(env)"][window], color="grey", linewidth=0.5, label="envelope input, tt")
    zoom.axhline(VDD_FLOOR, color="grey", linewidth=0.8, linestyle="--", label="1.2 V floor")
    zoom.set_xlim(42, 48)
    zoom.set_xlabel("Time (us)")
    zoom.set_ylabel("Voltage (V)")
    zoom.set_title("First command, notch centred at 45 us", fontsize=9)
    zoom.legend(fontsize=7, loc="center left")
    zoom.grid(True, linewidth=0.3)

    figure.tight_layout()
    save(figure, "curve_cold_start.png", sources)


def notch(run):
    columns = ["v(vdd)", "v(demod_out)", "v(env)"]
    figure, axes = plt.subplots(2, 2, figsize=(WIDTH_IN, 5.4), sharex=True, sharey="row")
    sources = []

    for column, drive in enumerate([1, 4]):
        supply, demod = axes[0][column], axes[1][column]
        for corner in CORNERS:
            path = run / f"spec/notch/{corner}_drive_{drive}/notch.dat"
            wave = read(path, columns)
            sources.append(path)
            # count from 6 us on, as the notch bench's own measurement does
            print(f"notch: {corner} drive {drive}: {pulse_figures(path, wave, 6e-6)}")

            time_us = wave["time"] * 1e6
            supply.plot(time_us, wave["v(vdd)"], color=COLOURS[corner], linewidth=1.1, label=corner)
            demod.plot(time_us, wave["v(demod_out)"], color=COLOURS[corner], linewidth=1.1, label=corner)

        supply.axhline(VDD_FLOOR, color="black", linewidth=0.8, linestyle="--", label="1.2 V floor")
        supply.set_title(f"Drive {drive}, notch of depth 0.8 from 10 to 13 us", fontsize=9)
        supply.set_ylabel("VDD (V)")
        demod.set_ylabel("demod_out (V)")
        demod.set_xlabel("Time (us)")
        for axis in (supply, demod):
            axis.axvspan(10, 13, color="grey", alpha=0.12, linewidth=0)
            axis.grid(True, linewidth=0.3)
            axis.legend(fontsize=7, loc="lower right")
    axes[1][0].set_xlim(8, time_us[-1])

    figure.tight_layout()
    save(figure, "curve_notch.png", sources)


def pie_stream(records):
    figure, axes = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.0), sharex=True)
    sources = []

    for axis, corner in zip(axes, ["ss_cold", "ff_hot"]):
        path = records / f"pie_{corner}/spec/pie_stream/{corner}/pie_stream.dat"
        wave = read(path, ["v(vdd)", "v(demod_out)"])
        sources.append(path)
        time, vdd, demod = wave["time"], wave["v(vdd)"], wave["v(demod_out)"]
        try:
            figures, bits = pie.decode(time, vdd, demod)
        except WaveformError as error:
            raise PlotError(f"{path}: {error}") from error
        text = ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
        print(f"pie_stream: {corner}: decoded {' '.join(map(str, bits))}, {text}")

        # mark each decoded bit between its falling edges, found as the decoder finds them
        live = slice(np.nonzero(vdd >= pie.VDD_UP)[0][0], None)
        edges = crossings(time[live], demod[live] - 0.5 * vdd[live], 0.0, -1) * 1e6
        for start, stop, bit in zip(edges[:-1], edges[1:], bits):
            axis.annotate(str(bit), ((start + stop) / 2, 2.0), ha="center", fontsize=9)
            axis.axvline(start, color="grey", linewidth=0.5, linestyle=":")
        axis.axvline(edges[-1], color="grey", linewidth=0.5, linestyle=":")

        axis.plot(time * 1e6, vdd, color=COLOURS[corner], linewidth=1.2, label=f"VDD, {corner}")
        axis.plot(time * 1e6, demod, color=DEMOD_COLOUR, linewidth=0.8, label=f"demod_out, {corner}", zorder=1)
        axis.axhline(VDD_FLOOR, color="grey", linewidth=0.8, linestyle="--", label="1.2 V floor")
        axis.set_ylim(-0.05, 2.2)
        axis.set_ylabel("Voltage (V)")
        axis.set_title(f"Six PIE symbols at drive 1 from cold, {corner}", fontsize=9)
        axis.legend(fontsize=7, loc="lower right")
        axis.grid(True, linewidth=0.3)
    axes[1].set_xlabel("Time (us)")
    axes[1].set_xlim(0, time[-1] * 1e6)

    figure.tight_layout()
    save(figure, "curve_pie_stream.png", sources)


def clamp_deck(header_path, netlist):
    """The clamp bench with a sign-off run's model header, one limiter netlist and a waveform file."""
    if not header_path.is_file():
        raise PlotError(f"missing input {header_path}")
    header = []
    for line in header_path.read_text().splitlines():
        header.append(line)
        if line.startswith(".param vdd="):
            break
    else:
        raise PlotError(f"{header_path} has no .param vdd line closing its model header")

    bench = (ROOT / "benches/limiter_clamp.spice").read_text().splitlines()
    if ".endc" not in bench:
        raise PlotError("benches/limiter_clamp.spice has no .endc")
    end = bench.index(".endc")
    waveform = ["set wr_singlescale", "set wr_vecnames", "wrdata clamp.dat v(vdd) isink_ma"]
    body = bench[1:end] + waveform + bench[end:]
    return "\n".join([bench[0], *header, f".include {netlist}", *body]) + "\n"


def simulate_clamp(run, netlist_name, netlist, corner):
    folder = SCRATCH / f"limiter_{netlist_name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = run / f"spec/limiter_clamp/{corner}/run.sp"
    (folder / "run.sp").write_text(clamp_deck(header, netlist))

    # set the kit's compatibility mode as the sign-off runs do, since the extraction's device sizes need it
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "clamp.dat").unlink(missing_ok=True)

    print(f"limiter_clamp: ngspice, {netlist_name} at {corner}", flush=True)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (folder / "run.log").read_text()
    found = re.search(r"^clamp_3ma_v\s*=\s*(\S+)", text, re.MULTILINE)
    if status.returncode != 0 or not found:
        raise PlotError(f"limiter_clamp run in {folder} failed (exit {status.returncode}), see run.log")

    wave = read_sweep(folder / "clamp.dat", ["v(vdd)", "isink_ma"])
    return wave, float(found.group(1))


def limiter_clamp(run):
    netlists = {"extraction": run / "netlists/limiter.spice", "schematic": ROOT / "cells/limiter.spice"}
    for path in netlists.values():
        if not path.is_file():
            raise PlotError(f"missing input {path}")

    figure, axis = plt.subplots(figsize=(WIDTH_IN, 4.2))
    sources = [*netlists.values()]
    for corner in CORNERS:
        sources.append(run / f"spec/limiter_clamp/{corner}/run.sp")
        for name, style in [("extraction", "-"), ("schematic", "--")]:
            wave, clamp_v = simulate_clamp(run, name, netlists[name], corner)
            vdd, sink_ma = wave["v(vdd)"], wave["isink_ma"]
            window = (vdd >= 1.2) & (vdd <= 2.1)
            print(f"limiter_clamp: {name} at {corner}: {CLAMP_CURRENT_MA:g} mA at {clamp_v:.4f} V, "
                  f"{np.interp(1.95, vdd, sink_ma):.3f} mA at 1.95 V")
            axis.plot(vdd[window], sink_ma[window] * 1e3, color=COLOURS[corner], linestyle=style,
                      linewidth=1.2, label=f"{name}, {corner}")
            axis.plot([clamp_v], [CLAMP_CURRENT_MA * 1e3], "o", color=COLOURS[corner], markersize=4,
                      markerfacecolor="none" if name == "schematic" else COLOURS[corner])

    axis.axhline(CLAMP_CURRENT_MA * 1e3, color="grey", linewidth=0.8, linestyle=":", label="3 mA clamp point")
    axis.axvline(CLAMP_LIMIT_V, color="black", linewidth=0.8, linestyle="-.", label="1.90 V limit at 3 mA")
    axis.set_yscale("log")
    axis.set_xlim(1.2, 2.1)
    axis.set_ylim(1, 1e4)
    axis.set_xlabel("VDD at the limiter (V)")
    axis.set_ylabel("Sink current (uA)")
    axis.set_title("Limiter clamp, solid extraction and dashed schematic", fontsize=9)
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    axis.grid(True, which="both", linewidth=0.3)

    figure.tight_layout()
    save(figure, "curve_limiter_clamp.png", sources)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run and records.")
    parser.add_argument("--run", default="build/signoff/salvage_frontend", help="sign-off run folder")
    parser.add_argument("--records", default="build/records", help="records folder")
    parser.add_argument("--curves", nargs="+", choices=["cold_start", "notch", "pie_stream", "limiter_clamp"],
                        default=["cold_start", "notch", "pie_stream", "limiter_clamp"], help="curves to draw")
    args = parser.parse_args()
    run, records = Path(args.run).resolve(), Path(args.records).resolve()
    curves = {"cold_start": lambda: cold_start(run), "notch": lambda: notch(run),
              "pie_stream": lambda: pie_stream(records), "limiter_clamp": lambda: limiter_clamp(run)}

    try:
        for folder in (run, records):
            if not folder.is_dir():
                raise PlotError(f"missing folder {folder}")
        for name in args.curves:
            curves[name]()
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
