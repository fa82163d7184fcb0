import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol.measure import (MeasureError, common_mode_error, density_at, edge_start, loop_margins,
                            mean_current, plateau_gain, pole_pair, settling_time, start_time, step_edge, step_gain,
                            worst_corner)

TAU = 20e-9


def single_pole(direction, samples=20001):
    t = np.linspace(0, 1e-6, samples)
    t_edge = 200e-9
    x = 0.125 * direction * np.clip((t - t_edge + 0.5e-9) / 1e-9, 0, 1)
    y = -0.25 * direction + 0.5 * direction * (1 - np.exp(-np.clip(t - t_edge, 0, None) / TAU))
    return t, x, y, t_edge


# STEP EDGE
@pytest.mark.parametrize("direction", [1, -1])
def test_step_edge_finds_the_midpoint(direction):
    t = np.linspace(0, 100e-9, 1001)
    v = direction * np.clip((t - 40e-9) / 2e-9, 0, 1)
    assert step_edge(t, v) == pytest.approx(41e-9, abs=1e-12)


def test_step_edge_without_step_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        step_edge(t, np.ones_like(t))


# SETTLING
# The band is 0.1 % of the final value (0.25 mV at +0.25 V), not of the 0.5 V step, so a
# step from -0.25 to +0.25 V takes TAU ln(2000) and one from 0 to 0.5 V takes TAU ln(1000).
@pytest.mark.parametrize("direction", [1, -1])
def test_settling_of_single_pole(direction):
    t, _, y, t_edge = single_pole(direction)
    assert settling_time(t, y, t_edge) == pytest.approx(TAU * math.log(2000), rel=0.01)


@pytest.mark.parametrize("offset, expected", [(0.25, 1000), (0.0, 2000), (-0.125, 4000)])
def test_settling_band_follows_the_final_value(offset, expected):
    t, _, y, t_edge = single_pole(1)
    assert settling_time(t, y + offset, t_edge) == pytest.approx(TAU * math.log(expected), rel=0.01)


def test_settling_band_scales():
    t, _, y, t_edge = single_pole(1)
    assert settling_time(t, y, t_edge, band_frac=1e-2) == pytest.approx(TAU * math.log(200), rel=0.01)


def test_settling_to_zero_fails():
    t, _, y, t_edge = single_pole(1)
    with pytest.raises(MeasureError):
        settling_time(t, y - 0.25, t_edge)


def test_settling_takes_last_exit():
    t, _, y, t_edge = single_pole(1)
    y = y + np.where((t > 500e-9) & (t < 510e-9), 0.01, 0.0)
    assert settling_time(t, y, t_edge) == pytest.approx(510e-9 - t_edge, rel=0.01)


def test_settling_fails_when_unsettled():
    t, _, _, t_edge = single_pole(1)
    y = np.where(t >= t_edge, 0.5 * (1 - np.exp(-(t - t_edge) / 300e-9)), 0.0)
    with pytest.raises(MeasureError):
        settling_time(t, y, t_edge)


# GAIN
@pytest.mark.parametrize("direction", [1, -1])
def test_step_gain_keeps_sign(direction):
    t, x, y, t_edge = single_pole(direction)
    start = edge_start(t, x, t_edge)
    assert step_gain(t, y, x, t_edge, before_end=start) == pytest.approx(4.0, rel=1e-4)
    assert step_gain(t, -y, x, t_edge, before_end=start) == pytest.approx(-4.0, rel=1e-4)


def test_gain_window_ends_before_the_edge():
    t, x, y, t_edge = single_pole(1)
    start = edge_start(t, x, t_edge)
    assert start == pytest.approx(t_edge - 0.49e-9, abs=0.02e-9)
    assert step_gain(t, y, x, t_edge, before_end=start) == pytest.approx(4.0, rel=1e-4)
    assert step_gain(t, y, x, t_edge) > 4.02


def test_step_gain_reads_after_the_edge():
    t, x, y, t_edge = single_pole(1)
    early = step_gain(t, y, x, t_edge, after=TAU, before_end=t_edge - 1e-9)
    assert early == pytest.approx(4.0 * (1 - math.exp(-1)), rel=1e-3)


# COMMON MODE AND CURRENT
def test_common_mode_error_and_mean_current():
    t = np.linspace(0, 100e-9, 101)
    outp = np.full_like(t, 0.43)
    outn = np.full_like(t, 0.39)
    assert common_mode_error(t, outp, outn, 10e-9, 20e-9) == pytest.approx(0.01)
    current = np.where(t < 50e-9, 1e-3, 3e-3)
    assert mean_current(t, current, 0.0, 100e-9) == pytest.approx(2e-3, rel=0.02)
    assert mean_current(t, current, 60e-9, 100e-9) == pytest.approx(3e-3)


# START-UP
def test_start_time_of_decay():
    t = np.linspace(0, 20e-6, 20001)
    vcm = 0.4 + 0.8 * np.exp(-np.clip(t - 1e-6, 0, None) / 1e-6)
    assert start_time(t, vcm, 1e-6) == pytest.approx(1e-6 * math.log(40), rel=0.01)


def test_start_time_fails_outside_band():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        start_time(t, np.full_like(t, 0.5), 0.0)


# NOISE
def test_density_of_known_floor():
    f = np.logspace(0, 7, 36)
    density = 10e-9 * np.sqrt(1 + 10e3 / f)
    assert density_at(f, density, 100e3) == pytest.approx(math.sqrt(1.1) * 10e-9, rel=0.005)


def test_density_outside_sweep_fails():
    f = np.logspace(0, 4, 5)
    with pytest.raises(MeasureError):
        density_at(f, np.ones_like(f), 100e3)


# LOOP
def test_two_pole_phase_margin():
    f = np.logspace(2, 9, 701)
    loop = 1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 10e6))
    x = math.sqrt(math.sqrt(1.25) - 0.5)  # f/f2 at |T| = 1, with A0 f1 = f2
    expected = 180 - math.degrees(math.atan(x * 1e4)) - math.degrees(math.atan(x))
    result = loop_margins(f, loop)
    assert result["phase_margin"] == pytest.approx(expected, abs=0.1)
    assert result["unity_frequency"] == pytest.approx(x * 10e6, rel=0.005)
    assert result["gain_margin_is_bound"]
    assert result["gain_margin"] == pytest.approx(-20 * math.log10(abs(loop[-1])), abs=1e-9)


def test_three_pole_gain_margin():
    f = np.logspace(4, 9, 501)
    loop = 2.0 / (1 + 1j * f / 10e6) ** 3
    x = math.sqrt(2 ** (2 / 3) - 1)
    result = loop_margins(f, loop)
    assert result["phase_margin"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)
    assert result["gain_margin"] == pytest.approx(20 * math.log10(4), abs=0.05)
    assert not result["gain_margin_is_bound"]


def test_smallest_margin_over_every_crossing():
    f = np.logspace(0, 9, 901)
    log_f = np.log10(f)
    magnitude_db = np.interp(log_f, [0, 4, 5, 6, 9], [30, -10, 10, -20, -60])
    phase = np.interp(log_f, [0, 4, 5, 6, 9], [-90, -100, -150, -170, -175])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    result = loop_margins(f, loop)

    # crossings at 1 kHz (82.5 deg), 31.6 kHz (55 deg) and 215 kHz (23.3 deg)
    assert result["phase_margin"] == pytest.approx(180 - 150 - 20 / 3, abs=0.1)
    assert result["unity_frequency"] == pytest.approx(1e3, rel=0.01)


def test_loop_without_unity_crossing_fails():
    f = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        loop_margins(f, 0.5 / (1 + 1j * f / 10))


# WORST CORNER
@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_both_orders_and_senses(order):
    values = dict(list({"tt": 180.0, "ss_cold": 231.0, "ff_hot": 150.0}.items())[::order])
    assert worst_corner(values, "max") == ("ss_cold", 231.0)
    assert worst_corner(values, "min") == ("ff_hot", 150.0)


def test_worst_corner_rejects_bad_sense():
    with pytest.raises(MeasureError):
        worst_corner({"tt": 1.0}, "largest")


# POLE PAIR
F0 = 40e6


def mirror_transfer(q, zero=-35e6, cascode=True, f=None):
    """Pole pair of quality q at F0 with one zero (negative: left half plane), and optionally
    the cascode's pole at 200 MHz with its right-half-plane zero at 370 MHz."""
    f = np.logspace(4, 10, 121) if f is None else f
    s = 2j * np.pi * f
    w0 = 2 * np.pi * F0
    H = -0.96 * (1 - s / (2 * np.pi * zero)) / (1 + s / (q * w0) + (s / w0) ** 2)
    if cascode:
        H = H * (1 - s / (2 * np.pi * 370e6)) / (1 + s / (2 * np.pi * 200e6))
    return f, H


@pytest.mark.parametrize("q", [0.4, 0.6, 0.707, 0.9, 1.5, 3.0])
@pytest.mark.parametrize("cascode", [False, True])
def test_pole_pair_recovers_q(q, cascode):
    f, H = mirror_transfer(q, cascode=cascode)
    q_fit, natural, rms, order = pole_pair(f, H)
    assert q_fit == pytest.approx(q, rel=0.02)
    assert natural == pytest.approx(F0, rel=0.02)
    assert rms < 1e-3
    assert order == ((2, 3) if cascode else (1, 2))


def test_pole_pair_with_right_half_plane_zero():
    f, H = mirror_transfer(0.9, zero=300e6)
    assert pole_pair(f, H)[0] == pytest.approx(0.9, rel=0.02)


def test_pole_pair_two_real_poles():
    f = np.logspace(4, 10, 121)
    s = 2j * np.pi * f
    H = 1 / ((1 + s / (2 * np.pi * 10e6)) * (1 + s / (2 * np.pi * 90e6)))
    assert pole_pair(f, H)[0] == pytest.approx(math.sqrt(10 * 90) / 100, rel=0.02)


def test_pole_pair_rejects_an_unstable_fit():
    f = np.logspace(4, 10, 121)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * F0
    H = 1 / (1 - s / (2 * w0) + (s / w0) ** 2)
    with pytest.raises(MeasureError):
        pole_pair(f, H)


def test_pole_pair_rejects_a_poor_fit():
    f, H = mirror_transfer(0.9)
    with pytest.raises(MeasureError):
        pole_pair(f, H, orders=((1, 2),))


@pytest.mark.parametrize("bad", ["nan", "short", "zero"])
def test_pole_pair_rejects_bad_input(bad):
    f, H = mirror_transfer(0.9)
    if bad == "nan":
        H[5] = np.nan
    elif bad == "short":
        f, H = f[:5], H[:5]
    else:
        H[7] = 0
    with pytest.raises(MeasureError):
        pole_pair(f, H)


# DC LOOP GAIN
def loop_with(a0=100.0, pole=100e3, leak=None):
    """Single-pole loop gain, optionally with a leakage corner below it."""
    f = np.logspace(2, 9, 281)
    T = a0 / (1 + 1j * f / pole)
    if leak is not None:
        T = T * (1j * f / leak) / (1 + 1j * f / leak)
    return f, T


def test_plateau_without_phase_lead_is_the_first_point():
    assert plateau_gain(*loop_with()) == pytest.approx(40.0, abs=0.01)
    assert plateau_gain(*loop_with(a0=50.0)) == pytest.approx(20 * math.log10(50), abs=0.01)


@pytest.mark.parametrize("leak", [15.0, 70.0])
def test_plateau_above_a_leakage_corner(leak):
    # phase zero at sqrt(leak x pole), where |T| is a0 less a few hundredths of a dB
    assert plateau_gain(*loop_with(leak=leak)) == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("pole, leak", [(300.0, None), (3e3, 1e3)])
def test_plateau_rejects_a_slope(pole, leak):
    with pytest.raises(MeasureError):
        plateau_gain(*loop_with(pole=pole, leak=leak))


def test_plateau_needs_its_decade():
    f, T = loop_with()
    with pytest.raises(MeasureError):
        plateau_gain(f[:20], T[:20])


def test_plateau_rejects_an_inverted_loop():
    f, T = loop_with()
    with pytest.raises(MeasureError):
        plateau_gain(f, -T)
