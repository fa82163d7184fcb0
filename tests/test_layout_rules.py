import klayout.db as kdb
import pytest

from giecol.layout_rules import RuleError, check, main


def draw(tmp_path, shapes, name="case"):
    """Write a one-cell GDS of (layer, datatype, x1, y1, x2, y2) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    """A contacted substrate tie, 1 um square, at (x, y)."""
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (6, 0, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def counts(tmp_path, shapes):
    return check(draw(tmp_path, shapes))[1]


# SUBSTRATE TIES (LU.b)

def test_n_plus_near_a_tie_passes(tmp_path):
    assert counts(tmp_path, [(1, 0, 0, 0, 2, 2)] + tie(16, 0))["LU.b"] == 0


def test_n_plus_far_from_every_tie_fails(tmp_path):
    assert counts(tmp_path, [(1, 0, 0, 0, 2, 2)] + tie(25, 0))["LU.b"] == 1


def test_every_part_of_a_long_strip_counts(tmp_path):
    # The strip touches the tie's reach at one end only, so its far end is a miss.
    assert counts(tmp_path, [(1, 0, 0, 0, 50, 2)] + tie(-5, 0))["LU.b"] == 1


def test_reach_is_twenty_microns(tmp_path):
    # The far edge of the N+ box lies 19.9 um from the tie in one case and 20.1 um in the other.
    assert counts(tmp_path, [(1, 0, 20.5, 0, 20.9, 1)] + tie(0, 0))["LU.b"] == 0
    assert counts(tmp_path, [(1, 0, 20.5, 0, 21.1, 1)] + tie(0, 0))["LU.b"] == 1


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [(1, 0, 0, 0, 2, 2), (1, 0, 5, 0, 6, 1), (14, 0, 4.8, -0.2, 6.2, 1.2)]
    assert counts(tmp_path, shapes)["LU.b"] == 1


def test_n_plus_inside_a_well_is_not_judged(tmp_path):
    shapes = [(1, 0, 0, 0, 2, 2), (31, 0, -1, -1, 3, 3)] + tie(40, 0)
    assert counts(tmp_path, shapes)["LU.b"] == 0


def test_p_plus_outside_a_well_is_not_judged(tmp_path):
    shapes = [(1, 0, 0, 0, 2, 2), (14, 0, -0.2, -0.2, 2.2, 2.2), (1, 0, 60, 0, 61, 1)] + tie(80, 0)
    assert counts(tmp_path, shapes)["LU.b"] == 0


# WIDE-METAL SPACING

def pair(layer, width, space, run, narrow=0.2):
    """A wide line and a narrow neighbour at a given space over a given parallel run."""
    return [(layer, 0, 0, 0, width, run), (layer, 0, width + space, 0, width + space + narrow, run)]


@pytest.mark.parametrize("layer, rule, width, space_ok, space_bad", [
    (8, "M1.e", 1.0, 0.22, 0.21),
    (10, "Metal2.e", 0.5, 0.24, 0.23),
    (67, "Metal5.e", 0.5, 0.24, 0.23),
])
def test_space_beside_a_wide_line(tmp_path, layer, rule, width, space_ok, space_bad):
    assert counts(tmp_path, pair(layer, width, space_ok, 5))[rule] == 0
    assert counts(tmp_path, pair(layer, width, space_bad, 5))[rule] == 1


def test_narrow_lines_are_not_judged(tmp_path):
    assert counts(tmp_path, pair(8, 0.3, 0.19, 5))["M1.e"] == 0
    assert counts(tmp_path, pair(8, 0.31, 0.19, 5))["M1.e"] == 1


def test_short_run_is_not_judged(tmp_path):
    assert counts(tmp_path, pair(8, 1.0, 0.21, 1.0))["M1.e"] == 0
    assert counts(tmp_path, pair(8, 1.0, 0.21, 1.1))["M1.e"] == 1


def test_very_wide_line_over_a_long_run(tmp_path):
    found = counts(tmp_path, pair(30, 12, 0.5, 12))
    assert found["Metal3.f"] == 1 and found["Metal3.e"] == 0
    assert counts(tmp_path, pair(30, 12, 0.6, 12))["Metal3.f"] == 0
    assert counts(tmp_path, pair(30, 12, 0.5, 9))["Metal3.f"] == 0


def test_top_metal_two(tmp_path):
    assert counts(tmp_path, pair(134, 6, 4.9, 60, narrow=2))["TM2.bR"] == 1
    assert counts(tmp_path, pair(134, 6, 5.0, 60, narrow=2))["TM2.bR"] == 0
    assert counts(tmp_path, pair(134, 6, 4.9, 40, narrow=2))["TM2.bR"] == 0


def test_a_lone_wide_line_passes(tmp_path):
    assert all(count == 0 for count in counts(tmp_path, [(8, 0, 0, 0, 20, 20)]).values())


# BAD INPUT

def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuleError):
        check(tmp_path / "none.gds")
    assert main([str(tmp_path / "none.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(RuleError):
        check(path)


def test_empty_cell_fails(tmp_path):
    with pytest.raises(RuleError):
        check(draw(tmp_path, []))


def test_main_prints_totals_and_fails_on_a_miss(tmp_path, capsys):
    path = draw(tmp_path, [(1, 0, 0, 0, 2, 2)] + pair(8, 1.0, 0.21, 5))
    assert main([str(path)]) == 1
    printed = capsys.readouterr().out
    assert "lub_misses = 1" in printed and "wide_metal_misses = 1" in printed


def test_reach_is_round_not_square(tmp_path):
    # Far corners 19.8 um and 21.2 um from the tie's corner; a square reach would pass both.
    assert counts(tmp_path, [(1, 0, 14.5, 14.5, 15, 15)] + tie(0, 0))["LU.b"] == 0
    assert counts(tmp_path, [(1, 0, 15.5, 15.5, 16, 16)] + tie(0, 0))["LU.b"] == 1
