#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import furthest_from
from giecol.netlist import pmos_well_bias, read_netlist
from giecol.rawfile import read_raw

POINTS = ("low", "high")  # mirror b output at 0.275 V, then at 0.525 V
VD_CENTRE = 0.200  # V, middle of the mirror_vd window


def measure():
    folder = run_dir()
    raws = {point: read_raw(folder / f"dcop_{point}.raw") for point in POINTS}
    leaves = read_netlist(folder / "run.sp", folder / "cells.spice")

    # MIRROR AT BOTH ENDS
    vd = {point: raw.vector("v(xo.vdb)")[0] for point, raw in raws.items()}
    vd2 = {point: raw.vector("v(xo.vd2b)")[0] for point, raw in raws.items()}
    ratio = {point: raw.vector("mirror_ratio")[0] for point, raw in raws.items()}
    _, vd_worst = furthest_from(vd, VD_CENTRE)
    _, ratio_worst = furthest_from(ratio, 1.0)
    mismatch = max(abs(vd[point] - vd2[point]) for point in POINTS)

    # PMOS WELLS
    worst_name, worst_bias = None, None
    for point, raw in raws.items():
        for name, bias in pmos_well_bias(leaves, lambda net: raw.vector(f"v({net})")[0]):
            if worst_bias is None or bias > worst_bias:
                worst_name, worst_bias = f"{name} ({point})", bias
    print(f"post_dcop.py: largest well forward bias on {worst_name}", file=sys.stderr)

    return {
        "vd_mv": vd_worst * 1e3,
        "vd2_mv": vd2["low"] * 1e3,
        "vd_vd2_mv": mismatch * 1e3,
        "mirror_ratio": ratio_worst,
        "well_forward_mv": worst_bias * 1e3,
    }


if __name__ == "__main__":
    post_main(measure)
