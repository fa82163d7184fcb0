#!/usr/bin/env python3
import argparse
import csv
import re
import math
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from giecol.measure import worst_corner

COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    pass


def split_where(where):
    """Corner and sample number of a 'where' field: tt, tt sample 3, or 'tt, sigma of 30 samples'."""
    match = re.fullmatch(r"(\S+?)(?: sample (\d+)|, (?:sigma|mean|3sigma|sigma/mean) of \d+ samples)?",
                         where.strip())
    if not match:
        raise TableError(f"unreadable where field '{where}'")
    return match.group(1), match.group(2) or ""


def read_values(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read values file: {error}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or tuple(name.strip() for name in reader.fieldnames) != COLUMNS:
        raise TableError(f"{path}: header must be {','.join(COLUMNS)}")
    entries = []
    for number, record in enumerate(reader, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: line {number} has no number in value") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number} value is not finite")
        corner, sample = split_where(record["where"])
        entries.append({"row": record["row"].strip(), "corner": corner, "sample": sample,
                        "where": record["where"].strip(), "value": value,
                        "unit": record["unit"].strip(), "netlist": record["netlist"].strip()})
    return entries


def read_limits(path):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read limits file {path}: {error}") from None
    specs = []
    included = limits.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        specs += read_limits(ROOT / name)
    specs += limits.get("spec", [])
    if not specs:
        raise TableError(f"{path}: no [[spec]] rows")
    return specs


def figures_of(spec, entries):
    """Values to judge, keyed by where, with the sigma statistic taken per corner."""
    chosen = [entry for entry in entries if entry["row"] in (spec["name"], spec.get("figure"))]
    if "corners" in spec:
        chosen = [entry for entry in chosen if entry["corner"] in spec["corners"]]
    if spec.get("statistic") == "sigma":
        by_corner = {}
        for entry in chosen:
            by_corner.setdefault(entry["corner"], []).append(entry)
        values = {}
        for corner, group in by_corner.items():
            samples = [entry["value"] for entry in group if entry["sample"]]
            if len(samples) >= 2:
                values[f"{corner} (sigma of {len(samples)})"] = statistics.stdev(samples)
            elif not samples:
                for entry in group:
                    values[entry["where"]] = entry["value"]
            else:
                raise TableError(f"{spec['name']}: one sample at {corner} gives no sigma")
        return values, chosen
    return {entry["where"]: entry["value"] for entry in chosen}, chosen


def judge(spec, values):
    """Worst value, where, and whether it meets the row."""
    candidates = []
    if "max" in spec:
        where, value = worst_corner(values, "max")
        candidates.append((spec["max"] - value, where, value))
    if "min" in spec:
        where, value = worst_corner(values, "min")
        candidates.append((value - spec["min"], where, value))
    if not candidates:
        raise TableError(f"{spec['name']}: row has neither min nor max")
    margin, where, value = min(candidates, key=lambda candidate: candidate[0])
    return value, where, margin >= 0


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"<= {spec['max']:g}"
    return f">= {spec['min']:g}"


def table(specs, entries):
    lines = ["| Row | Figure | Limit | Worst | Unit | Where | Netlist | Result |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        values, chosen = figures_of(spec, entries)
        unit = spec.get("unit", "")
        if not values:
            lines.append(f"| {spec['name']} | {spec.get('figure', '')} | {limit_text(spec)} | | {unit} | | | no value |")
            continue
        value, where, met = judge(spec, values)
        netlists = sorted({entry["netlist"] for entry in chosen if entry["where"] == where
                           or entry["corner"] == where.split(" ")[0]})
        result = "pass" if met else "fail"
        if spec.get("stretch"):
            result = "met (stretch)" if met else "missed (stretch)"
        elif spec.get("out_of_reach") and not met:
            result = "fail (out of reach)"
        lines.append(f"| {spec['name']} | {spec.get('figure', '')} | {limit_text(spec)} | {value:.4g} | {unit} "
                     f"| {where} | {', '.join(netlists)} | {result} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Worst value of every specification row.")
    parser.add_argument("values", help="sign-off values file (CSV)")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "giecol.toml"),
                        help="configuration or limits file (default: signoff/giecol.toml)")
    arguments = parser.parse_args()
    try:
        specs = read_limits(arguments.limits)
        entries = read_values(arguments.values)
        known = {name for spec in specs for name in (spec["name"], spec.get("figure"))}
        unknown = sorted({entry["row"] for entry in entries} - known)
        if unknown:
            print(f"results_table.py: values with no row: {', '.join(unknown)}", file=sys.stderr)
        print(table(specs, entries))
    except (TableError, ValueError, KeyError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
