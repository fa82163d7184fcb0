#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import MeasureError, crossings, edge_start, step_edge, window_mean
from giecol.rawfile import read_raw

DARK = 0  # mV, first step of the reference run
FULL_SCALE = 125  # mV, takes the first row to +0.25 V differential
CLIPS = (400, 1000, -400, -1000)  # mV, first steps that clip the outputs
WINDOW = 20e-9  # s, every mean
EDGE = 2e-9  # s, longest pixel or rst edge
SAMPLE_AFTER = 250e-9  # s, pixel edge to the row sample
SHORTEST_RESET = 200e-9  # s
CASCODE_GATES = ("v(xdut.xota.vca)", "v(xdut.xota.vcb)")


def read_run(path, step_mv):
    """Black level and row sample of the second row, and the cascode gates, for one run."""
    raw = read_raw(path)
    t = raw.vector("time")
    output = raw.vector("v(outp)") - raw.vector("v(outn)")
    pixel = raw.vector("v(sp)") - raw.vector("v(sn)")
    rst = raw.vector("v(rst)")
    gates = np.array([raw.vector(name) for name in CASCODE_GATES])

    # ROW EDGES
    rst_level = 0.5 * (rst.min() + rst.max())
    rises = crossings(t, rst, rst_level, 1)
    falls = crossings(t, rst, rst_level, -1)
    if len(rises) != 2 or len(falls) != 2:
        raise MeasureError(f"{path.name}: need two rst pulses, found {len(rises)} rising and "
                           f"{len(falls)} falling edges")
    if not rises[0] < falls[0] < rises[1] < falls[1]:
        raise MeasureError(f"{path.name}: rst edges are not in the order rise, fall, rise, fall")
    shortest = min(falls - rises)
    if shortest < SHORTEST_RESET - 1e-9:
        raise MeasureError(f"{path.name}: a reset lasts {shortest * 1e9:.1f} ns, "
                           f"less than {SHORTEST_RESET * 1e9:.0f} ns")

    # FIRST ROW
    # The first step is read before it ends with the second reset, so a run that got another
    # step than its name fails.
    first_end = rises[1] - EDGE
    first = window_mean(t, pixel, first_end - WINDOW, first_end) * 1e3
    if abs(first - step_mv) > 1 + 0.01 * abs(step_mv):
        raise MeasureError(f"{path.name}: first row's pixel step is {first:.1f} mV, not {step_mv} mV")

    # SECOND ROW
    second = t > falls[1]
    t_edge = step_edge(t[second], pixel[second])
    t_sample = t_edge + SAMPLE_AFTER
    if t_sample > t[-1]:
        raise MeasureError(f"{path.name}: the record ends before the row sample at {t_sample:g} s")
    black_end = edge_start(t, pixel, t_edge)
    if black_end - WINDOW < falls[1]:
        raise MeasureError(f"{path.name}: the second row's pixel edge comes before its black level is read")
    return {
        "black": window_mean(t, output, black_end - WINDOW, black_end),
        "sample": window_mean(t, output, t_sample - WINDOW, t_sample),
        "gate_low": gates[:, t > rises[0]].min(),
        "gate_release": np.array([np.interp(falls[1], t, gate) for gate in gates]),
    }


def memory(runs):
    """Figures from the runs, keyed by their first step in mV."""
    dark = runs[DARK]
    full = runs[FULL_SCALE]
    figures = {"reset_mv": abs(full["black"] - dark["black"]) * 1e3}

    # OVER-RANGE
    # Each clipped run is judged against the dark run on the second row's black level and on
    # its row sample, and the row takes the worst of them.
    worst = None
    for step in CLIPS:
        clipped = runs[step]
        name = f"{'up' if step > 0 else 'down'}{abs(step)}"
        for level in ("black", "sample"):
            moved = (clipped[level] - dark[level]) * 1e3
            figures[f"{name}_{level}_mv"] = moved
            if worst is None or abs(moved) > worst[0]:
                worst = (abs(moved), step, level)
        gap = np.abs(clipped["gate_release"] - dark["gate_release"]).max() * 1e3
        figures[f"{name}_gate_gap_mv"] = gap
    figures["overrange_mv"] = worst[0]
    print(f"post_memory.py: over-range worst after the {worst[1]:+d} mV step, on the {worst[2]} level",
          file=sys.stderr)

    # CASCODE GATES
    figures["gate_dark_low_mv"] = dark["gate_low"] * 1e3
    figures["gate_clip_low_mv"] = min(runs[step]["gate_low"] for step in CLIPS) * 1e3
    return figures


def measure():
    folder = run_dir()
    steps = (DARK, FULL_SCALE, *CLIPS)
    return memory({step: read_run(folder / f"memory_{step}.raw", step) for step in steps})


if __name__ == "__main__":
    post_main(measure)
