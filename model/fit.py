"""Model fits from block runs"""

import math
import re

import numpy as np
from scipy.optimize import curve_fit

from model.frontend_model import OMEGA, ModelError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source="run"):
    """Figures printed as "name = number"; every name must be there, once, and be a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{source}: {match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"{source}: {match.group(1)} is not a number ({match.group(2)})") from error
            if not math.isfinite(value):
                raise ModelError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no figure {', '.join(missing)}")
    return found


def read_vector(text, name, count, source="run"):
    """The numbers of one line printed as "name = a b c"."""
    match = re.search(rf"^{name} = (.*)$", text, re.M)
    if not match:
        raise ModelError(f"{source}: no line {name}")
    try:
        values = [float(value) for value in match.group(1).split()]
    except ValueError as error:
        raise ModelError(f"{source}: {name} is garbled") from error
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise ModelError(f"{source}: {name} is garbled")
    return values


def window(vd_cos, vd_sin, id_cos, id_sin, power):
    """Swing and equivalent input conductance and capacitance over one window.

    The four averages are the differential voltage and current multiplied by cos(wt) and sin(wt), so
    each phasor is 2(cos part - j sin part).
    """
    voltage = 2 * complex(vd_cos, -vd_sin)
    current = 2 * complex(id_cos, -id_sin)
    swing = abs(voltage)
    if swing <= 0:
        raise ModelError("no swing at the input")
    admittance = current / voltage
    return {"swing_v": swing, "power_w": power, "conductance_s": 2 * power / swing ** 2,
            "capacitance_f": admittance.imag / OMEGA}


def rectifier_window(vdd, current, vdd_early, vd_cos, vd_sin, id_cos, id_sin, power):
    """One hold of a rectifier run: its input window, the delivered current, VDD and its drift."""
    point = window(vd_cos, vd_sin, id_cos, id_sin, power)
    point.update(vdd_v=vdd, current_a=current, drift_v=vdd - vdd_early)
    return point


def fit_rectifier(groups, lowest_vdd=0.3, highest_vdd=2.2):
    """Rectifier table from groups of held-load points, each group at one EMF.

    A point whose VDD collapsed below lowest_vdd, because the swing cannot carry its load, or rose above
    highest_vdd, where the limiter would hold it, is left out. The swing falls a little as the load
    grows, so each point's VDD is referred to its group's mean swing with the slope between groups.
    """
    columns = []
    for group in groups:
        points = sorted((dict(point) for point in group if lowest_vdd <= point["vdd_v"] <= highest_vdd),
                        key=lambda point: point["current_a"])
        if len(points) < 2:
            raise ModelError("a rectifier run kept fewer than two points")
        columns.append(points)
    if len(columns) < 2:
        raise ModelError("the rectifier needs runs at two swings at least")
    columns.sort(key=lambda points: np.mean([point["swing_v"] for point in points]))
    swings = [float(np.mean([point["swing_v"] for point in points])) for points in columns]
    if np.any(np.diff(swings) <= 0):
        raise ModelError("two rectifier runs gave the same swing")

    def output(index, current):
        points = columns[index]
        currents = [point["current_a"] for point in points]
        voltages = [point["vdd_v"] for point in points]
        slope = (voltages[-1] - voltages[-2]) / (currents[-1] - currents[-2])
        if current > currents[-1]:
            return voltages[-1] + slope * (current - currents[-1])
        first = (voltages[1] - voltages[0]) / (currents[1] - currents[0])
        if current < currents[0]:
            return voltages[0] + first * (current - currents[0])
        return float(np.interp(current, currents, voltages))

    table = {key: [] for key in ["swing_v", "current_a", "vdd_v", "conductance_s", "capacitance_f"]}
    for index, points in enumerate(columns):
        neighbour = index + 1 if index + 1 < len(columns) else index - 1
        corrected = []
        for point in points:
            slope = (output(neighbour, point["current_a"]) - output(index, point["current_a"])) / (swings[neighbour] - swings[index])
            corrected.append(point["vdd_v"] + slope * (swings[index] - point["swing_v"]))
        if np.any(np.diff(corrected) >= 0):
            raise ModelError(f"the rectifier's output at a {swings[index]:.3f} V swing does not fall with load")
        table["swing_v"].append(swings[index])
        table["vdd_v"].append([float(value) for value in corrected])
        for key in ["current_a", "conductance_s", "capacitance_f"]:
            table[key].append([float(point[key]) for point in points])
    return table


def fit_tank(points):
    """The rest of the tank against the swing, from one window at each amplitude."""
    points = sorted(points, key=lambda point: point["swing_v"])
    return {"swing_v": [point["swing_v"] for point in points],
            "conductance_s": [point["conductance_s"] for point in points],
            "capacitance_f": [point["capacitance_f"] for point in points]}


def limiter_law(current, knee_v, log_knee_a, slope_v, series_ohm):
    return knee_v + slope_v * np.log1p(current / np.exp(log_knee_a)) + series_ohm * current


def fit_limiter(vdd, current, floor=1e-6, top=3e-3):
    """Diode law with a knee, fitted to the limiter's DC sweep from floor to top amperes.

    Above top the shunt saturates, which no diode law follows, so the sweep itself is kept for that range.
    """
    vdd = np.asarray(vdd, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (current > floor) & (current <= top)
    if keep.sum() < 4 or current.max() < top:
        raise ModelError(f"the limiter's sweep does not reach {top * 1e3:.3g} mA in enough points")
    v, i = vdd[keep], current[keep]

    # hold the knee current at the floor, since only Vk - Vs ln(Ik) is set by an exponential
    def law(current, knee_v, slope_v, series_ohm):
        return limiter_law(current, knee_v, math.log(floor), slope_v, series_ohm)

    guess = [float(np.interp(floor, i, v)), 0.02, 10.0]
    bounds = ([0.0, 1e-4, 0.0], [5.0, 1.0, 1e5])
    try:
        values, _ = curve_fit(law, i, v, p0=guess, bounds=bounds, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"the limiter's law did not fit: {error}") from error
    knee_v, slope_v, series_ohm = (float(value) for value in values)
    residual = float(np.max(np.abs(law(i, *values) - v)))
    above = vdd > float(law(top, *values))
    return {"knee_v": knee_v, "knee_a": floor, "slope_v": slope_v, "series_ohm": series_ohm,
            "top_a": top, "sweep_vdd_v": vdd[above].tolist(), "sweep_current_a": current[above].tolist()}, residual


def fit_switch(points):
    """Modulator switch admittance against VDD, from (vdd, conductance, capacitance) points."""
    points = sorted(points)
    return {"vdd_v": [point[0] for point in points], "conductance_s": [point[1] for point in points],
            "capacitance_f": [point[2] for point in points]}
