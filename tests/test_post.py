import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

from make_cases import offset_plot, row_plot, write_raw


def run(script, folder=None, arguments=()):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / script), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"stray output line '{line}'"
        values[name] = float(number)
    return values


def bench_folder(tmp_path, **files):
    for name, case in files.items():
        shutil.copy(CASES / case, tmp_path / f"{name}.raw")
    return tmp_path


def two_pole_margin(a0, f1, f2):
    """Phase margin and unity frequency of a0 / ((1 + jf/f1)(1 + jf/f2)), from the quadratic in f^2."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2)), unity


# ROW
@pytest.mark.parametrize("case", ["row_rising.raw", "row_falling.raw"])
def test_row_single_pole(tmp_path, case):
    values = figures(run("benches/post_row.py", bench_folder(tmp_path, row=case)))
    assert values["t_settle_ns"] == pytest.approx(20 * math.log(2000), rel=0.01)
    assert values["gain"] == pytest.approx(4.0, rel=1e-3)
    assert values["vocm_err_mv"] == pytest.approx(5.0, rel=1e-3)
    assert values["idd_ma"] == pytest.approx(0.5, rel=1e-3)


def test_row_swapped_outputs_give_negative_gain(tmp_path):
    plotname, vectors = row_plot(0.125)
    names = [name for name, _, _ in vectors]
    outp, outn = names.index("v(outp)"), names.index("v(outn)")
    vectors[outp], vectors[outn] = ("v(outp)", "voltage", vectors[outn][2]), ("v(outn)", "voltage", vectors[outp][2])
    write_raw(tmp_path / "row.raw", [(plotname, vectors)])
    values = figures(run("benches/post_row.py", tmp_path))
    assert values["gain"] == pytest.approx(-4.0, rel=1e-3)


def test_row_that_never_settles_prints_no_settling_time(tmp_path):
    plotname, vectors = row_plot(0.125)
    names = [name for name, _, _ in vectors]
    t = vectors[names.index("time")][2]
    for name in ("v(outp)", "v(outn)"):
        index = names.index(name)
        sign = 1 if name == "v(outp)" else -1
        vectors[index] = (name, "voltage", vectors[index][2] + sign * 0.5e-3 * np.sin(2 * np.pi * t / 70e-9))
    write_raw(tmp_path / "row.raw", [(plotname, vectors)])
    result = run("benches/post_row.py", tmp_path)
    values = figures(result)
    assert "t_settle_ns" not in values and "settling band" in result.stderr
    assert values["gain"] == pytest.approx(4.0, rel=0.01)


# OFFSET
def test_offset_rows(tmp_path):
    values = figures(run("benches/post_offset.py", bench_folder(tmp_path, offset="offset.raw")))
    assert values["vos_out_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["bus_err_mv"] == pytest.approx(0.7, abs=0.01)
    assert values["bus_step_mv"] == pytest.approx(0.4, abs=0.01)


def test_offset_reads_settling_left_at_the_step(tmp_path):
    # With a 40 ns time constant the bus is still about 0.25 mV from final at the step,
    # and the plain difference reads that on top of the 0.4 mV move.
    write_raw(tmp_path / "offset.raw", [offset_plot(tau=40e-9)])
    values = figures(run("benches/post_offset.py", tmp_path))
    assert 0.5 < values["bus_step_mv"] < 0.8


def test_offset_without_pixel_step_fails(tmp_path):
    result = run("benches/post_offset.py", bench_folder(tmp_path, offset="offset_no_step.raw"))
    assert result.returncode != 0 and "step" in result.stderr


def test_offset_with_a_short_reset_fails(tmp_path):
    result = run("benches/post_offset.py", bench_folder(tmp_path, offset="offset_short_reset.raw"))
    assert result.returncode != 0 and "100.0 ns" in result.stderr


# MEMORY
def memory_folder(tmp_path, **replaced):
    runs = {"memory_0": "memory_dark.raw", "memory_125": "memory_full.raw",
            "memory_400": "memory_clip400.raw", "memory_1000": "memory_clip1000.raw",
            "memory_-400": "memory_down400.raw", "memory_-1000": "memory_down1000.raw"}
    runs.update(replaced)
    return bench_folder(tmp_path, **runs)


def test_memory_known_answer(tmp_path):
    result = run("benches/post_memory.py", memory_folder(tmp_path))
    values = figures(result)
    assert values["reset_mv"] == pytest.approx(0.1, abs=0.005)
    assert values["up400_black_mv"] == pytest.approx(0.3, abs=0.005)
    assert values["up400_sample_mv"] == pytest.approx(0.2, abs=0.005)
    assert values["up1000_black_mv"] == pytest.approx(-0.2, abs=0.005)
    assert values["up1000_sample_mv"] == pytest.approx(0.6, abs=0.005)
    assert values["down400_black_mv"] == pytest.approx(-0.4, abs=0.005)
    assert values["down1000_sample_mv"] == pytest.approx(-0.45, abs=0.005)
    assert values["overrange_mv"] == pytest.approx(0.6, abs=0.005)
    assert "+1000 mV step, on the sample" in result.stderr

    # gate b is back on a straight line from 561 ns to 1000 ns, and read at the release, 760.5 ns
    assert values["gate_dark_low_mv"] == pytest.approx(360, abs=0.01)
    assert values["gate_clip_low_mv"] == pytest.approx(240, abs=0.01)
    climbed = (760.5 - 561) / (1000 - 561)
    assert values["up1000_gate_gap_mv"] == pytest.approx(120 * (1 - climbed), rel=0.01)
    assert values["up400_gate_gap_mv"] == pytest.approx(60 * (1 - climbed), rel=0.01)
    assert values["down400_gate_gap_mv"] == pytest.approx(30 * (1 - climbed), rel=0.01)


@pytest.mark.parametrize("name, case, worst, low, where", [
    ("memory_400", "memory_clip400_worse.raw", 0.9, 200, "+400 mV step, on the black"),
    ("memory_-1000", "memory_down1000_worse.raw", 1.2, 220, "-1000 mV step, on the sample"),
])
def test_memory_worst_in_other_runs(tmp_path, name, case, worst, low, where):
    result = run("benches/post_memory.py", memory_folder(tmp_path, **{name: case}))
    values = figures(result)
    assert values["overrange_mv"] == pytest.approx(worst, abs=0.005)
    assert values["gate_clip_low_mv"] == pytest.approx(low, abs=0.01)
    assert where in result.stderr


def test_memory_run_with_another_first_step_fails(tmp_path):
    result = run("benches/post_memory.py", memory_folder(tmp_path, memory_0="memory_full.raw"))
    assert result.returncode != 0 and "memory_0.raw" in result.stderr


def test_memory_short_reset_fails(tmp_path):
    result = run("benches/post_memory.py", memory_folder(tmp_path, memory_0="memory_short_reset.raw"))
    assert result.returncode != 0 and "100.0 ns" in result.stderr


@pytest.mark.parametrize("case", [None, "garbled.raw", "truncated.raw", "empty.raw"])
@pytest.mark.parametrize("name", ["memory_0", "memory_125", "memory_400", "memory_1000", "memory_-400",
                                  "memory_-1000"])
def test_memory_bad_raw_file_fails(tmp_path, name, case):
    folder = memory_folder(tmp_path)
    (folder / f"{name}.raw").unlink()
    if case is not None:
        shutil.copy(CASES / case, folder / f"{name}.raw")
    result = run("benches/post_memory.py", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{name}.raw" in result.stderr


# START-UP
def test_startup_three_runs(tmp_path):
    folder = bench_folder(tmp_path, startup="startup.raw")
    values = figures(run("benches/post_startup.py", folder))
    assert values["t_start_ramp_us"] == pytest.approx(math.log(40), rel=0.01)
    assert values["t_start_preset_us"] == pytest.approx(0.5 * math.log(40), rel=0.01)
    assert values["t_start_reset_us"] == pytest.approx(2 * math.log(40), rel=0.01)
    assert values["t_start_us"] == values["t_start_reset_us"]


# LOOP
def loop_folder(tmp_path, swap_ends=False, reset="loop_reset"):
    names = {"loop_0": "loop_0", "loop_1": "loop_2" if swap_ends else "loop_1",
             "loop_2": "loop_1" if swap_ends else "loop_2", "loop_reset": reset}
    return bench_folder(tmp_path, **{name: f"{case}.raw" for name, case in names.items()})


@pytest.mark.parametrize("swap_ends", [False, True])
def test_loop_worst_over_the_swing(tmp_path, swap_ends):
    from make_cases import LOOP_POINTS

    values = figures(run("benches/post_loop.py", loop_folder(tmp_path, swap_ends)))
    points = LOOP_POINTS.values()
    margins = [two_pole_margin(*point["t_dm"]) for point in points]
    worst = min(margins)
    assert values["pm_deg"] == pytest.approx(worst[0], abs=0.3)
    assert values["ugf_mhz"] == pytest.approx(worst[1] * 1e-6, rel=0.01)
    assert values["gm_db"] == pytest.approx(min(-20 * math.log10(abs(a0 / ((1 + 1e9j / f1) * (1 + 1e9j / f2))))
                                               for a0, f1, f2 in (point["t_dm"] for point in points)), abs=0.01)
    x = math.sqrt(2 ** (2 / 3) - 1)
    assert values["reset_pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.5)
    amplify_cm = min(two_pole_margin(*point[key])[0] for point in points for key in ("t_cm", "t_cm_short"))
    assert values["cm_amplify_pm_deg"] == pytest.approx(amplify_cm, abs=0.5)
    assert values["cm_reset_pm_deg"] == pytest.approx(two_pole_margin(1e3, 1e4, 15e6)[0], abs=0.5)
    assert values["cm_pm_deg"] == values["cm_reset_pm_deg"]
    assert values["pm_short_deg"] == pytest.approx(min(two_pole_margin(*point["t_short"])[0] for point in points),
                                                   abs=0.5)
    assert values["a0_db"] == pytest.approx(20 * math.log10(1000 / abs(1 + 0.1j)), abs=0.01)

    # the balanced point has the lowest A beta but is not a swing end
    assert values["abeta_db"] == pytest.approx(20 * math.log10(80), abs=0.01)
    assert values["abeta_balanced_db"] == pytest.approx(20 * math.log10(60), abs=0.01)


@pytest.mark.parametrize("reset, worst_pole", [("loop_reset", 15e6), ("loop_reset_short_worst", 15e6),
                                                ("loop_reset_mild", 25e6)])
def test_loop_common_mode_worst_of_both_phases_and_modes(tmp_path, reset, worst_pole):
    values = figures(run("benches/post_loop.py", loop_folder(tmp_path, reset=reset)))
    assert values["cm_pm_deg"] == pytest.approx(two_pole_margin(1e3, 1e4, worst_pole)[0], abs=0.5)
    assert values["cm_pm_deg"] == min(values["cm_amplify_pm_deg"], values["cm_reset_pm_deg"])


def test_loop_without_reset_common_mode_fails(tmp_path):
    from make_cases import three_pole

    folder = loop_folder(tmp_path)
    f = np.logspace(2, 9, 141)
    write_raw(folder / "loop_reset.raw", [("AC Analysis", [("frequency", "frequency", f + 0j),
                                                           ("t_reset", "notype", three_pole(f, 2.0, 10e6))])])
    result = run("benches/post_loop.py", folder)
    assert result.returncode != 0 and "t_cm_reset" in result.stderr


def test_loop_worst_points_differ():
    from make_cases import LOOP_POINTS

    points = list(LOOP_POINTS.values())
    worst = {key: min(range(3), key=lambda index: two_pole_margin(*points[index][key])[0])
             for key in ("t_dm", "t_short", "t_cm")}
    assert len(set(worst.values())) == 3


def test_loop_missing_swing_end_fails(tmp_path):
    folder = loop_folder(tmp_path)
    (folder / "loop_2.raw").unlink()
    result = run("benches/post_loop.py", folder)
    assert result.returncode != 0 and "loop_2.raw" in result.stderr


# NOISE
@pytest.mark.parametrize("case, worst", [("noise_low_worst.raw", "low"), ("noise_high_worst.raw", "high")])
def test_noise_worst_of_three_points(tmp_path, case, worst):
    values = figures(run("benches/post_noise.py", bench_folder(tmp_path, noise=case)))
    floor = math.sqrt(1.1) * 10
    assert values["vn_in_nv"] == pytest.approx(1.2 * floor, rel=0.005)
    assert values[f"vn_{worst}_nv"] == pytest.approx(1.2 * floor, rel=0.005)
    assert values["vn_balanced_nv"] == pytest.approx(floor, rel=0.005)


# MIRROR
def mirror_response(q):
    f = np.logspace(4, 10, 121)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * 40e6
    source = 1 / (1 + s / (2 * np.pi * 200e6))
    return f, 800 * (1 + s / (2 * np.pi * 35e6)) / (1 + s / (q * w0) + (s / w0) ** 2) * source


@pytest.mark.parametrize("q_a, q_b", [(0.6, 1.2), (1.2, 0.6)])
def test_mirror_reports_the_worse_side(tmp_path, q_a, q_b):
    f, gate_a = mirror_response(q_a)
    _, gate_b = mirror_response(q_b)
    write_raw(tmp_path / "mirror.raw", [("AC Analysis", [
        ("frequency", "frequency", f), ("gate_a", "notype", gate_a), ("gate_b", "notype", gate_b)])])
    values = figures(run("benches/post_mirror.py", tmp_path))
    assert values["q_local"] == pytest.approx(1.2, rel=0.02)
    assert values["q_local_a"] == pytest.approx(q_a, rel=0.02)
    assert values["f_local_mhz"] == pytest.approx(40, rel=0.02)


# FAILURES
@pytest.mark.parametrize("script, name", [
    ("benches/post_row.py", "row"),
    ("benches/post_offset.py", "offset"),
    ("benches/post_loop.py", "loop"),
    ("benches/post_noise.py", "noise"),
    ("benches/post_mirror.py", "mirror"),
])
@pytest.mark.parametrize("case", [None, "garbled.raw", "truncated.raw", "empty.raw"])
def test_bad_raw_file_fails(tmp_path, script, name, case):
    if name == "loop":
        loop_folder(tmp_path)
        name = "loop_0"
        (tmp_path / "loop_0.raw").unlink()
    if case is not None:
        shutil.copy(CASES / case, tmp_path / f"{name}.raw")
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_missing_vector_fails(tmp_path):
    result = run("benches/post_row.py", bench_folder(tmp_path, row="noise.raw"))
    assert result.returncode != 0 and "not found" in result.stderr


def test_missing_startup_run_fails(tmp_path):
    result = run("benches/post_startup.py", bench_folder(tmp_path, startup="startup_no_reset.raw"))
    assert result.returncode != 0 and "outp_rst" in result.stderr


def test_unset_run_folder_fails():
    result = run("benches/post_noise.py")
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# RESULTS TABLE
def table_rows(result):
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in result.stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_results_table_worst_in_both_orders(tmp_path, order):
    lines = (CASES / "values.csv").read_text().splitlines()
    header = [line for line in lines if line.startswith("row,")]
    body = [line for line in lines if line and not line.startswith(("#", "row,"))]
    values = tmp_path / "values.csv"
    values.write_text("\n".join(header + body[::order]) + "\n")
    rows = table_rows(run("scripts/results_table.py", arguments=[str(values)]))
    assert rows["settling"][3:6] == ["231", "ns", "ss_cold"]
    assert rows["phase_margin"][3:6] == ["63.5", "deg", "sf_hot"]
    assert rows["function"][3] == "3.93" and rows["function"][5] == "ss_cold"
    assert rows["output_offset"][3] == f"{math.sqrt(10 / 3):.4g}"
    assert rows["settling"][7] == "pass"
    assert rows["noise"][7] == "no value"


def test_results_table_flags_a_miss(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsettling,tt,180,ns,schematic\nsettling,sf_hot,260,ns,schematic\n")
    rows = table_rows(run("scripts/results_table.py", arguments=[str(values)]))
    assert rows["settling"][5] == "sf_hot" and rows["settling"][7] == "fail"


def test_results_table_rejects_garbled_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nsettling,tt,abc\n")
    result = run("scripts/results_table.py", arguments=[str(values)])
    assert result.returncode != 0 and result.stderr.strip()
    result = run("scripts/results_table.py", arguments=[str(tmp_path / "missing.csv")])
    assert result.returncode != 0
