#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import density_at
from giecol.rawfile import read_raw


POINTS = ("balanced", "low", "high")  # outputs at 0, -0.25 and +0.25 V differential


def measure():
    raw = read_raw(run_dir() / "noise.raw")
    density = {point: density_at(*raw.with_scale(f"vn_{point}"), 100e3) * 1e9 for point in POINTS}
    figures = {f"vn_{point}_nv": value for point, value in density.items()}
    figures["vn_in_nv"] = max(density.values())
    return figures


if __name__ == "__main__":
    post_main(measure)
