"""Front end model equations"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

CARRIER_HZ = 922e6
OMEGA = 2 * math.pi * CARRIER_HZ


class ModelError(Exception):
    """Parameters that the model cannot use, or an operating point it cannot find."""


@dataclass
class Link:
    source_ohm: float
    coil_ohm: float
    coil_h: float
    coil_f: float

    def series_impedance(self):
        return self.source_ohm + self.coil_ohm + 1j * OMEGA * self.coil_h

    def swing(self, emf, tank_admittance):
        """Peak differential swing at the coil for an EMF peak and the admittance across the coil."""
        load = tank_admittance + 1j * OMEGA * self.coil_f
        return abs(emf / (1 + self.series_impedance() * load))

    def loaded_q(self, tank_admittance):
        """Q of the coil with the source and the tank's conductance taken into series near resonance."""
        load = tank_admittance + 1j * OMEGA * self.coil_f
        return OMEGA * self.coil_h / (self.source_ohm + self.coil_ohm + (OMEGA * self.coil_h) ** 2 * load.real)


def _interpolate(x, xs, ys):
    """Piecewise-linear in x, continued linearly past both ends."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if len(xs) == 1:
        return float(ys[0])
    if x <= xs[0]:
        return float(ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]))
    if x >= xs[-1]:
        return float(ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
    return float(np.interp(x, xs, ys))


@dataclass
class TankRest:
    """Every block on the tank but the rectifier, as a conductance and capacitance against the swing."""
    swing_v: list
    conductance_s: list
    capacitance_f: list

    def admittance(self, swing):
        return (_interpolate(swing, self.swing_v, self.conductance_s)
                + 1j * OMEGA * _interpolate(swing, self.swing_v, self.capacitance_f))


@dataclass
class Rectifier:
    """Output voltage and input admittance against the delivered current, tabulated at a few swings.

    At each fitted swing the output follows V(I), piecewise linear in the delivered current I and continued
    past its ends, so two points make it a Thevenin source, V = Voc - Rout I. Between swings every column
    is interpolated linearly in A. The input is G(A, I) + jwC(A, I) in the same way.
    """
    swing_v: list
    current_a: list
    vdd_v: list
    conductance_s: list
    capacitance_f: list

    def __post_init__(self):
        columns = [self.current_a, self.vdd_v, self.conductance_s, self.capacitance_f]
        if len(self.swing_v) < 2 or any(len(column) != len(self.swing_v) for column in columns):
            raise ModelError("the rectifier needs the same number of swings, at least two, in every column")
        if np.any(np.diff(self.swing_v) <= 0):
            raise ModelError("the rectifier's swings must increase")
        for currents, voltages in zip(self.current_a, self.vdd_v):
            if len(currents) < 2 or len(voltages) != len(currents) or np.any(np.diff(currents) <= 0):
                raise ModelError("each rectifier swing needs two or more increasing currents")
            if np.any(np.diff(voltages) >= 0):
                raise ModelError("the rectifier's output must fall with its current at every swing")

    def _table(self, values, swing, current):
        at_each = [_interpolate(current, currents, column) for currents, column in zip(self.current_a, values)]
        return _interpolate(swing, self.swing_v, at_each)

    def output(self, swing, current):
        return self._table(self.vdd_v, swing, current)

    def open_circuit(self, swing):
        return self.output(swing, 0.0)

    def output_resistance(self, swing, current=40e-6):
        return (self.output(swing, 0.0) - self.output(swing, current)) / current

    def current(self, swing, vdd, ceiling=1.0):
        """Current delivered into vdd, held at ceiling amperes far past the table.

        A rectifier never takes current back from its output.
        """
        if vdd >= self.output(swing, 0.0):
            return 0.0
        if self.output(swing, ceiling) > vdd:
            return ceiling
        upper = 1e-3
        while self.output(swing, upper) > vdd:
            upper *= 4
        return brentq(lambda current: self.output(swing, current) - vdd, 0.0, upper, xtol=1e-12)

    def admittance(self, swing, current):
        conductance = self._table(self.conductance_s, swing, current)
        capacitance = self._table(self.capacitance_f, swing, current)
        return max(conductance, 0.0) + 1j * OMEGA * capacitance


@dataclass
class Limiter:
    """Diode law with a knee, V = Vk + Vs ln(1 + I/Ik) + Rs I, up to top amperes.

    Above top the current follows the DC sweep, because the shunt saturates there.
    """
    knee_v: float
    knee_a: float
    slope_v: float
    series_ohm: float
    top_a: float = math.inf
    sweep_vdd_v: list = field(default_factory=list)
    sweep_current_a: list = field(default_factory=list)

    def voltage(self, current):
        return self.knee_v + self.slope_v * np.log1p(current / self.knee_a) + self.series_ohm * current

    def current(self, vdd):
        if vdd <= self.voltage(0.0):
            return 0.0
        if vdd > self.voltage(self.top_a) and self.sweep_vdd_v:
            return float(np.interp(vdd, [self.voltage(self.top_a)] + list(self.sweep_vdd_v),
                                   [self.top_a] + list(self.sweep_current_a)))
        upper = 1e-3
        while self.voltage(upper) < vdd:
            upper *= 10
        return brentq(lambda current: self.voltage(current) - vdd, 0.0, upper, xtol=1e-15, rtol=1e-12)


@dataclass
class FrontEnd:
    link: Link
    tank: TankRest
    rectifier: Rectifier
    limiter: Limiter
    rest_vdd_v: list
    rest_current_a: list
    reservoir_f: float = 0.0
    switch_vdd_v: list = field(default_factory=list)
    switch_conductance_s: list = field(default_factory=list)
    switch_capacitance_f: list = field(default_factory=list)

    def supply_current(self, vdd, load):
        """Everything that vdd feeds: the load, the limiter and the other blocks."""
        rest = float(np.interp(vdd, self.rest_vdd_v, self.rest_current_a))
        return load + self.limiter.current(vdd) + max(rest, 0.0)

    def tank_admittance(self, swing, current, switch_on=False, vdd=None):
        admittance = self.tank.admittance(swing) + self.rectifier.admittance(swing, current)
        if switch_on:
            admittance += self.switch_admittance(vdd)
        return admittance

    def switch_admittance(self, vdd):
        if not self.switch_vdd_v:
            raise ModelError("the model has no modulator parameters")
        conductance = float(np.interp(vdd, self.switch_vdd_v, self.switch_conductance_s))
        capacitance = float(np.interp(vdd, self.switch_vdd_v, self.switch_capacitance_f))
        return conductance + 1j * OMEGA * capacitance

    def swing_at(self, emf, current, switch_on=False, vdd=None):
        """Swing that the tank settles to when the rectifier delivers the given current."""
        def mismatch(swing):
            return swing - self.link.swing(emf, self.tank_admittance(swing, current, switch_on, vdd))

        upper = max(emf * 100, 1e-3)
        if mismatch(upper) < 0:
            raise ModelError(f"no tank swing found for {emf:.4g} V of EMF")
        return brentq(mismatch, 1e-6, upper, xtol=1e-9)

    def solve(self, emf, load=40e-6):
        """Settled VDD, swing and rectifier current at an EMF peak and a load current."""
        def balance(vdd):
            current = self.supply_current(vdd, load)
            swing = self.swing_at(emf, current)
            return self.rectifier.current(swing, vdd) - current

        low, high = 0.05, 3.0
        if balance(low) <= 0:
            raise ModelError(f"the rectifier cannot carry {load * 1e6:.3g} uA at {emf:.4g} V of EMF")
        vdd = brentq(balance, low, high, xtol=1e-7)
        current = self.supply_current(vdd, load)
        swing = self.swing_at(emf, current)
        return {"vdd_v": vdd, "swing_v": swing, "current_a": current}

    def droop_rate(self, emf, vdd, load, switch_on):
        """dV/dt of the reservoir with the tank swing settled at this VDD."""
        if self.reservoir_f <= 0:
            raise ModelError("the model has no reservoir capacitance")
        drawn = self.supply_current(vdd, load)
        delivered = 0.0
        for _ in range(20):
            swing = self.swing_at(emf, delivered, switch_on, vdd)
            update = self.rectifier.current(swing, vdd)
            if abs(update - delivered) < 1e-9:
                break
            delivered = 0.5 * (delivered + update)
        return (delivered - drawn) / self.reservoir_f

    def rate_tables(self, emf, load, vdd_grid):
        """dV/dt against VDD with the modulator off and on, for quick integration."""
        off = np.array([self.droop_rate(emf, vdd, load, False) for vdd in vdd_grid])
        on = np.array([self.droop_rate(emf, vdd, load, True) for vdd in vdd_grid])
        return off, on

    def supply_through(self, emf, pattern, step, load=40e-6, vdd_start=None, resolution=10e-9):
        """VDD over a sequence of modulator states (True is on), each lasting one step."""
        vdd = self.solve(emf, load)["vdd_v"] if vdd_start is None else vdd_start
        grid = np.linspace(0.3, max(vdd, 2.0) + 0.05, 60)
        off, on = self.rate_tables(emf, load, grid)
        substeps = max(int(np.ceil(step / resolution)), 1)
        trace = [vdd]
        for state in pattern:
            rates = on if state else off
            for _ in range(substeps):
                vdd += float(np.interp(vdd, grid, rates)) * step / substeps
            trace.append(vdd)
        return np.array(trace)

    def on_time_to(self, emf, floor, load=40e-6, resolution=10e-9, limit=1e-3):
        """Modulator on-time after which VDD, from its settled value, first reaches floor."""
        vdd = self.solve(emf, load)["vdd_v"]
        if vdd <= floor:
            return 0.0
        grid = np.linspace(min(floor, vdd) - 0.05, vdd + 0.01, 40)
        on = np.array([self.droop_rate(emf, level, load, True) for level in grid])
        elapsed = 0.0
        while vdd > floor:
            rate = float(np.interp(vdd, grid, on))
            if rate >= 0 or elapsed > limit:
                return float("inf")
            vdd += rate * resolution
            elapsed += resolution
        return elapsed


def divider_sigma(units, mismatch_coefficient, tap):
    """Relative sigma of a series divider's ratio from the kit's sheet-resistance mismatch.

    units are (resistance, width_um, length_um) from the top of the chain down, and the ratio is taken
    across the units from index tap to the bottom. Each unit has a relative sigma of
    mismatch_coefficient/sqrt(W L).
    """
    resistance = np.array([unit[0] for unit in units], dtype=float)
    area = np.array([unit[1] * unit[2] for unit in units], dtype=float)
    sigma = mismatch_coefficient / np.sqrt(area)
    bottom = np.zeros(len(units), dtype=bool)
    bottom[tap:] = True
    sensitivity = resistance * bottom / resistance[bottom].sum() - resistance / resistance.sum()
    return float(np.sqrt(np.sum((sensitivity * sigma) ** 2)))


def from_parameters(parameters):
    """A FrontEnd from the parameters that the model bench writes."""
    try:
        link = Link(**parameters["link"])
        rectifier = Rectifier(**parameters["rectifier"])
        limiter = Limiter(**parameters["limiter"])
        tank = TankRest(**parameters["tank"])
        rest = parameters["rest"]
        switch = parameters.get("switch", {})
        return FrontEnd(link=link, tank=tank, rectifier=rectifier, limiter=limiter, rest_vdd_v=rest["vdd_v"], rest_current_a=rest["current_a"],
                        reservoir_f=parameters.get("reservoir_f", 0.0), switch_vdd_v=switch.get("vdd_v", []),
                        switch_conductance_s=switch.get("conductance_s", []),
                        switch_capacitance_f=switch.get("capacitance_f", []))
    except (KeyError, TypeError) as error:
        raise ModelError(f"incomplete model parameters: {error}") from error
