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


# ------------------------------------------------------------------------------
# decimator bench and reset test
# ------------------------------------------------------------------------------

def test_decimator_summary():
    text = "case R64_tone ...\nbench decimator: failures 2 cases_min 8 words 913\n"
    assert logicrun.dec_summary(text) == {"failures": 2, "cases_min": 8, "words": 913}


@pytest.mark.parametrize("text", ["", "bench decimator: failures 2 cases_min 8\n",
                                  "bench decimator: failures 0 cases_min 8 words 9\n" * 2,
                                  "bench decimator: failures x cases_min 8 words 9\n"])
def test_missing_or_garbled_decimator_summary_fails(text):
    with pytest.raises(LogicRunError):
        logicrun.dec_summary(text)


def dec_reset(tmp_path, *replacements):
    text = (ROOT / "rtl" / "sdm_dec.sv").read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "sdm_dec.sv"
    path.write_text(text)
    return logicrun.reset_test(tmp_path / "run", (path, logicrun.DEC_RESET_BENCH))


@needs_icarus
def test_decimator_reset_test_finds_nothing(tmp_path):
    found = logicrun.reset_test(tmp_path, (logicrun.DEC_RTL, logicrun.DEC_RESET_BENCH))
    assert found == {"checks": 5435, "reset_errors": 0, "unknown_outputs": 0}


@needs_icarus
def test_floating_drdy_counts_once_a_check(tmp_path):
    found = dec_reset(tmp_path, ("output logic        DRDY\n);\n", "output logic        DRDY\n);\n\n    logic held;\n"),
                      ("DRDY       <=", "held       <="), ("DRDY <=", "held <="),
                      ("endmodule", "    assign DRDY = 1'bz;\n\nendmodule"))
    assert found["unknown_outputs"] == found["checks"]
    # the same checks while RSTN is low as in the reset test of sdm_cal
    assert found["reset_errors"] == LOW_CHECKS


@needs_icarus
def test_decimator_without_asynchronous_reset_is_unknown_at_time_zero(tmp_path):
    found = dec_reset(tmp_path, ("always_ff @(posedge CLKD or negedge rstn_sync)", "always_ff @(posedge CLKD)"))
    # All 25 bits of unit 0 at time zero, and DOUT of units 1 and 2 as RSTN is
    # asserted, since an edge has cleared DRDY by then. Each is a reset error,
    # as is DOUT still held at the second assertion in every unit.
    assert found == {"checks": 5435, "reset_errors": 3 + 3, "unknown_outputs": 25 + 2 * 24}


@needs_icarus
def test_dout_kept_in_reset_is_a_reset_error(tmp_path):
    found = dec_reset(tmp_path, ("            DOUT       <= '0;\n            DRDY       <= 1'b0;\n",
                                 "            DRDY       <= 1'b0;\n"))
    assert found["reset_errors"] > 0


def event_tally(actual, reference=((10, 5, 1), (20, 5, 0), (40, 0, 0))):
    from jerkfree.decbench import tally
    return tally(list(reference), list(actual), (0, 0), (0, 0))


def test_tally_of_matching_events():
    failures, counts, _ = event_tally([(10, 5, 1), (20, 5, 0), (40, 0, 0)])
    assert failures == 0 and counts["words"] == 1


@pytest.mark.parametrize("actual, counted", [
    ([(10, 6, 1), (20, 6, 0), (40, 0, 0)], {"mismatched": 1}),
    ([(40, 0, 0)], {"missing": 1}),
    ([(20, 5, 1), (30, 5, 0), (40, 0, 0)], {"missing": 1, "extra": 1, "drdy_length": 1}),
    ([(10, 5, 1), (30, 5, 0), (40, 0, 0)], {"drdy_length": 1}),
    ([(10, 5, 1), (20, 5, 0), (30, 7, 0), (40, 0, 0)], {"unannounced": 1}),
    ([(10, 5, 1), (20, 5, 0)], {"missed_clear": 1}),
    ([(10, None, 1), (20, 5, 0), (40, 0, 0)], {"mismatched": 1, "unknown": 1}),
])
def test_tally_counts_each_fault(actual, counted):
    failures, counts, notes = event_tally(actual)
    assert {name: value for name, value in counts.items() if value and name != "words"} == counted
    assert failures == sum(counted.values()) and len(notes) == failures
