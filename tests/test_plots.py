# ------------------------------------------------------------------------------
# test_plots.py    datasheet curves and their readings
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from jerkfree import model, plots
from jerkfree.plots import PlotError


def write_wave(path, tau, start=-0.25, final=0.25):
    time = np.arange(0, plots.PHASE2_END + 4e-6, 1e-9)
    vx = np.where(time < plots.PHASE2_START, start,
                  final + (start - final) * np.exp(-np.clip(time - plots.PHASE2_START, 0, None) / tau))
    np.savetxt(path, np.column_stack([time, vx]))


def test_full_scale_sine_reads_zero_dbfs():
    assert plots.dbfs(np.array([0.125]))[0] == pytest.approx(0.0)
    assert plots.dbfs(np.array([0.125 / 4]))[0] == pytest.approx(-6.02, abs=0.01)


def test_settling_error_of_a_known_exponential(tmp_path):
    window = plots.PHASE2_END - plots.PHASE2_START
    write_wave(tmp_path / "wave.txt", window / math.log(2000))
    error = plots.plot_settling(tmp_path / "wave.txt", tmp_path / "settling.png", "test")
    assert error == pytest.approx(0.05, rel=0.02)
    write_wave(tmp_path / "slow.txt", window / math.log(1000), start=0.25, final=-0.25)
    assert plots.plot_settling(tmp_path / "slow.txt", tmp_path / "slow.png", "test") == pytest.approx(0.1, rel=0.02)


def test_short_or_missing_waveform_fails(tmp_path):
    np.savetxt(tmp_path / "short.txt", np.column_stack([np.arange(20) * 1e-9, np.zeros(20)]))
    for name in ("short.txt", "none.txt"):
        with pytest.raises(PlotError):
            plots.plot_settling(tmp_path / name, tmp_path / "out.png", "test")


def test_calibration_trace_of_the_ideal_loop():
    code, trace, residual = plots.calibration_trace(model.ideal_parameters(), 3.3)
    assert code == 39 and residual == pytest.approx(0.2, abs=1e-9)
    assert trace[0].code == 32 and trace[0].kept
    code, _, residual = plots.calibration_trace(model.ideal_parameters(), -3.3)
    assert code == 25 and residual == pytest.approx(-0.2, abs=1e-9)


def test_sndr_falls_with_the_input_level():
    parameters = model.ideal_parameters()
    high = plots.sndr_at(parameters, -6)
    low = plots.sndr_at(parameters, -46)
    assert 80 < high < 90
    assert high - low == pytest.approx(40, abs=6)


def test_garbled_parameters_and_spectrum_fail(tmp_path):
    (tmp_path / "bad.json").write_text("{not json")
    parameters = model.ideal_parameters()
    del parameters["a1"]
    (tmp_path / "short.json").write_text(json.dumps(parameters))
    (tmp_path / "spectrum.txt").write_text("1 2\n3 x\n")
    for name in ("bad.json", "short.json", "none.json"):
        with pytest.raises(PlotError):
            plots.read_parameters(tmp_path / name)
    with pytest.raises(PlotError):
        plots.read_model_spectrum(tmp_path / "spectrum.txt")


def test_missing_run_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "none"), str(tmp_path / "out"), "--label", "test"]) == 1
