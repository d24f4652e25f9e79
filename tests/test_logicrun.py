# ------------------------------------------------------------------------------
# test_logicrun.py    figures of the logic bench and reset test
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from jerkfree import logicrun
from jerkfree.logicrun import LogicRunError, bench_summary, figures, results_clean

ROOT = Path(__file__).resolve().parents[1]

# checks made by the reset test while RSTN is low: unit 0 at time zero and
# its first 20 cycles, units 1 and 2 as RSTN is asserted, all three for 300
# cycles, then again at the second assertion and for its 3 cycles
LOW_CHECKS = 1 + 20 + 2 + 3 * 300 + 3 + 3 * 3

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus not installed")


# ------------------------------------------------------------------------------
# parsing
# ------------------------------------------------------------------------------

def test_figures_read_each_count_once():
    text = "unit 1 at RSTN asserted\nchecks = 2255\nreset_errors = 0\nunknown_outputs = 17\n"
    assert figures(text, ("checks", "reset_errors", "unknown_outputs")) == {
        "checks": 2255, "reset_errors": 0, "unknown_outputs": 17}


@pytest.mark.parametrize("text", ["checks = 5\n", "checks = 5\nunknown_outputs = 1\nunknown_outputs = 1\n",
                                  "checks = 5\nunknown_outputs = x\n", "checks = 5\nunknown_outputs = -1\n",
                                  "checks = 5\nunknown_outputs = 1.5\n", ""])
def test_missing_repeated_or_garbled_figures_fail(text):
    with pytest.raises(LogicRunError):
        figures(text, ("checks", "unknown_outputs"))


def test_bench_summary_of_one_build():
    text = "case zero ...\nbench short: failures 3 cases 10\nbench product: failures 0 cases 6\n"
    assert bench_summary(text, "short") == {"failures": 3, "cases": 10}
    assert bench_summary(text, "product") == {"failures": 0, "cases": 6}


@pytest.mark.parametrize("text", ["", "bench short: failures 3\n", "bench short: failures 1 cases 2\n" * 2,
                                  "bench short: failures -1 cases 2\n"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(LogicRunError):
        bench_summary(text, "short")


def results(tmp_path, tests, failures, errors=0):
    path = tmp_path / "results.xml"
    path.write_text(f'<testsuites><testsuite name="bench" tests="{tests}" failures="{failures}" '
                    f'errors="{errors}"><testcase name="calibrations"/></testsuite></testsuites>')
    return path


def test_results_of_a_clean_bench(tmp_path):
    assert results_clean(results(tmp_path, 1, 0))


@pytest.mark.parametrize("tests, failures, errors", [(1, 1, 0), (1, 0, 1), (0, 0, 0), (2, 0, 0)])
def test_results_with_a_failed_or_missing_test_fail(tmp_path, tests, failures, errors):
    with pytest.raises(LogicRunError):
        results_clean(results(tmp_path, tests, failures, errors))


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(LogicRunError):
        results_clean(tmp_path / "none.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testsuite tests=")
    with pytest.raises(LogicRunError):
        results_clean(garbled)


# ------------------------------------------------------------------------------
# reset test on altered RTL
# ------------------------------------------------------------------------------

def altered(tmp_path, monkeypatch, old, new):
    text = (ROOT / "rtl" / "sdm_cal.sv").read_text()
    assert old in text
    path = tmp_path / "sdm_cal.sv"
    path.write_text(text.replace(old, new))
    monkeypatch.setattr(logicrun, "RTL", path)


@needs_icarus
def test_reset_test_of_the_rtl_finds_nothing(tmp_path):
    found = logicrun.reset_test(tmp_path)
    assert found["unknown_outputs"] == 0 and found["reset_errors"] == 0 and found["checks"] > LOW_CHECKS


@needs_icarus
def test_one_floating_output_counts_once_a_check(tmp_path, monkeypatch):
    altered(tmp_path, monkeypatch, "assign READY = (state == S_READY);", "assign READY = 1'bz;")
    found = logicrun.reset_test(tmp_path / "run")
    assert found["unknown_outputs"] == found["checks"]
    assert found["reset_errors"] == LOW_CHECKS


@needs_icarus
def test_rsti_low_in_reset_is_a_reset_error(tmp_path, monkeypatch):
    altered(tmp_path, monkeypatch, "assign RSTI  = (state == S_RESET);", "assign RSTI  = (state == S_READY);")
    found = logicrun.reset_test(tmp_path / "run")
    assert found["unknown_outputs"] == 0 and found["reset_errors"] == LOW_CHECKS


@needs_icarus
def test_state_without_asynchronous_reset_is_unknown_at_time_zero(tmp_path, monkeypatch):
    altered(tmp_path, monkeypatch, "always_ff @(posedge CLKD or negedge rstn_sync)", "always_ff @(posedge CLKD)")
    found = logicrun.reset_test(tmp_path / "run")
    # CAL, RSTI and READY of the unknown state, at time zero (unit 0) and as
    # RSTN is asserted (units 1 and 2); TSIGN and TMAG fall back to code 32
    assert found["unknown_outputs"] == 3 * 3


@needs_icarus
def test_rtl_that_does_not_compile_fails(tmp_path, monkeypatch):
    altered(tmp_path, monkeypatch, "endmodule", "endmodul")
    with pytest.raises(LogicRunError):
        logicrun.reset_test(tmp_path / "run")
    assert logicrun.main(["--out", str(tmp_path / "main"), "--build", "short"]) == 1


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logicrun.main([]) == 1


def test_every_build_keeps_the_threshold():
    for sizes in logicrun.BUILDS.values():
        assert sizes["MARGIN"] * 1000 / sizes["COUNT_CYCLES"] == pytest.approx(4000 / 16384)
    assert re.search(r"parameter int COUNT_CYCLES = 16384", (ROOT / "rtl" / "sdm_cal.sv").read_text())
