# ------------------------------------------------------------------------------
# test_flow.py    reports of the stock flow around sdm_logic
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from jerkfree import flow
from jerkfree.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


# detailed route

def test_violations_of_the_last_iteration():
    assert flow.route_violations((CASES / "route.log").read_text()) == 2


def test_violations_down_to_zero():
    log = (CASES / "route.log").read_text().replace("= 2.", "= 0.")
    assert flow.route_violations(log) == 0


def test_route_that_never_completes_fails():
    log = (CASES / "route.log").read_text().replace("Complete detail routing.", "")
    with pytest.raises(FlowError):
        flow.route_violations(log)


def test_route_without_counts_fails():
    with pytest.raises(FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_metrics_count():
    assert flow.metric_violations('{"detailedroute__route__drc_errors": 3}') == 3
    with pytest.raises(FlowError):
        flow.metric_violations('{"detailedroute__route__drc_errors__iter:0": 3}')
    with pytest.raises(FlowError):
        flow.metric_violations('{"detailedroute__route__drc')


# size

def test_size_of_the_final_design():
    count, area, utilisation = flow.size((CASES / "report.json").read_text())
    assert count == 5310
    assert area == pytest.approx(69945.1)
    assert utilisation == pytest.approx(35.5434)


@pytest.mark.parametrize("change", [
    ('"finish__design__instance__count__stdcell": 5310', '"finish__design__instance__count__macros": 0'),
    ('"finish__design__instance__count__stdcell": 5310', '"finish__design__instance__count__stdcell": 0'),
    ('"finish__design__instance__area__stdcell": 69945.1', '"finish__design__instance__area__stdcell": -69945.1'),
    ('"finish__design__instance__utilization__stdcell": 0.355434', '"finish__design__instance__utilization__stdcell": 35.5434'),
    ('"finish__design__instance__utilization__stdcell": 0.355434', '"finish__design__instance__utilization__stdcell": "0.35"'),
    ("}", ""),
])
def test_garbled_size_fails(change):
    metrics = (CASES / "report.json").read_text().replace(*change)
    with pytest.raises(FlowError):
        flow.size(metrics)


# slack

def test_slack_of_one_corner():
    setup, hold = flow.slacks((CASES / "timing_slow.log").read_text())
    assert setup == pytest.approx(19.6439)
    assert hold == pytest.approx(0.3021)


def test_negative_slack_keeps_its_sign():
    log = (CASES / "timing_slow.log").read_text().replace("min 0.3021", "min -0.3021")
    assert flow.slacks(log)[1] == pytest.approx(-0.3021)


def test_unchecked_paths_fail():
    with pytest.raises(FlowError, match="unchecked"):
        flow.slacks((CASES / "unchecked.log").read_text())


def test_other_time_unit_fails():
    log = (CASES / "timing_slow.log").read_text().replace("time 1ns", "time 1ps")
    with pytest.raises(FlowError):
        flow.slacks(log)


@pytest.mark.parametrize("change", [
    ("worst slack max 19.6439", "worst slack max nan"),
    ("worst slack max 19.6439", "worst slack max 19.64x"),
    ("worst slack min 0.3021\n", ""),
    ("check_setup end\n", ""),
])
def test_garbled_timing_log_fails(change):
    log = (CASES / "timing_slow.log").read_text().replace(*change)
    with pytest.raises(FlowError):
        flow.slacks(log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "5_2_route.log")


# worst over the corners

def test_worst_in_both_orders():
    values = {"slow": (19.6, 0.30), "fast": (19.9, 0.13)}
    assert flow.worst(values) == ((19.6, "slow"), (0.13, "fast"))
    values = {"fast": (19.9, 0.30), "slow": (19.6, 0.13)}
    assert flow.worst(values) == ((19.6, "slow"), (0.13, "slow"))
    values = {"slow": (21.0, 0.30), "fast": (-1.0, 0.50)}
    assert flow.worst(values) == ((-1.0, "fast"), (0.30, "slow"))


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst({})
