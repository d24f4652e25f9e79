# ------------------------------------------------------------------------------
# test_calibration.py    offset search and its cycle reference
# ------------------------------------------------------------------------------

import math

import pytest

from jerkfree import calibration
from jerkfree.calibration import CalibrationError, Logic, code_pins, search, trim_mv

BINARY = {"p": [0.5 * 2 ** bit for bit in range(6)], "n": [-0.5 * 2 ** bit for bit in range(6)]}


def ideal_counter(offset_mv, weights=BINARY):
    """N1 of an ideal loop: density 0.5 + net/1 V, rounded to the nearest count."""
    def count_ones(code, wait, count):
        net_mv = -offset_mv + trim_mv(code, weights)
        return int(math.floor(count * (0.5 + net_mv / 1000) + 0.5))
    return count_ones


# ------------------------------------------------------------------------------
# code and trim
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, pins", [(32, (0, 0)), (33, (0, 1)), (63, (0, 31)), (31, (1, 1)), (0, (1, 32))])
def test_code_pins_follow_the_offset_binary_table(code, pins):
    assert code_pins(code) == pins


def test_trim_of_binary_weights():
    assert trim_mv(40, BINARY) == pytest.approx(4.0)
    assert trim_mv(20, BINARY) == pytest.approx(-6.0)
    assert trim_mv(32, BINARY) == 0.0
    assert trim_mv(63, BINARY) == pytest.approx(15.5)
    assert trim_mv(0, BINARY) == pytest.approx(-16.0)


def test_trim_takes_each_sign_from_its_own_weights():
    weights = {"p": [0.5, 1.0, 2.0, 4.0, 8.0, 16.0], "n": [-0.6, -1.0, -2.0, -4.0, -8.0, -16.0]}
    assert trim_mv(33, weights) == pytest.approx(0.5)
    assert trim_mv(31, weights) == pytest.approx(-0.6)


@pytest.mark.parametrize("code", [-1, 64, 3.0, "32"])
def test_code_outside_the_range_fails(code):
    with pytest.raises(CalibrationError):
        code_pins(code)


@pytest.mark.parametrize("weights", [{}, {"p": [0.5] * 6}, {"p": [0.5] * 5, "n": [-0.5] * 6},
                                     {"p": [float("nan")] * 6, "n": [-0.5] * 6}, None])
def test_garbled_weights_fail(weights):
    with pytest.raises(CalibrationError):
        trim_mv(63, weights)


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

def test_threshold_is_half_the_count_plus_margin():
    assert calibration.threshold() == 8196
    assert calibration.threshold(1024, 0) == 512


@pytest.mark.parametrize("offset_mv, code", [(3.3, 39), (-3.3, 25), (0.0, 32), (0.3, 33), (-0.3, 31),
                                             (15.4, 63), (-15.9, 0)])
def test_search_ends_at_the_largest_code_at_most_a_half_step_above(offset_mv, code):
    found, trace = search(ideal_counter(offset_mv))
    assert found == code
    assert [step.code for step in trace][0] == 32
    assert abs(trim_mv(found, BINARY) - offset_mv) <= 0.34


def test_first_trial_keeps_bit_five_for_a_positive_offset_only():
    _, trace = search(ideal_counter(2.0))
    assert trace[0].kept and trace[1].code == 48
    _, trace = search(ideal_counter(-2.0))
    assert not trace[0].kept and trace[1].code == 16


@pytest.mark.parametrize("ones", [-1, 16385, 8000.5, None])
def test_count_outside_its_range_fails(ones):
    with pytest.raises(CalibrationError):
        search(lambda code, wait, count: ones)


# ------------------------------------------------------------------------------
# cycle reference
# ------------------------------------------------------------------------------

def run_logic(logic, offset_mv, edges, weights=BINARY):
    """Drives D from a first-order accumulator at the density of the applied code."""
    accumulator, history = 0.5, []
    outputs = logic.force_reset()
    for edge in range(edges):
        code = outputs.tmag + 32 if not outputs.tsign else 32 - outputs.tmag
        density = 0.5 + (-offset_mv + trim_mv(code, weights)) / 1000
        accumulator += density
        d = int(accumulator >= 1)
        accumulator -= d
        outputs = logic.step(1, d)
        history.append(outputs)
    return history


def test_logic_sequence_lengths():
    count, wait, reset, hold = 256, 4, 16, 8
    logic = Logic(count=count, margin=0, wait=wait, reset_cycles=reset, hold_cycles=hold)
    total = calibration.calibration_cycles(count, wait, reset, hold)
    history = run_logic(logic, 0.0, total + 5)
    first_cal = next(edge for edge, out in enumerate(history) if out.cal) + 1
    assert first_cal == calibration.SYNC_STAGES + reset
    assert all(out.rsti for out in history[:first_cal - 1]) and not history[first_cal - 1].rsti
    assert sum(out.cal for out in history) == 6 * (wait + count)
    first_ready = next(edge for edge, out in enumerate(history) if out.ready) + 1
    assert first_ready == total
    assert all(out.ready for out in history[first_ready - 1:])


def test_logic_agrees_with_the_search():
    count, wait = 4096, 4
    for offset_mv in (6.1, -6.1, 0.9, -11.4):
        logic = Logic(count=count, margin=0, wait=wait, reset_cycles=8, hold_cycles=4)
        history = run_logic(logic, offset_mv, calibration.calibration_cycles(count, wait, 8, 4))
        final = history[-1]
        code = final.tmag + 32 if not final.tsign else 32 - final.tmag
        expected, _ = search(ideal_counter(offset_mv), count=count, margin=0, wait=wait)
        assert final.ready and code == expected


def test_reset_low_returns_every_output_to_its_reset_value():
    logic = Logic(count=64, wait=2, reset_cycles=4, hold_cycles=2)
    run_logic(logic, 1.0, 40)
    assert logic.step(0, 1) == calibration.Outputs(cal=0, rsti=1, tsign=0, tmag=0, ready=0)
    assert logic.step(1, 1).rsti == 1


@pytest.mark.parametrize("rstn, d", [(2, 0), (1, None), ("1", 1)])
def test_garbled_inputs_fail(rstn, d):
    with pytest.raises(CalibrationError):
        Logic().step(rstn, d)
