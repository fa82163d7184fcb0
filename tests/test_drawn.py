import shutil

import numpy as np
import pytest

from test_bench_wiring import ROOT, wiring_errors
from test_post import CASES, bench_folder, figures, run, two_pole_margin
from make_cases import write_raw

POST = "benches/post_drawn_loop.py"


# DECKS
@pytest.mark.parametrize("deck", ["cmfb_loop.sp", "ota_loop.sp"])
def test_drawn_deck_matches_top_level(deck):
    assert wiring_errors(ROOT / "benches" / deck, "") == []


# MARGINS
def test_common_mode_margin(tmp_path):
    values = figures(run(POST, bench_folder(tmp_path, loop="loop.raw"), ["t_cm", "cm_pm_deg"]))
    assert list(values) == ["cm_pm_deg"]
    assert values["cm_pm_deg"] == pytest.approx(two_pole_margin(1e3, 1e4, 30e6)[0], abs=0.5)


@pytest.mark.parametrize("vectors", [["t_cm", "t_cm_reset"], ["t_cm_reset", "t_cm"]])
def test_common_mode_margin_worst_of_both_phases(tmp_path, vectors):
    values = figures(run(POST, bench_folder(tmp_path, loop="loop.raw"), [*vectors, "cm_pm_deg"]))
    assert list(values) == ["cm_pm_deg"]
    assert values["cm_pm_deg"] == pytest.approx(two_pole_margin(1e3, 1e4, 20e6)[0], abs=0.5)


def test_common_mode_margin_amplify_phase_worst(tmp_path):
    f = np.logspace(2, 9, 71)
    write_raw(tmp_path / "loop.raw", [("AC Analysis", [
        ("frequency", "frequency", f + 0j),
        ("t_cm", "voltage", 1e3 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 12e6))),
        ("t_cm_reset", "voltage", 1e3 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 40e6))),
    ])])
    values = figures(run(POST, tmp_path, ["t_cm", "t_cm_reset", "cm_pm_deg"]))
    assert values["cm_pm_deg"] == pytest.approx(two_pole_margin(1e3, 1e4, 12e6)[0], abs=0.5)


def test_missing_vector_fails(tmp_path):
    result = run(POST, bench_folder(tmp_path, loop="loop.raw"), ["t_cm", "t_cm_short", "cm_pm_deg"])
    assert result.returncode != 0 and "t_cm_short" in result.stderr


def test_differential_margin(tmp_path):
    values = figures(run(POST, bench_folder(tmp_path, loop="loop.raw"), ["t_dm", "pm_deg"]))
    assert values["pm_deg"] == pytest.approx(two_pole_margin(1e4, 1e3, 10e6)[0], abs=0.2)


def crossing_loop(phase_points):
    f = np.logspace(0, 9, 901)
    log_f = np.log10(f)
    magnitude_db = np.interp(log_f, [0, 4, 5, 6, 9], [30, -10, 10, -20, -60])
    phase = np.interp(log_f, [0, 4, 5, 6, 9], phase_points)
    return ("AC Analysis", [("frequency", "frequency", f + 0j),
                            ("t_dm", "voltage", 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase)))])


# Crossings at 1 kHz, 31.6 kHz and 215 kHz, the worst last and then first
@pytest.mark.parametrize("phase_points, worst", [
    ([-90, -100, -150, -170, -175], 180 - 150 - 20 / 3),
    ([-170, -160, -120, -100, -95], 180 - 170 + 10 * 3 / 4),
])
def test_smallest_margin_over_every_crossing(tmp_path, phase_points, worst):
    write_raw(tmp_path / "loop.raw", [crossing_loop(phase_points)])
    values = figures(run(POST, tmp_path, ["t_dm", "pm_deg"]))
    assert values["pm_deg"] == pytest.approx(worst, abs=0.1)


# FAILURES
@pytest.mark.parametrize("case", [None, "garbled.raw", "truncated.raw", "empty.raw", "noise.raw"])
def test_bad_raw_file_fails(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "loop.raw")
    result = run(POST, tmp_path, ["t_cm", "cm_pm_deg"])
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_missing_arguments_fail(tmp_path):
    result = run(POST, bench_folder(tmp_path, loop="loop.raw"), ["t_cm"])
    assert result.returncode != 0 and "usage" in result.stderr
