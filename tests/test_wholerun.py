# ------------------------------------------------------------------------------
# test_wholerun.py    driver of the whole-circuit benches
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from jerkfree import wholerun
from jerkfree.wholerun import GRID, PERIOD, RunError


# deck text

def test_parameters_in_order():
    scope = wholerun.parameters(".param period = 1953.125n\n.param half = {period/2}\n.param tctl=30n")
    assert scope["period"] == pytest.approx(1953.125e-9)
    assert scope["half"] == pytest.approx(976.5625e-9)
    assert scope["tctl"] == pytest.approx(30e-9)


def test_unknown_name_fails():
    with pytest.raises(RunError):
        wholerun.evaluate("{later*2}", {})


def test_pwl_moves_to_the_restart():
    scope = {"period": 1e-6, "tctl": 30e-9, "edge": 2e-9, "vdd": 1.2}
    line = "VRSTI rstis 0 pwl(0 {vdd} {8*period + tctl} {vdd} {8*period + tctl + edge} 0)"
    before = wholerun.shifted_pwl(line, scope, 5e-6)
    words = before.split("(")[1].rstrip(")").split()
    assert float(words[0]) == 0 and float(words[1]) == pytest.approx(1.2)
    assert float(words[2]) == pytest.approx(3.03e-6)
    after = wholerun.shifted_pwl(line, scope, 10e-6)
    assert after.split("(")[1].rstrip(")").split() == ["0.000000000e+00", "0"]


def test_pwl_going_back_fails():
    with pytest.raises(RunError):
        wholerun.shifted_pwl("V1 a 0 pwl(0 0 2u 1 1u 0)", {}, 0)


def test_restart_drops_the_decks_own_initial_conditions():
    text = wholerun.restart_body("CQ q 0 1u\n.ic v(q)=1\nV1 a 0 pwl(0 0 1u 1)", {}, 0.5e-6)
    assert ".ic" not in text and "CQ q 0 1u" in text and "5.000000000e-07 1" in text


def test_strip_analysis_keeps_the_circuit():
    text = "R1 a b 1k\n.tran 2n 1u 0 20n\n.meas tran x find v(a) at=1n\n.control\nrun\n.endc\nC1 b 0 1p"
    assert wholerun.strip_analysis(text).split() == ["R1", "a", "b", "1k", "C1", "b", "0", "1p"]


def test_run_deck_holds_one_analysis():
    # A .control run beside .tran and .meas lines would simulate the circuit twice.
    deck = wholerun.run_deck(["* t", "R1 a 0 1k"], 10 * PERIOD, "20n", "")
    assert len(re.findall(r"(?im)^\s*\.tran\b", deck)) == 1
    assert len(re.findall(r"(?im)^\s*run\s*$", deck)) == 1
    assert not re.search(r"(?im)^\s*\.meas", deck)
    assert f"{GRID:.9e}" in deck


def test_expand_skips_files_of_netlist_cells(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a\n.ends leaf\n")
    (tmp_path / "level.spice").write_text(".include leaf.spice\n.subckt level a\nx1 a leaf\n.ends level\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include level.spice\nx2 n level\n.end\n")
    text = wholerun.expand(tmp_path / "deck.sp", {"leaf"})
    assert ".subckt level" in text and ".subckt leaf" not in text and ".end\n" not in text


def test_expand_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include none.spice\n")
    with pytest.raises(RunError):
        wholerun.expand(tmp_path / "deck.sp", set())


# samples and figures

def test_restart_at_the_last_mid_phase_two_point():
    times = np.arange(0, 23) * GRID
    row = wholerun.restart_row(times, times[-1])
    assert times[row] == pytest.approx(4.75 * PERIOD)
    assert wholerun.restart_row(times, 0.7 * PERIOD) is None


def test_bits_follow_the_level():
    assert list(wholerun.bits_from([1.2, 0.0, 1.1, 0.05], 1.2)) == [True, False, True, False]


def test_undecided_bit_fails():
    with pytest.raises(RunError):
        wholerun.bits_from([1.2, 0.6], 1.2)


def test_density_of_a_known_pattern():
    bits = np.array([1, 0, 1, 1] * 8 + [0] * 8, dtype=bool)
    density, error = wholerun.density_error(bits, 0.625, 0, 32)
    assert density == pytest.approx(0.75) and error == pytest.approx(12.5)
    density, error = wholerun.density_error(bits, 0.625, 32, 8)
    assert density == 0 and error == pytest.approx(62.5)


def test_density_past_the_run_fails():
    with pytest.raises(RunError):
        wholerun.density_error(np.ones(10, dtype=bool), 0.5, 4, 8)


def test_mean_current_of_a_known_ramp():
    # 130 uA into 1 uF for 80 cycles, starting from 1 V
    times = np.arange(0, 321) * GRID
    charge = 1 + 130e-6 * times / 1e-6
    assert wholerun.mean_current(times, charge, 1e-6, 16, 64) == pytest.approx(130e-6, rel=1e-9)
    # a halved current in the second half shows in the mean
    charge = 1 + np.where(times < 48 * PERIOD, 130e-6 * times, 130e-6 * 48 * PERIOD + 65e-6 * (times - 48 * PERIOD)) / 1e-6
    assert wholerun.mean_current(times, charge, 1e-6, 16, 64) == pytest.approx(97.5e-6, rel=1e-9)


def test_sample_outside_the_run_fails():
    times = np.arange(0, 9) * GRID
    with pytest.raises(RunError):
        wholerun.sample(times, times, [3 * PERIOD])


# raw files and logs

def raw(path, names, rows):
    header = "Title: t\nPlotname: Transient Analysis\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n" + np.array(rows, dtype=np.float64).tobytes())
    return path


def test_state_holds_plain_nodes_only(tmp_path):
    path = raw(tmp_path / "s.raw", ["time", "v(clk)", "v(xdut.x1p)", "v(n.xdut.xm1.nsg13_lv_nmos#gp)", "i(vsup)"],
               [[0, 0.0, 0.6, 0.1, 1e-6], [1e-9, 1.2, 0.61, 0.2, 2e-6]])
    vectors = wholerun.read_raw(path)
    assert wholerun.node_state(vectors, 1) == {"clk": 1.2, "xdut.x1p": 0.61}
    assert wholerun.node_state(vectors, 0) == {"clk": 0.0, "xdut.x1p": 0.6}


def test_cut_off_raw_fails(tmp_path):
    path = raw(tmp_path / "s.raw", ["time", "v(a)"], [[0, 0.1], [1e-9, 0.2]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RunError):
        wholerun.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RunError):
        wholerun.read_raw(tmp_path / "none.raw")


def test_non_finite_state_fails(tmp_path):
    vectors = wholerun.read_raw(raw(tmp_path / "s.raw", ["time", "v(a)"], [[0, np.nan]]))
    with pytest.raises(RunError):
        wholerun.node_state(vectors, 0)


def test_stop_is_seen_in_the_log():
    assert wholerun.stopped("doAnalyses: TRAN:  Timestep too small; time = 1e-6", 0)
    assert wholerun.stopped("all fine", 1) == ["exit code 1"]
    assert wholerun.stopped("all fine", 0) == []


def test_crash_without_message_is_a_stop():
    assert wholerun.stopped("", -11)


def test_analysis_time_is_read_and_its_absence_fails():
    log = "Total analysis time (seconds) = 850.063\nTransient analysis time = 1698.62\n"
    assert wholerun.analysis_seconds(log) == pytest.approx(850.063)
    with pytest.raises(RunError):
        wholerun.analysis_seconds("nothing here")


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert wholerun.main(["deck.sp", "--cycles", "4"]) == 1
    assert "not set" in capsys.readouterr().err


# restarts, with a stand-in for ngspice that writes a raw file and a log

class FakeSpice:
    """Writes v(d) = vdd in odd cycles and a stop at given absolute times."""

    def __init__(self, folder, stops):
        self.folder, self.stops, self.decks = folder, list(stops), []

    def __call__(self, command, cwd, capture_output, text):
        deck = (cwd / command[-1]).read_text()
        self.decks.append(deck)
        start = float(re.search(r"whole run from (\S+) s", deck)[1])
        grid, length = (float(word) for word in re.search(r"(?m)^\.tran (\S+) (\S+)", deck).groups())
        end = start + length
        log = "Total analysis time (seconds) = 2.0\n"
        if self.stops and start < self.stops[0] < end:
            end = self.stops.pop(0)
            log += f"doAnalyses: TRAN:  Timestep too small; time = {end}, timestep = 2.5e-20\n"
        times = np.arange(0, round((end - start) / grid) + 1) * grid
        levels = np.where(np.floor((times + start) / PERIOD) % 2 == 1, 1.2, 0.0)
        raw(cwd / "run.raw", ["time", "v(d)", "v(xdut.x1p)", "v(xdut.x1n)"],
            np.column_stack([times, levels, 0.6 + 0 * times, 0.6 + 0 * times]).tolist())

        class Done:
            returncode = 0
            stdout = log
            stderr = ""
        return Done()


def fake_run(tmp_path, monkeypatch, stops, cycles=40):
    fake = FakeSpice(tmp_path, stops)
    monkeypatch.setattr(wholerun.subprocess, "run", fake)
    vectors, seconds, stopped = wholerun.simulate(".param tclk = 0\nV1 a 0 pwl(0 0 1u 1)", cycles, tmp_path, "h.spice", "n.spice", {})
    return fake, vectors, seconds, stopped


def test_plain_run_is_one_analysis(tmp_path, monkeypatch):
    fake, vectors, seconds, stopped = fake_run(tmp_path, monkeypatch, [])
    assert len(fake.decks) == 1 and stopped == 0 and seconds == pytest.approx(2.0)
    assert vectors["time"][-1] >= 40 * PERIOD


def test_stop_goes_on_from_mid_phase_two_and_keeps_every_sample(tmp_path, monkeypatch):
    fake, vectors, seconds, stopped = fake_run(tmp_path, monkeypatch, [12.4 * PERIOD])
    # plain run, fallback over 16 cycles from 11.75, plain again from 27.75
    assert len(fake.decks) == 3 and stopped == 1 and seconds == pytest.approx(6.0)
    assert "whole run from 2.294921875e-05" in fake.decks[1] and " 10n" in fake.decks[1]
    assert "whole run from 5.419921875e-05" in fake.decks[2] and " 20n" in fake.decks[2]
    assert ".param tclk = 4.882812500e-07" in fake.decks[1] and ".param tclk = 0" in fake.decks[0]
    times = vectors["time"]
    assert np.all(np.diff(times) > 0)
    instants = (np.arange(40) + 0.75) * PERIOD
    bits = wholerun.bits_from(wholerun.sample(times, vectors["v(d)"], instants), 1.2)
    assert list(bits) == [cycle % 2 == 1 for cycle in range(40)]


def test_repeated_stops_at_one_point_fail(tmp_path, monkeypatch):
    with pytest.raises(RunError, match="stopped"):
        fake_run(tmp_path, monkeypatch, [12.4 * PERIOD, 12.1 * PERIOD, 12.2 * PERIOD, 12.3 * PERIOD])


def test_fallback_settings_step_on_at_one_point(tmp_path, monkeypatch):
    fake, vectors, seconds, stopped = fake_run(tmp_path, monkeypatch, [12.4 * PERIOD, 12.1 * PERIOD])
    assert stopped == 2 and " 10n" in fake.decks[1] and " 5n" in fake.decks[2]


def test_continued_pwl_is_joined_and_shifted():
    text = wholerun.join_continuations("V1 a 0 pwl(0 0 {2*t} 0\n+ {3*t} 1)\nR1 a 0 1k")
    line = text.splitlines()[0]
    shifted = wholerun.shifted_pwl(line, {"t": 1e-6}, 1e-6)
    assert shifted.endswith("(0.000000000e+00 0 1.000000000e-06 0 2.000000000e-06 1)")


def test_override_sets_a_deck_parameter():
    text = wholerun.override(".param rst   = 16\n.param step  = 8\nV1 a 0 {rst}", ["rst=8", "step=2"])
    assert wholerun.parameters(text) == {"rst": 8.0, "step": 2.0}


def test_override_of_an_unknown_parameter_fails():
    with pytest.raises(RunError):
        wholerun.override(".param rst = 16", ["rsti=8"])
    with pytest.raises(RunError):
        wholerun.override(".param rst = 16", ["rst="])


def test_note_of_a_stop_leaves_ngspice_words_in_the_log(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, [12.4 * PERIOD])
    printed = capsys.readouterr().out
    assert "ended at" in printed and "too small" not in printed.lower()


def test_known_cells_take_the_helpers_of_an_extracted_cell(tmp_path):
    (tmp_path / "int1_sc.spice").write_text(".subckt int1_sc_inv A Y\n.ends\n.subckt int1_sc A B\n.ends\n")
    (tmp_path / "int1.spice").write_text(".subckt int1 A B\nX1 A B int1_sc\n.ends\n")
    known = wholerun.known_cells(".subckt INT1_SC A B\nC1 A B 1p\n.ends\n", tmp_path)
    assert known == {"int1_sc", "int1_sc_inv"}
    assert wholerun.known_cells(".subckt other A\n.ends\n", tmp_path) == {"other"}


# one whole-circuit run shared between benches of a corner

class ChargedSpice(FakeSpice):
    """FakeSpice with a charge probe that integrates 200 uA on 1 uF."""

    def __call__(self, command, cwd, capture_output, text):
        done = super().__call__(command, cwd, capture_output, text)
        vectors = wholerun.read_raw(cwd / "run.raw")
        names = ["time", "v(d)", "v(xdut.x1p)", "v(xdut.x1n)", "v(qsup)"]
        charge = 1 + 200e-6 * vectors["time"] / 1e-6
        raw(cwd / "run.raw", names, np.column_stack([vectors[name] for name in names[:-1]] + [charge]).tolist())
        return done


def deck_and_netlist(tmp_path, uin=0.125):
    deck = tmp_path / "benches" / "mod_dc.sp"
    deck.parent.mkdir(exist_ok=True)
    deck.write_text(f"* mod_dc.sp\n.param uin = {uin}\n.param tclk = 0\nV1 a 0 pwl(0 0 1u 1)\n.tran 1n 1u\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return deck, netlist


def corner_run(tmp_path, monkeypatch, bench, arguments, vdd="1.2"):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return folder, wholerun.main(arguments)


def test_shared_run_gives_bits_and_supply_to_another_bench(tmp_path, monkeypatch, capsys):
    deck, _ = deck_and_netlist(tmp_path)
    monkeypatch.setattr(wholerun.subprocess, "run", ChargedSpice(tmp_path, []))
    folder, code = corner_run(tmp_path, monkeypatch, "mod_dc", [str(deck), "--cycles", "40",
                                                               "--density", "density_err_pct:0.25:8:32"])
    assert code == 0 and (folder / wholerun.RESULT).is_file()
    first = capsys.readouterr().out
    assert "density = 0.500000" in first and "density_err_pct = 25.000000" in first

    monkeypatch.setattr(wholerun.subprocess, "run", None)
    _, code = corner_run(tmp_path, monkeypatch, "supply", [str(deck), "--cycles", "24", "--reuse", "mod_dc",
                                                           "--supply", "qsup:1e-6:idd_ua:4:16",
                                                           "--density", "density_err_pct:0.75:8:16"])
    second = capsys.readouterr().out
    assert code == 0 and "note: bits and charge from the mod_dc.sp run" in second
    assert "idd_ua = 200.0000" in second
    assert "density_err_pct = 25.000000" in second


def test_without_a_shared_run_the_bench_runs_its_own(tmp_path, monkeypatch, capsys):
    deck, _ = deck_and_netlist(tmp_path)
    fake = ChargedSpice(tmp_path, [])
    monkeypatch.setattr(wholerun.subprocess, "run", fake)
    _, code = corner_run(tmp_path, monkeypatch, "supply", [str(deck), "--cycles", "24", "--reuse", "mod_dc",
                                                           "--supply", "qsup:1e-6:idd_ua:4:16"])
    assert code == 0 and len(fake.decks) == 1
    assert "idd_ua = 200.0000" in capsys.readouterr().out


def test_shared_run_at_another_input_or_supply_or_too_short_fails(tmp_path, monkeypatch, capsys):
    deck, _ = deck_and_netlist(tmp_path)
    monkeypatch.setattr(wholerun.subprocess, "run", ChargedSpice(tmp_path, []))
    corner_run(tmp_path, monkeypatch, "mod_dc", [str(deck), "--cycles", "40"])
    (tmp_path / "other").mkdir()
    other, _ = deck_and_netlist(tmp_path / "other", uin=-0.125)
    for arguments, vdd, words in (([str(other), "--cycles", "24"], "1.2", "uin"),
                                  ([str(deck), "--cycles", "24"], "1.08", "V"),
                                  ([str(deck), "--cycles", "48"], "1.2", "cycles")):
        _, code = corner_run(tmp_path, monkeypatch, "supply", arguments + ["--reuse", "mod_dc"], vdd)
        assert code == 1 and words in capsys.readouterr().err


def test_failed_shared_run_fails_the_bench_that_waits(tmp_path, monkeypatch, capsys):
    deck, _ = deck_and_netlist(tmp_path)
    folder = tmp_path / "spec" / "mod_dc" / "tt"
    folder.mkdir(parents=True)
    wholerun.write_result(folder, {"error": "stopped 13 times"})
    _, code = corner_run(tmp_path, monkeypatch, "supply", [str(deck), "--cycles", "24", "--reuse", "mod_dc"])
    assert code == 1 and "stopped 13 times" in capsys.readouterr().err


def test_garbled_or_incomplete_shared_result_fails(tmp_path):
    (tmp_path / wholerun.RESULT).write_text("{'bits': [")
    with pytest.raises(RunError, match="unreadable"):
        wholerun.await_result(tmp_path, poll=0)
    wholerun.write_result(tmp_path, {"deck": "mod_dc.sp", "vdd": 1.2, "parameters": {}, "cycles": 3,
                                     "bits": [0, 1, 2], "charges": {}, "seconds": 1.0, "stops": 0})
    with pytest.raises(RunError, match="not 0 or 1"):
        wholerun.await_result(tmp_path, poll=0)
    wholerun.write_result(tmp_path, {"deck": "mod_dc.sp", "vdd": 1.2, "cycles": 2, "bits": [0, 1]})
    with pytest.raises(RunError, match="no parameters, charges"):
        wholerun.await_result(tmp_path, poll=0)


def test_wait_ends_when_the_result_lands(tmp_path, monkeypatch):
    record = {"deck": "mod_dc.sp", "vdd": 1.2, "parameters": {"uin": 0.125}, "cycles": 2, "bits": [1, 0],
              "charges": {}, "seconds": 4.0, "stops": 0}
    naps = []

    def nap(seconds):
        naps.append(seconds)
        if len(naps) == 3:
            wholerun.write_result(tmp_path, record)
    monkeypatch.setattr(wholerun.time, "sleep", nap)
    assert wholerun.await_result(tmp_path, poll=7) == record and naps == [7, 7, 7]


def test_sibling_is_the_same_corner_of_another_bench(tmp_path):
    (tmp_path / "spec" / "agree" / "ff_hot").mkdir(parents=True)
    assert wholerun.sibling(tmp_path / "spec" / "agree" / "ff_hot", "mod_dc") is None
    (tmp_path / "spec" / "mod_dc" / "tt").mkdir(parents=True)
    assert wholerun.sibling(tmp_path / "spec" / "agree" / "ff_hot", "mod_dc") is None
    (tmp_path / "spec" / "mod_dc" / "ff_hot").mkdir()
    assert wholerun.sibling(tmp_path / "spec" / "agree" / "ff_hot", "mod_dc") == \
        (tmp_path / "spec" / "mod_dc" / "ff_hot").resolve()
