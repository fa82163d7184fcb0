#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import (MeasureError, common_mode_error, crossings, edge_start, mean_current,
                            settling_time, step_edge, step_gain)
from giecol.rawfile import read_raw

def measure():
    raw = read_raw(run_dir() / "row.raw")
    t = raw.vector("time")
    source = raw.vector("v(sp)") - raw.vector("v(sn)")
    outp = raw.vector("v(outp)")
    outn = raw.vector("v(outn)")
    output = outp - outn
    rst = raw.vector("v(rst)")
    supply = -raw.vector("i(vdd)")

    # EDGES
    t_edge = step_edge(t, source)
    rst_level = 0.5 * (rst.min() + rst.max())
    rst_rises = crossings(t, rst, rst_level, 1)
    rst_falls = crossings(t, rst, rst_level, -1)
    if len(rst_rises) == 0:
        raise MeasureError("rst never rises")
    released = rst_falls[rst_falls < t_edge]
    if len(released) == 0:
        raise MeasureError("rst does not fall before the pixel edge")
    t_release = released[-1]

    # FIGURES
    # A row that never settles prints no settling time, so that row fails as unmeasured while
    # the gain, common mode and current of the same run are still judged.
    figures = {}
    try:
        figures["t_settle_ns"] = settling_time(t, output, t_edge, band_frac=1e-3, final_window=100e-9) * 1e9
    except MeasureError as error:
        print(f"post_row.py: no settling time: {error}", file=sys.stderr)
    gain = step_gain(t, output, source, t_edge, after=250e-9, before_end=edge_start(t, source, t_edge))
    cm_reset = common_mode_error(t, outp, outn, t_release - 10e-9, t_release)
    cm_final = common_mode_error(t, outp, outn, t[-1] - 100e-9, t[-1])
    idd = mean_current(t, supply, rst_rises[0], t[-1])
    figures.update({
        "gain": gain,
        "vocm_err_mv": max(cm_reset, cm_final) * 1e3,
        "idd_ma": idd * 1e3,
    })
    return figures

if __name__ == "__main__":
    post_main(measure)
