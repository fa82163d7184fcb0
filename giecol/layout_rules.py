import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    wider_than_um: float
    run_above_um: float
    space_um: float


SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
                 SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACING_RULES += [SpacingRule(f"{_layer}.e", _layer, 0.39, 1.0, 0.24),
                      SpacingRule(f"{_layer}.f", _layer, 10.0, 10.0, 0.6)]
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    """Layout and its top cell (or the named cell), failing on a missing or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius_dbu):
    """Polygon inside a circle of this radius, so a reach drawn with it errs on the strict side."""
    points = [kdb.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def substrate_tie_misses(layout, cell):
    """Parts of N+ active outside every well that lie farther than 20 um from a contacted tie."""
    activ = region(layout, cell, ACTIV)
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    n_plus = (activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & region(layout, cell, PSD)) - wells).merged()
    ties = ties.interacting(region(layout, cell, CONT))
    reach = round(TIE_REACH_UM / layout.dbu)
    covered = ties.minkowski_sum(disc(reach)).merged() if not ties.is_empty() else kdb.Region()
    return n_plus - covered


def spacing_misses(layout, cell, rule):
    """Edge pairs closer than the rule's space, where one edge bounds a line wider than its width."""
    metal = region(layout, cell, METALS[rule.layer])
    if metal.is_empty():
        return kdb.EdgePairs()
    half = round(rule.wider_than_um / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return kdb.EdgePairs()
    edges = metal.edges()
    wide_edges = edges.inside_part(wide.sized(1))
    return wide_edges.separation_check(edges, round(rule.space_um / layout.dbu), False,
                                       kdb.Metrics.Euclidian, None,
                                       round(rule.run_above_um / layout.dbu) + 1, None)


def check(path, cell_name=None):
    """Counts of misses by rule, in a dictionary."""
    layout, cell = load(path, cell_name)
    counts = {"LU.b": substrate_tie_misses(layout, cell).count()}
    for rule in SPACING_RULES:
        counts[rule.name] = spacing_misses(layout, cell, rule).count()
    return cell.name, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    failed = False
    lub_total = spacing_total = 0
    for path in arguments.gds:
        try:
            name, counts = check(path, arguments.cell)
        except RuleError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            return 2
        for rule, count in counts.items():
            print(f"{name} {rule}: {count}")
        lub_total += counts["LU.b"]
        spacing_total += sum(count for rule, count in counts.items() if rule != "LU.b")
        failed = failed or any(counts.values())
    print(f"lub_misses = {lub_total}")
    print(f"wide_metal_misses = {spacing_total}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
