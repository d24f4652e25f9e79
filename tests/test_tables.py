# ------------------------------------------------------------------------------
# test_tables.py    results table insertion into the documents
# ------------------------------------------------------------------------------

import pytest

from jerkfree import tables

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR at -6 dBFS | at least 80 |  | dB |  |  |  | not measured |
| first OTA DC gain | at least 60 | 71.4 | dB | tt | 67.7 | 73.4 | met |
"""


def test_rows_named_in_pending_are_marked(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open\nmodulator:spec:SNDR at -6 dBFS  model bench not built yet\nsdm_cal  not built\n")
    rows, _ = tables.with_pending(TABLE, tables.pending_keys(pending), ["sndr", "ota1_gain"])
    assert rows[2].startswith("| sndr |") and not rows[2].endswith("yes |")
    assert rows[0].endswith("| Pending |")
    assert len(rows) == 4


def test_marks_by_row_name():
    rows, _ = tables.with_pending(TABLE, ["modulator:spec:ota1_gain", "sdm_cal"], ["sndr", "ota1_gain"])
    assert rows[3].startswith("| ota1_gain |") and rows[3].endswith(" yes |")
    assert not rows[2].endswith(" yes |")


def test_row_count_must_match_the_configuration():
    with pytest.raises(ValueError, match="rows"):
        tables.with_pending(TABLE, [], ["sndr"])


def test_insert_replaces_between_markers(tmp_path):
    document = tmp_path / "README.md"
    document.write_text(f"head\n{tables.BEGIN}\nold\n{tables.END}\ntail\n")
    tables.insert(document, f"{tables.BEGIN}\nnew\n{tables.END}")
    text = document.read_text()
    assert "new" in text and "old" not in text and text.startswith("head") and text.endswith("tail\n")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("no markers\n")
    with pytest.raises(ValueError):
        tables.insert(document, "x")


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        tables.with_pending("not a table\n", [], [])


def test_missing_table_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "sndr"\n')
    assert tables.main([str(config), str(tmp_path / "none.md"), str(tmp_path / "pending"), "run", str(tmp_path / "doc.md")]) == 1


# netlist column

def test_drawn_cells_found_through_includes(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuit" / "int1.spice").write_text(".subckt int1 A B\nXOTA A B ota1\nXSC A B\n+ int1_sc\n.ends int1\n")
    (tmp_path / "benches" / "gain.sp").write_text("* gain\n.include ../circuit/int1.spice\nX1 a b int1\n")
    (tmp_path / "benches" / "bias.sp").write_text("* bias\nX1 a b bias $ not ota1\n")
    config = {"cell": [{"name": "ota1", "layout": "ota1.gds"}, {"name": "int1_sc", "layout": "int1_sc.gds"}, {"name": "trim"}],
              "bench": [{"name": "gain", "deck": "benches/gain.sp"}, {"name": "bias", "deck": "benches/bias.sp"},
                        {"name": "whole", "command": "run", "cell": ["ota1", "trim"]}]}
    used = tables.netlists(config, tmp_path)
    assert used == {"gain": ["ota1", "int1_sc"], "bias": [], "whole": ["ota1"]}


def test_source_column_follows_the_figure_bench():
    rows, _ = tables.with_pending(TABLE, [], ["sndr", "ota1_gain"])
    named = tables.with_sources(rows, ["model.sndr_db", "ota1.dc_gain_db"], {"ota1": ["ota1", "int1_sc"]})
    assert named[0].endswith("| Pending | Source |")
    assert named[2].endswith(" |  |")
    assert named[3].endswith("| ota1 and int1_sc extracted |")
    plain = tables.with_sources(rows, ["model.sndr_db", "ota1.dc_gain_db"], {"ota1": [], "model": ["ota1"]})
    assert plain[3].endswith("| schematic |")
    assert plain[2].endswith("| model, blocks with ota1 extracted |")
    cal = tables.with_sources(rows, ["cal.residual_mv", "cal.offset_before_mv"], {"cal": ["ota1"]})
    assert cal[2].endswith("| model, blocks with ota1 extracted |") and cal[3].endswith("| ota1 extracted |")
    peaks = tables.with_sources(rows, ["model.x1_peak_mv", "model.comparator_offset_mv"], {"model": ["ota1"]})
    assert peaks[2].endswith("| model, blocks with ota1 extracted |") and peaks[3].endswith("| ota1 extracted |")
    recovery = tables.with_sources(rows, ["model.recovery_cycles", "model.x2_peak_mv"], {"model": ["ota1"]})
    assert recovery[2].endswith("| model, blocks with ota1 extracted |")
    words = tables.with_sources(rows, ["agree.dec_mismatches", "agree.density_diff_pct"], {"agree": ["ota1"]})
    assert words[2].endswith("| RTL in Icarus on the transistor bits, blocks with ota1 extracted |")
    logic = tables.with_sources(rows, ["logic.failures", "flow.setup_slack_ns"], {"logic": [], "flow": []})
    assert logic[2].endswith("| RTL in Icarus |") and logic[3].endswith("| RTL through the OpenROAD flow |")


def test_missing_deck_fails(tmp_path):
    config = {"cell": [{"name": "ota1", "layout": "ota1.gds"}], "bench": [{"name": "gain", "deck": "benches/none.sp"}]}
    with pytest.raises(OSError):
        tables.netlists(config, tmp_path)
