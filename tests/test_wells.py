import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from wells import measure_wells

NWELL, ACTIV, PSD, CONT, METAL1, METAL1_LABEL = (31, 0), (1, 0), (14, 0), (6, 0), (8, 0), (8, 25)


def write_case(path, wells):
    """Wells given as (box in nm, label or None); a labelled well gets a tap and metal1 over it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = layout.create_cell("sg13_lv_pmos_ABC")
    # A PMOS finger in a subcell, whose p+ diffusion must not join the well to another net
    device.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 2000, 1000))
    device.shapes(layout.layer(*PSD)).insert(db.Box(-200, -200, 2200, 1200))
    for box, label in wells:
        top.shapes(layout.layer(*NWELL)).insert(db.Box(*box))
        if label is None:
            continue
        x0, y0 = box[0] + 500, box[1] + 500
        top.shapes(layout.layer(*ACTIV)).insert(db.Box(x0, y0, x0 + 3000, y0 + 500))
        top.shapes(layout.layer(*CONT)).insert(db.Box(x0 + 100, y0 + 150, x0 + 260, y0 + 310))
        top.shapes(layout.layer(*METAL1)).insert(db.Box(x0, y0, x0 + 3000, y0 + 500))
        top.shapes(layout.layer(*METAL1_LABEL)).insert(db.Text(label, db.Trans(db.Point(x0 + 1000, y0 + 250))))
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Point(x0, y0 + 2000))))
    layout.write(str(path))


def test_each_well_on_its_tap_net(tmp_path):
    gds = tmp_path / "case.gds"
    # vda: 20 x 10 um; vsp: an L of 10 x 10 um and 5 x 4 um, perimeter 50 um
    write_case(gds, [((0, 0, 20000, 10000), "vda"), ((30000, 0, 40000, 10000), "vsp"),
                     ((40000, 0, 45000, 4000), None)])
    wells = measure_wells(str(gds))
    assert [well[:3] for well in wells] == [("vda", pytest.approx(200.0), pytest.approx(60.0)),
                                            ("vsp", pytest.approx(120.0), pytest.approx(50.0))]


def test_well_without_tap_fails(tmp_path):
    gds = tmp_path / "case.gds"
    write_case(gds, [((0, 0, 20000, 10000), "vda"), ((30000, 0, 40000, 10000), None)])
    with pytest.raises(SystemExit, match="no tap"):
        measure_wells(str(gds))
