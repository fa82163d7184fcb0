import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CORNER_VALUES = {"tt": 109.4, "ss_cold": 116.8, "ff_hot": 112.1, "sf_hot": 142.7, "fs_cold": 171.3}


def values_of(order):
    entries = [{"row": "settling", "where": corner, "value": str(CORNER_VALUES[corner]), "unit": "ns",
                "netlist": "schematic"} for corner in order]
    return entries


def settling_line(values):
    limits = {"settling": "at most 250"}
    rows = datasheet.TABLE_ROWS
    try:
        datasheet.TABLE_ROWS = (("Settling", "settling", "ns", "extracted core"),)
        return datasheet.electrical_table(values, limits).splitlines()[2]
    finally:
        datasheet.TABLE_ROWS = rows


@pytest.mark.parametrize("order", [list(CORNER_VALUES), list(reversed(CORNER_VALUES))])
def test_minimum_typical_maximum_in_either_order(order):
    cells = [cell.strip() for cell in settling_line(values_of(order)).split("|")[1:-1]]
    assert cells == ["Settling", "at most 250", "109.4", "109.4", "171.3", "ns", "5 corners", "extracted core"]


def test_typical_is_tt_not_the_smallest():
    values = values_of(CORNER_VALUES)
    values[0]["value"] = "130.0"
    cells = [cell.strip() for cell in settling_line(values).split("|")[1:-1]]
    assert cells[2:5] == ["112.1", "130", "171.3"]


def test_row_missing_from_the_run_fails():
    with pytest.raises(datasheet.DatasheetError, match="not in the run"):
        datasheet.electrical_table([], {"settling": "at most 250"})


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path)


def test_garbled_values_file_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row;where;value\nsettling;tt;1\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_values(tmp_path)


def test_datasheet_without_markers_fails(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text("# giecol\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.write_table([], {}, page)


def test_limits_read_from_the_configuration():
    limits = datasheet.read_limits([ROOT / "signoff" / "giecol.limits.toml", ROOT / "signoff" / "giecol.toml"])
    assert limits["settling"] == "at most 250"
    assert limits["function"] == "3.92 to 4.04"
    assert limits["open_loop_gain"] == "at least 66 (stretch)"
