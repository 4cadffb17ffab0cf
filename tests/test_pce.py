import numpy as np
import pytest

from measure import pce
from measure.waveform import WaveformError
from tests.cases.synthetic import rectifier_run, write_wrdata


def with_rectifier(wave, current=45e-6):
    """Add the rectifier's current into VDD to a synthetic run."""
    wave["irect"] = np.full_like(wave["time"], current)
    return wave


def run(**keywords):
    current = keywords.pop("rectifier_current", 45e-6)
    return with_rectifier(rectifier_run(**keywords), current)


def test_known_power_in_phase():
    result = pce.measure(run(amplitude=0.6, current=50e-6))
    assert result["p_in_uw"] == pytest.approx(0.6 * 50 / 2, rel=2e-3)
    assert result["p_load_uw"] == pytest.approx(1.4 * 40, rel=1e-6)
    assert result["i_load_ua"] == pytest.approx(40, rel=1e-6)
    assert result["pce_pct"] == pytest.approx(100 * 1.4 * 40 / 15.0, rel=2e-3)


def test_known_rectifier_output():
    result = pce.measure(run(amplitude=0.6, current=50e-6, rectifier_current=45e-6))
    assert result["p_rect_uw"] == pytest.approx(1.4 * 45, rel=1e-6)
    assert result["rect_pce_pct"] == pytest.approx(100 * 1.4 * 45 / 15.0, rel=2e-3)


def test_doubled_rectifier_current_doubles_its_share():
    single = pce.measure(run(rectifier_current=45e-6))["rect_pce_pct"]
    double = pce.measure(run(rectifier_current=90e-6))["rect_pce_pct"]
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_doubled_current_halves_the_efficiency():
    single = pce.measure(run(current=50e-6))["pce_pct"]
    double = pce.measure(run(current=100e-6))["pce_pct"]
    assert double == pytest.approx(single / 2, rel=2e-3)


def test_last_cycles_only():
    # Double the input current over the last 100 cycles only: the figures must follow them alone.
    wave = run(current=50e-6, cycles=300)
    late = wave["time"] >= 200 / 922e6
    wave["i(vrectp)"] = np.where(late, 2 * wave["i(vrectp)"], wave["i(vrectp)"])
    wave["i(vrectn)"] = np.where(late, 2 * wave["i(vrectn)"], wave["i(vrectn)"])
    result = pce.measure(wave)
    assert result["cycles"] == 100
    assert result["p_in_uw"] == pytest.approx(0.6 * 100 / 2, rel=5e-3)


def test_quadrature_current_carries_no_power():
    with pytest.raises(WaveformError, match="not positive"):
        pce.measure(run(phase=np.pi / 2 + 0.01))


def test_reversed_current_fails():
    with pytest.raises(WaveformError):
        pce.measure(run(current=-50e-6))


def test_reversed_rectifier_current_fails():
    with pytest.raises(WaveformError, match="rectifier output"):
        pce.measure(run(rectifier_current=-5e-6))


def test_truncated_waveform_fails():
    with pytest.raises(WaveformError, match="fewer than"):
        pce.measure(run(cycles=5))


def test_missing_column_fails(tmp_path):
    wave = run()
    del wave["iload"]
    path = write_wrdata(tmp_path / "pce.dat", wave)
    assert pce.main([str(path)]) == 1


def test_missing_rectifier_column_fails(tmp_path):
    wave = run()
    del wave["irect"]
    path = write_wrdata(tmp_path / "pce.dat", wave)
    assert pce.main([str(path)]) == 1


def test_garbled_value_fails(tmp_path):
    path = write_wrdata(tmp_path / "pce.dat", run())
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert pce.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert pce.main([str(tmp_path / "absent.dat")]) == 1


def test_file_is_read_back(tmp_path, capsys):
    path = write_wrdata(tmp_path / "pce.dat", run())
    assert pce.main([str(path)]) == 0
    assert "rect_pce_pct = " in capsys.readouterr().out
