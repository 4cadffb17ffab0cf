"""Model bench"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from model import fit
from model.frontend_model import OMEGA, ModelError, divider_sigma, from_parameters

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"

# source amplitudes of the rectifier runs, their held loads, and the cycles before the first hold and of
# each hold; the records use the wide grid, with loads of 250 uA and more only from heavy_from volts up,
# VDD forced instead from forced_from volts up, where the limiter holds it, and go on without a
# rectifier run that fails
SIGNOFF_GRID = {"amplitudes": [0.52, 0.64], "loads": [20e-6, 40e-6, 80e-6], "warm": 3000, "hold": 800}
RECORD_GRID = {"amplitudes": [0.40, 0.52, 0.64, 0.80, 1.00, 1.25, 1.55], "loads": [20e-6, 80e-6, 250e-6, 600e-6],
               "warm": 2000, "hold": 600, "heavy_from": 0.8, "tolerant": True,
               "forced_from": 1.0, "forced_vdd": [1.9, 1.75, 1.6, 1.45]}
TANK_CYCLES = 600
CORE_CYCLES = 5000
LOAD_A = 40e-6

# steps a period and the start of the transistor run, which `signoff sim --at steps=80` or
# `--at vdd_start=0` changes for the convergence and start checks
STEPS = int(float(os.environ.get("SIGNOFF_STEPS", "40")))
CORE_START = float(os.environ.get("SIGNOFF_VDD_START", "1.40"))

# stand-in reservoir of the agreement run, about 20 pF of MIM
STAND_IN = "sky130_fd_pr__cap_mim_m3_1 w=100 l=100"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def log(message):
    print(f"model: {message}", flush=True)


def spice_number(text):
    """A SPICE number with its scale suffix (7.35n, 49f, 1.42)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def link_parameters():
    """The link's source, coil resistance, inductance and winding capacitance from benches/link.spice."""
    text = (ROOT / "benches" / "link.spice").read_text()

    def value(pattern):
        match = re.search(pattern, text, re.M | re.I)
        if not match:
            raise ModelError(f"benches/link.spice has no line matching {pattern}")
        return spice_number(match.group(1))

    return {"source_ohm": value(r"^\.subckt\s+link\b.*source_ohm\s*=\s*(\S+)"),
            "coil_ohm": value(r"^rcoil\s+\S+\s+\S+\s+(\S+)"),
            "coil_h": value(r"^lcoil\s+\S+\s+\S+\s+(\S+)"),
            "coil_f": value(r"^ccoil\s+\S+\s+\S+\s+(\S+)")}


def fit_divider(runner, corner_vdd):
    """The divider's DC error into the test mux and the sigma of its ratio from the kit's mismatch."""
    output = runner.run("divider_error", "divider_error.spice", {"vdd_level": corner_vdd})
    ratios = fit.read_figures(output, ["divider_ratio", "pin_ratio"], "divider_error")
    units, tap = divider_units(runner.netlist.read_text())
    ideal = sum(unit[0] for unit in units[tap:]) / sum(unit[0] for unit in units)
    return {"systematic": abs(ratios["pin_ratio"] / ideal - 1),
            "sigma": divider_sigma(units, kit_mismatch(runner.header.read_text()), tap), "units": len(units)}


def drive_one():
    match = re.search(r"^\.param\s+emf1\s*=\s*(\S+)", (ROOT / "benches" / "drive.spice").read_text(), re.M)
    if not match:
        raise ModelError("benches/drive.spice gives no emf1")
    return spice_number(match.group(1))


def divider_units(netlist):
    """(l/w, w, l) of the divider's resistors from its top down, and the index of the first unit below div_out."""
    match = re.search(r"^\.subckt\s+divider\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise ModelError("the netlist has no divider")
    ports = match.group(1).split()
    resistors = []
    for line in match.group(2).splitlines():
        fields = line.split()
        if fields and "res_high_po" in line and not line.startswith("*"):
            sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line.lower()))
            resistors.append((fields[1], fields[2], spice_number(sizes["w"]), spice_number(sizes["l"])))
    node, chain, tap = ports[0], [], None
    while True:
        step = [unit for unit in resistors if node in unit[:2] and unit not in chain]
        if not step:
            break
        unit = step[0]
        if node == ports[-1]:
            tap = len(chain)
        chain.append(unit)
        node = unit[1] if unit[0] == node else unit[0]
    if tap is None or len(chain) != len(resistors):
        raise ModelError("the divider's resistors do not form one chain through its output")
    return [(unit[3] / unit[2], unit[2], unit[3]) for unit in chain], tap


def kit_mismatch(header, device="res_high_po"):
    """The kit's mismatch coefficient of a device, from the models that the header includes."""
    for path in re.findall(r"^\.include\s+\"?([^\"\s]+)", header, re.M):
        if path.endswith("models_global.spice"):
            match = re.search(rf"sw_mm_sky130_fd_pr__{device}\s*=\s*(\S+)", Path(path).read_text())
            if match:
                return spice_number(match.group(1))
    raise ModelError(f"the header's models give no mismatch coefficient for {device}")


class Runner:
    """Writes and runs the block decks in one folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def run(self, name, template, parameters=None, includes=(), prefix=""):
        body = (DECKS / template).read_text().replace(".include benches/", f".include {ROOT}/benches/")
        lines = [f"model block run {name}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in includes]
        lines += [f".param {key}={value}" for key, value in (parameters or {}).items()]
        deck = "\n".join(lines) + "\n" + prefix + body
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        started = time.time()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        failed = [line for line in output.splitlines()
                  if line.startswith("Error") or "aborted" in line or "Timestep too small" in line]
        if result.returncode != 0 or failed:
            reason = failed[0] if failed else f"exit {result.returncode}"
            raise ModelError(f"block run {name} failed ({reason}), see {name}.log")
        log(f"{name} done in {time.time() - started:.0f} s")
        return output


def holds(output, name, count=2):
    """The held-load windows of one rectifier run."""
    return [fit.rectifier_window(*fit.read_vector(output, f"hold{index}", 8, name)) for index in range(1, count + 1)]


def read_table(path, columns):
    """Columns of a wrdata file with vector names; the scale is the first column."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path.name}: {error.strerror}") from error
    if len(lines) < 3:
        raise ModelError(f"{path.name} is empty")
    names = lines[0]
    missing = [column for column in columns if column not in names]
    if missing:
        raise ModelError(f"{path.name} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path.name}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name} is garbled")
    return {"scale": data[:, 0], **{column: data[:, names.index(column)] for column in columns}}


def core_file(folder):
    """frontend_core with the reservoir replaced by the stand-in."""
    text = (ROOT / "top" / "frontend_core.spice").read_text()
    replaced, count = re.subn(r"^(xres\s+vdd\s+vss\s+)reservoir\s*$", rf"\g<1>{STAND_IN}", text, flags=re.M)
    if count != 1:
        raise ModelError("top/frontend_core.spice has no single reservoir instance to stand in for")
    path = Path(folder) / "model_core.spice"
    path.write_text(replaced)
    return path


def core_instance():
    """The benches' core at rest, without its include of the parent netlist."""
    text = (ROOT / "benches" / "core.spice").read_text()
    text = re.sub(r"^\.include\s+top/frontend_core\.spice\s*$", "", text, flags=re.M)
    return text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/nonexistent"))


def fit_blocks(runner, corner_vdd, grid):
    """Every block run and fit; returns the model's parameters."""
    parameters = {"link": link_parameters()}

    # fit the limiter and take the other blocks' supply current
    runner.run("supply_sweep", "supply_sweep.spice")
    sweep = read_table(runner.folder / "supply_sweep.dat", ["limiter_a", "rest_a"])
    limiter, residual = fit.fit_limiter(sweep["scale"], sweep["limiter_a"])
    parameters["limiter"] = limiter
    parameters["limiter_residual_v"] = residual
    parameters["rest"] = {"vdd_v": sweep["scale"].tolist(), "current_a": sweep["rest_a"].tolist()}

    # read the rest of the tank at each swing, and the modulator switch at the carrier
    windows = []
    for amplitude in grid["amplitudes"]:
        name = f"tank_{amplitude * 1000:.0f}mv"
        output = runner.run(name, "tank_swing.spice", {"amplitude": amplitude, "vdd_level": 1.4,
                                                        "cycles": TANK_CYCLES, "steps": STEPS})
        windows.append(fit.window(*fit.read_vector(output, "rest", 5, name)))
    parameters["tank"] = fit.fit_tank(windows)
    output = runner.run("tank_ac", "tank_ac.spice")
    tank = fit.read_vector(output, "tank", 2, "tank_ac")
    switch = []
    for line in re.findall(r"^switch = (.*)$", output, re.M):
        level, conductance, capacitance = (float(value) for value in line.split())
        switch.append((level, conductance - tank[0], capacitance - tank[1]))
    if len(switch) < 2:
        raise ModelError("tank_ac: no switch readings")
    parameters["switch"] = fit.fit_switch(switch)

    # take the reservoir, the detector noise and the divider error
    output = runner.run("reservoir_ac", "reservoir_ac.spice", {"vdd_level": 1.5})
    parameters["reservoir_f"] = fit.read_figures(output, ["reservoir_f"], "reservoir_ac")["reservoir_f"]
    output = runner.run("detector_noise", "detector_noise.spice", {"vdd_level": 1.5})
    parameters["detector_noise_v"] = fit.read_figures(output, ["env_noise_v"], "detector_noise")["env_noise_v"]
    parameters["divider"] = fit_divider(runner, corner_vdd)

    # fit the rectifier from held loads at each amplitude
    groups = []
    for amplitude in grid["amplitudes"]:
        loads = [load for load in grid["loads"] if load < 250e-6 or amplitude >= grid.get("heavy_from", 0.0)]
        deck = "rectifier_point.spice"
        if amplitude >= grid.get("forced_from", math.inf):
            loads, deck = grid["forced_vdd"], "rectifier_forced.spice"
        steps = {f"load{index + 1}": f"{load:.4e}" for index, load in enumerate(loads + loads[-1:] * (5 - len(loads)))}
        name = f"rectifier_{amplitude * 1000:.0f}mv"
        try:
            output = runner.run(name, deck,
                                {"amplitude": amplitude, "vdd_start": f"{min(2.3 * amplitude, 1.8):.3f}",
                                 "warm": grid["warm"], "hold": grid["hold"], "holds": len(loads), "steps": STEPS,
                                 **steps})
            groups.append(holds(output, name, len(loads)))
        except ModelError as error:
            if not grid.get("tolerant"):
                raise
            log(f"left out: {error}")
    parameters["rectifier"] = fit.fit_rectifier(groups)
    parameters["rectifier_points"] = groups
    return parameters


def run_core(runner, level, load=LOAD_A, cycles=CORE_CYCLES, vdd_start=CORE_START, name="core_drive1", stand_in=True):
    """The whole core on the link at one EMF; returns its settled VDD, drift and swing."""
    includes = [f"{ROOT}/benches/link.spice"]
    if stand_in:
        includes.insert(0, core_file(runner.folder))
    else:
        includes.insert(0, f"{ROOT}/top/frontend_core.spice")
    prefix = core_instance() + "\n"
    output = runner.run(name, "core_drive.spice",
                        {"level": f"{level:.6f}", "load": f"{load:.4e}", "cycles": cycles, "steps": STEPS,
                         "vdd_start": f"{vdd_start:.3f}"}, includes, prefix)
    return fit.read_figures(output, ["core_vdd_v", "core_drift_mv", "core_swing_v", "core_peak_v"], name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at one corner and compare it with the transistors.")
    parser.add_argument("--records", action="store_true", help="fit on the wide grid of swings and skip the core run")
    parser.add_argument("--divider", action="store_true", help="the divider's error alone")
    args = parser.parse_args(argv)

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        corner_vdd = float(os.environ.get("SIGNOFF_VDD", "1.5"))
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run the bench through signoff", file=sys.stderr)
        return 1

    # divider error alone, for its row and its fault
    if args.divider:
        try:
            divider = fit_divider(Runner(folder, header, netlist), corner_vdd)
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        log("the divider error is its DC error plus three sigma from the kit's mismatch coefficient")
        print(f"divider_error_pct = {100 * (divider['systematic'] + 3 * divider['sigma']):.6g}")
        print(f"divider_sigma_pct = {100 * divider['sigma']:.6g}")
        return 0

    log(f"fitting at {corner} in {folder}")
    try:
        runner = Runner(folder, header, netlist)
        parameters = fit_blocks(runner, corner_vdd, RECORD_GRID if args.records else SIGNOFF_GRID)
        parameters["corner"] = corner
        parameters["emf1_v"] = drive_one()
        frontend = from_parameters(parameters)
        predicted = frontend.solve(parameters["emf1_v"], LOAD_A)
        (Path(folder) / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
        log(f"wrote model_parameters.json, model VDD {predicted['vdd_v']:.4f} V at drive 1")

        transistors = None
        if not args.records:
            transistors = run_core(runner, parameters["emf1_v"])
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # print the figures, each once
    rectifier = parameters["rectifier"]
    operating = frontend.tank_admittance(predicted["swing_v"], predicted["current_a"])
    rest = frontend.tank.admittance(predicted["swing_v"])
    figures = {}
    if transistors:
        figures["vdd_error_mv"] = abs(predicted["vdd_v"] - transistors["core_vdd_v"]) * 1000
        figures["transistor_vdd_v"] = transistors["core_vdd_v"]
        figures["transistor_drift_mv"] = abs(transistors["core_drift_mv"])
        figures["transistor_swing_v"] = transistors["core_swing_v"]
    figures["model_vdd_v"] = predicted["vdd_v"]
    figures["model_swing_v"] = predicted["swing_v"]
    for index, swing in enumerate(rectifier["swing_v"]):
        figures[f"rectifier_swing{index}_v"] = swing
        figures[f"rectifier_voc{index}_v"] = frontend.rectifier.open_circuit(swing)
        figures[f"rectifier_rout{index}_ohm"] = frontend.rectifier.output_resistance(swing)
        figures[f"rectifier_drift{index}_mv"] = max(abs(point["drift_v"]) for point in parameters["rectifier_points"][index]) * 1000
    figures["rectifier_input_pf"] = (operating - rest).imag / OMEGA * 1e12
    figures["tank_rest_pf"] = rest.imag / OMEGA * 1e12
    figures["loaded_q"] = frontend.link.loaded_q(operating)
    figures["limiter_knee_v"] = parameters["limiter"]["knee_v"]
    figures["limiter_knee_ua"] = parameters["limiter"]["knee_a"] * 1e6
    figures["limiter_slope_mv"] = parameters["limiter"]["slope_v"] * 1000
    figures["limiter_series_ohm"] = parameters["limiter"]["series_ohm"]
    figures["limiter_fit_residual_mv"] = parameters["limiter_residual_v"] * 1000
    figures["reservoir_pf"] = parameters["reservoir_f"] * 1e12
    figures["detector_noise_estimate_uv"] = parameters["detector_noise_v"] * 1e6
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    log("the detector noise is an estimate from .noise at rest, because ngspice has no periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
