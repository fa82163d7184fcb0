#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import MeasureError, crossings, edge_start, step_edge, window_mean
from giecol.rawfile import read_raw

PEDESTAL_STEP = -0.25  # V, nominal output after reset release
WINDOW = 20e-9  # s, every mean
SETTLE_AFTER_STEP = 50e-9  # s, least time from the pixel step to the final window
SETTLE_BEFORE_STEP = 100e-9  # s, least time from reset release to the pixel step
SHORTEST_RESET = 200e-9  # s


def offsets(raw):
    t = raw.vector("time")
    output = raw.vector("v(outp)") - raw.vector("v(outn)")
    bus = raw.vector("v(tbusp)") - raw.vector("v(tbusn)")
    rst = raw.vector("v(rst)")

    # ROW EDGES
    rst_level = 0.5 * (rst.min() + rst.max())
    rises = crossings(t, rst, rst_level, 1)
    falls = crossings(t, rst, rst_level, -1)
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError(f"need two rst pulses, found {len(rises)} rising and {len(falls)} falling edges")
    if not rises[0] < falls[0] < rises[1] < falls[1]:
        raise MeasureError("rst edges are not in the order rise, fall, rise, fall")
    shortest = min(falls[:2] - rises[:2])
    if shortest < SHORTEST_RESET - 1e-9:
        raise MeasureError(f"a reset lasts {shortest * 1e9:.1f} ns, less than {SHORTEST_RESET * 1e9:.0f} ns")

    # PIXEL STEP IN THE INPUT-SHORT ROW
    pixel = raw.vector("v(sp)") - raw.vector("v(sn)")
    t_step = step_edge(t, pixel)
    if not falls[1] + SETTLE_BEFORE_STEP < t_step < t[-1] - SETTLE_AFTER_STEP - WINDOW:
        raise MeasureError(f"pixel step at {t_step:g} s is not inside the input-short amplify phase "
                           f"with {SETTLE_BEFORE_STEP:g} s before it and {SETTLE_AFTER_STEP:g} s after it")

    # OFFSETS
    # The bus move is the plain difference across the pixel step, so settling of the pedestal
    # edge still left at the step is read as part of the move.
    normal = window_mean(t, output, rises[1] - WINDOW, rises[1])
    on_bus = window_mean(t, bus, t[-1] - WINDOW, t[-1])
    step_start = edge_start(t, pixel, t_step)
    moved = on_bus - window_mean(t, bus, step_start - WINDOW, step_start)
    return {
        "vos_out_mv": (normal - PEDESTAL_STEP) * 1e3,
        "bus_err_mv": abs(on_bus - normal) * 1e3,
        "bus_step_mv": abs(moved) * 1e3,
    }


def measure():
    return offsets(read_raw(run_dir() / "offset.raw"))


if __name__ == "__main__":
    post_main(measure)
