# ------------------------------------------------------------------------------
# test_modelrun.py    model, agree and cal benches
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from jerkfree import calibration, decimator, model, modelrun, wholerun
from jerkfree.calibration import search, trim_mv
from jerkfree.modelrun import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"
KIT = Path(__file__).parent / "cases" / "noise" / "kit" / "cornerCAP.lib"
LEAVES = ("bias", "ladder", "clkgen", "ota1", "int1_sc", "trim", "ota2", "int2_sc", "summer", "comparator")
BINARY = {"p": [0.5 * 2 ** bit for bit in range(6)], "n": [-0.5 * 2 ** bit for bit in range(6)]}
# a kept bit needs N1 <= 8192 + 4, that is a net input of at most 4/16384 V
KEEP_MV = 1000 * calibration.MARGIN / calibration.COUNT_CYCLES


# ------------------------------------------------------------------------------
# bench output
# ------------------------------------------------------------------------------

def test_figures_of_a_trim_run():
    figures = modelrun.read_figures((CASES / "trim_tt.log").read_text())
    assert figures["a1"] == pytest.approx(0.4987)
    assert figures["offset_mv"] == pytest.approx(-0.0312)
    weights = modelrun.trim_weights(figures)
    assert weights["p"][5] == pytest.approx(15.98)
    assert weights["n"][0] == pytest.approx(-0.501)


def test_garbled_trim_run_fails():
    figures = modelrun.read_figures((CASES / "trim_garbled.log").read_text())
    with pytest.raises(BenchError, match="w3n_mv"):
        modelrun.trim_weights(figures)
    with pytest.raises(BenchError, match="a1"):
        modelrun.need(figures, "a1", "trim")


def test_bench_prefix_is_dropped():
    figures = modelrun.read_figures("ota2.dc_gain_db = 62.5\nota2.ugf_mhz = 8.1\nxstart = -2.4e-01\n")
    assert figures == {"dc_gain_db": 62.5, "ugf_mhz": 8.1, "xstart": -0.24}


@pytest.mark.parametrize("line", ["Error: measure  t10  :  out of interval", " meas t10 failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "Error on line 12"])
def test_ngspice_trouble_is_seen(line):
    assert modelrun.TROUBLE.search(f"note\n{line}\n")


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed", "error_pct = 0.002",
                                  "Warning: source stepping failed"])
def test_ngspice_warnings_pass(line):
    assert not modelrun.TROUBLE.search(f"note\n{line}\n")


# ------------------------------------------------------------------------------
# comparator threshold
# ------------------------------------------------------------------------------

def triangle(step=0.05e-3, span=1.5e-3):
    rise = np.arange(-span, span + step / 2, step)
    return np.concatenate([rise, rise[-2::-1]])


def comparator_bits(inputs, offset, hysteresis):
    bits, last = [], 0
    for value in inputs:
        last = int(value > offset + (hysteresis if last == 0 else -hysteresis) / 2)
        bits.append(last)
    return np.array(bits)


@pytest.mark.parametrize("offset, hysteresis", [(0.31e-3, 0.0), (-0.42e-3, 0.2e-3), (0.12e-3, 0.4e-3),
                                                (0.12e-3, -0.4e-3), (-0.2e-3, -0.15e-3)])
def test_threshold_of_a_known_comparator(offset, hysteresis):
    inputs = triangle()
    found_offset, found_hysteresis, misses = modelrun.threshold(inputs, comparator_bits(inputs, offset, hysteresis))
    assert misses == 0
    assert found_offset == pytest.approx(offset, abs=0.026e-3)
    assert found_hysteresis == pytest.approx(hysteresis, abs=0.051e-3)


def test_negative_hysteresis_toggles_inside_its_band():
    # the rising threshold lies below the falling one, so D alternates between them
    inputs = triangle()
    bits = comparator_bits(inputs, 0.0, -0.3e-3)
    inside = np.abs(inputs) < 0.1e-3
    assert np.any(np.diff(bits[inside]) != 0) and np.sum(np.abs(np.diff(bits))) > 4
    offset, hysteresis, misses = modelrun.threshold(inputs, bits)
    assert misses == 0
    assert hysteresis == pytest.approx(-0.3e-3, abs=0.051e-3)


@pytest.mark.parametrize("offset, hysteresis", [(0.12e-3, 0.32e-3), (-0.07e-3, -0.32e-3)])
def test_threshold_in_both_orders(offset, hysteresis):
    rise_first = triangle()
    fall_first = -triangle()
    first = modelrun.threshold(rise_first, comparator_bits(rise_first, offset, hysteresis))
    second = modelrun.threshold(fall_first, comparator_bits(fall_first, offset, hysteresis))
    for found in (first, second):
        assert found[2] == 0
        assert found[0] == pytest.approx(offset, abs=0.026e-3)
        assert found[1] == pytest.approx(hysteresis, abs=0.051e-3)


def test_threshold_counts_decisions_it_cannot_explain():
    inputs = triangle()
    bits = comparator_bits(inputs, 0.2e-3, 0.0)
    bits[3] = 1
    offset, hysteresis, misses = modelrun.threshold(inputs, bits)
    assert misses == 1
    assert offset == pytest.approx(0.2e-3, abs=0.051e-3)


def test_threshold_needs_both_decisions_on_each_slope():
    inputs = triangle()
    with pytest.raises(BenchError, match="never changes"):
        modelrun.threshold(inputs, np.zeros(inputs.size, dtype=int))
    bits = comparator_bits(inputs, 0.0, 0.0)
    bits[inputs.size // 2:] = 1
    with pytest.raises(BenchError, match="never changes"):
        modelrun.threshold(inputs, bits)


@pytest.mark.parametrize("inputs", [np.concatenate([triangle(), triangle()[1:]]), np.linspace(-1e-3, 1e-3, 40),
                                    np.concatenate([[0.0, 0.0], triangle()])])
def test_threshold_needs_one_rise_and_one_fall(inputs):
    with pytest.raises(BenchError, match="rise"):
        modelrun.threshold(inputs, comparator_bits(inputs, 0.0, 0.0))


def test_garbled_threshold_input_fails():
    inputs = triangle()
    bits = comparator_bits(inputs, 0.0, 0.0)
    with pytest.raises(BenchError, match="pair up"):
        modelrun.threshold(inputs[:-1], bits)
    with pytest.raises(BenchError, match="pair up"):
        modelrun.threshold(np.vstack([inputs, inputs]), np.vstack([bits, bits]))
    broken = inputs.copy()
    broken[5] = np.nan
    with pytest.raises(BenchError, match="finite"):
        modelrun.threshold(broken, bits)
    with pytest.raises(BenchError, match="0 or 1"):
        modelrun.threshold(inputs, bits * 2)


def waveforms(levels, bits, vdd=1.2, period=2e-6, points=200):
    times = np.linspace(0, period * len(levels), points * len(levels), endpoint=False)
    cycle = (times // period).astype(int)
    phase = times / period - cycle
    clock = np.where(phase >= 0.5, vdd, 0.0)
    # D follows 10 ns after the clock edge, the input holds through the cycle
    output = np.where(phase >= 0.5 + 10e-9 / period, np.asarray(bits)[cycle] * vdd,
                      np.concatenate([[0], bits])[cycle] * vdd)
    sensed = np.asarray(levels)[cycle]
    return times, clock, output, sensed


def test_decisions_pair_input_and_d():
    levels = [-1e-3, 2e-3, -3e-3, 4e-3, 5e-3]
    bits = [0, 1, 0, 1, 1]
    inputs, found = modelrun.decisions(*waveforms(levels, bits), vdd=1.2)
    assert inputs == pytest.approx(levels[:len(inputs)])
    assert list(found) == bits[:len(found)]
    assert len(found) >= 4


def test_columns_of_wrdata(tmp_path):
    path = tmp_path / "comparator_offset.txt"
    rows = [f"{k * 1e-9} {k % 2} {k * 1e-9} 0.5 {k * 1e-9} {k * 1e-6}" for k in range(20)]
    path.write_text("\n".join(rows) + "\n")
    times, (clock, output, sensed) = modelrun.read_columns(path, 3)
    assert times[3] == pytest.approx(3e-9)
    assert sensed[4] == pytest.approx(4e-6)


def test_columns_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        modelrun.read_columns(tmp_path / "none.txt", 3)
    path = tmp_path / "short.txt"
    path.write_text("\n".join(f"{k} 1 {k} 0" for k in range(20)) + "\n")
    with pytest.raises(BenchError, match="columns"):
        modelrun.read_columns(path, 3)
    path.write_text("0 1 0 x 0 1\n" * 20)
    with pytest.raises(BenchError, match="unreadable"):
        modelrun.read_columns(path, 3)


# ------------------------------------------------------------------------------
# capacitors of the schematic netlist
# ------------------------------------------------------------------------------

@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "circuit" / f"{leaf}.spice").read_text() for leaf in LEAVES))
    return path


def test_loop_capacitors_of_the_schematic(schematic):
    found = modelrun.netlist_capacitors(f".lib {KIT} cap_typ\n", schematic, 27.0, "")
    assert found["cs1_pf"] / found["ci1_pf"] == pytest.approx(0.25, rel=1e-6)
    assert found["cs1_pf"] == pytest.approx(2.5, rel=0.02)
    assert found["cs2_pf"] / found["ci2_pf"] == pytest.approx(0.25, rel=1e-6)
    assert found["summer_x1_pf"] / found["summer_u_pf"] == pytest.approx(8.0, rel=1e-6)
    assert found["summer_x2_pf"] / found["summer_u_pf"] == pytest.approx(16.0, rel=1e-6)
    assert found["summer_total_pf"] > found["summer_u_pf"] + found["summer_x1_pf"] + found["summer_x2_pf"]
    assert found["trim_units_pf"][5] / found["trim_units_pf"][0] == pytest.approx(32, rel=0.02)
    assert found["trim_units_pf"][0] == pytest.approx(0.0278, rel=0.05)


def test_missing_integrating_capacitor_fails(schematic, tmp_path):
    text = schematic.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("XCIN_")]
    broken = tmp_path / "broken.spice"
    broken.write_text("\n".join(lines))
    with pytest.raises(BenchError, match="ci1_pf"):
        modelrun.netlist_capacitors(f".lib {KIT} cap_typ\n", broken, 27.0, "")


# ------------------------------------------------------------------------------
# model runs
# ------------------------------------------------------------------------------

def test_dc_density_of_the_ideal_loop():
    density = modelrun.dc_density(model.ideal_parameters(), 0.125, 528, 16, 512)
    assert density == pytest.approx(0.625, abs=0.003)
    density = modelrun.dc_density(model.ideal_parameters(), -0.125, 528, 16, 512)
    assert density == pytest.approx(0.375, abs=0.003)


def test_dc_density_window_must_fit():
    with pytest.raises(BenchError):
        modelrun.dc_density(model.ideal_parameters(), 0.125, 100, 16, 512)


def test_spectrum_run_of_the_ideal_loop():
    result = modelrun.spectrum_run(model.ideal_parameters(), calibration.MID_CODE)
    assert result["sndr"] == pytest.approx(82.9, abs=1.5)
    # the ideal loop swings x1 by about 108 mV a side at -6 dBFS
    assert result["x1_swing_mv"] == pytest.approx(108, rel=0.1)


def test_half_ci1_doubles_the_first_swing():
    normal = modelrun.spectrum_run(model.ideal_parameters(), calibration.MID_CODE)
    parameters = model.ideal_parameters() | {"a1": 0.5, "ci1_pf": 5.0}
    halved = modelrun.spectrum_run(parameters, calibration.MID_CODE)
    assert halved["x1_swing_mv"] / normal["x1_swing_mv"] == pytest.approx(2.0, rel=0.1)


def test_peak_swings_of_the_ideal_loop():
    # noiseless ideal loop at 523 Hz: x1 108 mV a side at -6 dBFS, x2 219 mV at -0.5 dBFS
    quiet = model.ideal_parameters()
    one = {"levels": (-6.0,), "tones": (523.0,)}
    assert modelrun.peak_swings(quiet, calibration.MID_CODE, **one)["x1"] == (pytest.approx(108, rel=0.03), -6.0, 523.0)
    both = {"tones": (523.0,), "top": {"x1": -0.5, "x2": -0.5}}
    peaks = modelrun.peak_swings(quiet, calibration.MID_CODE, levels=(-6.0, -0.5), **both)
    assert peaks["x2"] == (pytest.approx(219, rel=0.05), -0.5, 523.0)
    assert modelrun.peak_swings(quiet, calibration.MID_CODE, levels=(-0.5, -6.0), **both)["x2"] == peaks["x2"]


def test_peak_swings_keep_each_integrator_to_its_top_level():
    quiet = model.ideal_parameters()
    peaks = modelrun.peak_swings(quiet, calibration.MID_CODE, levels=(-6.0, -0.5), tones=(523.0,))
    assert peaks["x1"][1] == -0.5
    assert peaks["x2"] == (pytest.approx(48, rel=0.05), -6.0, 523.0)


def test_peak_swings_take_the_worst_tone():
    quiet = model.ideal_parameters()
    low = modelrun.peak_swings(quiet, calibration.MID_CODE, levels=(-0.5,), tones=(523.0,))["x1"]
    high = modelrun.peak_swings(quiet, calibration.MID_CODE, levels=(-0.5,), tones=(1567.0,))["x1"]
    for tones in ((523.0, 1567.0), (1567.0, 523.0)):
        found = modelrun.peak_swings(quiet, calibration.MID_CODE, levels=(-0.5,), tones=tones)["x1"]
        assert found == max(low, high, key=lambda item: item[0])
    assert high[0] > 1.2 * low[0]


def test_peak_swings_follow_a1():
    one = {"levels": (-6.0,), "tones": (523.0,)}
    normal = modelrun.peak_swings(model.ideal_parameters(), calibration.MID_CODE, **one)
    parameters = model.ideal_parameters() | {"a1": 0.5, "ci1_pf": 5.0}
    doubled = modelrun.peak_swings(parameters, calibration.MID_CODE, **one)
    assert doubled["x1"][0] / normal["x1"][0] == pytest.approx(2.0, rel=0.1)


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert modelrun.main(["model"]) == 1
    assert "not set" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# calibration on the model in CAL
# ------------------------------------------------------------------------------

def ideal_code(offset_mv, weights=BINARY):
    code = 0
    for bit in reversed(range(calibration.BITS)):
        trial = code | 1 << bit
        if -offset_mv + trim_mv(trial, weights) <= KEEP_MV:
            code = trial
    return code


def boundary_cases():
    """Offsets 0.12 mV either side of each bit's decision, positive and negative codes."""
    cases = []
    for bit in reversed(range(calibration.BITS)):
        trials = {calibration.MID_CODE | 1 << bit, 1 << bit} if bit < 5 else {calibration.MID_CODE}
        for trial in sorted(trials):
            for shift in (-0.12, 0.12):
                cases.append((bit, trial, trim_mv(trial, BINARY) - KEEP_MV + shift))
    return cases


@pytest.mark.parametrize("bit, trial, offset_mv", boundary_cases())
def test_search_on_the_model_near_each_decision(bit, trial, offset_mv):
    parameters = model.ideal_parameters() | {"offset_mv": offset_mv}
    parameters = model.checked(parameters)
    code, trace = search(modelrun.ones_counter(parameters))
    assert code == ideal_code(offset_mv)
    assert any(step.code == trial for step in trace)
    assert abs(trim_mv(code, BINARY) - offset_mv) <= 0.5


@pytest.mark.parametrize("offset_mv", [-15.9, -7.3, -0.3, 0.0, 2.6, 11.1, 15.4])
def test_search_on_the_model_ends_within_half_a_millivolt(offset_mv):
    parameters = model.ideal_parameters() | {"offset_mv": offset_mv}
    code, _ = search(modelrun.ones_counter(model.checked(parameters)))
    assert abs(trim_mv(code, BINARY) - offset_mv) <= 0.5


# ------------------------------------------------------------------------------
# swing tables and limits
# ------------------------------------------------------------------------------

def test_swing_table_of_a_run():
    table = modelrun.swing_table((CASES / "swing1_ff_hot.log").read_text(), "swing1")
    assert table["swing_mv"] == [25.0 * step for step in range(-10, 11)]
    assert table["gain_db"][10] == pytest.approx(72.4349)
    assert table["gain_db"][0] == pytest.approx(61.4123)
    assert table["gain_db"][20] == pytest.approx(61.4122)
    wide = modelrun.swing_table((CASES / "swing2_ff_hot.log").read_text(), "swing2")
    assert wide["swing_mv"][0] == -350.0 and wide["swing_mv"][-1] == 350.0 and len(wide["swing_mv"]) == 29
    assert wide["gain_db"][14] == pytest.approx(48.9133)


def table_text(rows, end=True):
    lines = [modelrun.SWING_HEADER, "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"]
    lines += [f"{swing} {gain} 1.5" for swing, gain in rows]
    if end:
        lines += ["gain at -S 60 dB, at +S 60 dB", "swing_mv = 200", "gain_db = 60"]
    return "\n".join(lines) + "\n"


ROWS = [(-100, 50.0), (-50, 55.0), (0, 60.0), (50, 56.0), (100, 52.0)]


@pytest.mark.parametrize("text, match", [
    ("gain_db = 60\n", "0 gain tables"),
    (table_text(ROWS) + table_text(ROWS), "2 gain tables"),
    (table_text(ROWS, end=False), "no end"),
    (table_text(ROWS).replace("gain_db = 60", "no gain_db: an operating point or the servo failed"), "no gain_db"),
    (table_text(ROWS) + "servo missed 100 mV a side\n", "servo missed"),
    (table_text(ROWS) + "CMC bisection missed at -50 mV a side\n", "bisection"),
    (table_text(ROWS[:4]), "4 table rows"),
    (table_text([ROWS[1], ROWS[0]] + ROWS[2:]), "does not rise"),
    (table_text([(swing + 10, gain) for swing, gain in ROWS]), "zero swing"),
    (table_text(ROWS[:2] + [(0, 1e9)] + ROWS[3:]), "analysis failed"),
    (table_text(ROWS[:2] + [(0, "nan")] + ROWS[3:]), "not finite"),
    (table_text(ROWS[:2] + [(0, "6O.1")] + ROWS[3:]), "not a number"),
])
def test_garbled_swing_table_fails(text, match):
    with pytest.raises(BenchError, match=match):
        modelrun.swing_table(text, "swing1")


def test_limits_where_the_gain_crosses_the_floor():
    # 30 dB at -50 mV and 10 dB at -100 mV cross 20 dB at -75 mV
    table = {"swing_mv": [-100.0, -50.0, 0.0, 50.0, 100.0], "gain_db": [10.0, 30.0, 60.0, 40.0, 25.0]}
    assert modelrun.swing_limits(table, floor=20.0) == pytest.approx([-75.0, 100.0])
    mirrored = {"swing_mv": [-100.0, -50.0, 0.0, 50.0, 100.0], "gain_db": [25.0, 40.0, 60.0, 30.0, 10.0]}
    assert modelrun.swing_limits(mirrored, floor=20.0) == pytest.approx([-100.0, 75.0])
    assert modelrun.swing_limits(table, floor=35.0) == pytest.approx([-50.0 * 25 / 30, 50.0 + 50.0 * 5 / 15])


def test_limits_stop_at_the_first_crossing():
    # the gain recovers beyond the dip, but the output cannot pass the dip
    table = {"swing_mv": [-100.0, 0.0, 50.0, 100.0, 150.0], "gain_db": [40.0, 60.0, 10.0, 50.0, 50.0]}
    assert modelrun.swing_limits(table, floor=20.0) == pytest.approx([-100.0, 50.0 * 40.0 / 50.0])


def test_limits_of_a_run_are_its_ends():
    table = modelrun.swing_table((CASES / "swing2_ff_hot.log").read_text(), "swing2")
    assert modelrun.swing_limits(table) == [-350.0, 350.0]


def test_no_gain_at_zero_swing_fails():
    table = {"swing_mv": [-100.0, 0.0, 100.0], "gain_db": [10.0, 15.0, 10.0]}
    with pytest.raises(BenchError, match="zero swing"):
        modelrun.swing_limits(table)


# ------------------------------------------------------------------------------
# input sampling error against level
# ------------------------------------------------------------------------------

LEVELS = [0.35 + 0.025 * step for step in range(21)]
# worst sweep sample of the ff_hot settle run in tests/cases/model
SETTLE_WORST = 0.000230593


def settle_text(errors, skip=None, extra=""):
    """Sweep sample lines as the settle deck prints them, each level twice."""
    lines = ["errsample           =  1.2e-07"]
    for index in range(modelrun.SAMPLE_COUNT):
        if index != skip:
            level = LEVELS[index // 2]
            lines.append(f"sweep sample {index}: INP {level:g} V, error {errors(level, index % 2):g} %")
    lines += ["CAL sample 42: error 6.6E-06 %", "sample_err_pct = 0.000195502", extra]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first", [0, 1])
def test_worst_of_both_dac_levels(first):
    errors = modelrun.sampling_errors(settle_text(lambda level, order: (2e-4 if order == first else 1e-4) * level))
    assert len(errors) == 21
    assert errors[0.65] == pytest.approx(2e-4 * 0.65)
    assert errors[0.35] == pytest.approx(2e-4 * 0.35)


def test_sampling_errors_of_a_run():
    errors = modelrun.sampling_errors((CASES / "settle_ff_hot.log").read_text())
    assert sorted(errors) == pytest.approx(LEVELS)
    assert max(errors.values()) == pytest.approx(SETTLE_WORST)


@pytest.mark.parametrize("text, match", [
    (settle_text(lambda level, order: 1e-4, skip=7), "41 of its 42"),
    (settle_text(lambda level, order: 1e-4).replace("error 0.0001 %", "error x %", 1), "not a number"),
    (settle_text(lambda level, order: 1e-4, extra="sweep sample 3: INP 0.375 V, error 1e-4 %"), "twice"),
    (settle_text(lambda level, order: -1e-4), "negative"),
    ("sample_err_pct = 0.0001\n", "0 of its 42"),
])
def test_garbled_sampling_errors_fail(text, match):
    with pytest.raises(BenchError, match=match):
        modelrun.sampling_errors(text)


def test_gain_error_against_the_differential_input():
    # 2e-4 % of 0.5 V is 1 uV: at INP 0.65 V (u = 0.1 V) a shortfall of 1e-5,
    # at INP 0.35 V (u = -0.5 V) 2e-6; the level at 0.6 V carries no input
    found = modelrun.input_gain_error({0.35: 2e-4, 0.6: 5e-4, 0.65: 2e-4, 0.85: 1e-4})
    assert found["input_v"] == pytest.approx([-0.5, 0.1, 0.5])
    assert found["error"] == pytest.approx([2e-6, 1e-5, 1e-6])


def test_gain_error_needs_both_signs():
    with pytest.raises(BenchError, match="both signs"):
        modelrun.input_gain_error({0.6: 1e-4, 0.65: 2e-4, 0.85: 1e-4})


# ------------------------------------------------------------------------------
# overload recovery and level sweep
# ------------------------------------------------------------------------------

def test_recovery_is_the_later_integrator():
    x1, x2 = np.zeros(100), np.zeros(100)
    x1[:10] = 1.0
    x2[:20] = -1.0
    assert modelrun.recovery_cycles(x1, x2, (0.5, 0.5)) == 20
    assert modelrun.recovery_cycles(x2, x1, (0.5, 0.5)) == 20
    x1[30] = -0.6
    assert modelrun.recovery_cycles(x1, x2, (0.5, 0.5)) == 31
    assert modelrun.recovery_cycles(x1, x2, (0.7, 1.5)) == 10
    assert modelrun.recovery_cycles(np.zeros(100), np.zeros(100), (0.5, 0.5)) == 0


def test_no_recovery_to_the_end():
    x1 = np.zeros(100)
    x1[-1] = 1.0
    assert modelrun.recovery_cycles(x1, np.zeros(100), (0.5, 0.5)) is None


@pytest.mark.parametrize("x1, x2, peaks, match", [
    (np.zeros(10), np.zeros(9), (0.5, 0.5), "same length"),
    (np.zeros(0), np.zeros(0), (0.5, 0.5), "same length"),
    (np.full(10, np.nan), np.zeros(10), (0.5, 0.5), "finite"),
    (np.zeros(10), np.zeros(10), (0.5, -0.5), "positive"),
    (np.zeros(10), np.zeros(10), (0.5,), "positive"),
    (np.zeros(10), np.zeros(10), (0.5, math.nan), "positive"),
])
def test_garbled_recovery_input_fails(x1, x2, peaks, match):
    with pytest.raises(BenchError, match=match):
        modelrun.recovery_cycles(x1, x2, peaks)


def limited_parameters():
    swing1 = modelrun.swing_table((CASES / "swing1_ff_hot.log").read_text(), "swing1")
    swing2 = modelrun.swing_table((CASES / "swing2_ff_hot.log").read_text(), "swing2")
    return model.ideal_parameters() | {"ota1_swing_gain": swing1, "ota2_swing_gain": swing2,
                                       "x1_limits_mv": modelrun.swing_limits(swing1),
                                       "x2_limits_mv": modelrun.swing_limits(swing2)}


def test_limited_loop_recovers_from_overload():
    parameters = limited_parameters()
    normal = modelrun.spectrum_run(parameters, calibration.MID_CODE)
    peaks = (normal["x1_swing_mv"] / 500, normal["x2_swing_mv"] / 500)
    x1, x2, overload = modelrun.overload_run(parameters, calibration.MID_CODE)
    assert 500 * overload[0] == pytest.approx(250.0) and 500 * overload[1] == pytest.approx(350.0)
    cycles = modelrun.recovery_cycles(x1, x2, peaks)
    assert cycles is not None and 0 < cycles <= 128


def test_ideal_loop_never_recovers_from_overload():
    # without limits x1 runs to about 25 V a side in 2,000 cycles
    x1, x2, overload = modelrun.overload_run(model.ideal_parameters(), calibration.MID_CODE)
    assert 500 * overload[0] == pytest.approx(25000, rel=0.01)
    assert modelrun.recovery_cycles(x1, x2, (0.25, 0.15)) is None


def test_sndr_against_level_of_the_ideal_loop():
    found = modelrun.sndr_levels(model.ideal_parameters(), calibration.MID_CODE, levels=(-60.0, -6.0))
    assert list(found) == [-60.0, -6.0]
    # 0.2506 V at -6 dBFS; the noiseless record repeats exactly
    assert found[-6.0] == pytest.approx(84.64, abs=0.01)
    # the quantization noise stays put, so 54 dB less signal is about 54 dB less SNDR
    assert found[-60.0] == pytest.approx(31.57, abs=0.01)


def test_parameter_table_and_file_keep_the_conditions():
    parameters = model.checked(limited_parameters())
    table = modelrun.parameter_table(parameters, {"x1_limits_mv": "swing1 deck table"})
    assert "| x1_limits_mv | -250.00000 250.00000 | mV | swing1 deck table |" in table
    assert "-250: 61.41" in table
    assert model.checked(json.loads(json.dumps(parameters))) == parameters


def test_normal_peaks_take_the_largest_record_widened():
    records = [{"x1_swing_mv": 100.0, "x2_swing_mv": 50.0}, {"x1_swing_mv": 110.0, "x2_swing_mv": 40.0}]
    assert modelrun.normal_peaks(records) == pytest.approx((0.242, 0.11))
    assert modelrun.normal_peaks(records[::-1]) == pytest.approx((0.242, 0.11))
    assert modelrun.normal_peaks(records, margin=0.0) == pytest.approx((0.22, 0.1))


@pytest.mark.parametrize("records", [[], [{"x1_swing_mv": 100.0}], [{"x1_swing_mv": 100.0, "x2_swing_mv": float("nan")}],
                                     [{"x1_swing_mv": 100.0, "x2_swing_mv": 0.0}]])
def test_missing_normal_peaks_fail(records):
    with pytest.raises(modelrun.BenchError):
        modelrun.normal_peaks(records)


# ------------------------------------------------------------------------------
# whole run of the agree bench, shared with mod_dc and supply
# ------------------------------------------------------------------------------

def fake_simulation(cycles, level=1.2):
    grid = np.arange(4 * cycles + 2) * wholerun.GRID
    odd = np.floor(grid / wholerun.PERIOD) % 2 == 1
    return {"time": grid, "v(d)": np.where(odd, level, 0.0), "v(qsup)": 1 + 100e-6 * grid / 1e-6}


def agree_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "circuit" / f"{leaf}.spice").read_text() for leaf in LEAVES))
    return netlist


def test_whole_run_is_left_for_the_benches_that_share_it(tmp_path, monkeypatch):
    monkeypatch.setattr(modelrun.wholerun, "simulate",
                        lambda body, cycles, *rest: (fake_simulation(cycles), 12.0, 1))
    bits, seconds, stops = modelrun.whole_bits(tmp_path, "h.spice", agree_netlist(tmp_path), 1.2, 40)
    assert list(bits) == [cycle % 2 == 1 for cycle in range(40)] and seconds == 12.0 and stops == 1
    record = wholerun.await_result(tmp_path, poll=0)
    assert record["deck"] == "mod_dc.sp" and record["cycles"] == 40 and record["bits"][:3] == [0, 1, 0]
    assert record["parameters"]["uin"] == pytest.approx(modelrun.AGREE_INPUT)
    charge = np.array(record["charges"]["v(qsup)"])
    edges = np.arange(41) * wholerun.PERIOD
    assert wholerun.mean_current(edges, charge, 1e-6, 8, 16) == pytest.approx(100e-6)


def test_failed_whole_run_leaves_its_error_for_the_benches_that_wait(tmp_path, monkeypatch):
    def stop(*arguments):
        raise wholerun.RunError("stopped 13 times")
    monkeypatch.setattr(modelrun.wholerun, "simulate", stop)
    with pytest.raises(wholerun.RunError):
        modelrun.whole_bits(tmp_path, "h.spice", agree_netlist(tmp_path), 1.2, 40)
    with pytest.raises(wholerun.RunError, match="stopped 13 times"):
        wholerun.await_result(tmp_path, poll=0)


@pytest.mark.parametrize("change, expected", [(None, 0), ("word", 1), ("missing", 1), ("extra", 1)])
def test_words_of_the_transistor_bits_are_held_to_the_reference(tmp_path, monkeypatch, change, expected):
    bits = [int(bit) for bit in np.random.default_rng(3).random(512) < 0.625]
    words = decimator.decimate(bits, 64)
    assert len(words) == 5
    given = list(words)
    if change == "word":
        given[2] += 1
    elif change == "missing":
        given = given[:-1]
    elif change == "extra":
        given = given + [0]
    monkeypatch.setattr(modelrun.decimator, "icarus_words", lambda bits, code, folder: given)
    got, reference, mismatches = modelrun.decimated(np.array(bits, dtype=bool), tmp_path)
    assert reference == words and mismatches == expected
