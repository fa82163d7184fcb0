import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from giecol.logic import LogicError, delay_buffer, read_figure, strip_specify


def case(name):
    return (CASES / name).read_text()


# FIGURES
def test_passing_bench():
    assert read_figure(case("logic_bench_pass.log"), "failures") == 0


def test_failures_reported_as_is():
    assert read_figure(case("logic_bench_fail.log"), "failures") == 376


def test_unknown_outputs_reported_as_is():
    assert read_figure(case("logic_reset_unknown.log"), "unknown_outputs") == 8


def test_missing_figure_fails():
    with pytest.raises(LogicError, match="did not reach its end"):
        read_figure(case("logic_bench_stopped.log"), "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(LogicError, match="no 'unknown_outputs' line"):
        read_figure(case("logic_bench_pass.log"), "unknown_outputs")


def test_garbled_figure_fails():
    with pytest.raises(LogicError, match="garbled"):
        read_figure(case("logic_bench_garbled.log"), "failures")


def test_repeated_figure_fails():
    with pytest.raises(LogicError, match="2 'failures' lines"):
        read_figure(case("logic_bench_pass.log") * 2, "failures")


def test_bench_without_checks_fails():
    with pytest.raises(LogicError, match="no checks"):
        read_figure(case("logic_bench_no_checks.log"), "failures")


# CELL MODELS
def test_specify_blocks_removed():
    text = strip_specify(case("logic_cells.v"))
    assert "specify" not in text and "ifnone" not in text
    assert text.count("module ") == 2 and text.count("endmodule") == 2
    assert text.count("buf (X, A);") == 2


def test_open_specify_block_fails():
    text = case("logic_cells.v").replace("\tendspecify\n", "", 1)
    with pytest.raises(LogicError, match="left open"):
        strip_specify(text)


def test_delay_cell_gets_its_delay():
    text = delay_buffer(strip_specify(case("logic_cells.v")))
    buffer, delay_cell = text.split("module sg13g2_dlygate4sd3_1")
    assert "buf (X, A);" in buffer and "#" not in buffer.replace("`timescale", "")
    assert "buf #(0.3) (X, A);" in delay_cell


def test_missing_delay_cell_fails():
    text = strip_specify(case("logic_cells.v"))
    text = text.replace("sg13g2_dlygate4sd3_1", "sg13g2_dlygate4sd2_1")
    with pytest.raises(LogicError, match="no single buf"):
        delay_buffer(text)


# COMMAND
FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
  if [ "$1" = -o ]; then touch "$2"; fi
  shift
done
exit {status}
"""

FAKE_VVP = """#!/bin/sh
name=$(basename "$2" .vvp)
cat "{cases}/$(cat {choice}/$name)"
exit {status}
"""


def run_command(tmp_path, compile_status=0, run_status=0, failures="logic_bench_pass.log",
                unknown_outputs="logic_reset_unknown.log"):
    """python3 -m giecol.logic with stand-ins for iverilog, vvp and the kit's cell models."""
    tools = tmp_path / "bin"
    choice = tmp_path / "choice"
    models = tmp_path / "kit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    folder = tmp_path / "run"
    for path in (tools, choice, models, folder):
        path.mkdir(parents=True)
    shutil.copy(CASES / "logic_cells.v", models / "sg13g2_stdcell.v")
    (models / "sg13g2_udp.v").write_text("")
    (choice / "failures").write_text(failures)
    (choice / "unknown_outputs").write_text(unknown_outputs)
    (tools / "iverilog").write_text(FAKE_IVERILOG.format(status=compile_status))
    (tools / "vvp").write_text(FAKE_VVP.format(cases=CASES, choice=choice, status=run_status))
    for tool in ("iverilog", "vvp"):
        (tools / tool).chmod(0o755)

    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                       PDK_ROOT=str(tmp_path / "kit"))
    return subprocess.run([sys.executable, "-m", "giecol.logic"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_prints_both_figures(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 8"]
    assert "buf #(0.3)" in (tmp_path / "run" / "sg13g2_stdcell.v").read_text()


def test_command_fails_on_compile_error(tmp_path):
    result = run_command(tmp_path, compile_status=1)
    assert result.returncode != 0 and "iverilog exited with 1" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_simulator_error(tmp_path):
    result = run_command(tmp_path, run_status=2)
    assert result.returncode != 0 and "vvp exited with 2" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_bench_that_stopped(tmp_path):
    result = run_command(tmp_path, failures="logic_bench_stopped.log")
    assert result.returncode != 0 and "did not reach its end" in result.stderr
    assert result.stdout == ""


def test_command_fails_without_run_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "giecol.logic"], cwd=ROOT, capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr
