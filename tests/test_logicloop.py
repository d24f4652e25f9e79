# ------------------------------------------------------------------------------
# test_logicloop.py    modulator loop and checks of the logic bench
# ------------------------------------------------------------------------------

import pytest

from jerkfree.calibration import CalibrationError, threshold
from jerkfree.logicloop import (BINARY, BUILDS, CASES, Loop, apparent_input, garbage_bits, pins_code, reference,
                                residual_mv, scaled_margin, settled, weights_off)


@pytest.mark.parametrize("pins, code", [((0, 0), 32), ((0, 31), 63), ((1, 1), 31), ((1, 32), 0), ((0, 7), 39)])
def test_pins_give_the_offset_binary_code(pins, code):
    assert pins_code(*pins) == code


@pytest.mark.parametrize("pins", [(0, 32), (1, 0), (1, 33), (2, 1), (0, -1)])
def test_pins_outside_the_trim_table_fail(pins):
    with pytest.raises(CalibrationError):
        pins_code(*pins)


def test_margin_scales_with_the_count():
    assert scaled_margin(16384) == 4
    assert scaled_margin(4096) == 1
    assert scaled_margin(8192) == 2
    with pytest.raises(CalibrationError):
        scaled_margin(2048)


def test_apparent_input_adds_the_trim_against_the_offset():
    assert apparent_input(3.0, BINARY, 32) == pytest.approx(-0.003)
    assert apparent_input(3.0, BINARY, 38) == pytest.approx(0.0)
    assert apparent_input(-2.0, BINARY, 30) == pytest.approx(0.001)


def test_loop_density_follows_the_net_input():
    # 4 mV of net input moves the density by 0.4 %, 65.5 counts of 16384
    loop = Loop(0.0)
    ones = sum(loop.bit(40) for _ in range(16384))
    assert ones == pytest.approx(8192 + 65.5, abs=2)
    loop = Loop(4.0)
    ones = sum(loop.bit(32) for _ in range(16384))
    assert ones == pytest.approx(8192 - 65.5, abs=2)


def test_loop_in_reset_leaves_the_modulator_at_rest():
    loop = Loop(10.0)
    first = [loop.bit(32, rsti=1) for _ in range(8)]
    assert len(set(first)) == 1


@pytest.mark.parametrize("offset_mv, code", [(3.35, 39), (3.15, 38), (-3.15, 26), (-3.35, 25)])
def test_reference_keeps_the_largest_code_at_most_the_threshold(offset_mv, code):
    found, trace = reference(offset_mv, BINARY, 16384, 4, 32)
    assert found == code
    assert [step.code for step in trace][0] == 32


def test_reference_takes_the_measured_weights():
    found, _ = reference(4.1, BINARY, 4096, 1, 32)
    assert found == 40
    found, _ = reference(4.1, weights_off("p", 3, 1.1), 4096, 1, 32)
    assert found == 39


def test_settled_brackets_the_threshold():
    assert settled(3.5, BINARY, 39, 16384, 4)
    assert not settled(3.5, BINARY, 38, 16384, 4)
    assert not settled(3.5, BINARY, 40, 16384, 4)
    assert settled(-3.5, BINARY, 25, 16384, 4)
    assert not settled(-3.5, BINARY, 39, 16384, 4)
    assert not settled(-3.5, BINARY, 24, 16384, 4)


def test_settled_allows_two_counts_about_the_threshold():
    # 0.1 mV lies within two counts (0.122 mV) of the threshold at 16384
    assert settled(3.35, BINARY, 38, 16384, 4)
    assert not settled(3.35, BINARY, 38, 16384, 4, slack_counts=0)


def test_settled_at_the_ends_of_the_span():
    assert settled(17.0, BINARY, 63, 16384, 4)
    assert settled(-17.0, BINARY, 0, 16384, 4)
    assert not settled(-17.0, BINARY, 1, 16384, 4)
    assert not settled(17.0, BINARY, 62, 16384, 4)


def test_residual_sign():
    assert residual_mv(3.35, BINARY, 39) == pytest.approx(0.15)
    assert residual_mv(-3.35, BINARY, 25) == pytest.approx(-0.15)


def test_weights_off_changes_one_bit_of_one_sign():
    weights = weights_off("n", 2, 0.9)
    assert weights["n"][2] == pytest.approx(-1.8)
    assert weights["p"] == BINARY["p"] and BINARY["n"][2] == -2.0
    assert [value for bit, value in enumerate(weights["n"]) if bit != 2] == \
        [value for bit, value in enumerate(BINARY["n"]) if bit != 2]


def test_garbage_bits():
    case = CASES["short"][-1]
    assert case.garbage == "stuck" and {garbage_bits(case)() for _ in range(20)} == {1}
    random_case = next(case for case in CASES["product"] if case.garbage == "random")
    first, second = garbage_bits(random_case), garbage_bits(random_case)
    bits = [first() for _ in range(64)]
    assert bits == [second() for _ in range(64)] and 16 < sum(bits) < 48


def test_cases_cover_the_review_findings():
    cases = [case for build in CASES.values() for case in build]
    assert len(cases) >= 8
    assert any(case.resets for case in cases)
    assert {case.garbage for case in cases} >= {"random", "stuck"}
    assert any(case.weights is not BINARY for case in cases)
    assert min(case.offset_mv for case in cases) < -16 and max(case.offset_mv for case in cases) > 15.5


@pytest.mark.parametrize("build, name, trial", [("product", "threshold_tie_last", 5), ("short", "threshold_tie_first", 0)])
def test_tie_cases_count_exactly_the_threshold(build, name, trial):
    case = next(case for case in CASES[build] if case.name == name)
    count, margin = BUILDS[build]["COUNT_CYCLES"], BUILDS[build]["MARGIN"]
    _, trace = reference(case.offset_mv, case.weights, count, margin, 32)
    assert trace[trial].ones == threshold(count, margin) and trace[trial].kept
