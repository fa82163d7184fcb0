#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import density_at
from giecol.rawfile import read_raw


def measure():
    raw = read_raw(run_dir() / "noise.raw")
    frequency, density = raw.with_scale("inoise_spectrum")
    return {"vn_in_nv": density_at(frequency, density, 100e3) * 1e9}


if __name__ == "__main__":
    post_main(measure)
