import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit
from model.frontend_model import (OMEGA, FrontEnd, Limiter, Link, ModelError, Rectifier, TankRest,
                                  divider_sigma, from_parameters)

CASES = Path(__file__).parent / "cases"
LINK = Link(source_ohm=5.0, coil_ohm=1.42, coil_h=7.35e-9, coil_f=49e-15)


def tuned_capacitance():
    return 1 / (OMEGA ** 2 * LINK.coil_h) - LINK.coil_f


def flat_rectifier(voc_per_volt=2.5, rout=1000.0, g0=0.0, c0=0.0):
    swings = [0.4, 0.8]
    currents = [20e-6, 80e-6]
    return Rectifier(swing_v=swings, current_a=[currents] * 2,
                     vdd_v=[[voc_per_volt * swing - rout * current for current in currents] for swing in swings],
                     conductance_s=[[g0, g0]] * 2, capacitance_f=[[c0, c0]] * 2)


def quiet_limiter():
    return Limiter(knee_v=5.0, knee_a=1e-6, slope_v=0.02, series_ohm=0.0)


# link and tank

def test_tuned_tank_multiplies_the_emf_by_its_q():
    swing = LINK.swing(0.1, 1j * OMEGA * tuned_capacitance())
    q = OMEGA * LINK.coil_h / (LINK.source_ohm + LINK.coil_ohm)
    assert swing == pytest.approx(0.1 * q, rel=1e-6)


def test_tank_conductance_lowers_the_swing_as_series_loss():
    conductance = 1e-3
    swing = LINK.swing(0.1, conductance + 1j * OMEGA * tuned_capacitance())
    series = (OMEGA * LINK.coil_h) ** 2 * conductance
    expected = 0.1 * OMEGA * LINK.coil_h / (LINK.source_ohm + LINK.coil_ohm + series)
    assert swing == pytest.approx(expected, rel=0.01)


def test_loaded_q_of_the_bare_link():
    q = LINK.loaded_q(1j * OMEGA * tuned_capacitance())
    assert q == pytest.approx(OMEGA * 7.35e-9 / 6.42, rel=1e-6)


# rectifier and limiter

def test_rectifier_thevenin_output():
    rectifier = flat_rectifier()
    assert rectifier.current(0.6, 1.46) == pytest.approx(40e-6, rel=1e-9)
    assert rectifier.current(0.6, 1.6) == 0.0


def test_rectifier_continues_past_its_swings_and_currents():
    rectifier = flat_rectifier()
    assert rectifier.open_circuit(1.0) == pytest.approx(2.5, rel=1e-9)
    assert rectifier.output_resistance(0.6) == pytest.approx(1000.0, rel=1e-9)


def test_rectifier_refuses_an_output_that_rises_with_load():
    with pytest.raises(ModelError):
        Rectifier(swing_v=[0.4, 0.8], current_a=[[20e-6, 80e-6]] * 2, vdd_v=[[1.0, 1.1], [2.0, 1.9]],
                  conductance_s=[[0.0, 0.0]] * 2, capacitance_f=[[0.0, 0.0]] * 2)


def test_rectifier_admittance_sign():
    admittance = flat_rectifier(g0=1e-3, c0=1e-12).admittance(0.6, 0.0)
    assert admittance.real == pytest.approx(1e-3)
    assert admittance.imag == pytest.approx(OMEGA * 1e-12)


def test_limiter_law_and_its_inverse():
    limiter = Limiter(knee_v=1.6, knee_a=1e-6, slope_v=0.02, series_ohm=10.0)
    assert limiter.voltage(1e-6) == pytest.approx(1.6 + 0.02 * math.log(2) + 1e-5)
    assert limiter.current(float(limiter.voltage(2e-3))) == pytest.approx(2e-3, rel=1e-6)
    assert limiter.current(1.0) == 0.0


def test_limiter_follows_its_sweep_above_the_fit():
    limiter = Limiter(knee_v=1.6, knee_a=1e-6, slope_v=0.02, series_ohm=10.0, top_a=3e-3,
                      sweep_vdd_v=[1.9, 2.0], sweep_current_a=[6e-3, 8e-3])
    assert limiter.current(1.95) == pytest.approx(7e-3)


# whole model

def frontend(**changes):
    tank = TankRest(swing_v=[0.4, 0.8], conductance_s=[0.0, 0.0], capacitance_f=[tuned_capacitance()] * 2)
    parts = dict(link=LINK, tank=tank,
                 rectifier=flat_rectifier(), limiter=quiet_limiter(), rest_vdd_v=[0.0, 3.0],
                 rest_current_a=[0.0, 0.0], reservoir_f=1e-9)
    parts.update(changes)
    return FrontEnd(**parts)


def test_solve_meets_the_thevenin_line():
    model = frontend()
    result = model.solve(0.02, 40e-6)
    swing = 0.02 * OMEGA * LINK.coil_h / 6.42
    assert result["swing_v"] == pytest.approx(swing, rel=1e-5)
    assert result["vdd_v"] == pytest.approx(2.5 * swing - 1000 * 40e-6, abs=1e-5)


def test_solve_counts_the_other_blocks():
    model = frontend(rest_current_a=[10e-6, 10e-6])
    lighter = frontend().solve(0.02, 40e-6)["vdd_v"]
    assert model.solve(0.02, 40e-6)["vdd_v"] == pytest.approx(lighter - 1000 * 10e-6, abs=1e-5)


def test_solve_fails_without_enough_drive():
    with pytest.raises(ModelError):
        frontend().solve(1e-5, 40e-6)


def test_reservoir_droops_at_the_load_over_its_capacitance_with_no_swing():
    model = frontend(switch_vdd_v=[0.0, 3.0], switch_conductance_s=[10.0, 10.0], switch_capacitance_f=[0.0, 0.0])
    rate = model.droop_rate(0.02, 1.4, 40e-6, switch_on=True)
    assert rate == pytest.approx(-40e-6 / 1e-9, rel=1e-3)


def test_divider_sigma_of_four_equal_units():
    sigma = divider_sigma([(1.0, 1.41, 430.0)] * 4, 0.0206, 3)
    unit = 0.0206 / math.sqrt(1.41 * 430)
    assert sigma == pytest.approx(unit * math.sqrt(3) / 2, rel=1e-9)


def test_divider_sigma_grows_as_the_units_shrink():
    wide = divider_sigma([(1.0, 1.41, 430.0)] * 4, 0.0206, 3)
    narrow = divider_sigma([(1.0, 0.35, 107.0)] * 4, 0.0206, 3)
    assert narrow == pytest.approx(wide * math.sqrt(1.41 * 430 / (0.35 * 107)), rel=1e-9)


# fits on synthetic block runs

def held_loads(swing, voc, rout, currents=(20e-6, 80e-6, 1e-3)):
    return [{"swing_v": swing, "vdd_v": voc - rout * current, "current_a": current,
             "conductance_s": 1e-3 + 2.0 * current, "capacitance_f": 1e-12 - 1e-9 * current} for current in currents]


def test_rectifier_fit_recovers_its_thevenin_source():
    rectifier = Rectifier(**fit.fit_rectifier([held_loads(0.6, 1.5, 1000.0), held_loads(0.5, 1.25, 1200.0)]))
    assert rectifier.swing_v == pytest.approx([0.5, 0.6])
    assert rectifier.open_circuit(0.5) == pytest.approx(1.25)
    assert rectifier.output_resistance(0.6) == pytest.approx(1000.0)
    assert rectifier.current(0.55, 1.375 - 1100.0 * 50e-6) == pytest.approx(50e-6, rel=1e-6)
    assert rectifier.admittance(0.6, 40e-6).real == pytest.approx(1e-3 + 80e-6)
    assert rectifier.admittance(0.6, 40e-6).imag == pytest.approx(OMEGA * (1e-12 - 40e-15))


def test_rectifier_fit_refers_each_point_to_its_swing():
    # a plane V = 2.5 A - 1000 I, sampled at swings that fall with the load as on the tank
    groups = []
    for swing in (0.5, 0.6):
        group = []
        for current, sag in [(20e-6, 0.0), (80e-6, 0.01)]:
            group.append({"swing_v": swing - sag, "vdd_v": 2.5 * (swing - sag) - 1000 * current, "current_a": current,
                          "conductance_s": 0.0, "capacitance_f": 0.0})
        groups.append(group)
    rectifier = Rectifier(**fit.fit_rectifier(groups))
    assert rectifier.output(0.55, 40e-6) == pytest.approx(2.5 * 0.55 - 0.04, abs=1e-9)


def test_rectifier_fit_drops_a_collapsed_point():
    points = held_loads(0.4, 1.0, 1000.0)
    points[-1]["vdd_v"] = 0.05
    table = fit.fit_rectifier([points, held_loads(0.6, 1.5, 1000.0)])
    assert len(table["current_a"][0]) == 2


def test_rectifier_fit_refuses_a_rising_output():
    group = [{"swing_v": 0.6, "vdd_v": vdd, "current_a": current, "conductance_s": 0.0, "capacitance_f": 0.0}
             for vdd, current in [(1.2, 10e-6), (1.4, 50e-6)]]
    with pytest.raises(ModelError):
        fit.fit_rectifier([group, group])


def test_limiter_fit_recovers_its_law():
    current = np.logspace(-7, -2, 200)
    vdd = 1.55 + 0.02 * np.log1p(current / 1e-6) + 12.0 * current
    parameters, residual = fit.fit_limiter(vdd, current)
    assert parameters["knee_v"] == pytest.approx(1.55, abs=1e-4)
    assert parameters["slope_v"] == pytest.approx(0.02, rel=1e-3)
    assert parameters["series_ohm"] == pytest.approx(12.0, rel=1e-2)
    assert residual < 1e-4


def test_rectifier_window_gives_conductance_and_capacitance():
    swing, conductance, capacitance = 0.6, 1.2e-3, 1.1e-12
    # v = A cos(wt) and i = G A cos(wt) - w C A sin(wt), averaged against cos and sin
    point = fit.rectifier_window(1.4, 40e-6, 1.399, swing / 2, 0.0, conductance * swing / 2,
                                 -OMEGA * capacitance * swing / 2, conductance * swing ** 2 / 2)
    assert point["swing_v"] == pytest.approx(swing)
    assert point["conductance_s"] == pytest.approx(conductance)
    assert point["capacitance_f"] == pytest.approx(capacitance)
    assert point["drift_v"] == pytest.approx(1e-3)


# missing or garbled block runs

def test_missing_figure_fails():
    with pytest.raises(ModelError):
        fit.read_figures("reservoir = 1e-9\n", ["reservoir_f"])


def test_garbled_figure_fails():
    with pytest.raises(ModelError):
        fit.read_figures("reservoir_f = 9.6e-1O\n", ["reservoir_f"])


def test_figure_printed_twice_fails():
    with pytest.raises(ModelError):
        fit.read_figures("env_noise_v = 1e-4\nenv_noise_v = 2e-4\n", ["env_noise_v"])


def test_garbled_hold_fails():
    output = "hold1 = 1.4 4e-05 1.4 0.3 0.0 1e-4 -2e-3 1e-5\nhold2 = 1.2 nan 1.2 0.3 0.0 1e-4 -2e-3 1e-5\n"
    with pytest.raises(ModelError):
        bench.holds(output, "rectifier_600mv")


def test_missing_hold_fails():
    with pytest.raises(ModelError):
        bench.holds("hold1 = 1.4 4e-05 1.4 0.3 0.0 1e-4 -2e-3 1e-5\n", "rectifier_600mv")


def test_garbled_sweep_fails():
    with pytest.raises(ModelError):
        bench.read_table(CASES / "model_sweep_garbled.dat", ["limiter_a", "rest_a"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ModelError):
        bench.read_table(tmp_path / "supply_sweep.dat", ["limiter_a", "rest_a"])


def test_incomplete_parameters_fail():
    with pytest.raises(ModelError):
        from_parameters({"link": {"source_ohm": 5.0}})


def test_divider_chain_from_a_netlist():
    netlist = (".subckt divider vdd vss en div_out\n"
               "xr1 vdd n1 vss sky130_fd_pr__res_high_po w=1.41 l=430\n"
               "xr2 n1 div_out vss sky130_fd_pr__res_high_po w=1.41 l=430\n"
               "xr3 div_out tail vss sky130_fd_pr__res_high_po w=1.41 l=215\n"
               ".ends\n")
    units, tap = bench.divider_units(netlist)
    assert tap == 2
    assert [unit[2] for unit in units] == [430.0, 430.0, 215.0]
