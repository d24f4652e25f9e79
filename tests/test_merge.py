# ------------------------------------------------------------------------------
# test_merge.py    joining parallel fingers of an extracted netlist
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from jerkfree import merge

CASE = Path(__file__).parent / "cases" / "merge" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("X") and any(word in merge.MOS for word in words):
            found[words[0]] = (words[1:6], dict(word.split("=", 1) for word in words if "=" in word))
    return found


def test_turned_finger_joins_with_its_areas_swapped():
    merged = devices(merge.merge_netlist(CASE.read_text()))
    nets, values = merged["X0"]
    assert nets == ["out", "INP", "tail", "tail", "sg13_lv_pmos"]
    assert float(values["w"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"
    # X1 has its drain on tail, so its as (5p) lands on the drain side
    assert float(values["ad"]) == pytest.approx(6e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert float(values["pd"]) == pytest.approx(16e-6)
    assert float(values["ps"]) == pytest.approx(14e-6)


def test_other_length_and_series_devices_stay_apart():
    merged = devices(merge.merge_netlist(CASE.read_text()))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    assert merged["X2"][1]["l"] == "0.8u"
    assert merged["X3"][1]["ng"] == "2" and merged["X4"][1]["ng"] == "1"


def test_other_lines_are_kept():
    text = merge.merge_netlist(CASE.read_text())
    assert "X5 out tail VSS rppd l=42u w=0.5u" in text
    assert "C0 out VSS 1.5e-15" in text


def test_command_writes_the_joined_netlist(tmp_path, capsys):
    output = tmp_path / "pair.spice"
    assert merge.main([str(CASE), str(output)]) == 0
    assert "5 MOS fingers as 4 devices" in capsys.readouterr().out
    assert output.read_text().startswith("* fingers.spice with parallel MOS fingers merged")


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt pair A B\nX0 out INP sg13_lv_pmos w=1u l=1u\n.ends pair\n")
    assert merge.main([str(garbled), str(tmp_path / "out.spice")]) == 1
    unfinished = tmp_path / "unfinished.spice"
    unfinished.write_text(".subckt pair A B\nX0 a b c d sg13_lv_pmos w=1u l=1u\n")
    assert merge.main([str(unfinished), str(tmp_path / "out.spice")]) == 1
    bad_width = tmp_path / "width.spice"
    bad_width.write_text(".subckt pair A B\nX0 a b c d sg13_lv_pmos w=wide l=1u\n.ends pair\n")
    assert merge.main([str(bad_width), str(tmp_path / "out.spice")]) == 1
