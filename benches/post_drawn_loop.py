#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import MeasureError, loop_margins
from giecol.rawfile import read_raw


def measure():
    if len(sys.argv) < 3:
        raise MeasureError("usage: post_drawn_loop.py LOOP_VECTOR [LOOP_VECTOR ...] FIGURE")
    *vectors, figure = sys.argv[1:]
    raw = read_raw(run_dir() / "loop.raw")
    margins = {vector: loop_margins(*raw.with_scale(vector))["phase_margin"] for vector in vectors}
    worst = min(margins, key=margins.get)
    if len(vectors) > 1:
        print("post_drawn_loop.py: " + ", ".join(f"{vector} {margin:.2f} deg" for vector, margin in margins.items())
              + f"; {figure} is {worst}'s", file=sys.stderr)
    return {figure: margins[worst]}


if __name__ == "__main__":
    post_main(measure)
