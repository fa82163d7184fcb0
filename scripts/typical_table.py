#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from results_table import COLUMNS, ROOT, TableError, read_limits, read_values, table

CORNER = "tt"


def read_config(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read configuration {path}: {error}") from None


def bench_names(path):
    """Benches of a configuration and of the files that it includes, in file order."""
    config = read_config(path)
    names = []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        names += bench_names(ROOT / name)
    names += [bench["name"] for bench in config.get("bench", [])]
    return names


def rows_of(specs, bench, samples):
    """Rows that signoff sim measures at the one corner it is given, which stands in for each row's own."""
    return [spec["name"] for spec in specs
            if spec.get("figure", "").split(".")[0] == bench and not (samples == 0 and "samples" in spec)]


def extracted_cells(folder, bench):
    """Cells that a bench simulated from the project's extraction, read from its cells.spice."""
    cells = set()
    for listing in sorted((folder / "spec" / bench).glob("*/cells.spice")):
        cells.update(re.findall(r"^\* (\S+), extracted by the project$", listing.read_text(), re.MULTILINE))
    return sorted(cells)


def simulate(config, bench, folder, jobs, samples):
    command = ["signoff", "sim", str(config), bench, "--corner", CORNER, "--out", str(folder)]
    if jobs:
        command += ["-j", str(jobs)]
    if samples is not None:
        command += ["--samples", str(samples)]
    print(f"== {' '.join(command)}", flush=True)
    try:
        return subprocess.run(command).returncode
    except OSError as error:
        print(f"typical_table.py: cannot start signoff: {error}", file=sys.stderr)
        return None


def characterise(config, specs, bench, folder, jobs, samples):
    """The bench's values, and why it could not run (None when it ran, whether its rows met or missed)."""
    values = folder / "spec" / "values.csv"

    # A stale file from an earlier run must never stand in for this one
    values.unlink(missing_ok=True)
    status = simulate(config, bench, folder, jobs, samples)
    if status is None:
        return [], "signoff did not start"

    # signoff sim exits 1 both for a missed row and for a run that failed; only the values tell them apart
    if status not in (0, 1):
        return [], f"signoff exited with {status}"
    if not values.is_file():
        return [], f"signoff wrote no {values}"
    try:
        entries = read_values(values)
    except TableError as error:
        return [], f"unreadable values ({error})"

    # values.csv says schematic even where the project's extraction ran
    extracted = extracted_cells(folder, bench)
    if extracted:
        for entry in entries:
            entry["netlist"] = "extracted " + " and ".join(extracted)

    written = {entry["row"] for entry in entries}
    expected = rows_of(specs, bench, samples)
    missing = [row for row in expected if row not in written]
    if missing:
        return entries, f"signoff exited with {status} and wrote no value for {', '.join(missing)}"
    if status == 1 and not expected:
        return entries, "signoff exited with 1 and the bench has no row to miss"
    return entries, None


def write_values(path, out, benches):
    lines = [",".join(COLUMNS)]
    for bench in benches:
        values = out / bench / "spec" / "values.csv"
        try:
            read_values(values)
        except TableError:
            continue
        lines += [line for line in values.read_text().splitlines()[1:] if line.strip()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Runs every bench of a configuration at tt and prints the table.")
    parser.add_argument("--config", default="signoff/giecol.toml", help="configuration (default: signoff/giecol.toml)")
    parser.add_argument("-j", "--jobs", type=int, help="simulations at a time, passed to signoff sim")
    parser.add_argument("--samples", type=int, help="mismatch samples, passed to signoff sim")
    parser.add_argument("--out", default="build/typical", help="folder of the runs, one a bench (default: build/typical)")
    parser.add_argument("--values", default="build/typical_values.csv", help="where the joined values go")
    parser.add_argument("--benches", action="store_true", help="print the benches of the configuration and stop")
    arguments = parser.parse_args()

    try:
        benches = bench_names(arguments.config)
        if arguments.benches:
            print(" ".join(benches))
            return
        specs = [{key: value for key, value in spec.items() if key != "corners"}
                 for spec in read_limits(arguments.config)]
    except TableError as error:
        print(f"typical_table.py: {error}", file=sys.stderr)
        sys.exit(1)

    # EVERY BENCH AT TT
    entries = []
    failed = {}
    for bench in benches:
        found, reason = characterise(arguments.config, specs, bench, Path(arguments.out) / bench,
                                     arguments.jobs, arguments.samples)
        entries += found
        if reason:
            failed[bench] = reason
    write_values(Path(arguments.values), Path(arguments.out), benches)

    # TABLE
    print()
    try:
        print(table(specs, entries), flush=True)
    except (TableError, ValueError, KeyError) as error:
        print(f"typical_table.py: no table: {error}", file=sys.stderr)
        sys.exit(1)

    if failed:
        print(f"\ntypical_table.py: {len(failed)} of {len(benches)} benches could not run:", file=sys.stderr)
        for bench, reason in failed.items():
            print(f"  {bench}: {reason}", file=sys.stderr)
        sys.exit(1)
    print(f"\nEvery bench ran at {CORNER} ({len(benches)}); misses are marked in the table.")


if __name__ == "__main__":
    main()
