# ------------------------------------------------------------------------------
# test_comparator.py    threshold and hysteresis of the comparator ramp
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from jerkfree import comparator
from jerkfree.modelrun import BenchError

VDD = 1.2
PERIOD = 2e-6


def ramp(rise=64, span=2e-3):
    # decisions land between the points of the two slopes, as in the deck
    up = -span + 2 * span * (np.arange(rise) + 0.75) / rise
    down = span - 2 * span * (np.arange(rise) + 0.75) / rise
    return np.concatenate([up, down])


def comparator_bits(inputs, offset, hysteresis, last=0):
    bits = []
    for value in inputs:
        last = int(value > offset + (hysteresis if last == 0 else -hysteresis) / 2)
        bits.append(last)
    return np.array(bits)


def write_record(path, levels, bits, points=100):
    """wrdata columns of PHC, D and yp - yn, D settling 10 ns after each PHC edge."""
    levels, bits = np.asarray(levels), np.asarray(bits)
    times = np.linspace(0, PERIOD * (len(levels) + 0.5), points * (len(levels) + 1) // 2 * 2, endpoint=False)
    cycle = np.minimum((times // PERIOD).astype(int), len(levels) - 1)
    phase = times / PERIOD - times // PERIOD
    clock = np.where((phase >= 0.5) & (times < PERIOD * len(levels)), VDD, 0.0)
    before = np.concatenate([[0], bits])[cycle]
    output = np.where(phase >= 0.5 + 10e-9 / PERIOD, bits[cycle], before) * VDD
    sensed = levels[cycle]
    np.savetxt(path, np.column_stack([times, clock, times, output, times, sensed]))
    return path


def alternating(count=8):
    levels = np.where(np.arange(count) % 2, -1e-3, 1e-3)
    return levels, (levels > 0).astype(int)


@pytest.mark.parametrize("offset, hysteresis", [(0.13e-3, 0.0), (-0.21e-3, 0.23e-3), (0.07e-3, -0.19e-3)])
def test_ramp_gives_known_threshold_and_signed_hysteresis(tmp_path, offset, hysteresis):
    head, head_bits = alternating()
    inputs = ramp()
    levels = np.concatenate([head, inputs])
    bits = np.concatenate([head_bits, comparator_bits(inputs, offset, hysteresis)])
    figures = comparator.ramp_figures(write_record(tmp_path / "ramp.txt", levels, bits), VDD)
    assert figures["ramp_misses"] == 0
    assert figures["ramp_decisions"] == 128
    assert figures["threshold_mv"] == pytest.approx(offset * 1e3, abs=0.035)
    assert figures["hysteresis_mv"] == pytest.approx(hysteresis * 1e3, abs=0.07)
    assert figures["ramp_step_mv"] == pytest.approx(0.0625, rel=0.01)


def test_ramp_falling_first(tmp_path):
    inputs = -ramp()
    bits = comparator_bits(inputs, 0.1e-3, 0.25e-3, last=1)
    figures = comparator.ramp_figures(write_record(tmp_path / "ramp.txt", inputs, bits), VDD)
    assert figures["threshold_mv"] == pytest.approx(0.1, abs=0.035)
    assert figures["hysteresis_mv"] == pytest.approx(0.25, abs=0.07)


def test_wrong_decision_on_the_ramp_is_counted(tmp_path):
    inputs = ramp()
    bits = comparator_bits(inputs, 0.0, 0.0)
    bits[36] = 1 - bits[36]
    figures = comparator.ramp_figures(write_record(tmp_path / "ramp.txt", inputs, bits), VDD)
    assert figures["ramp_misses"] == 1


def test_record_too_short_for_the_ramp_fails(tmp_path):
    inputs = ramp(rise=20)
    path = write_record(tmp_path / "ramp.txt", inputs, comparator_bits(inputs, 0.0, 0.0))
    with pytest.raises(BenchError, match="needs 128"):
        comparator.ramp_figures(path, VDD)


def test_alternation_inside_the_ramp_window_fails(tmp_path):
    head, head_bits = alternating(16)
    inputs = ramp()[16:]
    levels = np.concatenate([head, inputs])
    bits = np.concatenate([head_bits, comparator_bits(inputs, 0.0, 0.0)])
    with pytest.raises(BenchError, match="rise"):
        comparator.ramp_figures(write_record(tmp_path / "ramp.txt", levels, bits), VDD)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        comparator.ramp_figures(tmp_path / "none.txt", VDD)
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0 x 0 1\n" * 20)
    with pytest.raises(BenchError, match="unreadable"):
        comparator.ramp_figures(path, VDD)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    inputs = ramp()
    write_record(tmp_path / comparator.WAVEFORM, inputs, comparator_bits(inputs, 0.05e-3, -0.15e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert comparator.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hysteresis_mv"]) == pytest.approx(-0.15, abs=0.07)
    assert float(printed["threshold_mv"]) == pytest.approx(0.05, abs=0.035)


def test_main_without_environment_or_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert comparator.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert comparator.main([]) == 1
    assert "not written" in capsys.readouterr().err
