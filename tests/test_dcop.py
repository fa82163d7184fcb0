import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

from giecol import dcop
from giecol.netlist import NetlistError, pmos_well_bias, read_netlist
from make_cases import write_raw

SCHEMATIC = CASES / "ota_schematic.spice"
EXTRACTED = CASES / "ota_extracted.spice"


def leaves(netlist):
    return read_netlist(dcop.TEMPLATE, netlist)


def widths(netlist):
    """Drawn width of each device in a case netlist, in um, keyed by its name under xo."""
    found = {}
    for line in netlist.read_text().splitlines():
        match = re.search(r"\bw=([0-9.]+)u", line)
        if line[:1].lower() == "x" and match:
            found["xo." + line.split()[0].lower()] = float(match.group(1))
    return found


# ROLES
def test_roles_of_schematic():
    roles = dcop.find_roles(leaves(SCHEMATIC))
    assert roles["m1b"] == [("xo.xm1b1", False), ("xo.xm1b2", False)]
    assert roles["m2b"] == [("xo.xm2b1", False)]
    assert roles["m4b"] == [("xo.xm4b", False)]
    assert roles["tail"] == [("xo.xmt", False)]
    assert roles["source"] == [("xo.xmoa1", False), ("xo.xmoa2", False)]
    assert roles["cascode"] == [("xo.xmca", False)]


def test_roles_of_extraction_with_swapped_fingers():
    roles = dcop.find_roles(leaves(EXTRACTED))
    assert roles["m1b"] == [("xo.x0", False), ("xo.x1", True), ("xo.x13", False)]
    assert roles["m2b"] == [("xo.x3", False), ("xo.x6", True)]
    assert roles["m4b"] == [("xo.x7", True), ("xo.x8", False)]
    assert roles["tail"] == [("xo.x4", False), ("xo.x9", True)]
    assert roles["source"] == [("xo.x11", True), ("xo.x12", False)]
    assert roles["cascode"] == [("xo.x14", False), ("xo.x15", True)]


def test_both_netlists_give_the_same_width_in_every_role():
    totals = {}
    for netlist in (SCHEMATIC, EXTRACTED):
        width = widths(netlist)
        roles = dcop.find_roles(leaves(netlist))
        totals[netlist.name] = {role: sum(width[name] for name, _ in fingers) for role, fingers in roles.items()}
    assert totals["ota_schematic.spice"] == totals["ota_extracted.spice"]
    assert totals["ota_schematic.spice"]["m1b"] == pytest.approx(30.0)


def test_representative_finger_is_upright():
    assert dcop.representative([("xo.x7", True), ("xo.x8", False)]) == ("xo.x8", False)
    assert dcop.representative([("xo.x7", True)]) == ("xo.x7", True)


def test_missing_role_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("".join(line for line in EXTRACTED.read_text().splitlines(keepends=True)
                               if not line.startswith(("X7 ", "X8 "))))
    with pytest.raises(NetlistError, match="vcb"):
        dcop.find_roles(leaves(netlist))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        leaves(tmp_path / "absent.spice")


def test_well_bias_on_extraction_matches_schematic():
    volts = {"vdd": 1.2, "xo.vdb": 0.15, "xo.vgb": 0.45, "xo.vsp": 0.9, "vbp": 0.6, "xo.vsa": 0.7,
             "xo.vra": 0.98, "vcmfb": 0.5, "outp": 0.525, "vbc": 0.4, "xo.vda": 0.15, "xo.vga": 0.45}
    biases = {}
    for netlist in (SCHEMATIC, EXTRACTED):
        found = pmos_well_bias(leaves(netlist), volts.__getitem__)
        biases[netlist.name] = max(bias for _, bias in found)
    assert biases["ota_schematic.spice"] == pytest.approx(0.30)
    assert biases["ota_extracted.spice"] == pytest.approx(0.30)


# DECK
def test_deck_gets_models_cells_and_probes():
    roles = dcop.find_roles(leaves(EXTRACTED))
    deck = dcop.write_deck(dcop.TEMPLATE.read_text(), "/h/header.spice", "/h/cells.spice", roles).splitlines()
    assert deck[0] == dcop.TEMPLATE.read_text().splitlines()[0]
    assert deck[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert deck.count("let m1b_ids_1 = @n.xo.x1.nsg13_lv_nmos[ids]") == 2
    assert deck.count("let tail_vdss = @n.xo.x4.nsg13_lv_pmos[vdss]") == 2
    assert deck.count("let m4b_vdss = @n.xo.x8.nsg13_lv_nmos[vdss]") == 2
    assert dcop.MARKER not in deck


def test_template_without_markers_fails():
    roles = dcop.find_roles(leaves(SCHEMATIC))
    text = dcop.TEMPLATE.read_text().replace(dcop.MARKER, "* nothing here")
    with pytest.raises(NetlistError):
        dcop.write_deck(text, "h", "n", roles)


# FIGURES
ROLES = dcop.find_roles(leaves(EXTRACTED))


def point(vd, vd2, m1_ids, m2_ids, vgb=0.45):
    """One op plot: node voltages, then the probe vectors of the extraction case."""
    volts = {"vdd": 1.2, "xo.vdb": vd, "xo.vd2b": vd2, "xo.vgb": vgb, "outn": 0.275, "outp": 0.525,
             "xo.vsp": 0.9, "vbp": 0.6, "xo.vsa": 0.7, "xo.vra": 0.98, "vcmfb": 0.5, "vbc": 0.4,
             "xo.vda": 0.15, "xo.vga": 0.45, "xo.vcb": 0.5}
    vectors = [(f"v({net})", "voltage", [value]) for net, value in volts.items()]
    for role, total in (("m1b", m1_ids), ("m2b", m2_ids)):
        fingers = ROLES[role]
        for index, (_, swapped) in enumerate(fingers):
            share = total / len(fingers)
            vectors.append((f"{role}_ids_{index}", "notype", [-share if swapped else share]))
    vdss = {"m1b": 0.05, "m2b": 0.04, "m4b": 0.1, "tail": 0.2, "source": 0.15, "cascode": 0.1}
    vectors += [(f"{role}_vdss", "notype", [value]) for role, value in vdss.items()]
    return [("Operating Point", vectors)]


def run_figures(folder, low, high):
    for name, plots in (("low", low), ("high", high)):
        write_raw(folder / f"dcop_{name}.raw", plots)
    return dcop.measure(folder, leaves(EXTRACTED), ROLES)


@pytest.mark.parametrize("swapped_sign", [1, -1])
def test_swapped_fingers_add_up(swapped_sign):
    values = {"m1b_ids_0": 1e-5, "m1b_ids_1": swapped_sign * 2e-5, "m1b_ids_2": 3e-5}
    assert dcop.channel_current(values.__getitem__, "m1b", ROLES["m1b"]) == pytest.approx(6e-5)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_of_both_ends(tmp_path, swap):
    low, high = point(0.100, 0.120, 60e-6, 61.2e-6), point(0.105, 0.145, 60e-6, 57.6e-6)
    if swap:
        low, high = high, low
    values = run_figures(tmp_path, low, high)
    assert values["mirror_ratio"] == pytest.approx(0.96)
    assert values["vd_vd2_mv"] == pytest.approx(40.0)
    assert values["vd_mv"] == pytest.approx(100.0)
    assert values["well_forward_mv"] == pytest.approx(350.0)  # VGB 0.45 V over VD 0.10 V on the shifter


def test_margins_from_each_role_own_nets(tmp_path):
    values = run_figures(tmp_path, point(0.100, 0.120, 60e-6, 60e-6), point(0.100, 0.120, 60e-6, 60e-6))
    assert values["m1_margin_mv"] == pytest.approx(50.0)
    assert values["m2_margin_mv"] == pytest.approx(80.0)
    assert values["m4_margin_mv"] == pytest.approx(55.0)
    assert values["tail_margin_mv"] == pytest.approx(100.0)
    assert values["source_margin_mv"] == pytest.approx(130.0)
    assert values["cascode_margin_mv"] == pytest.approx(75.0)


def test_missing_raw_fails(tmp_path):
    write_raw(tmp_path / "dcop_low.raw", point(0.1, 0.1, 6e-5, 6e-5))
    with pytest.raises(Exception, match="dcop_high.raw"):
        dcop.measure(tmp_path, leaves(EXTRACTED), ROLES)


def test_missing_probe_vector_fails(tmp_path):
    plots = point(0.1, 0.1, 6e-5, 6e-5)
    plots[0][1][:] = [vector for vector in plots[0][1] if vector[0] != "m2b_ids_1"]
    with pytest.raises(Exception, match="m2b_ids_1"):
        run_figures(tmp_path, plots, plots)


# COMMAND
def fake_ngspice(folder, body):
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return tools


def command(tmp_path, tools, netlist=EXTRACTED):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), PATH=f"{tools}:{os.environ['PATH']}")
    return subprocess.run([sys.executable, "-m", "giecol.dcop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("body", ["exit 1\n", "echo 'Error: no such vector @n.xo.x99.nsg13_lv_nmos[ids]'\n"])
def test_failed_simulation_exits_non_zero(tmp_path, body):
    result = command(tmp_path, fake_ngspice(tmp_path, body))
    assert result.returncode != 0 and result.stdout == ""
    assert (tmp_path / "run.sp").exists()


def test_command_without_netlist_exits_non_zero(tmp_path):
    result = command(tmp_path, fake_ngspice(tmp_path, "exit 0\n"), tmp_path / "absent.spice")
    assert result.returncode != 0 and result.stdout == ""


def test_included_extraction_gives_the_same_roles(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{EXTRACTED}"\n')
    assert dcop.find_roles(leaves(cells)) == dcop.find_roles(leaves(EXTRACTED))


def test_missing_include_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text('* cells\n.include "absent.spice"\n')
    with pytest.raises(NetlistError, match="absent.spice"):
        leaves(cells)
