import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from extblock import add_extblock


def write_case(path, resistor_layers):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("rppd_ABC123")
    other = layout.create_cell("sg13_lv_pmos_XYZ")
    for layer, box in resistor_layers:
        resistor.shapes(layout.layer(*layer)).insert(db.Box(*box))
    other.shapes(layout.layer(14, 0)).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(other.cell_index(), db.Trans(db.Point(5000, 0))))
    layout.write(str(path))


def layer_region(path, cell_name, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def test_extblock_covers_psd_and_salblock_of_resistors_only(tmp_path):
    gds = tmp_path / "case.gds"
    write_case(gds, [((14, 0), (-430, -23610, 430, 23610)), ((28, 0), (-450, -23000, 450, 23000))])
    assert add_extblock(str(gds)) == 1
    cover = layer_region(gds, "rppd_ABC123", (111, 0))
    expected = db.Region(db.Box(-430, -23610, 430, 23610)) + db.Region(db.Box(-450, -23000, 450, 23000))
    assert (cover ^ expected.merged()).is_empty()
    assert cover.area() == expected.merged().area()
    assert layer_region(gds, "sg13_lv_pmos_XYZ", (111, 0)).is_empty()


def test_resistor_without_implant_fails(tmp_path):
    gds = tmp_path / "case.gds"
    write_case(gds, [((5, 0), (-250, -23000, 250, 23000))])
    with pytest.raises(SystemExit, match="no pSD or SalBlock"):
        add_extblock(str(gds))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        add_extblock(str(tmp_path / "missing.gds"))
