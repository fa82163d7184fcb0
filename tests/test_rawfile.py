import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol.rawfile import MissingVectorError, RawFileError, read_raw

CASES = Path(__file__).resolve().parent / "cases"


# FILES WRITTEN BY NGSPICE
@pytest.mark.parametrize("name", ["tiny_tran.raw", "tiny_tran_ascii.raw"])
def test_ngspice_transient(name):
    raw = read_raw(CASES / name)
    t = raw.vector("time")
    assert len(raw.plots) == 1 and len(t) == 31
    assert t[-1] == pytest.approx(6e-9)
    tau = 1e3 * 1e-12
    expected = 1 - math.exp(-(3e-9 - 1.0005e-9) / tau)
    assert np.interp(3e-9, t, raw.vector("V(B)")) == pytest.approx(expected, abs=0.01)
    assert raw.vector("v(a)")[-1] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["tiny_ac.raw", "tiny_ac_ascii.raw"])
def test_ngspice_ac(name):
    raw = read_raw(CASES / name)
    frequency, response = raw.with_scale("v(b)")
    assert np.iscomplexobj(response) and not np.iscomplexobj(frequency)
    corner = 1 / (2 * math.pi * 1e3 * 1e-12)
    expected = 1 / (1 + 1j * frequency / corner)
    assert np.allclose(response, expected, rtol=1e-3)


def test_ngspice_binary_equals_ascii():
    binary = read_raw(CASES / "tiny_ac.raw").vector("v(b)")
    ascii = read_raw(CASES / "tiny_ac_ascii.raw").vector("v(b)")
    assert np.allclose(binary, ascii, rtol=1e-12)


def test_ngspice_two_plots():
    raw = read_raw(CASES / "tiny_two_plots.raw")
    assert [plot.name for plot in raw.plots] == ["Transient Analysis (linearized)", "AC Analysis"]
    time, transient = raw.with_scale("v(tran2.v(b))")
    frequency, response = raw.with_scale("v(ac2.v(b))")
    assert len(time) == len(transient) == 31 and len(frequency) == len(response) == 21
    assert np.allclose(response, read_raw(CASES / "tiny_ac.raw").vector("v(b)"))


# GENERATED FILES
def test_generated_binary_equals_ascii():
    binary = read_raw(CASES / "noise.raw")
    ascii = read_raw(CASES / "noise_ascii.raw")
    assert np.allclose(binary.vector("inoise_spectrum"), ascii.vector("inoise_spectrum"), rtol=1e-14)


def test_generated_real_and_complex_plots():
    raw = read_raw(CASES / "two_plots.raw")
    assert raw.plots[0].flags == "real" and raw.plots[1].flags == "complex"
    assert np.iscomplexobj(raw.vector("t_dm"))
    with pytest.raises(RawFileError, match="2 plots"):
        raw.vector("frequency")


def test_branch_current_names():
    raw = read_raw(CASES / "row_rising.raw")
    assert np.array_equal(raw.vector("I(VDD)"), raw.vector("vdd#branch"))


# DAMAGED FILES
@pytest.mark.parametrize("name, message", [
    ("missing.raw", "not found"),
    ("empty.raw", "empty"),
    ("truncated.raw", "truncated"),
    ("garbled.raw", "garbled"),
    ("wrong_count.raw", "point count"),
    ("nan.raw", "NaN"),
])
def test_damaged_file_fails(name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(CASES / name)


def test_missing_vector_fails():
    raw = read_raw(CASES / "noise.raw")
    with pytest.raises(MissingVectorError, match="v\\(outp\\)"):
        raw.vector("v(outp)")


def test_truncated_ascii_fails(tmp_path):
    text = (CASES / "noise_ascii.raw").read_text()
    damaged = tmp_path / "short.raw"
    damaged.write_text(text[: len(text) // 2])
    with pytest.raises(RawFileError):
        read_raw(damaged)
