#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol import post_main, run_dir
from giecol.measure import pole_pair
from giecol.rawfile import read_raw


def measure():
    raw = read_raw(run_dir() / "mirror.raw")
    pairs = {side: pole_pair(*raw.with_scale(f"gate_{side}")) for side in ("a", "b")}
    worst = max(pairs, key=lambda side: pairs[side][0])
    q, natural, rms, order = pairs[worst]
    print(f"post_mirror.py: mirror {worst} fitted with {order[0]} zeros and {order[1]} poles, "
          f"{100 * rms:.2g} % rms error", file=sys.stderr)
    return {
        "q_local_a": pairs["a"][0],
        "q_local_b": pairs["b"][0],
        "q_local": q,
        "f_local_mhz": natural * 1e-6,
    }


if __name__ == "__main__":
    post_main(measure)
