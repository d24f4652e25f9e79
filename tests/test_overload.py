# ------------------------------------------------------------------------------
# test_overload.py    overload and tone figures from whole-circuit records
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from jerkfree import overload
from jerkfree.overload import COLUMNS, OverloadError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "overload"
RESET, OVER, ALLOWANCE, COUNT = 8, 64, 128, 512
PATTERN = np.array([1, 1, 0, 1, 1, 0, 1, 0])


def write(path, x1, x2, bits, vcm=0.6, x1_mode=0.6, x2_mode=0.6):
    cycles = len(x1)
    table = np.column_stack([np.arange(cycles), bits, x1_mode + x1 / 2, x1_mode - x1 / 2,
                             x2_mode + x2 / 2, x2_mode - x2 / 2, np.full(cycles, vcm)])
    np.savetxt(path, table, header=" ".join(COLUMNS), fmt=["%d", "%d"] + ["%.6e"] * 5)
    return path


def overload_record(recover=20):
    """x1 held at +0.8 V in overload, back inside +-0.1 V recover cycles after the step."""
    cycles = RESET + OVER + ALLOWANCE + COUNT
    step = RESET + OVER
    steady = 0.1 * np.cos(np.pi * np.arange(cycles) / 4)
    x1, x2 = steady.copy(), 0.5 * steady
    x1[RESET:step] = 0.8
    x1[step - 10] = 0.9
    x2[RESET:step] = -0.4
    x1[step:step + recover] = np.linspace(0.7, 0.3, recover)
    x2[step:step + recover // 2] = -0.3
    bits = np.resize(PATTERN, cycles)
    bits[:step + recover] = 1
    return x1, x2, bits


# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(OverloadError):
        overload.read_waveform(tmp_path / "none.txt")


@pytest.mark.parametrize("case", ["header.txt", "word.txt", "short_row.txt", "bit.txt", "order.txt", "empty.txt"])
def test_garbled_record_fails(case):
    with pytest.raises(OverloadError):
        overload.read_waveform(CASES / case)


def test_sides_against_vcm(tmp_path):
    x1 = np.array([0.2, -0.1, 0.0])
    wave = overload.read_waveform(write(tmp_path / "w.txt", x1, x1 / 2, [1, 0, 1], vcm=0.55))
    swings = overload.integrators(wave)
    assert swings["x1"]["diff"] == pytest.approx(x1, abs=1e-9)
    assert swings["x1"]["p"] == pytest.approx(0.05 + x1 / 2, abs=1e-9)
    assert swings["x1"]["n"] == pytest.approx(0.05 - x1 / 2, abs=1e-9)


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.1, 0.4, -0.3, 0.0], [0.0, -0.3, 0.4, 0.1]])
def test_peaks_in_either_order(values):
    assert overload.peaks(values) == (pytest.approx(0.4), pytest.approx(-0.3))


def test_overload_figures(tmp_path):
    wave = overload.read_waveform(write(tmp_path / "w.txt", *overload_record(20), x1_mode=0.62))
    figures = overload.overload_figures(wave, RESET, OVER, ALLOWANCE, COUNT, 0.625)
    assert figures["over_x1_diff_high_mv"] == pytest.approx(900, abs=1e-3)
    assert figures["over_x1_diff_low_mv"] == pytest.approx(800, abs=1e-3)
    assert figures["over_x1_side_high_mv"] == pytest.approx(20 + 450, abs=1e-3)
    assert figures["over_x1_side_low_mv"] == pytest.approx(20 - 450, abs=1e-3)
    assert figures["over_x2_diff_low_mv"] == pytest.approx(-400, abs=1e-3)
    assert figures["after_x1_diff_high_mv"] == pytest.approx(700, abs=1e-3)
    assert figures["x1_normal_high_mv"] == pytest.approx(120, abs=1e-3)
    assert figures["x1_normal_low_mv"] == pytest.approx(-120, abs=1e-3)
    assert figures["recovery_cycles"] == 20
    assert figures["density"] == pytest.approx(0.625)
    assert figures["density_err_pct"] == pytest.approx(0, abs=1e-9)


def test_swapped_sides_turn_the_peak_over(tmp_path):
    x1, x2, bits = overload_record(20)
    wave = overload.read_waveform(write(tmp_path / "w.txt", -x1, -x2, bits))
    figures = overload.overload_figures(wave, RESET, OVER, ALLOWANCE, COUNT, 0.625)
    assert figures["over_x1_diff_high_mv"] == pytest.approx(-800, abs=1e-3)
    assert figures["over_x1_diff_low_mv"] == pytest.approx(-900, abs=1e-3)


def test_density_counts_after_recovery(tmp_path):
    x1, x2, bits = overload_record(40)
    wave = overload.read_waveform(write(tmp_path / "w.txt", x1, x2, bits))
    figures = overload.overload_figures(wave, RESET, OVER, ALLOWANCE, COUNT, 0.5)
    assert figures["recovery_cycles"] == 40
    assert figures["density"] == pytest.approx(0.625)
    assert figures["density_err_pct"] == pytest.approx(12.5)


def test_late_x2_sets_the_recovery():
    x1 = np.zeros(600)
    x2 = np.resize([0.1, -0.1], 600)
    x2[100:150] = 0.5
    x1[100:110] = 0.5
    assert overload.recovery([x1 + np.resize([0.1, -0.1], 600), x2], 100) == 50


def test_no_recovery_within_the_allowance_fails(tmp_path):
    x1, x2, bits = overload_record(ALLOWANCE + 5)
    wave = overload.read_waveform(write(tmp_path / "w.txt", x1, x2, bits))
    with pytest.raises(OverloadError):
        overload.overload_figures(wave, RESET, OVER, ALLOWANCE, COUNT, 0.625)


def test_wrong_length_fails(tmp_path):
    x1, x2, bits = overload_record(20)
    wave = overload.read_waveform(write(tmp_path / "w.txt", x1[:-1], x2[:-1], bits[:-1]))
    with pytest.raises(OverloadError):
        overload.overload_figures(wave, RESET, OVER, ALLOWANCE, COUNT, 0.625)


# ------------------------------------------------------------------------------
# decks and the model
# ------------------------------------------------------------------------------

def test_overload_deck_input():
    text = (ROOT / "benches" / "overload.sp").read_text()
    inputs = overload.sampled_input(text, RESET + OVER + 4)
    assert inputs[:RESET + OVER] == pytest.approx(0.6)
    assert inputs[RESET + OVER:] == pytest.approx(0.125)


def test_sine_deck_holds_the_printed_tone():
    text = (ROOT / "benches" / "sixdb.sp").read_text()
    positive, negative = overload.sine_pwl(0.25, 2000, 784, 8).split("\nVINN")
    assert positive in text and "VINN" + negative in text
    inputs = overload.sampled_input(text, 784)
    expected = 0.25 * np.sin(2 * np.pi * (np.arange(784) - 8) / 256)
    expected[:8] = 0
    assert inputs == pytest.approx(expected, abs=2e-6)


def test_model_on_a_dc_input():
    bits, x1, x2 = overload.model_swings(np.full(200, 0.125), 8)
    assert np.all(x1[:8] == 0) and np.all(bits[8:] == bits[8:])
    assert overload.peaks(x1[8:]) == (pytest.approx(0.125), pytest.approx(-0.125))
    assert np.mean(bits[40:200]) == pytest.approx(0.625)


def test_sine_figures_put_the_model_beside(tmp_path):
    text = (ROOT / "benches" / "sixdb.sp").read_text()
    cycles = 784
    x1 = 0.3 * np.sin(np.arange(cycles) / 7)
    wave = overload.read_waveform(write(tmp_path / "w.txt", x1, x1 / 3, np.resize([0, 1], cycles)))
    figures = overload.sine_figures(wave, text)
    assert figures["x1_diff_high_mv"] == pytest.approx(1e3 * x1[8:].max(), abs=1e-3)
    assert figures["input_high_mv"] == pytest.approx(250, abs=0.01)
    assert figures["input_low_mv"] == pytest.approx(-250, abs=0.01)
    # the ideal loop at a1 = 1/4 peaks near 200 mV differential on this tone
    assert 180 < figures["model_x1_diff_high_mv"] < 230
    assert -230 < figures["model_x1_diff_low_mv"] < -170
    assert 0 < figures["model_x2_diff_high_mv"] < figures["model_x1_diff_high_mv"]
    assert figures["density"] == pytest.approx(0.5)
