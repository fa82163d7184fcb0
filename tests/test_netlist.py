import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol.measure import MeasureError, furthest_from
from giecol.netlist import NetlistError, flatten, pmos_well_bias, read_subcircuits, top_instances

CELLS = """
.subckt shifter vdd vss in out
XM3 vss in out in sg13_lv_pmos w=2u l=0.5u ng=1 $ well on the gate net, below the source
XMS out bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ well on its source
XMC low bias vdd vdd sg13_lv_pmos w=2u l=0.5u
+ ng=1
XMN in in vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends shifter
"""
DECK = """title line
x1 vdd 0 a b shifter
.control
x2 not an instance
.endc
"""
VOLTS = {"vdd": 1.2, "a": 0.2, "b": 0.45, "x1.bias": 0.7, "x1.low": 0.9}


def leaves():
    return flatten(top_instances(DECK), read_subcircuits(CELLS))


def test_flatten_maps_ports_and_internal_nets():
    found = {name: (cell, nets) for name, cell, nets in leaves()}
    assert found["x1.xm3"] == ("sg13_lv_pmos", ["0", "a", "b", "a"])
    assert found["x1.xms"] == ("sg13_lv_pmos", ["b", "x1.bias", "vdd", "vdd"])
    assert found["x1.xmc"][1] == ["x1.low", "x1.bias", "vdd", "vdd"]
    assert "x2" not in found


def test_well_bias_from_node_voltages():
    biases = dict(pmos_well_bias(leaves(), VOLTS.__getitem__))
    assert set(biases) == {"x1.xm3", "x1.xms", "x1.xmc"}
    assert biases["x1.xm3"] == pytest.approx(0.25)
    assert biases["x1.xms"] == pytest.approx(0.0)
    assert biases["x1.xmc"] == pytest.approx(0.0)


def test_well_on_source_reads_zero_whatever_the_voltages():
    volts = dict(VOLTS, a=0.45, b=0.45)
    biases = dict(pmos_well_bias(leaves(), volts.__getitem__))
    assert biases["x1.xm3"] == pytest.approx(0.0)


def test_drain_above_its_well_counts():
    volts = dict(VOLTS, **{"x1.low": 1.5})
    biases = dict(pmos_well_bias(leaves(), volts.__getitem__))
    assert biases["x1.xmc"] == pytest.approx(0.3)


def test_missing_voltage_fails():
    volts = dict(VOLTS)
    del volts["x1.bias"]
    with pytest.raises(NetlistError):
        pmos_well_bias(leaves(), volts.__getitem__)


@pytest.mark.parametrize("text", [
    ".subckt shifter vdd vss in out\nXM3 vss in out in sg13_lv_pmos\n",
    ".ends\n",
    "+ w=1u\n",
])
def test_garbled_cells_fail(text):
    with pytest.raises(NetlistError):
        read_subcircuits(text)


def test_port_count_mismatch_fails():
    with pytest.raises(NetlistError):
        flatten(["x1 vdd 0 a shifter"], read_subcircuits(CELLS))


def test_no_pmos_fails():
    with pytest.raises(NetlistError):
        pmos_well_bias([("m1", "sg13_lv_nmos", ["a", "b", "c", "d"])], VOLTS.__getitem__)


@pytest.mark.parametrize("order", [1, -1])
def test_furthest_from_in_both_orders(order):
    values = dict(list({"low": 1.02, "high": 0.97, "mid": 1.0}.items())[::order])
    assert furthest_from(values, 1.0) == ("high", 0.97)


def test_furthest_from_rejects_nan_and_empty():
    with pytest.raises(MeasureError):
        furthest_from({"low": float("nan")}, 1.0)
    with pytest.raises(MeasureError):
        furthest_from({}, 1.0)
