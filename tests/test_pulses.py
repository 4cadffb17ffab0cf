import os

import numpy as np
import pytest

from measure import pulses
from measure.waveform import WaveformError, read_wrdata
from tests.cases.synthetic import demod_run, write_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(**kwargs):
    wave = demod_run(**kwargs)
    return pulses.measure(wave["time"], wave["v(vdd)"], wave["v(demod_out)"], wave["v(env)"])


def test_one_notch_gives_one_pulse_of_its_width():
    result = run()
    assert result["pulses"] == 1
    assert result["width_us"] == pytest.approx(3.0, abs=0.01)
    assert result["notch_width_us"] == pytest.approx(3.0, abs=0.01)


def test_half_width_pulse_is_measured_as_half():
    result = run(rises=(11.8e-6,))
    assert result["width_us"] == pytest.approx(1.5, abs=0.01)


def test_inverted_output_counts_nothing():
    result = run(falls=(13.3e-6,), rises=(10.3e-6,), low_from_start=True)
    assert result["pulses"] == 0


def test_stuck_low_counts_nothing():
    result = run(falls=(), rises=(), low_from_start=True)
    assert result["pulses"] == 0


def test_low_from_start_rising_late_counts_nothing():
    result = run(falls=(), rises=(13.3e-6,), low_from_start=True)
    assert result["pulses"] == 0


def test_never_rising_after_the_notch_counts_nothing():
    result = run(rises=())
    assert result["pulses"] == 0


def test_supply_that_never_reaches_1v2_counts_nothing():
    wave = demod_run()
    wave["v(vdd)"] = np.minimum(wave["v(vdd)"], 1.1)
    wave["v(demod_out)"] = np.minimum(wave["v(demod_out)"], 1.1)
    result = pulses.measure(wave["time"], wave["v(vdd)"], wave["v(demod_out)"], wave["v(env)"])
    assert result["pulses"] == 0


def test_low_before_vdd_is_up_is_not_a_pulse():
    result = run(falls=(0.5e-6, 10.3e-6), rises=(2e-6, 13.3e-6))
    assert result["pulses"] == 1


def test_pulse_before_the_counting_time_is_left_out_and_counted_without_it():
    wave = demod_run(falls=(5e-6, 10.3e-6), rises=(6.5e-6, 13.3e-6))
    args = (wave["time"], wave["v(vdd)"], wave["v(demod_out)"], wave["v(env)"])
    assert pulses.measure(*args)["pulses"] == 2
    later = pulses.measure(*args, count_from=7e-6)
    assert later["pulses"] == 1
    assert later["width_us"] == pytest.approx(3.0, abs=0.01)


def test_counting_time_inside_the_guard_counts_nothing():
    wave = demod_run()
    result = pulses.measure(wave["time"], wave["v(vdd)"], wave["v(demod_out)"], wave["v(env)"], count_from=9e-6)
    assert result["pulses"] == 0


def test_command_line_takes_the_counting_time(tmp_path, capsys):
    wave = demod_run(falls=(5e-6, 10.3e-6), rises=(6.5e-6, 13.3e-6))
    path = write_wrdata(str(tmp_path / "notch.dat"), wave)
    assert pulses.main([path, "--count-from-us", "7"]) == 0
    assert "pulses = 1" in capsys.readouterr().out


def test_glitch_gives_two_pulses_and_worst_width_in_either_order():
    first = run(falls=(10.3e-6, 12.3e-6), rises=(11.3e-6, 13.3e-6))
    assert first["pulses"] == 2
    assert first["width_us"] == pytest.approx(1.0, abs=0.01)
    wide_first = run(falls=(10.3e-6, 12.9e-6), rises=(12.7e-6, 13.3e-6))
    narrow_first = run(falls=(10.3e-6, 10.9e-6), rises=(10.7e-6, 13.3e-6))
    assert wide_first["width_us"] == pytest.approx(0.4, abs=0.01)
    assert narrow_first["width_us"] == pytest.approx(0.4, abs=0.01)
    long_first = run(falls=(10.2e-6, 13.2e-6), rises=(12.8e-6, 13.8e-6))
    short_first = run(falls=(10.2e-6, 12.2e-6), rises=(10.8e-6, 13.8e-6))
    assert long_first["width_us"] == pytest.approx(0.6, abs=0.01)
    assert short_first["width_us"] == pytest.approx(0.6, abs=0.01)


def test_lowest_supply_is_read_from_the_notch_on():
    wave = demod_run()
    time = wave["time"]
    wave["v(vdd)"][(time > 5e-6) & (time < 6e-6)] = 1.0
    wave["v(vdd)"][(time > 11e-6) & (time < 12e-6)] = 1.15
    result = pulses.measure(time, wave["v(vdd)"], wave["v(demod_out)"], wave["v(env)"])
    assert result["vdd_notch_min_v"] == pytest.approx(1.15)


def test_envelope_without_notch_fails():
    wave = demod_run()
    wave["v(env)"] = np.full_like(wave["time"], 0.1)
    with pytest.raises(WaveformError):
        pulses.measure(wave["time"], wave["v(vdd)"], wave["v(demod_out)"], wave["v(env)"])


def test_truncated_waveform_fails(tmp_path):
    wave = demod_run()
    keep = wave["time"] < 11e-6
    path = write_wrdata(tmp_path / "cut.dat", {name: value[keep] for name, value in wave.items()})
    assert pulses.main([str(path)]) == 1


def test_file_is_read_back(tmp_path):
    path = write_wrdata(tmp_path / "good.dat", demod_run())
    assert pulses.main([str(path)]) == 0


def test_missing_file_fails(tmp_path):
    assert pulses.main([str(tmp_path / "absent.dat")]) == 1


def test_garbled_line_fails():
    with pytest.raises(WaveformError, match="line 7"):
        read_wrdata(os.path.join(CASES, "garbled.dat"), ["v(vdd)", "v(demod_out)", "v(env)"])
    assert pulses.main([os.path.join(CASES, "garbled.dat")]) == 1


def test_missing_column_fails(tmp_path):
    wave = demod_run()
    del wave["v(env)"]
    path = write_wrdata(tmp_path / "short.dat", wave)
    assert pulses.main([str(path)]) == 1


def test_relative_path_is_read_from_the_run_folder(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "notch.dat", demod_run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulses.main(["notch.dat"]) == 0
