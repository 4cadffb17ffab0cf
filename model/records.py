"""Model records"""

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from measure import pie
from measure.waveform import WaveformError, read_wrdata
from model import bench
from model.frontend_model import ModelError, from_parameters

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "model"
DOC = ROOT / "doc" / "model.md"
PICTURE = ROOT / "doc" / "model_sweep.png"
CORNERS = ["tt", "ss_cold", "ff_hot"]
DRIVE_ONE_V = 0.6
SWEEP_INPUTS = np.geomspace(0.45, 4.8, 40)
POINT_INPUTS = [0.6, 2.4, 4.8]
POINT_CYCLES = 3000
PIE_INPUTS = [0.6, 2.4]
PIE_CORNERS = ["tt"]
PIE_SEED = 1
BACKSCATTER_RATES = [40e3, 160e3, 640e3]
REPLY_BITS = 16
VDD_FLOOR = 1.2
# the agreement run from cold, from its own start and from above, long enough for the rectifier's gate
# biases to settle from cold (a time constant of roughly 9 us)
START_CORNERS = ["tt"]
START_VOLTS = [0.0, 1.40, 1.70]
START_CYCLES = 48000
MARKER = "## Records"

CONFIG = """include = "signoff/salvage_frontend.toml"

[[bench]]
name = "model_records"
command = "python3 -m model.bench --records"
cell = ["tank_cap", "rectifier", "reservoir", "limiter", "envelope", "slicer", "modulator", "divider", "test_mux"]
minutes = 30

[[spec]]
name = "model_records_fit"
figure = "model_records.model_vdd_v"
min = 1.2
unit = "V"
about = "Model VDD at drive 1 from the wide fit of the records"
stretch = true
"""


def log(message):
    print(f"records: {message}", flush=True)


def fit_corner(corner):
    """The wide block fit at one corner through signoff; returns the run folder."""
    out = WORK / corner
    command = ["signoff", "sim", str((WORK / "records.toml").relative_to(ROOT)), "model_records",
               "--corner", corner, "--out", str(out.relative_to(ROOT))]
    log(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / f"fit_{corner}.log").write_text(result.stdout + result.stderr)
    folder = out / "spec" / "model_records" / corner
    if not (folder / "model_parameters.json").is_file():
        raise ModelError(f"the fit at {corner} wrote no parameters, see build/model/fit_{corner}.log")
    return folder


def emf_at(input_v, emf1):
    return emf1 * input_v / DRIVE_ONE_V


def transistor_point(folder, input_v, emf1, start):
    runner = bench.Runner(folder / "points", folder / "header.spice", folder / "cells.spice")
    name = f"core_{input_v * 1000:.0f}mv"
    figures = bench.run_core(runner, emf_at(input_v, emf1), cycles=POINT_CYCLES, vdd_start=start, name=name,
                             stand_in=False)
    return {"input_v": input_v, "vdd_v": figures["core_vdd_v"], "drift_mv": figures["core_drift_mv"],
            "run": f"build/model/{folder.relative_to(WORK)}/points/{name}.sp"}


def start_point(folder, emf1, vdd_start):
    """The agreement run with its stand-in reservoir, from one start, for START_CYCLES cycles."""
    runner = bench.Runner(folder / "starts", folder / "header.spice", folder / "cells.spice")
    name = f"core_from_{vdd_start * 1000:.0f}mv"
    figures = bench.run_core(runner, emf1, cycles=START_CYCLES, vdd_start=vdd_start, name=name, stand_in=True)
    return {"vdd_start": vdd_start, "vdd_v": figures["core_vdd_v"], "drift_mv": figures["core_drift_mv"],
            "run": f"build/model/{folder.relative_to(WORK)}/starts/{name}.sp"}


def pie_deck(swing, notch_swing, vdd, noise_v, seed):
    """Envelope detector and slicer on the model's tank swing, with seeded noise in series with env."""
    edges = [(29.85e-6, 30.15e-6, 32.85e-6, 33.15e-6)]
    for fall in [36.1, 48.6, 54.85, 67.35, 79.85, 86.1]:
        edges.append(((fall) * 1e-6, (fall + 0.3) * 1e-6, (fall + 3.0) * 1e-6, (fall + 3.3) * 1e-6))
    points = ["0 0", f"{20 / 922e6:.6e} {swing / 2:.6f}"]
    for a, b, c, d in edges:
        points += [f"{a:.6e} {swing / 2:.6f}", f"{b:.6e} {notch_swing / 2:.6f}",
                   f"{c:.6e} {notch_swing / 2:.6f}", f"{d:.6e} {swing / 2:.6f}"]
    rng = np.random.default_rng(seed)
    stop = 84594 / 922e6
    grid = np.arange(0.0, stop, 10e-9)
    noise = rng.normal(0.0, noise_v, len(grid))
    pairs = [f"{t:.4e} {value:.4e}" for t, value in zip(grid, noise)]
    noise_points = "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))
    return f"""
.param period={{1/922e6}}
vamp amp 0 pwl({' '.join(points)})
bsource_p coil_p 0 v = v(amp)*sin(2*pi*922e6*time)
bsource_n coil_n 0 v = -v(amp)*sin(2*pi*922e6*time)
vsupply vdd 0 {vdd:.4f}
xenv coil_p coil_n env_det vdd 0 envelope
vnoise env_det env_noisy pwl({noise_points})
xslc env_noisy demod_out vdd 0 slicer
.options method=trap reltol=1e-3 num_threads=1
.save v(vdd) v(demod_out)
.tran 10n {stop:.6e} 0 {{period/20}}
.control
run
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(demod_out)
wrdata pie.dat v(vdd) v(demod_out)
.endc
.end
"""


def pie_record(folder, frontend, parameters, input_v):
    emf = emf_at(input_v, parameters["emf1_v"])
    state = frontend.solve(emf)
    notch = frontend.swing_at(0.2 * emf, 0.0)
    runner = bench.Runner(folder / f"pie_{input_v * 1000:.0f}mv", folder / "header.spice", folder / "cells.spice")
    deck = runner.folder / "pie.sp"
    text = (f"six-symbol PIE stream on the model's swing\n.include {runner.header}\n.include {runner.netlist}\n"
            + pie_deck(state["swing_v"], notch, state["vdd_v"], parameters["detector_noise_v"], PIE_SEED))
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=runner.folder, capture_output=True, text=True)
    (runner.folder / "pie.log").write_text(result.stdout + result.stderr)
    record = {"input_v": input_v, "swing_v": state["swing_v"], "notch_swing_v": notch, "vdd_v": state["vdd_v"],
              "noise_uv": parameters["detector_noise_v"] * 1e6, "run": str(deck.relative_to(ROOT))}
    if result.returncode != 0:
        record["failure"] = f"ngspice exit {result.returncode}"
        return record
    try:
        wave = read_wrdata(str(runner.folder / "pie.dat"), ["v(vdd)", "v(demod_out)"])
        figures, bits = pie.decode(wave["time"], wave["v(vdd)"], wave["v(demod_out)"])
        record.update(bits="".join(str(bit) for bit in bits), symbols=figures["symbols"])
    except WaveformError as error:
        record["failure"] = str(error)
    return record


def reply_minimum(frontend, emf, rate):
    """Lowest VDD over a 16-bit FM0 reply of data-1 bits, which hold the switch for whole bits."""
    pattern = [bit % 2 == 0 for bit in range(REPLY_BITS)]
    trace = frontend.supply_through(emf, pattern, 1 / rate, resolution=20e-9)
    return float(trace.min())


def reply_input(frontend, emf1, rate):
    """Lowest input at which the reply keeps VDD at or above the floor, or None up to 4.8 V."""
    def margin(input_v):
        try:
            return reply_minimum(frontend, emf_at(input_v, emf1), rate) - VDD_FLOOR
        except ModelError:
            return None

    previous = None
    for input_v in np.geomspace(0.45, 4.8, 16):
        value = margin(input_v)
        if value is not None and value >= 0:
            if previous is None:
                return float(input_v)
            return brentq(lambda x: margin(x) or -1.0, previous, input_v, xtol=2e-3)
        previous = input_v if value is not None else None
    return None


def sweep_picture(curves, points):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
    for corner, (inputs, vdd) in curves.items():
        axes.plot(inputs, vdd, color=colours[corner], label=f"model, {corner}")
        if points.get(corner):
            axes.plot([point["input_v"] for point in points[corner]], [point["vdd_v"] for point in points[corner]],
                      "o", color=colours[corner], markerfacecolor="none", label=f"transistors, {corner}")
    axes.axhline(1.2, color="grey", linewidth=0.8, linestyle=":")
    axes.axhline(1.95, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xticks([0.45, 0.6, 1.2, 2.4, 4.8])
    axes.get_xaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.minorticks_off()
    axes.set_xlabel("Input, peak differential at drive 1 scale (V)")
    axes.set_ylabel("VDD at 40 uA (V)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PICTURE)
    plt.close(figure)


def tree():
    """The commit of the tree, and whether its files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
    if not head:
        return "a tree outside git"
    return f"the tree of commit {head}" + (" with uncommitted changes" if changed else "")


def records_text(results, failures, command, source):
    lines = [MARKER, "",
             f"The records below were made by `{command}` on {source}, which fits the model at each corner "
             "through `signoff sim` of the bench `model_records` (the model bench on the wide grid of swings) "
             "and reads the parameters that it writes into its run folder under build/model. The transistor "
             f"points use the same header and netlist, with the reservoir of the netlist itself, and each runs "
             f"{POINT_CYCLES} cycles from the model's VDD.", ""]

    lines += ["### Dynamic range", "",
              "VDD at 40 uA from 0.45 V to 4.8 V of input is drawn in doc/model_sweep.png, with the model as "
              "lines and the whole core as points.", "",
              "| Corner | Input (V) | Model VDD (V) | Transistor VDD (V) | Drift (mV) | Transistor run |",
              "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for point in result.get("points", []):
            lines.append(f"| {corner} | {point['input_v']:.2f} | {point['model_v']:.4f} | {point['vdd_v']:.4f} | "
                         f"{point['drift_mv']:.2f} | {point['run']} |")
    unsettled = [f"{corner} at {point['input_v']:.2f} V ({point['drift_mv']:.1f} mV)"
                 for corner, result in results.items() for point in result.get("points", [])
                 if abs(point["drift_mv"]) > 5.0]
    if unsettled:
        lines += ["", "These points drifted by more than 5 mV over their last 1000 cycles and had not settled: "
                  + ", ".join(unsettled) + "."]
    lines += ["", "### Start from cold and from above", "",
              f"The agreement run of the model bench (whole core at drive 1 and 40 uA, 20 pF stand-in reservoir) "
              f"from cold, from its own start and from above, each for {START_CYCLES} cycles. The drift is VDD's "
              "change over the last 1000 cycles.", "",
              "| Corner | Start (V) | VDD (V) | Drift (mV) | Run |", "|---|---|---|---|---|"]
    for corner, result in results.items():
        for point in result.get("starts", []):
            lines.append(f"| {corner} | {point['vdd_start']:.2f} | {point['vdd_v']:.4f} | {point['drift_mv']:.2f} | "
                         f"{point['run']} |")
    lines += ["", "### Six-symbol decode", "",
              "The symbols 0 1 0 1 1 0 follow a delimiter at a Tari of 6.25 us. The envelope detector and "
              "slicer are simulated on the model's tank swing and VDD, and seeded noise at the estimated "
              "detector noise (an estimate from .noise, see above) is added in series with the envelope. "
              "measure/pie.py decodes demod_out.", "",
              "| Corner | Input (V) | Swing (V) | Notch swing (V) | VDD (V) | Noise, estimate (uV rms) | Bits | Run |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for record in result.get("pie", []):
            bits = record.get("bits", "failed: " + record.get("failure", "not run"))
            lines.append(f"| {corner} | {record['input_v']:.1f} | {record['swing_v']:.3f} | "
                         f"{record['notch_swing_v']:.3f} | {record['vdd_v']:.3f} | {record['noise_uv']:.0f} | "
                         f"{bits} | {record['run']} |")
    lines += ["", "### Reply limits", "",
              "The longest on-time is the modulator on-time at drive 1 after which VDD, from its settled value, "
              "reaches 1.2 V. The reply input is the lowest input at which 16 FM0 data-1 bits, which hold the "
              "switch on for whole bits, keep VDD at or above 1.2 V.", "",
              "| Corner | Longest on-time (us) | " + " | ".join(f"Reply input at {rate / 1e3:.0f} kHz (V)"
                                                          for rate in BACKSCATTER_RATES) + " |",
              "|---|---|" + "---|" * len(BACKSCATTER_RATES)]
    for corner, result in results.items():
        if "reply" not in result:
            continue
        reply = result["reply"]
        inputs = [f"{value:.2f}" if value is not None else "above 4.8" for value in reply["inputs"]]
        lines.append(f"| {corner} | {reply['on_time_us']:.2f} | " + " | ".join(inputs) + " |")
    lines += ["", "### Failures", ""]
    if failures:
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("None in this run.")
    return "\n".join(lines) + "\n"


def corner_records(corner, skip_points):
    started = time.time()
    folder = fit_corner(corner)
    parameters = json.loads((folder / "model_parameters.json").read_text())
    frontend = from_parameters(parameters)
    emf1 = parameters["emf1_v"]
    result = {"folder": str(folder.relative_to(ROOT)), "failures": []}
    for line in (folder / "command.log").read_text().splitlines():
        if line.startswith("model: left out: "):
            result["failures"].append(f"{corner}, fit: {line[len('model: left out: '):]}")

    # sweep the model
    inputs, vdd = [], []
    for input_v in SWEEP_INPUTS:
        try:
            vdd.append(frontend.solve(emf_at(input_v, emf1))["vdd_v"])
            inputs.append(float(input_v))
        except ModelError as error:
            result["failures"].append(f"{corner}, model at {input_v:.2f} V: {error}")
    result["curve"] = (inputs, vdd)

    # reply limits
    on_time = frontend.on_time_to(emf1, VDD_FLOOR)
    result["reply"] = {"on_time_us": on_time * 1e6,
                       "inputs": [reply_input(frontend, emf1, rate) for rate in BACKSCATTER_RATES]}

    # decode six symbols at both ends
    result["pie"] = []
    if corner in PIE_CORNERS:
        result["pie"] = [pie_record(folder, frontend, parameters, input_v) for input_v in PIE_INPUTS]
    for record in result["pie"]:
        if "failure" in record:
            result["failures"].append(f"{corner}, PIE at {record['input_v']} V: {record['failure']}")

    # the agreement run from cold and from above, beside the transistor points
    result["starts"] = []
    starts = ThreadPoolExecutor(max_workers=len(START_VOLTS)) if corner in START_CORNERS and not skip_points else None
    start_jobs = [starts.submit(start_point, folder, emf1, volts) for volts in START_VOLTS] if starts else []

    # run the transistor points
    result["points"] = []
    if not skip_points:
        for input_v in POINT_INPUTS:
            model_v = frontend.solve(emf_at(input_v, emf1))["vdd_v"]
            try:
                point = transistor_point(folder, input_v, emf1, model_v)
                point["model_v"] = model_v
                result["points"].append(point)
            except ModelError as error:
                result["failures"].append(f"{corner}, transistors at {input_v} V: {error}")
    for volts, job in zip(START_VOLTS, start_jobs):
        try:
            result["starts"].append(job.result())
        except ModelError as error:
            result["failures"].append(f"{corner}, start from {volts} V: {error}")
    if starts:
        starts.shutdown()
    log(f"{corner} done in {time.time() - started:.0f} s")
    return corner, result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model records: dynamic range, six-symbol decode, reply limits.")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--no-points", action="store_true", help="skip the transistor points of the sweep")
    parser.add_argument("--workers", type=int, default=2, help="corners run at once")
    args = parser.parse_args(argv)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "records.toml").write_text(CONFIG)
    command = "make model"
    source = tree()

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = [pool.submit(corner_records, corner, args.no_points) for corner in args.corners]
        for job in jobs:
            try:
                corner, result = job.result()
                results[corner] = result
                failures += result["failures"]
            except ModelError as error:
                failures.append(str(error))
                log(f"failed: {error}")
    results = {corner: results[corner] for corner in args.corners if corner in results}
    (WORK / "records.json").write_text(json.dumps(results, indent=1, default=str))

    if results:
        sweep_picture({corner: result["curve"] for corner, result in results.items()},
                      {corner: result["points"] for corner, result in results.items()})
        log(f"wrote {PICTURE.relative_to(ROOT)}")
    text = DOC.read_text()
    head = text.split(MARKER)[0].rstrip() + "\n\n"
    DOC.write_text(head + records_text(results, failures, command, source))
    log(f"wrote the records into {DOC.relative_to(ROOT)}")
    for failure in failures:
        log(f"failure: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
