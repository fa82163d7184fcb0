#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import MeasureError, start_time
from giecol.rawfile import read_raw


def common_mode_start(raw, copy, ramp):
    t = raw.vector("time")
    common_mode = 0.5 * (raw.vector(f"v(outp_{copy})") + raw.vector(f"v(outn_{copy})"))
    if ramp:
        supply = raw.vector(f"v(vdd_{copy})")
        reached = np.nonzero(supply >= 0.999 * supply[-1])[0]
        if len(reached) == 0 or supply[-1] <= 0:
            raise MeasureError(f"{copy}: supply never reaches its final value")
        t0 = t[reached[0]]
    else:
        t0 = t[0]
    return start_time(t, common_mode, t0)


def measure():
    # One transient holds three copies of the amplifier, told apart by their net suffix.
    raw = read_raw(run_dir() / "startup.raw")
    ramp = common_mode_start(raw, "ramp", ramp=True)
    preset = common_mode_start(raw, "pre", ramp=False)
    reset = common_mode_start(raw, "rst", ramp=False)
    return {
        "t_start_ramp_us": ramp * 1e6,
        "t_start_preset_us": preset * 1e6,
        "t_start_reset_us": reset * 1e6,
        "t_start_us": max(ramp, preset, reset) * 1e6,
    }


if __name__ == "__main__":
    post_main(measure)
