# The typical table and signoff sim's exit code

`make table` runs every bench of `signoff/giecol.toml` at tt and types one table from the values that `signoff sim` leaves. In a fresh clone it stopped at the noise bench and printed no table, so psrr, mirror, dcop, switch, model, logic and flow never ran.

## Cause

The target ran `signoff sim ... || exit 1` for each bench. `signoff sim` exits 1 as soon as one row misses, and the noise row misses at tt (16.28 nV/rtHz against 15 in `signoff sim signoff/giecol.toml noise --corner tt -j 1`). It is locked as `out_of_reach`, which `signoff sim` does not treat apart: it prints the row as missed and exits 1. The exit code alone cannot tell a miss from a bench that failed, because a crash, a time-out and a missing figure also exit 1.

## What the tool leaves

We tried each case on scratch configurations under build/ (`signoff sim CONFIG BENCH --corner tt -j 1`):

| Case | Exit | spec/values.csv |
|---|---|---|
| every row met, or a stretch row missed (loop) | 0 | a line for each row |
| a row missed (noise, out of reach) | 1 | a line for each row |
| command exits 1, with or without output | 1 | header only |
| time-out (`minutes = 1`, command sleeps) | 1 | header only |
| figure not printed | 1 | no line for that row |
| one of four mismatch samples fails | 1 | no line for that row, not even the good samples |
| deck missing | 2 | no file, run folder emptied |
| `--samples 0` | 0 | sampled rows left out |

A row whose runs did not all give a value is printed as "not measured" and gets no line at all. `--corner tt` stands in for each row's own corners, so a row limited to another corner is measured at tt too. `signoff sim` writes no report.json.

## Fix

`scripts/typical_table.py` runs each bench into its own folder (`--out build/typical/BENCH`), removes any old values file first, and counts a bench as not run when signoff exits with anything but 0 or 1, leaves no or unreadable values, or writes no line for one of the bench's rows. The table is printed in every case, and the script exits 1 naming those benches. The bench list is read from the configuration, so the Makefile's per-bench targets follow it too.
