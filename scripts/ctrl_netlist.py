#!/usr/bin/env python3
import argparse
import difflib
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "giecol_ctrl" / "base"
OUTPUT = ROOT / "ip" / "giecol_ctrl.sp"
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

DESIGN = "giecol_ctrl"
PORTS = ("vdd vss rst tm0 tm1 reset reset_b pedestal pedestal_b input_on input_on_b short short_b "
         "bus_out bus_out_b bus_bias bus_bias_b").split()
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
PHYSICAL_ONLY = re.compile(r"fill|decap|tap", re.IGNORECASE)

# The lines run from the block to the switches across the column, outside the
# flow's die, so they keep the estimate that the benches were first run with.
LINE_LOAD_FF = {port: 10 if port.startswith(("reset", "pedestal")) else 5 for port in PORTS[5:]}

REASONS = (
    (re.compile(r"^u_drive_(reset|pedestal)"), "kept driver, the reset and pedestal switches are the widest"),
    (re.compile(r"^u_drive_"), "kept driver, static in a row, 30 fF line"),
    (re.compile(r"u_delay$"), "kept delay cell, four hold pedestal 1 ns behind reset_b at ff_hot"),
)


class NetlistError(RuntimeError):
    """A flow output or kit file that cannot be turned into the cell netlist."""


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error


# KIT CELLS
def kit_pins(path):
    """Pin order of every subcircuit in the kit's SPICE file."""
    lines = re.sub(r"\n\+", " ", _read(path)).splitlines()
    pins = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{path} defines no subcircuit")
    return pins


# GATE-LEVEL VERILOG
def _name(token):
    return token[1:] if token.startswith("\\") else token


def read_verilog(path):
    """Ports and instances (cell, name, {pin: net}) of the one module in the flow's netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", _read(path), flags=re.DOTALL)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1 or modules[0][0] != DESIGN:
        raise NetlistError(f"{path} must hold exactly the module {DESIGN}")
    _, header, body = modules[0]
    ports = [_name(port) for port in header.replace(",", " ").split()]

    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in ("input", "output", "inout", "wire"):
            continue
        found = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.DOTALL)
        if not found:
            raise NetlistError(f"{path}: cannot read the statement {statement.split()[0]!r}")
        cell, name, connections = found.groups()
        pattern = r"\.(\w+)\s*\(\s*(\\\S+|[\w$]*)\s*\)"
        if re.sub(pattern, "", connections).replace(",", "").strip():
            raise NetlistError(f"{path}: cannot read the connections of {_name(name)}")
        pins = {pin: _name(net) for pin, net in re.findall(pattern, connections)}
        instances.append((cell, _name(name), pins))
    if not instances:
        raise NetlistError(f"{path} has no cell")
    return ports, instances


# PHYSICAL CELLS AND WIRES
def def_components(path):
    """Instance name and cell of every placed component in the flow's DEF."""
    block = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", _read(path), re.DOTALL | re.MULTILINE)
    if not block:
        raise NetlistError(f"{path} has no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", block.group(2), re.MULTILINE)
    if len(components) != int(block.group(1)):
        raise NetlistError(f"{path} announces {block.group(1)} components and lists {len(components)}")
    return {name.replace("\\", ""): cell for name, cell in components}


def spef_wire_caps(path):
    """Total wire capacitance of every net in the flow's SPEF, in fF."""
    text = _read(path)
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.MULTILINE)
    names_block = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.DOTALL | re.MULTILINE)
    if not unit or not names_block:
        raise NetlistError(f"{path} has no capacitance unit or name map")
    scale = float(unit.group(1)) * (1e3 if unit.group(2) == "PF" else 1.0)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", names_block.group(1), re.MULTILINE))

    caps = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        net = names.get(key, key).replace("\\", "")
        try:
            caps[net] = float(total) * scale
        except ValueError as error:
            raise NetlistError(f"{path}: the total of net {net} is not a number") from error
    if not caps:
        raise NetlistError(f"{path} has no net")
    return caps


# SPICE
def _spice(name, prefix=""):
    cleaned = re.sub(r"[^A-Za-z0-9]*[^A-Za-z0-9_][^A-Za-z0-9]*", "_", name).strip("_")
    if not cleaned:
        raise NetlistError(f"the name {name!r} has nothing to keep")
    return prefix + cleaned


def _unique(mapping, what):
    seen = {}
    for original, spice in mapping.items():
        other = seen.setdefault(spice.lower(), original)
        if other != original:
            raise NetlistError(f"{what} {other!r} and {original!r} both become {spice}")


def _reason(name):
    for pattern, reason in REASONS:
        if pattern.search(name):
            return reason
    return "chosen by synthesis and repair"


def generate(results, kit):
    ports, instances = read_verilog(results / "6_final.v")
    if sorted(ports) != sorted(PORTS[2:]):
        raise NetlistError(f"the flow's ports {sorted(ports)} are not those of {DESIGN}")
    pins_of = kit_pins(kit)
    placed = def_components(results / "6_final.def")
    caps = spef_wire_caps(results / "6_final.spef")

    # physical-only cells
    logical = {name for _, name, _ in instances}
    missing = sorted(logical - set(placed))
    if missing:
        raise NetlistError(f"cells of the netlist not placed in the DEF: {', '.join(missing)}")
    left_out = {}
    for name, cell in placed.items():
        if name not in logical:
            if not PHYSICAL_ONLY.search(cell):
                raise NetlistError(f"{name} ({cell}) is placed but not in the netlist")
            left_out[cell] = left_out.get(cell, 0) + 1

    # names
    nets = {port: port for port in PORTS}
    for _, _, pins in instances:
        for net in pins.values():
            if net and net not in nets:
                spice = _spice(net)
                nets[net] = "n" + spice if spice[0].isdigit() else spice
    names = {name: _spice(name, "X") for _, name, _ in instances}
    _unique(nets, "nets")
    _unique(names, "instances")

    # cells
    cell_lines = []
    for cell, name, pins in instances:
        if cell not in pins_of:
            raise NetlistError(f"{name} is a {cell}, which the kit's SPICE does not define")
        nodes = []
        for pin in pins_of[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(nets[pins[pin]])
            else:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is not connected")
        unknown = set(pins) - set(pins_of[cell])
        if unknown:
            raise NetlistError(f"{name} ({cell}) has pins {sorted(unknown)} that the kit's cell lacks")
        cell_lines.append(f"{names[name]} {' '.join(nodes)} {cell} $ {_reason(name)}")

    # wires
    absent = sorted(net for net in nets if net not in SUPPLIES.values() and net not in caps)
    if absent:
        raise NetlistError(f"nets without extracted capacitance: {', '.join(absent)}")
    extra = sorted(set(caps) - set(nets))
    if extra:
        raise NetlistError(f"the SPEF has nets that the netlist lacks: {', '.join(extra)}")
    wire_lines = [f"XCE{index} {nets[net]} vss cparasitic c={caps[net]:.4g}f $ extracted"
                  for index, net in enumerate(sorted(caps, key=lambda net: nets[net]), 1)]
    line_lines = [f"XCW{index} {port} vss cparasitic c={load}f $ estimated line to the switches"
                  for index, (port, load) in enumerate(LINE_LOAD_FF.items(), 1)]

    skipped = ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())) or "none"
    return "\n".join([
        f"* Generated by scripts/ctrl_netlist.py from the OpenROAD flow's 6_final.v of {DESIGN} "
        "(make ctrl), with its DEF and SPEF. Do not edit.",
        f".subckt {DESIGN} {' '.join(PORTS)}",
        "",
        "* CELLS",
        f"* Physical-only cells left out: {skipped}.",
        *cell_lines,
        "",
        "* LINE LOADS",
        *line_lines,
        "",
        "* WIRES INSIDE THE BLOCK",
        "* Total capacitance of each net from the flow's extraction, coupling included, lumped to vss.",
        *wire_lines,
        ".ends",
        "",
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--kit", type=Path)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true", help="compare with the output file, write nothing")
    arguments = parser.parse_args()

    try:
        kit = arguments.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set")
            kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
        text = generate(arguments.results, kit)
        if arguments.check:
            committed = _read(arguments.output)
            if committed != text:
                diff = difflib.unified_diff(committed.splitlines(), text.splitlines(),
                                            str(arguments.output), "generated", lineterm="")
                print("\n".join(list(diff)[:40]), file=sys.stderr)
                raise NetlistError(f"{arguments.output} differs from what the flow's netlist gives")
        else:
            arguments.output.write_text(text)
    except NetlistError as error:
        print(f"ctrl_netlist: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
