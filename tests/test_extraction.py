import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ("giecol_ota", "giecol_cmfb")


@pytest.fixture(scope="module")
def netlists():
    # make keeps an up-to-date build, so this costs a build only on a clean clone
    result = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {cell: (ROOT / f"build/layout/{cell}.spice").read_text() for cell in DRAWN}


def couplings(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and words[0][1:].isdigit():
            assert len(words) == 4 and words[3].endswith("f"), line
            found[frozenset(words[1:3])] = float(words[3][:-1])
    return found


def test_summing_node_couplings_are_mirror_images(netlists):
    found = couplings(netlists["giecol_ota"])
    for near, far in ((("cinn", "vda"), ("cinp", "vdb")), (("cinp", "vda"), ("cinn", "vdb"))):
        first, second = found[frozenset(near)], found[frozenset(far)]
        assert first > 0.5 and second > 0.5
        assert abs(first - second) <= 0.1 * max(first, second), f"C{near} = {first} fF, C{far} = {second} fF"


def test_no_mos_sets_pre_layout(netlists):
    for cell, text in netlists.items():
        mos = [line for line in text.splitlines() if " sg13_lv_" in line]
        assert len(mos) > 10, cell
        assert not any("pre_layout" in line.lower() for line in mos), cell


def test_summing_node_wells_are_in(netlists):
    wells = {}
    for line in netlists["giecol_ota"].splitlines():
        if line.startswith("CNW"):
            name, net, substrate, value = line.split()
            assert substrate == "vss"
            wells.setdefault(net, []).append(float(value[:-1]))
    # About 8200 um2 on each VD and 2100 um2 on the tail node, a few hundred fF each
    assert len(wells["vda"]) == 1 and wells["vda"] == wells["vdb"]
    assert 500 < wells["vda"][0] < 900
    assert 150 < sum(wells["vsp"]) < 400
    assert any(line.startswith("CNW") for line in netlists["giecol_cmfb"].splitlines())
