import numpy as np
import pytest

from measure import pce
from measure.waveform import WaveformError
from tests.cases.synthetic import rectifier_run, write_wrdata


def test_known_power_in_phase():
    result = pce.measure(rectifier_run(amplitude=0.6, current=50e-6))
    assert result["p_in_uw"] == pytest.approx(0.6 * 50 / 2, rel=2e-3)
    assert result["p_load_uw"] == pytest.approx(1.4 * 40, rel=1e-6)
    assert result["i_load_ua"] == pytest.approx(40, rel=1e-6)
    assert result["pce_pct"] == pytest.approx(100 * 1.4 * 40 / 15.0, rel=2e-3)


def test_doubled_current_halves_the_efficiency():
    single = pce.measure(rectifier_run(current=50e-6))["pce_pct"]
    double = pce.measure(rectifier_run(current=100e-6))["pce_pct"]
    assert double == pytest.approx(single / 2, rel=2e-3)


def test_quadrature_current_carries_no_power():
    with pytest.raises(WaveformError, match="not positive"):
        pce.measure(rectifier_run(phase=np.pi / 2 + 0.01))


def test_reversed_current_fails():
    with pytest.raises(WaveformError):
        pce.measure(rectifier_run(current=-50e-6))


def test_truncated_waveform_fails():
    with pytest.raises(WaveformError, match="fewer than"):
        pce.measure(rectifier_run(cycles=5))


def test_missing_column_fails(tmp_path):
    wave = rectifier_run()
    del wave["iload"]
    path = write_wrdata(tmp_path / "pce.dat", wave)
    assert pce.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert pce.main([str(tmp_path / "absent.dat")]) == 1


def test_file_is_read_back(tmp_path):
    path = write_wrdata(tmp_path / "pce.dat", rectifier_run())
    assert pce.main([str(path)]) == 0
