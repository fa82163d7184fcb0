#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import plateau_gain, loop_margins
from giecol.rawfile import read_raw

POINTS = ("balanced", "low", "high")  # loop_0 to loop_2: outputs at 0, -0.25 and +0.25 V differential
SWING_ENDS = ("low", "high")


def worst_margin(raw, vectors):
    return min(loop_margins(*raw.with_scale(vector))["phase_margin"] for vector in vectors)


def measure():
    folder = run_dir()
    raws = {point: read_raw(folder / f"loop_{index}.raw") for index, point in enumerate(POINTS)}
    reset_raw = read_raw(folder / "loop_reset.raw")
    reset = loop_margins(*reset_raw.with_scale("t_reset"))
    reset_common = worst_margin(reset_raw, ("t_cm_reset", "t_cm_reset_short"))

    # EVERY POINT
    amplify, common, short, a0, abeta = {}, {}, {}, {}, {}
    for point, raw in raws.items():
        amplify[point] = loop_margins(*raw.with_scale("t_dm"))
        common[point] = worst_margin(raw, ("t_cm", "t_cm_short"))
        short[point] = loop_margins(*raw.with_scale("t_short"))
        a0[point] = 20 * np.log10(abs(raw.with_scale("a_ol")[1][0]))
        abeta[point] = plateau_gain(*raw.with_scale("t_dm"))
        if amplify[point]["gain_margin_is_bound"]:
            print(f"post_loop.py: t_dm at the {point} point never reaches -180 degrees, "
                  "gm_db is a bound at the last frequency", file=sys.stderr)

    # WORST OVER THE SWING
    worst = min(POINTS, key=lambda point: amplify[point]["phase_margin"])
    figures = {
        "pm_deg": amplify[worst]["phase_margin"],
        "gm_db": min(margins["gain_margin"] for margins in amplify.values()),
        "ugf_mhz": amplify[worst]["unity_frequency"] * 1e-6,
        "reset_pm_deg": reset["phase_margin"],
        "cm_pm_deg": min(min(common.values()), reset_common),
        "cm_amplify_pm_deg": min(common.values()),
        "cm_reset_pm_deg": reset_common,
        "pm_short_deg": min(margins["phase_margin"] for margins in short.values()),
        "a0_db": min(a0.values()),
        "abeta_db": min(abeta[point] for point in SWING_ENDS),
    }
    figures.update({f"abeta_{point}_db": abeta[point] for point in POINTS})
    return figures


if __name__ == "__main__":
    post_main(measure)
