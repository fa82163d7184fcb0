#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import loop_margins
from giecol.rawfile import read_raw


def measure():
    raw = read_raw(run_dir() / "loop.raw")
    margins = {name: loop_margins(*raw.with_scale(name)) for name in ("t_dm", "t_reset", "t_cm", "t_short")}
    amplify = margins["t_dm"]
    if amplify["gain_margin_is_bound"]:
        print("post_loop.py: t_dm never reaches -180 degrees, gm_db is a bound at the last frequency",
              file=sys.stderr)
    _, open_loop = raw.with_scale("a_ol")
    return {
        "pm_deg": amplify["phase_margin"],
        "gm_db": amplify["gain_margin"],
        "ugf_mhz": amplify["unity_frequency"] * 1e-6,
        "reset_pm_deg": margins["t_reset"]["phase_margin"],
        "cm_pm_deg": margins["t_cm"]["phase_margin"],
        "pm_short_deg": margins["t_short"]["phase_margin"],
        "a0_db": 20 * np.log10(abs(open_loop[0])),
    }


if __name__ == "__main__":
    post_main(measure)
