import math
import os
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

from giecol import model_bench
from giecol.measure import MeasureError, worst_corner
from giecol.model import (Design, Parameters, closed_loop_gain, feedback_factor, fit_noise, fitted_shape,
                          integrated_noise, ktc_noise_estimate, model_settling_time, noise_band, ota_poles,
                          record_snr, row_snr, row_waveforms, sample_error, snr_limit)
from giecol.rawfile import RawFileError
from test_dcop import fake_ngspice
from make_cases import MODEL_DOUBLET, MODEL_LOOP, MODEL_NOISE, MODEL_OP, MODEL_SLEW, MODEL_SWITCH, two_pole

# A design with no input RC, and a loop that is a single pole unless a test adds more
NO_SOURCE = Design(r_source=0.0)
SINGLE_POLE = Parameters(a0=1e6, c_par=1e-12, ugf=10e6, f_135=math.inf, slew=math.inf, r_switch=0.0,
                         noise_white=10e-9, noise_corner=0.0, offset=0.0, temperature=300.15)


def unity_and_135(t0, f1, f2):
    """Unity-gain frequency and -135 deg frequency of t0 / ((1 + jf/f1)(1 + jf/f2))."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - t0 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    s = 1 / f1 + 1 / f2
    f_135 = (s + math.sqrt(s * s + 4 / (f1 * f2))) * f1 * f2 / 2
    return unity, f_135


# SETTLING
def test_single_pole_settles_in_tau_ln_1000():
    design = replace(NO_SOURCE, dark=0.0)
    tau = 1 / (2 * math.pi * SINGLE_POLE.ugf)
    assert model_settling_time(design, SINGLE_POLE) == pytest.approx(tau * math.log(1000), rel=0.01)


def test_single_pole_from_the_dark_level_settles_in_tau_ln_2000():
    tau = 1 / (2 * math.pi * SINGLE_POLE.ugf)
    assert model_settling_time(NO_SOURCE, SINGLE_POLE) == pytest.approx(tau * math.log(2000), rel=0.01)


def test_negative_step_from_the_top_settles_the_same():
    falling = replace(NO_SOURCE, dark=0.25, pixel_step=-0.125)
    tau = 1 / (2 * math.pi * SINGLE_POLE.ugf)
    t, _, output = row_waveforms(falling, SINGLE_POLE)
    assert output[-1] == pytest.approx(-0.25, abs=1e-5)
    assert model_settling_time(falling, SINGLE_POLE) == pytest.approx(tau * math.log(2000), rel=0.01)


def test_positive_pixel_step_raises_the_output_by_four_times():
    t, source, output = row_waveforms(NO_SOURCE, SINGLE_POLE)
    assert source[-1] == pytest.approx(0.125)
    assert output[0] == pytest.approx(-0.25)
    assert output[-1] == pytest.approx(0.25, abs=1e-5)
    assert output[-1] == pytest.approx(-0.25 + 0.125 * closed_loop_gain(NO_SOURCE, SINGLE_POLE), abs=1e-8)


def test_pure_slew_ramp():
    slewing = replace(SINGLE_POLE, ugf=1e9, slew=10e6)
    assert model_settling_time(NO_SOURCE, slewing) == pytest.approx(0.5 / 10e6, rel=0.02)


def test_input_rc_slows_the_row():
    with_source = model_settling_time(Design(), SINGLE_POLE)
    without = model_settling_time(NO_SOURCE, SINGLE_POLE)
    assert with_source > without * 1.2


# STATIC GAIN
def test_sample_error_is_the_static_gain_error():
    fast = replace(SINGLE_POLE, a0=1e3, ugf=200e6)
    loop = fast.a0 * feedback_factor(NO_SOURCE, fast.c_par)
    assert closed_loop_gain(NO_SOURCE, fast) == pytest.approx(4 / (1 + 1 / loop), rel=1e-9)
    assert sample_error(NO_SOURCE, fast) == pytest.approx(-100 / (1 + loop), rel=0.01)


def test_unsettled_sample_reads_low():
    slow = replace(SINGLE_POLE, ugf=1e6)
    assert sample_error(NO_SOURCE, slow) == pytest.approx(-100 * math.exp(-250e-9 * 2 * math.pi * 1e6), rel=0.02)


# OTA POLES
def test_ota_poles_of_a_two_pole_loop():
    beta = feedback_factor(NO_SOURCE, SINGLE_POLE.c_par)
    a0, f1, f2 = 2000.0, 50e3, 60e6
    unity, f_135 = unity_and_135(a0 * beta, f1, f2)
    parameters = replace(SINGLE_POLE, a0=a0, ugf=unity, f_135=f_135)
    pa, p2 = ota_poles(NO_SOURCE, parameters)
    assert pa == pytest.approx(f1, rel=1e-6)
    assert p2 == pytest.approx(f2, rel=1e-6)


def doublet_reference(design, parameters, t):
    """Output of the linear loop A0 beta (1 + s/wz) / ((1 + s/wa)(1 + s/wp)) by scipy's own LTI solver."""
    from scipy.signal import lsim

    beta = feedback_factor(design, parameters.c_par)
    wa, wz = 2 * math.pi * parameters.dominant_pole, -2 * math.pi * parameters.zeros[0]
    wp = -2 * math.pi * parameters.poles[0]
    loop_num = parameters.a0 * beta * np.array([1 / wz, 1])
    loop_den = np.polymul([1 / wa, 1], [1 / wp, 1])
    gain = design.c_in / design.c_f
    source = design.pixel_step * np.clip(t / design.edge + 0.5, 0, 1)
    _, output, _ = lsim((gain * loop_num, np.polyadd(loop_den, loop_num)), source, t - t[0])
    return design.dark + output


@pytest.mark.parametrize("pole, zero", [(2e6, 2.2e6), (2.2e6, 2e6)])
def test_doublet_leaves_a_slow_tail_of_known_sign_and_size(pole, zero):
    # unity gain near 10 MHz, doublet 10 % apart at 2 MHz
    parameters = replace(SINGLE_POLE, a0=1e4, dominant_pole=6.3e3, zeros=(-zero,), poles=(-pole,))
    t, _, output = row_waveforms(NO_SOURCE, parameters)
    reference = doublet_reference(NO_SOURCE, parameters, t)
    final = NO_SOURCE.dark + closed_loop_gain(NO_SOURCE, parameters) * NO_SOURCE.pixel_step
    times = (200e-9, 300e-9)
    tails = [np.interp(time, t, output) - final for time in times]
    for time, tail in zip(times, tails):
        assert tail == pytest.approx(np.interp(time, t, reference) - final, rel=0.02)

    # overshoot when the pole is below the zero, decaying at the slow root of
    # s^2/wp + s (1 + wu/wz) + wu, which lies near the zero
    assert math.copysign(1, tails[0]) == math.copysign(1, zero - pole)
    wu = 2 * math.pi * parameters.a0 * feedback_factor(NO_SOURCE, parameters.c_par) * parameters.dominant_pole
    slow = max(np.roots([1 / (2 * math.pi * pole), 1 + wu / (2 * math.pi * zero), wu]).real)
    assert tails[1] / tails[0] == pytest.approx(math.exp(slow * 100e-9), rel=0.05)


def test_doublet_slows_the_settling():
    plain = replace(SINGLE_POLE, a0=1e4, dominant_pole=6.3e3, zeros=(-20e6,), poles=(-20e6,))
    slow = replace(plain, zeros=(-2.2e6,), poles=(-2e6,))
    assert model_settling_time(NO_SOURCE, slow) > 1.5 * model_settling_time(NO_SOURCE, plain)


@pytest.mark.parametrize("zeros, poles", [((), (1e6,)), ((-1e6, -2e6), (-3e6,)), ((), ())])
def test_unusable_fitted_shape_fails(zeros, poles):
    with pytest.raises(MeasureError):
        fitted_shape(replace(SINGLE_POLE, dominant_pole=1e4, zeros=zeros, poles=poles))


def test_loop_that_cannot_reach_unity_fails():
    with pytest.raises(MeasureError):
        ota_poles(NO_SOURCE, replace(SINGLE_POLE, a0=2.0))


# NOISE
def test_white_floor_snr_over_4096_samples():
    noise = 0.25 / math.sqrt(2) * 1e-3  # 60 dB below the sine
    assert record_snr(0.25, noise) == pytest.approx(60.0, abs=0.3)


def test_noise_band_edges():
    low, high = noise_band(Design())
    assert low == pytest.approx(289.4e3, rel=1e-3)  # 1 / (2 pi 550 ns)
    assert high == pytest.approx(7.601e6, rel=1e-3)  # pi/2 ln(2000) / (2 pi 250 ns)


def test_row_snr_of_a_white_floor():
    low, high = noise_band(NO_SOURCE)
    expected = 20 * math.log10(0.0625 / math.sqrt(2) / (10e-9 * math.sqrt(high - low)))
    assert row_snr(NO_SOURCE, SINGLE_POLE) == pytest.approx(expected, abs=0.3)


def test_flicker_lowers_the_snr():
    flicker = replace(SINGLE_POLE, noise_corner=1e6)
    assert row_snr(NO_SOURCE, flicker) < row_snr(NO_SOURCE, SINGLE_POLE) - 0.5


def test_snr_limit_is_the_model_row_minimum():
    low, high = noise_band(Design())
    expected = 20 * math.log10(0.0625 / math.sqrt(2) / (15e-9 * math.sqrt(high - low)))
    assert snr_limit(Design()) == pytest.approx(expected, abs=0.3)
    config = tomllib.loads((ROOT / "signoff" / "giecol.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "model_snr")
    assert row["min"] == pytest.approx(snr_limit(Design()), abs=0.01)


def test_integrated_flicker_against_a_numerical_integral():
    f = np.logspace(math.log10(300e3), math.log10(7e6), 20001)
    density = 8e-9 ** 2 * (1 + 400e3 / f)
    expected = math.sqrt(np.trapezoid(density, f))
    assert integrated_noise(8e-9, 400e3, 300e3, 7e6) == pytest.approx(expected, rel=1e-4)


def test_noise_fit_recovers_floor_and_corner():
    f = np.logspace(5, 6.5, 16)
    white, corner, error = fit_noise(f, 8e-9 * np.sqrt(1 + 400e3 / f))
    assert (white, corner, error) == (pytest.approx(8e-9, rel=1e-6), pytest.approx(400e3, rel=1e-6),
                                      pytest.approx(0, abs=1e-9))


def test_noise_fit_of_a_rising_density_fails():
    f = np.logspace(5, 6.5, 16)
    with pytest.raises(MeasureError):
        fit_noise(f, 8e-9 * np.sqrt(f / 1e5))


def test_ktc_estimate():
    parameters = replace(SINGLE_POLE, c_par=0.0, temperature=300.0)
    assert ktc_noise_estimate(Design(), parameters) == pytest.approx(52.45e-6, rel=1e-3)


# WORST CORNER
SLOW = replace(SINGLE_POLE, ugf=5e6, noise_white=12e-9)
FAST = replace(SINGLE_POLE, ugf=20e6, noise_white=6e-9)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_of_model_figures(order):
    corners = {"slow": SLOW, "fast": FAST}
    settling = {name: model_settling_time(NO_SOURCE, corners[name]) for name in order}
    snr = {name: row_snr(NO_SOURCE, corners[name]) for name in order}
    assert worst_corner(settling, "max")[0] == "slow"
    assert worst_corner(snr, "min")[0] == "slow"


# BLOCK READINGS
def test_read_loop():
    design = Design()
    loop = model_bench.read_loop(CASES / "model_loop.raw", design)
    unity, f_135 = unity_and_135(MODEL_LOOP["t0"], MODEL_LOOP["f1"], MODEL_LOOP["f2"])
    assert loop["a0"] == pytest.approx(MODEL_LOOP["t0"] / MODEL_LOOP["beta"], rel=1e-3)
    assert loop["c_par"] == pytest.approx(1e-12 / MODEL_LOOP["beta"] - 5.3125e-12, rel=1e-6)
    assert loop["ugf"] == pytest.approx(unity, rel=1e-3)
    assert loop["f_135"] == pytest.approx(f_135, rel=1e-2)


def test_loop_without_a_second_pole_fails():
    with pytest.raises(MeasureError, match="-135"):
        model_bench.read_loop(CASES / "model_loop_single_pole.raw", Design())


def test_read_shape_finds_the_doublet():
    design = Design()
    parameters = replace(SINGLE_POLE, c_par=MODEL_DOUBLET["c_par"], r_switch=MODEL_DOUBLET["r_switch"], ugf=20e6)
    shape = model_bench.read_shape(CASES / "model_loop_doublet.raw", design, parameters)
    assert shape["order"] == 3
    assert shape["dominant_pole"] == pytest.approx(MODEL_DOUBLET["dominant"], rel=1e-3)
    pole, zero = model_bench.doublet(shape, parameters.ugf)
    assert pole == pytest.approx(MODEL_DOUBLET["pole"], rel=1e-3)
    assert zero == pytest.approx(MODEL_DOUBLET["zero"], rel=1e-3)
    assert sorted(-p.real for p in shape["poles"]) == pytest.approx([MODEL_DOUBLET["pole"], MODEL_DOUBLET["second"]], rel=1e-3)


def test_read_shape_of_an_unstable_ota_fails():
    parameters = replace(SINGLE_POLE, c_par=MODEL_DOUBLET["c_par"], r_switch=MODEL_DOUBLET["r_switch"], ugf=20e6)
    with pytest.raises(MeasureError, match="right-half-plane"):
        model_bench.read_shape(CASES / "model_loop_unstable.raw", Design(), parameters)


@pytest.mark.parametrize("flip", [False, True])
def test_doublet_is_the_closest_real_pair(flip):
    zeros, poles = [-3.2e6 + 0j, -8e6 + 0j], [-3e6 + 0j, -12e6 + 0j, -50e6 + 40e6j, -50e6 - 40e6j]
    if flip:
        zeros, poles = zeros[::-1], poles[::-1]
    assert model_bench.doublet({"zeros": tuple(zeros), "poles": tuple(poles)}, 20e6) == (3e6, 3.2e6)


def test_no_doublet_below_the_unity_gain_frequency():
    shape = {"zeros": (-300e6 + 0j,), "poles": (-40e6 + 30e6j, -40e6 - 30e6j)}
    assert model_bench.doublet(shape, 20e6) is None


def test_read_noise():
    noise = model_bench.read_noise(CASES / "model_noise.raw")
    assert noise["white"] == pytest.approx(MODEL_NOISE["white"], rel=1e-6)
    assert noise["corner"] == pytest.approx(MODEL_NOISE["corner"], rel=1e-6)
    assert noise["at_100k"] == pytest.approx(MODEL_NOISE["white"] * math.sqrt(5), rel=1e-6)


def test_read_switch():
    assert model_bench.read_switch(CASES / "model_switch.raw") == pytest.approx(MODEL_SWITCH["resistance"], rel=1e-6)


def test_read_slew():
    assert model_bench.read_slew(CASES / "model_slew.raw") == pytest.approx(MODEL_SLEW, rel=1e-3)


def test_slew_of_a_falling_output_fails():
    with pytest.raises(MeasureError):
        model_bench.read_slew(CASES / "model_slew_falling.raw")


def test_read_row_single_pole():
    assert model_bench.read_row(CASES / "row_rising.raw") == pytest.approx(20e-9 * math.log(2000), rel=0.01)


def test_read_operating_point():
    operating = model_bench.read_operating_point(CASES / "model_op.raw")
    assert operating["offset"] == pytest.approx(MODEL_OP["outp"] - MODEL_OP["outn"], abs=1e-12)
    assert operating["cm_error"] == pytest.approx(0.005, abs=1e-12)
    assert operating["idd_ota"] == pytest.approx(0.7e-3, rel=1e-9)


def test_operating_point_in_the_wrong_mode_fails():
    with pytest.raises(MeasureError, match="input_on"):
        model_bench.read_operating_point(CASES / "model_op_input_off.raw")


READERS = [
    model_bench.read_operating_point,
    lambda path: model_bench.read_loop(path, Design()),
    model_bench.read_switch,
    model_bench.read_noise,
    model_bench.read_slew,
    model_bench.read_row,
]


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("case", ["garbled.raw", "truncated.raw", "absent.raw"])
def test_damaged_or_missing_raw_fails(reader, case):
    with pytest.raises(RawFileError):
        reader(CASES / case)


@pytest.mark.parametrize("reader", READERS)
def test_raw_without_the_vectors_fails(reader):
    with pytest.raises(RawFileError):
        reader(CASES / "tiny_tran.raw")


# DECKS
def test_deck_gets_models_cells_and_the_top_level():
    template = "title\n.include $ROOT/ip/giecol.sp\nxdut a b giecol\n.end\n"
    deck = model_bench.write_deck(template, Path("/run/header.spice"), Path("/run/cells.spice"))
    assert deck.splitlines()[:4] == ["title", ".include /run/header.spice", ".include /run/cells.spice",
                                     f".include {ROOT / 'ip' / 'giecol.sp'}"]


@pytest.mark.parametrize("template", ["", ".include x\n", "title\n.include $ROOT/other.sp\n"])
def test_bad_template_fails(template):
    with pytest.raises(ValueError):
        model_bench.write_deck(template, Path("h"), Path("n"))


# COMMAND
def command(tmp_path, tools, temperature="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP=temperature,
                       PATH=f"{tools}:{os.environ['PATH']}")
    return subprocess.run([sys.executable, "-m", "giecol.model_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("body", ["exit 1\n", "echo 'Error: singular matrix'\n", "exit 0\n"])
def test_failed_or_silent_simulation_exits_non_zero(tmp_path, body):
    result = command(tmp_path, fake_ngspice(tmp_path, body))
    assert result.returncode != 0 and result.stdout == ""
    assert (tmp_path / "ac" / "run.sp").exists()


def test_command_without_temperature_exits_non_zero(tmp_path):
    result = command(tmp_path, fake_ngspice(tmp_path, "exit 0\n"), temperature="")
    assert result.returncode != 0 and result.stdout == ""
