import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge import read_wells, well_capacitance, write_netlist
from giecol.netlist import NetlistError

SCHEMATIC = """.subckt cell vdd vss in out
XMA1 out in vss vss sg13_lv_nmos w=2u l=1u ng=2 as=1p ad=1p ps=1u pd=1u
XMA2 out in vss vss sg13_lv_nmos w=2u l=1u ng=2 as=1p ad=1p ps=1u pd=1u
XMP out in vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1p ad=1p ps=1u pd=1u
XR vdd out vss rppd w=2u l=9.6u
XC out vss cap_cmim w=10u l=10u
.ends cell
"""

# Fingers of XMA1 and XMA2 with drain and source swapped in turn, unequal areas on out and vss
FINGERS = """X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.4p ps=4u w=1u l=1u
X1 vss in out vss sg13_lv_nmos ad=0.4p pd=4u as=0.1p ps=1u w=1u l=1u
X2 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.4p ps=4u w=1u l=1u
X3 vss in out vss sg13_lv_nmos ad=0.4p pd=4u as=0.1p ps=1u w=1u l=1u
"""

REST = """X4 out in vdd vdd sg13_lv_pmos ad=2p pd=5u as=3p ps=6u w=4u l=0.5u
X5 vss vss vss vss sg13_lv_nmos ad=7p pd=9u as=7p ps=9u w=1u l=1u
X6 vdd out vss rppd l=9.6u w=2u
X7 out vss cap_cmim l=10u w=10u
C0 out in 1.5f
C1 in out 0.5f
C2 a_10_20# out 3f
"""


def extraction(tmp_path, fingers=FINGERS, rest=REST, ports="vdd vss in out"):
    path = tmp_path / "flat.spice"
    path.write_text(f"* NGSPICE file created from flat.ext\n.subckt flat {ports}\n{fingers}{rest}.ends\n")
    schematic = tmp_path / "cell.sp"
    schematic.write_text(SCHEMATIC)
    return path, schematic


def devices(path):
    lines = Path(path).read_text().splitlines()
    assert lines[0].startswith("*") and "merge.py" in lines[0]
    assert lines[1] == ".subckt cell vdd vss in out"
    found = {}
    for line in lines[2:-1]:
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        found[words[0]] = ([word for word in words[1:] if "=" not in word], params)
    return found


# MERGING AND NAMES
def test_fingers_split_among_parallel_instances(tmp_path):
    flat, schematic = extraction(tmp_path)
    write_netlist(flat, schematic, "cell", tmp_path / "cell.spice")
    found = devices(tmp_path / "cell.spice")
    for name in ("XMA1", "XMA2"):
        nets, params = found[name]
        assert nets == ["out", "in", "vss", "vss", "sg13_lv_nmos"]
        assert params["w"] == "2u" and params["ng"] == "2" and params["l"] == "1u"
        assert params["ad"] == "0.2p" and params["as"] == "0.8p"
        assert params["pd"] == "2u" and params["ps"] == "8u"
    assert found["XMP"][1]["ad"] == "2p" and found["XMP"][1]["as"] == "3p"


def test_passives_and_dummies_keep_their_nets(tmp_path):
    flat, schematic = extraction(tmp_path)
    write_netlist(flat, schematic, "cell", tmp_path / "cell.spice")
    found = devices(tmp_path / "cell.spice")
    assert found["XR"][0] == ["vdd", "out", "vss", "rppd"]
    assert found["XC"][0] == ["out", "vss", "cap_cmim"]
    assert found["XL1"][0][:4] == ["vss"] * 4
    assert found["XL1"][1]["ad"] == "7p"


def test_unmatched_fingers_take_no_schematic_name(tmp_path):
    flat, schematic = extraction(tmp_path, fingers=FINGERS.replace("X3 vss in out", "X3 vss vdd out"))
    write_netlist(flat, schematic, "cell", tmp_path / "cell.spice")
    found = devices(tmp_path / "cell.spice")
    assert "XMA1" not in found and "XMA2" not in found
    assert sum(1 for name in found if name.startswith("XL")) == 3


# CAPACITANCE
def test_wiring_capacitance_summed_and_floating_nets_held(tmp_path):
    flat, schematic = extraction(tmp_path)
    write_netlist(flat, schematic, "cell", tmp_path / "cell.spice")
    found = devices(tmp_path / "cell.spice")
    caps = {tuple(nets[:2]): nets[2] for name, (nets, _) in found.items() if name.startswith("C")}
    assert caps[("in", "out")] == "2f"
    assert caps[("net1", "out")] == "3f"
    assert found["Rfloat0"][0] == ["net1", "vss", "1e15"]


# FAILURES
def test_port_without_device_fails(tmp_path):
    flat, schematic = extraction(tmp_path, rest=REST.replace("X4 out in vdd vdd", "X4 out in out out")
                                 .replace("X6 vdd out", "X6 out out"))
    with pytest.raises(NetlistError, match="vdd"):
        write_netlist(flat, schematic, "cell", tmp_path / "cell.spice")


@pytest.mark.parametrize("rest", ["X4 out in\n", "C9 out in\n", "C9 out in 1.5q\n", "R9 out in 1k\n"])
def test_garbled_line_fails(tmp_path, rest):
    flat, schematic = extraction(tmp_path, rest=REST + rest)
    with pytest.raises(NetlistError):
        write_netlist(flat, schematic, "cell", tmp_path / "cell.spice")


def test_missing_extraction_fails_loudly(tmp_path):
    wells = tmp_path / "wells.txt"
    wells.write_text(WELLS)
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge.py"), str(tmp_path / "none.spice"),
                             str(ROOT / "ip/giecol_ota.sp"), "giecol_ota", str(wells), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge.py" in result.stderr and "none.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_wells_fails_loudly(tmp_path):
    flat, schematic = extraction(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge.py"), str(flat), str(schematic), "cell",
                             str(tmp_path / "none.txt"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.txt" in result.stderr
    assert not (tmp_path / "out.spice").exists()


# ORDER
# Eight pairs of channel nets, each a group whose key held a frozenset before. Under
# two hash seeds the old merge wrote these groups in two orders.
def order_case(tmp_path):
    nets = [f"n{index}" for index in range(8)]
    schematic = ".subckt cell vdd vss g " + " ".join(nets) + "\n"
    fingers = ""
    for index, net in enumerate(nets):
        schematic += f"XM{index} {net} g vss vss sg13_lv_nmos w=2u l=1u ng=2\n"
        fingers += f"X{2 * index} {net} g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=1u\n"
        fingers += f"X{2 * index + 1} vss g {net} vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=1u\n"
    fingers += "X99 vdd g vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n"
    schematic += ".ends cell\n"
    flat = tmp_path / "flat.spice"
    flat.write_text(f".subckt flat vdd vss g {' '.join(nets)}\n{fingers}C0 n1 n0 1f\nC1 n0 n1 2f\n.ends\n")
    (tmp_path / "cell.sp").write_text(schematic)
    (tmp_path / "wells.txt").write_text("# net area_um2 perimeter_um x_um y_um\nvdd 10.0 14.0 0 0\n")
    return flat


def merge_with_hash_seed(tmp_path, seed):
    output = tmp_path / f"seed{seed}.spice"
    environment = dict(os.environ, PYTHONHASHSEED=str(seed))
    subprocess.run([sys.executable, str(ROOT / "layout/merge.py"), str(tmp_path / "flat.spice"),
                    str(tmp_path / "cell.sp"), "cell", str(tmp_path / "wells.txt"), str(output)],
                   check=True, capture_output=True, env=environment)
    return output.read_bytes()


def test_output_does_not_follow_the_string_hash(tmp_path):
    order_case(tmp_path)
    first = merge_with_hash_seed(tmp_path, 1)
    assert b"XM7 n7 g vss vss" in first
    assert first == merge_with_hash_seed(tmp_path, 2)


def test_named_devices_in_schematic_order_spares_last(tmp_path):
    order_case(tmp_path)
    lines = merge_with_hash_seed(tmp_path, 3).decode().splitlines()
    names = [line.split()[0] for line in lines[2:-1]]
    assert names[:9] == [f"XM{index}" for index in range(8)] + ["XL1"]
    assert names[9] == "CNW1"


# PRE_LAYOUT
def test_no_mos_line_sets_pre_layout(tmp_path):
    flat, schematic = extraction(tmp_path)
    write_netlist(flat, schematic, "cell", tmp_path / "cell.spice", [("vdd", 10.0, 14.0)])
    text = (tmp_path / "cell.spice").read_text()
    mos = [line for line in text.splitlines() if "sg13_lv_" in line]
    assert len(mos) == 4
    assert not any("pre_layout" in line.lower() for line in mos)


# N-WELLS
WELLS = "# net area_um2 perimeter_um x_um y_um\nvdd 4036.15 270.4 2.4 107.02\nvss 5.0 9.0 0 0\n"


def test_well_capacitance_is_the_kit_junction_at_zero_bias():
    # ddnwpsub with ab=4036.15p pb=270.4u gave 416.109 fF at 0 V and 27 C in
    # layout/decks/well_cap.sp
    assert well_capacitance(4036.15, 270.4) == pytest.approx(416.109e-15, rel=1e-4)
    assert well_capacitance(100.0, 0.0) - well_capacitance(0.0, 0.0) == pytest.approx(7.013e-15, rel=1e-6)
    assert well_capacitance(0.0, 100.0) - well_capacitance(0.0, 0.0) == pytest.approx(47.13e-15, rel=1e-4)


def test_kit_junction_data_as_used():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
    text = kit.read_text()
    model = text[text.index(".subckt ddnwpsub"):text.index(".ends ddnwpsub")]
    assert "doutcapcorner bn NWell doutcapcorner_mod area=1.0e-10 pj=mf*14.4" in model
    assert "+cj=70.13e-18" in model
    assert "cjsw='(471.3008-320.939*xds" in model
    assert "cjsw='(389.8354-784.332*xds" in model


def test_wells_become_capacitors_to_vss(tmp_path):
    flat, schematic = extraction(tmp_path)
    wells = tmp_path / "wells.txt"
    wells.write_text(WELLS)
    write_netlist(flat, schematic, "cell", tmp_path / "cell.spice", read_wells(wells))
    found = devices(tmp_path / "cell.spice")
    assert found["CNW1"][0] == ["vdd", "vss", "416.109f"]
    assert not any(name.startswith("CNW") and nets[0] == "vss" for name, (nets, _) in found.items())


def test_well_on_unknown_net_fails(tmp_path):
    flat, schematic = extraction(tmp_path)
    with pytest.raises(NetlistError, match="vnone"):
        write_netlist(flat, schematic, "cell", tmp_path / "cell.spice", [("vnone", 10.0, 14.0)])


@pytest.mark.parametrize("line", ["vdd 10.0 14.0 0", "vdd ten 14.0 0 0", "vdd 0 14.0 0 0", "vdd 10.0 -1 0 0"])
def test_garbled_well_line_fails(tmp_path, line):
    wells = tmp_path / "wells.txt"
    wells.write_text(f"# net area_um2 perimeter_um x_um y_um\n{line}\n")
    with pytest.raises(NetlistError):
        read_wells(wells)
