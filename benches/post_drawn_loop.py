#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import MeasureError, loop_margins
from giecol.rawfile import read_raw


def measure():
    if len(sys.argv) != 3:
        raise MeasureError("usage: post_drawn_loop.py LOOP_VECTOR FIGURE")
    vector, figure = sys.argv[1:]
    raw = read_raw(run_dir() / "loop.raw")
    return {figure: loop_margins(*raw.with_scale(vector))["phase_margin"]}


if __name__ == "__main__":
    post_main(measure)
