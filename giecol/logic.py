import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "giecol_ctrl.sv"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# figure: (top module, testbench)
BENCHES = {
    "failures": ("giecol_ctrl_tb", ROOT / "tb" / "giecol_ctrl_tb.sv"),
    "unknown_outputs": ("giecol_ctrl_reset_tb", ROOT / "tb" / "giecol_ctrl_reset_tb.sv"),
}

DELAY_CELL = "sg13g2_dlygate4sd3_1"
DELAY_CELL_NS = 0.3  # one cell at ff_hot, note "ctrl: pedestal delay too short at ff_hot"

SPECIFY = re.compile(r"^[ \t]*specify\b.*?^[ \t]*endspecify\b[^\n]*\n", re.MULTILINE | re.DOTALL)
CHECKS = re.compile(r"^checks: (\d+)$", re.MULTILINE)


class LogicError(RuntimeError):
    """A logic bench that did not run through or printed no clean figure."""


# KIT CELL MODELS
def strip_specify(text):
    """Cell models without their specify blocks."""
    blocks = SPECIFY.findall(text)
    stripped = SPECIFY.sub("", text)
    if any("endmodule" in block for block in blocks) or re.search(r"\b(end)?specify\b", stripped):
        raise LogicError("a specify block is left open in the cell models")
    return stripped


def delay_buffer(text, cell=DELAY_CELL, delay_ns=DELAY_CELL_NS):
    """Cell models with the delay cell's buffer primitive given a delay in ns."""
    module = re.compile(rf"(module {cell}\b.*?)\bbuf\s*\((.*?endmodule)", re.DOTALL)
    matches = module.findall(text)
    if len(matches) != 1 or "endmodule" in matches[0][0]:
        raise LogicError(f"{cell} has no single buf primitive in the cell models")
    return module.sub(lambda match: f"{match.group(1)}buf #({delay_ns}) ({match.group(2)}", text)


def write_cell_models(folder, source):
    """Copies of the kit's cell models that Icarus can compile, written in folder."""
    # Icarus 13 stops at the kit's specify blocks ("ifnone with an edge-sensitive path"),
    # and their delays are all zero, so the copy drops them and the delay cells get a
    # delay of their own to put the pedestal after reset_b.
    written = []
    for name in CELL_MODELS:
        text = strip_specify((source / name).read_text())
        if name == "sg13g2_stdcell.v":
            text = delay_buffer(text)
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


# FIGURES
def read_figure(text, name):
    """The one 'name = N' line of a log, N a count, and the bench's own number of checks."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no '{name}' line, so the bench did not reach its end")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled figure line '{lines[0]}'")

    checks = CHECKS.findall(text)
    if len(checks) != 1 or int(checks[0]) == 0:
        raise LogicError(f"the bench made no checks before '{name}'")
    return int(match.group(1))


# SIMULATION
def run(command, folder, log):
    """Run one tool in folder, its output in log, raising LogicError on a non-zero exit."""
    with log.open("w") as output:
        result = subprocess.run([str(part) for part in command], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        tail = "; ".join(text.strip().splitlines()[-5:])
        raise LogicError(f"{command[0]} exited with {result.returncode} in {folder}: {tail}")
    return text


def simulate(folder, name, top, bench, models):
    """Compile and run one testbench, returning its output."""
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", top, bench, RTL, *models],
        folder, folder / f"{name}.compile.log")
    return run(["vvp", "-n", image], folder, folder / f"{name}.log")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LogicError(f"{name} is not set")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
        models = write_cell_models(folder, kit)
        figures = {}
        for name, (top, bench) in BENCHES.items():
            figures[name] = read_figure(simulate(folder, name, top, bench, models), name)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
