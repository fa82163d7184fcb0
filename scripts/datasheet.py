#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from giecol.measure import loop_margins, step_edge
from giecol.rawfile import RawFileError, read_raw

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_hot": "tab:orange", "fs_cold": "tab:green"}
SAMPLES = 30
FIGURE_SIZE = (6.4, 4.2)
DPI = 100


class DatasheetError(Exception):
    pass


def _bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: run the whole signoff run first")
    return folder


def _post_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# STEP RESPONSE
def plot_step(run, path):
    figure, (wave, error) = plt.subplots(2, 1, figsize=(FIGURE_SIZE[0], 5.6), sharex=True)
    for corner in CORNERS:
        raw = read_raw(_bench_folder(run, "row", corner) / "row.raw")
        t = raw.vector("time")
        output = raw.vector("v(outp)") - raw.vector("v(outn)")
        source = raw.vector("v(sp)") - raw.vector("v(sn)")
        t_edge = step_edge(t, source)
        shown = (t > t_edge - 50e-9) & (t < t_edge + 400e-9)
        final = output[t > t[-1] - 100e-9].mean()
        residue = np.abs(output - final) / abs(final)
        wave.plot((t[shown] - t_edge) * 1e9, output[shown], color=COLOURS[corner], label=corner)
        after = shown & (t > t_edge)
        error.semilogy((t[after] - t_edge) * 1e9, np.maximum(residue[after], 1e-6), color=COLOURS[corner])

    wave.set_ylabel("outp - outn (V)")
    wave.legend(loc="lower right", fontsize=8)
    wave.grid(True, alpha=0.3)
    error.axhline(1e-3, color="grey", linestyle="--", linewidth=1)
    error.axvline(250, color="grey", linestyle=":", linewidth=1)
    error.set_ylim(1e-5, 2)
    error.set_xlabel("time after the pixel edge (ns)")
    error.set_ylabel("error / final value")
    error.grid(True, which="both", alpha=0.3)
    _save(figure, path)


# INPUT-REFERRED NOISE
def plot_noise(run, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        raw = read_raw(_bench_folder(run, "noise", corner) / "noise.raw")
        f, density = raw.with_scale("vn_balanced")
        axes.loglog(np.real(f), np.abs(density) * 1e9, color=COLOURS[corner], label=corner)
    axes.axhline(15, color="grey", linestyle="--", linewidth=1)
    axes.axvline(100e3, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    _save(figure, path)


# LOOP GAIN, BOTH PHASES
def plot_loop(run, path):
    figure, grid = plt.subplots(2, 2, figsize=(FIGURE_SIZE[0] * 1.5, 5.6), sharex=True)
    phases = (("amplify phase", "loop_0.raw", "t_dm"), ("reset phase", "loop_reset.raw", "t_reset"))
    for column, (title, name, vector) in enumerate(phases):
        magnitude, phase = grid[0][column], grid[1][column]
        for corner in CORNERS:
            raw = read_raw(_bench_folder(run, "loop", corner) / name)
            f, gain = raw.with_scale(vector)
            f = np.real(f)
            margins = loop_margins(f, gain)
            magnitude.semilogx(f, 20 * np.log10(np.abs(gain)), color=COLOURS[corner],
                               label=f"{corner}, {margins['phase_margin']:.1f} deg")
            phase.semilogx(f, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
        magnitude.set_title(title)
        magnitude.axhline(0, color="grey", linewidth=1)
        magnitude.set_ylabel("loop gain (dB)")
        magnitude.legend(fontsize=7, title="phase margin", title_fontsize=7)
        phase.axhline(-180, color="grey", linewidth=1)
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (Hz)")
        for axes in (magnitude, phase):
            axes.grid(True, which="both", alpha=0.3)
    _save(figure, path)


# OFFSET OVER THE MISMATCH SAMPLES
def plot_offset(run, path):
    post_offset = _post_module("post_offset")
    output, agreement = [], []
    for sample in range(1, SAMPLES + 1):
        folder = _bench_folder(run, "offset", f"tt_sample_{sample}")
        figures = post_offset.offsets(read_raw(folder / "offset.raw"))
        output.append(figures["vos_out_mv"])
        agreement.append(figures["bus_err_mv"])
    output = np.array(output)
    sigma = output.std(ddof=1)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(FIGURE_SIZE[0], 5.0), sharex=True)
    samples = np.arange(1, SAMPLES + 1)
    top.plot(samples, output, "o", color="black", label=f"mean {output.mean():.2f} mV, sigma {sigma:.2f} mV")
    for level in (output.mean() - sigma, output.mean() + sigma):
        top.axhline(level, color="grey", linestyle="--", linewidth=1)
    top.set_ylabel("output offset (mV)")
    top.legend(fontsize=8)
    bottom.plot(samples, agreement, "s", color="tab:blue")
    bottom.axhline(1, color="grey", linestyle="--", linewidth=1)
    bottom.set_ylim(0, 1.2)
    bottom.set_ylabel("bus against output (mV)")
    bottom.set_xlabel("mismatch sample at tt")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    _save(figure, path)


# ELECTRICAL TABLE
# Rows of the datasheet, in order, with the signoff row each reads
TABLE_ROWS = (
    ("Settling to 0.1 %, 0.5 V output step", "settling", "ns", "extracted core"),
    ("Row-sample gain", "function", "", "extracted core"),
    ("Input-referred noise at 100 kHz", "noise", "nV/rtHz", "extracted core"),
    ("Output common-mode error", "output_common_mode", "mV", "extracted core"),
    ("Supply current", "supply_current", "mA", "extracted core"),
    ("Output offset, sigma of 30 samples", "output_offset", "mV", "extracted core"),
    ("Bus against output offset, input-short", "bus_offset_agreement", "mV", "extracted core"),
    ("Differential loop phase margin", "phase_margin", "deg", "extracted core"),
    ("Differential loop gain margin", "gain_margin", "dB", "extracted core"),
    ("Reset-phase loop phase margin", "reset_phase_margin", "deg", "extracted core"),
    ("Common-mode loop phase margin, both phases and modes", "cmfb_phase_margin", "deg", "extracted core"),
    ("Open-loop gain", "open_loop_gain", "dB", "extracted core"),
    ("Supply rejection at 100 kHz", "supply_rejection", "dB", "extracted core"),
    ("Start-up time", "startup", "us", "extracted core"),
    ("Next row after a full-scale row, 200 ns reset", "reset_memory", "mV", "extracted core"),
    ("Next row after a clipped row, 200 ns reset", "overrange_memory", "mV", "extracted core"),
    ("Reset switch resistance", "reset_switch_resistance", "ohm", "schematic"),
    ("Summing-node leakage", "summing_node_leakage", "pA", "schematic"),
    ("Model settling time", "model_settle_time", "ns", "model"),
    ("Model 0.1 % settling against the transistors'", "model_settling", "%", "model"),
    ("Model row-sample error at 250 ns", "model_sample_error", "%", "model"),
    ("Model SNR, 4096 samples", "model_snr", "dB", "model"),
    ("Logic testbench failures", "logic_bench", "", "RTL in Icarus"),
    ("Outputs unknown after the first reset", "logic_reset", "", "RTL in Icarus"),
    ("Routing and DRC violations", "logic_routing", "", "OpenROAD flow"),
    ("Worst slack, slow Liberty corner", "logic_slack_slow", "ns", "OpenROAD flow"),
    ("Worst slack, fast Liberty corner", "logic_slack_fast", "ns", "OpenROAD flow"),
)
NO_CORNERS = ("RTL in Icarus", "OpenROAD flow")
GENERATED_START = "<!-- electrical table: generated by scripts/datasheet.py from spec/values.csv of the run named above -->"
GENERATED_END = "<!-- end of generated table -->"


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run the whole signoff run first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise DatasheetError(f"{path} has no rows or not the columns row, where, value, unit, netlist")
    return rows


def read_limits(paths):
    """Row name -> limit text, from the [[spec]] rows of the configuration files."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                low, high = row.get("min"), row.get("max")
                if low is not None and high is not None:
                    limits[row["name"]] = f"{low:g} to {high:g}"
                elif low is not None:
                    limits[row["name"]] = f"at least {low:g}"
                elif high is not None:
                    limits[row["name"]] = f"at most {high:g}"
                if row.get("stretch"):
                    limits[row["name"]] += " (stretch)"
    return limits


def _number(text):
    return f"{float(text):.4g}"


def electrical_table(values, limits):
    lines = ["| Parameter | Limit | Minimum | Typical | Maximum | Unit | Over | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for label, row, unit, netlist in TABLE_ROWS:
        entries = [entry for entry in values if entry["row"] == row]
        if not entries:
            raise DatasheetError(f"row {row} is not in the run's values")
        numbers = [float(entry["value"]) for entry in entries]
        typical = [float(entry["value"]) for entry in entries if entry["where"].startswith("tt")]
        over = "5 corners" if len(entries) == len(CORNERS) else ", ".join(sorted({entry["where"] for entry in entries}))
        if netlist in NO_CORNERS:
            over = "once"
        if len(entries) > len(CORNERS):
            over = f"{len(entries)} samples at tt"
        if len(entries) == 1:
            cells = ("", _number(numbers[0]), "")
        else:
            cells = (_number(min(numbers)), _number(typical[0]) if len(typical) == 1 else "", _number(max(numbers)))
        if row not in limits:
            raise DatasheetError(f"row {row} has no limit in the configuration")
        lines.append(f"| {label} | {limits[row]} | {' | '.join(cells)} | {unit} | {over} | {netlist} |")
    return "\n".join(lines)


def write_table(values, limits, path):
    text = path.read_text()
    if GENERATED_START not in text or GENERATED_END not in text:
        raise DatasheetError(f"{path} has no generated-table markers")
    head, rest = text.split(GENERATED_START, 1)
    _, tail = rest.split(GENERATED_END, 1)
    path.write_text(f"{head}{GENERATED_START}\n{electrical_table(values, limits)}\n{GENERATED_END}{tail}")
    print(f"wrote the electrical table of {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "giecol")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    try:
        plot_step(arguments.run, arguments.out / "step_response.png")
        plot_noise(arguments.run, arguments.out / "noise.png")
        plot_loop(arguments.run, arguments.out / "loop_gain.png")
        plot_offset(arguments.run, arguments.out / "offset.png")
        limits = read_limits([ROOT / "signoff" / "giecol.limits.toml", ROOT / "signoff" / "giecol.toml"])
        write_table(read_values(arguments.run), limits, arguments.out / "datasheet.md")
    except (DatasheetError, RawFileError, KeyError, ValueError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
