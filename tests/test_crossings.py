# ------------------------------------------------------------------------------
# test_crossings.py    crossing results document
# ------------------------------------------------------------------------------

import pytest

from jerkfree import crossings

CONFIG = """include = "signoff/modulator.toml"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"

[[corner]]
name = "sf_cold_low"
process = "sf"
vdd = 1.08
temp = -40
"""

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MET = HEAD + "| trim tap VTP - VTN | at least 44.5, at most 45.5 | 45.027 | mV | ff_hot_low | 45.027 | 45.027 | met on the schematic |\n"
MISSED = HEAD + "| non-overlap gap | at least 10, at most 60 | 8.2 | ns | sf_cold_low | 8.2 | 8.2 | missed on the schematic |\n"


def results(tmp_path, tables):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    for (corner, bench), (text, code) in tables.items():
        folder = tmp_path / "runs" / corner / bench / "spec"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "table.md").write_text(text)
        (tmp_path / "runs" / corner / f"{bench}.status").write_text(f"{code}\n")
    return config, tmp_path / "runs"


def test_every_row_met(tmp_path):
    config, runs = results(tmp_path, {("ff_hot_low", "ladder"): (MET, 0), ("sf_cold_low", "ladder"): (MET, 0)})
    output = tmp_path / "crossings.md"
    assert crossings.main([str(config), str(runs), str(output), "--command", "signoff sim", "ladder"]) == 0
    text = output.read_text()
    assert "| ff_hot_low | ff | bcs | 1.08 | 85 |" in text
    assert "| sf_cold_low | sf | typ | 1.08 | -40 |" in text
    assert text.count("| ladder | trim tap VTP - VTN | at least 44.5, at most 45.5 | 45.027 | mV |") == 2
    assert "Every row was met" in text


def test_escaped_bar_stays_in_its_cell(tmp_path):
    row = "| whole modulator: \\|density - 0.625\\| over 64 cycles | at most 1.6 | 0 | % | tt | 0 | 0 | met on the schematic |\n"
    config, runs = results(tmp_path, {("ff_hot_low", "mod_short"): (HEAD + row, 0), ("sf_cold_low", "mod_short"): (HEAD + row, 0)})
    text, misses = crossings.document(config, runs, ["mod_short"], "signoff sim")
    assert misses == 0
    assert "| mod_short | whole modulator: \\|density - 0.625\\| over 64 cycles | at most 1.6 | 0 | % | met on the schematic |" in text


def test_missed_row_is_listed_and_fails(tmp_path):
    config, runs = results(tmp_path, {("ff_hot_low", "clkgen"): (MET, 0), ("sf_cold_low", "clkgen"): (MISSED, 1)})
    text, misses = crossings.document(config, runs, ["clkgen"], "signoff sim")
    assert misses == 1
    assert "| sf_cold_low | clkgen | non-overlap gap | missed on the schematic |" in text
    assert "clkgen at sf_cold_low: no log" in text


def test_run_without_table_is_a_failure(tmp_path):
    config, runs = results(tmp_path, {("ff_hot_low", "bias"): (None, 2), ("sf_cold_low", "bias"): (MET, 0)})
    (runs / "ff_hot_low" / "bias.log").write_text(
        "row bias_ib1, not measured: timestep too small; see build/x\nrow bias_ib2, met on the schematic: 5 uA\n")
    output = tmp_path / "crossings.md"
    assert crossings.main([str(config), str(runs), str(output), "--command", "signoff sim", "bias"]) == 1
    text = output.read_text()
    assert "| ff_hot_low | bias |  | no table (exit 2) |" in text
    assert "row bias_ib1, not measured: timestep too small\n" in text and "bias_ib2" not in text


def test_garbled_table_is_a_failure(tmp_path):
    config, runs = results(tmp_path, {("ff_hot_low", "ota2"): ("| Row | Worst |\nno table here\n", 0),
                                      ("sf_cold_low", "ota2"): (HEAD + "| gain | 60 | 70 |\n", 0)})
    text, misses = crossings.document(config, runs, ["ota2"], "signoff sim")
    assert misses == 2
    assert "not a signoff results table" in text and "row with 3 cells" in text


def test_config_without_corners_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('include = "signoff/modulator.toml"\n')
    with pytest.raises(crossings.TableError, match="corner"):
        crossings.corners(config)
    assert crossings.main([str(config), str(tmp_path), str(tmp_path / "out.md"), "--command", "x", "bias"]) == 1
