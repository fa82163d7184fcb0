import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError, furthest_from
from .netlist import NetlistError, device_probe, pmos_well_bias, read_netlist, role_fingers
from .rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "dcop.sp"
MARKER = "* DEVICE PROBES"
POINTS = ("low", "high")  # mirror b output at 0.275 V, then at 0.525 V
VD_CENTRE = 0.200  # V, middle of the mirror_vd window

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# role: (model, drain, source, gate), nets as the deck names them
ROLES = {
    "m1b": (NMOS, "xo.vdb", "0", "xo.vgb"),
    "m2b": (NMOS, "xo.vd2b", "0", "xo.vgb"),
    "m4b": (NMOS, "outn", "xo.vd2b", "xo.vcb"),
    "tail": (PMOS, "xo.vsp", "vdd", "vbp"),
    "source": (PMOS, "xo.vsa", "xo.vra", "vcmfb"),
    "cascode": (PMOS, "outp", "xo.vsa", "vbc"),
}
SUMMED = ("m1b", "m2b")  # roles whose current is summed over every finger
MARGINS = {"m1": "m1b", "m2": "m2b", "m4": "m4b", "tail": "tail", "source": "source", "cascode": "cascode"}


class BenchError(RuntimeError):
    """A simulation that did not run through."""


def find_roles(leaves):
    """Fingers of every role, as role -> [(name, reversed)]."""
    return {role: role_fingers(leaves, *spec) for role, spec in ROLES.items()}


def representative(fingers):
    """One finger for a margin, the first one drawn in the role's own orientation if any."""
    upright = [finger for finger in fingers if not finger[1]]
    return (upright or fingers)[0]


def probe_lines(roles):
    """Control lines that put each finger's current and each role's VDSAT in the op plot."""
    lines = []
    for role in SUMMED:
        model = ROLES[role][0]
        for index, (name, _) in enumerate(roles[role]):
            lines.append(f"let {role}_ids_{index} = {device_probe(name, model, 'ids')}")
    for role, fingers in roles.items():
        name, _ = representative(fingers)
        lines.append(f"let {role}_vdss = {device_probe(name, ROLES[role][0], 'vdss')}")
    return lines


def write_deck(template, header, netlist, roles):
    """The bench deck: the template with the models, the cells and the probes put in."""
    lines = template.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise NetlistError("the dcop template has no title line")
    if sum(line.strip() == MARKER for line in lines) != len(POINTS):
        raise NetlistError(f"the dcop template needs '{MARKER}' once after each of its {len(POINTS)} op lines")
    probes = probe_lines(roles)
    body = []
    for line in lines[1:]:
        body += probes if line.strip() == MARKER else [line]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def channel_current(plot_vector, role, fingers):
    """Channel current of a role, summed over its fingers.

    Magnitudes are summed because the kit's PSP gives a finger with drain and source swapped
    the same positive ids as an upright one, and the fingers of a role are in parallel.
    """
    return sum(abs(plot_vector(f"{role}_ids_{index}")) for index in range(len(fingers)))


def point_figures(voltage, value, roles):
    """VD, VD2, mirror ratio and every margin of one operating point."""
    m1 = channel_current(value, "m1b", roles["m1b"])
    if m1 == 0:
        raise MeasureError("the diode side of mirror b carries no current")
    figures = {
        "vd": voltage("xo.vdb"),
        "vd2": voltage("xo.vd2b"),
        "ratio": channel_current(value, "m2b", roles["m2b"]) / m1,
    }
    for margin, role in MARGINS.items():
        model, drain, source, _ = ROLES[role]
        vds = voltage(drain) - voltage(source)
        if model == PMOS:
            vds = -vds
        figures[margin] = vds - value(f"{role}_vdss")
    return figures


def measure(folder, leaves, roles):
    """Figures of the bench from the two raw files of a run."""
    raws = {point: read_raw(folder / f"dcop_{point}.raw") for point in POINTS}
    points = {}
    for point, raw in raws.items():
        voltage = _voltage_of(raw)
        points[point] = point_figures(voltage, lambda name, raw=raw: float(raw.vector(name)[0]), roles)

    vd = {point: figures["vd"] for point, figures in points.items()}
    ratio = {point: figures["ratio"] for point, figures in points.items()}
    _, vd_worst = furthest_from(vd, VD_CENTRE)
    _, ratio_worst = furthest_from(ratio, 1.0)
    mismatch = max(abs(figures["vd"] - figures["vd2"]) for figures in points.values())

    worst_name, worst_bias = None, None
    for point, raw in raws.items():
        for name, bias in pmos_well_bias(leaves, _voltage_of(raw)):
            if worst_bias is None or bias > worst_bias:
                worst_name, worst_bias = f"{name} ({point})", bias
    print(f"dcop: largest well forward bias on {worst_name}", file=sys.stderr)

    result = {f"{margin}_margin_mv": points["low"][margin] * 1e3 for margin in MARGINS}
    result.update({
        "vd_mv": vd_worst * 1e3,
        "vd2_mv": points["low"]["vd2"] * 1e3,
        "vd_vd2_mv": mismatch * 1e3,
        "mirror_ratio": ratio_worst,
        "well_forward_mv": worst_bias * 1e3,
    })
    return result


def _voltage_of(raw):
    def voltage(net):
        if net == "0":
            return 0.0
        return float(raw.vector(f"v({net})")[0])
    return voltage


# ngspice reports most failures on lines like these and still exits with 0
FAILURE = re.compile(r"^\s*error|no such (vector|parameter)|aborted|timestep too small|singular matrix",
                     re.IGNORECASE)


def simulate(folder, deck):
    """Run ngspice on a deck in folder, raising BenchError on any sign of failure."""
    (folder / "run.sp").write_text(deck)
    log = folder / "ngspice.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed in {folder}: {detail}")


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        header = Path(_environment("SIGNOFF_HEADER"))
        netlist = Path(_environment("SIGNOFF_NETLIST"))
        template = TEMPLATE.read_text()

        # the deck's own instances, flattened through the cells of this run
        leaves = read_netlist(TEMPLATE, netlist)
        roles = find_roles(leaves)
        for role, fingers in roles.items():
            swapped = sum(reversed_ for _, reversed_ in fingers)
            print(f"dcop: {role} has {len(fingers)} devices, {swapped} with drain and source swapped",
                  file=sys.stderr)

        simulate(folder, write_deck(template, header, netlist, roles))
        figures = measure(folder, leaves, roles)
    except (BenchError, NetlistError, RawFileError, MeasureError, OSError) as error:
        print(f"dcop: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
