# ------------------------------------------------------------------------------
# test_layout.py    EXTBlock step of the layout build
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "extblock.py"
spec = importlib.util.spec_from_file_location("extblock", SCRIPT)
extblock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extblock)


def write_gds(path, cell_name, with_poly=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cell = layout.create_cell(cell_name)
    if with_poly:
        cell.shapes(layout.layer(5, 0)).insert(db.Box(-250, -2000, 250, 2000))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(-400, -2500, 400, 2500))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def blocks(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    return [shape.box for shape in layout.cell(cell_name).shapes(layout.layer(111, 0)).each()]


def test_block_covers_the_poly_with_margin(tmp_path):
    path = tmp_path / "r.gds"
    write_gds(path, "rppd_TEST")
    assert extblock.add_extblock(str(path)) == 1
    assert blocks(path, "rppd_TEST") == [db.Box(-430, -2180, 430, 2180)]


def test_other_cells_are_left_alone(tmp_path):
    path = tmp_path / "m.gds"
    write_gds(path, "sg13_lv_nmos_TEST")
    assert extblock.add_extblock(str(path)) == 0
    assert blocks(path, "sg13_lv_nmos_TEST") == []


def test_resistor_without_poly_fails(tmp_path):
    path = tmp_path / "bad.gds"
    write_gds(path, "rppd_TEST", with_poly=False)
    with pytest.raises(SystemExit):
        extblock.add_extblock(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.add_extblock(str(tmp_path / "none.gds"))
