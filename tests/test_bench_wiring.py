"""The small-signal decks wire the six blocks exactly as the top level does."""

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"giecol_bias", "giecol_ota", "giecol_cmfb", "giecol_fbnet", "giecol_mux", "giecol_ctrl"}
PROBE_PREFIX = "vprobe"
AMMETER_PREFIX = "vidd_"  # zero-volt source in a block's supply line


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instances(lines, suffix=""):
    """Block instances of one copy (names ending in suffix), as block -> list of nets."""
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or words[-1] not in BLOCKS:
            continue
        name = words[0].lower()
        base = name[: -len(suffix)] if suffix and name.endswith(suffix) else name
        if suffix and not name.endswith(suffix):
            continue
        if not suffix and any(name.endswith(s) for s in ("_s",)):
            continue
        found[words[-1]] = (base, words[1:-1])
    return found


def probe_joins(lines):
    """Nets joined by a zero-volt Tian probe or supply ammeter count as one net."""
    joins = {}
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith(PROBE_PREFIX):
            joins[words[2]] = words[1]
        elif name.startswith(AMMETER_PREFIX):
            assert words[3:] == ["0"], f"{words[0]} is not a plain zero-volt ammeter"
            joins[words[2]] = words[1]
    return joins


def top_level():
    lines = logical_lines(ROOT / "ip" / "giecol.sp")
    header = next(l for l in lines if l.lower().startswith(".subckt"))
    ports = header.split()[2:]
    return ports, instances([l for l in lines if not l.lower().startswith(".")])


def wiring_errors(deck, suffix):
    ports, top = top_level()
    lines = logical_lines(deck)
    bench = instances(lines, suffix)
    joins = probe_joins(lines)
    errors = []
    if set(bench) != set(top):
        errors.append(f"blocks differ: {sorted(set(top) ^ set(bench))}")
        return errors
    mapping = {"vss": "0"}
    for block, (name, top_nets) in top.items():
        bench_name, bench_nets = bench[block]
        if bench_name != name:
            errors.append(f"{block}: instance {bench_name}, top level has {name}")
        if len(bench_nets) != len(top_nets):
            errors.append(f"{block}: {len(bench_nets)} nets, top level has {len(top_nets)}")
            continue
        for top_net, bench_net in zip(top_nets, bench_nets):
            bench_net = joins.get(bench_net, bench_net)
            if mapping.setdefault(top_net, bench_net) != bench_net:
                errors.append(f"{block}: top-level net {top_net} is {bench_net} here and {mapping[top_net]} elsewhere")
    reverse = {}
    for top_net, bench_net in mapping.items():
        if reverse.setdefault(bench_net, top_net) != top_net:
            errors.append(f"nets {top_net} and {reverse[bench_net]} are joined in the deck")
    return errors


CASES = [("loop.sp", ""), ("loop.sp", "_s"), ("noise.sp", ""), ("psrr.sp", ""), ("model_ac.sp", "")]


@pytest.mark.parametrize("deck,suffix", CASES)
def test_small_signal_deck_matches_top_level(deck, suffix):
    assert wiring_errors(ROOT / "benches" / deck, suffix) == []


def altered_noise_deck(tmp_path, old, new):
    """A scratch copy of the noise deck with one text replaced, which must be found."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    altered = text.replace(old, new)
    assert altered != text
    deck = tmp_path / "noise.sp"
    deck.write_text(altered)
    return deck


def test_a_miswired_deck_is_caught(tmp_path):
    deck = altered_noise_deck(tmp_path, "xcmfb vdd 0 outp outn vcm", "xcmfb vdd 0 outn outp vcm")
    assert wiring_errors(deck, "")


def block_nets(lines, suffix):
    return {net for _, nets in instances(lines, suffix).values() for net in nets}


def ideal_sources(lines):
    """Nets tied to ground by a voltage source, which holds them at AC ground."""
    return {words[1] for words in (line.split() for line in lines)
            if words[0].lower().startswith("v") and words[2] == "0"}


def test_loop_copies_share_only_ideal_sources():
    lines = logical_lines(ROOT / "benches" / "loop.sp")
    shared = block_nets(lines, "") & block_nets(lines, "_s")
    assert shared - {"0"} <= ideal_sources(lines) | {"vdd"}, sorted(shared)
    assert "vcm" not in shared


def bleed_paths(lines, suffix):
    """Each bleed as (summing node, output it returns to through its offset source)."""
    resistors = {words[0].lower(): words for words in (line.split() for line in lines)
                 if words[0].lower().startswith("rbleed") and words[0].lower().endswith(suffix)
                 and (suffix or not words[0].lower().endswith("_s"))}
    sources = {words[1]: words for words in (line.split() for line in lines)
               if words[0].lower().startswith("vswing")}
    paths = {}
    for name, words in resistors.items():
        assert words[3:] == ["1k", "ac=1e12", "noisy=0"], f"{name} is not the noiseless 1 kohm, 1 Tohm bleed"
        offset = sources.get(words[2])
        assert offset is not None, f"{name} does not return through a swing offset"
        assert offset[3:5] == ["dc", "0"], f"{offset[0]} is not a DC-only source at 0 V"
        paths[words[1]] = offset[2]
    return paths


@pytest.mark.parametrize("deck,suffix", CASES)
def test_bleeds_return_to_the_opposite_output(deck, suffix):
    paths = bleed_paths(logical_lines(ROOT / "benches" / deck), suffix)
    assert paths == {f"cinp{suffix}": f"outn{suffix}", f"cinn{suffix}": f"outp{suffix}"}


def test_a_bleed_to_the_wrong_output_is_caught(tmp_path):
    deck = altered_noise_deck(tmp_path, "vswingp bleedp outn", "vswingp bleedp outp")
    assert bleed_paths(logical_lines(deck), "") != {"cinp": "outn", "cinn": "outp"}


AMMETERS = [("loop.sp", "vidd_ota", "xota"), ("loop.sp", "vidd_ota_s", "xota_s"),
            ("noise.sp", "vidd_ota", "xota"), ("psrr.sp", "vidd_ota", "xota"), ("model_ac.sp", "vidd_ota", "xota")]


@pytest.mark.parametrize("deck,ammeter,block", AMMETERS)
def test_ota_supply_ammeter_feeds_the_ota_alone(deck, ammeter, block):
    lines = logical_lines(ROOT / "benches" / deck)
    source = next(line.split() for line in lines if line.split()[0].lower() == ammeter)
    assert source[1] == "vdd" and source[3:] == ["0"]
    users = [line.split()[0].lower() for line in lines
             if source[2] in line.split()[1:] and not line.startswith(".")]
    assert users == [block, ammeter] or users == [ammeter, block]


# MODE FLOPS SET BY NODESET
# The decks hold the mode flops by .nodeset on nets inside the generated giecol_ctrl, so a
# netlist written again by the flow with other names must stop here, not in ngspice.
NODESET_DECKS = ["loop.sp", "noise.sp", "psrr.sp", "ota_loop.sp", "cmfb_loop.sp", "model_ac.sp"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def subcircuits(path):
    """Subcircuit name -> (ports, instance name -> cell, set of every net)."""
    found, current = {}, None
    for line in logical_lines(path):
        words = line.split("$")[0].split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ({word.lower() for word in words[2:]}, {}, {word.lower() for word in words[2:]})
        elif keyword.startswith(".ends"):
            current = None
        elif current and keyword.startswith("x"):
            nets = [word.lower() for word in words[1:] if "=" not in word]
            found[current][1][keyword] = nets[-1]
            found[current][2].update(nets[:-1])
    return found


def ctrl_nodesets(text):
    return re.findall(r"v\(xctrl\w*\.([\w.]+)\)", text)


def missing_ctrl_nodes(deck_text, ctrl_path, kit_path):
    ctrl = subcircuits(ctrl_path)["giecol_ctrl"]
    kit = subcircuits(kit_path)
    missing = []
    for node in ctrl_nodesets(deck_text):
        parts = node.lower().split(".")
        if len(parts) == 1:
            found = parts[0] in ctrl[2]
        else:
            cell = ctrl[1].get(parts[0])
            found = cell in kit and parts[1] in kit[cell][2]
        if not found:
            missing.append(node)
    return missing


@pytest.mark.parametrize("deck", NODESET_DECKS)
def test_mode_flop_nodesets_name_nets_of_giecol_ctrl(deck):
    assert KIT_CELLS.is_file(), f"{KIT_CELLS} is missing"
    text = (ROOT / "benches" / deck).read_text()
    assert len(ctrl_nodesets(text)) >= 8
    assert missing_ctrl_nodes(text, ROOT / "ip" / "giecol_ctrl.sp", KIT_CELLS) == []


def test_a_nodeset_on_a_net_the_flow_renamed_is_caught():
    assert KIT_CELLS.is_file(), f"{KIT_CELLS} is missing"
    text = ".nodeset v(xctrl.q0)=0 v(xctrl.xflop0.net5)=0 v(xctrl.xmode_0_dff_p.net99)=0 v(xctrl.mode_0)=0"
    missing = missing_ctrl_nodes(text, ROOT / "ip" / "giecol_ctrl.sp", KIT_CELLS)
    assert missing == ["q0", "xflop0.net5", "xmode_0_dff_p.net99"]
