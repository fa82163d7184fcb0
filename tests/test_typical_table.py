import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """
[[bench]]
name = "{first}"
deck = "benches/first.sp"

[[bench]]
name = "{second}"
deck = "benches/second.sp"

[[spec]]
name = "first_gain"
figure = "{first}.gain"
min = 3.9

[[spec]]
name = "first_current"
figure = "{first}.idd_ma"
max = 1.0
corners = ["tt"]

[[spec]]
name = "first_settling"
figure = "{first}.t_ns"
max = 250
corners = ["ss_cold"]

[[spec]]
name = "first_offset"
figure = "{first}.vos_mv"
statistic = "sigma"
max = 3
samples = 30
corners = ["tt"]

[[spec]]
name = "second_noise"
figure = "{second}.vn_nv"
max = 15
out_of_reach = ["one", "two", "three"]
"""

# Each behaviour is what signoff sim was seen to leave for such a bench. Like the tool, the fake
# measures every row of the bench at the corner given, and leaves out the sampled rows under --samples 0.
FAKE_SIGNOFF = r"""#!{python}
import os
import sys
import tomllib
from pathlib import Path

MEETS = {{"first_gain": [4.01], "first_current": [0.88], "first_settling": [171.3], "first_offset": [0.5, -0.4],
          "second_noise": [14.2]}}
MISSES = {{"first_gain": [3.5], "first_current": [1.2], "first_settling": [260.0], "first_offset": [4.0, -4.0],
           "second_noise": [16.3]}}

arguments = sys.argv[1:]
with open("signoff.calls", "a") as calls:
    calls.write(" ".join(arguments) + "\n")
config, bench = arguments[1], arguments[2]
out = Path(arguments[arguments.index("--out") + 1])
samples = arguments[arguments.index("--samples") + 1] if "--samples" in arguments else None
with open(config, "rb") as handle:
    specs = tomllib.load(handle)["spec"]
rows = [spec for spec in specs
        if spec["figure"].split(".")[0] == bench and not (samples == "0" and "samples" in spec)]
spec_folder = out / "spec"

def values(text):
    spec_folder.mkdir(parents=True, exist_ok=True)
    (spec_folder / "values.csv").write_text("row,where,value,unit,netlist\n" + text)

def lines(numbers, rows):
    text = ""
    for spec in rows:
        found = numbers[spec["name"]]
        wheres = [f"tt sample {{count}}" for count in range(1, len(found) + 1)] if "samples" in spec else ["tt"]
        for where, number in zip(wheres, found):
            text += f"{{spec['name']}},{{where}},{{number}},,schematic\n"
    return text

if bench.startswith("meets"):
    values(lines(MEETS, rows))
    listing = spec_folder / bench / "tt" / "cells.spice"
    listing.parent.mkdir(parents=True)
    listing.write_text("* The cells of bench " + bench + "\n* giecol_ota, extracted by the project\n* giecol_bias\n")
    sys.exit(0)
if bench.startswith("misses"):
    values(lines(MISSES, rows))
    sys.exit(1)
if bench.startswith("short"):
    values(lines(MEETS, rows[:1]))
    sys.exit(1)
if bench.startswith("quits"):
    values("")
    sys.exit(1)
if bench.startswith("silent"):
    sys.exit(1)
if bench.startswith("unread"):
    sys.exit(2)
if bench.startswith("crashes"):
    os.kill(os.getpid(), 9)
if bench.startswith("garbled"):
    values(rows[0]["name"] + ",tt,sixteen,nV/rtHz,schematic\n")
    sys.exit(1)
sys.exit(3)
"""


def run_table(tmp_path, first, second, *options, stale=False):
    (tmp_path / "config.toml").write_text(CONFIG.format(first=first, second=second))
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "signoff"
    fake.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    fake.chmod(0o755)
    if stale:
        for bench in (first, second):
            old = tmp_path / "build" / "typical" / bench / "spec" / "values.csv"
            old.parent.mkdir(parents=True)
            old.write_text("row,where,value,unit,netlist\nfirst_gain,tt,4.0,,schematic\n"
                           "first_current,tt,0.5,mA,schematic\nsecond_noise,tt,10,nV/rtHz,schematic\n")
    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "typical_table.py"), "--config", "config.toml",
                           *options], cwd=tmp_path, env=environment, capture_output=True, text=True)


def table_rows(result):
    rows = {}
    for line in result.stdout.splitlines():
        if line.startswith("| ") and not line.startswith("| Row "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    assert rows, result.stdout
    return rows


def failed_benches(result):
    return {line.split(":")[0].strip() for line in result.stderr.splitlines() if line.startswith("  ")}


def test_misses_alone_exit_zero(tmp_path):
    result = run_table(tmp_path, "meets", "misses")
    assert result.returncode == 0, result.stderr
    rows = table_rows(result)
    assert rows["first_gain"][3] == "4.01" and rows["first_gain"][7] == "pass"
    assert rows["first_current"][3] == "0.88" and rows["first_current"][7] == "pass"
    assert rows["first_settling"][3:6] == ["171.3", "", "tt"] and rows["first_settling"][7] == "pass"
    assert rows["first_offset"][3] == "0.6364" and rows["first_offset"][7] == "pass"
    assert rows["second_noise"][3] == "16.3" and rows["second_noise"][7] == "fail (out of reach)"
    assert failed_benches(result) == set()


def test_misses_in_other_order(tmp_path):
    result = run_table(tmp_path, "misses", "meets")
    assert result.returncode == 0, result.stderr
    rows = table_rows(result)
    assert rows["first_gain"][3] == "3.5" and rows["first_gain"][7] == "fail"
    assert rows["first_current"][7] == "fail" and rows["first_settling"][7] == "fail"
    assert rows["first_offset"][3] == "5.657" and rows["first_offset"][7] == "fail"
    assert rows["second_noise"][3] == "14.2" and rows["second_noise"][7] == "pass"


def test_extracted_netlist_named(tmp_path):
    rows = table_rows(run_table(tmp_path, "meets", "misses"))
    assert rows["first_gain"][6] == "extracted giecol_ota"
    assert rows["second_noise"][6] == "schematic"


def test_values_joined(tmp_path):
    run_table(tmp_path, "meets", "misses")
    lines = (tmp_path / "build" / "typical_values.csv").read_text().splitlines()
    assert lines == ["row,where,value,unit,netlist", "first_gain,tt,4.01,,schematic",
                     "first_current,tt,0.88,,schematic", "first_settling,tt,171.3,,schematic",
                     "first_offset,tt sample 1,0.5,,schematic", "first_offset,tt sample 2,-0.4,,schematic",
                     "second_noise,tt,16.3,,schematic"]


def test_options_reach_signoff(tmp_path):
    run_table(tmp_path, "meets", "misses", "-j", "4", "--samples", "2")
    calls = (tmp_path / "signoff.calls").read_text().splitlines()
    assert calls == [f"sim config.toml {bench} --corner tt --out build/typical/{bench} -j 4 --samples 2"
                     for bench in ("meets", "misses")]


def test_no_samples_leaves_sampled_rows_out(tmp_path):
    result = run_table(tmp_path, "meets", "misses", "--samples", "0")
    assert result.returncode == 0, result.stderr
    assert table_rows(result)["first_offset"][7] == "no value"


def test_bench_list_from_configuration(tmp_path):
    result = run_table(tmp_path, "meets", "misses", "--benches")
    assert result.returncode == 0 and result.stdout.split() == ["meets", "misses"]
    assert not (tmp_path / "signoff.calls").exists()


def test_giecol_benches_listed():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "typical_table.py"), "--benches"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    benches = result.stdout.split()
    assert benches[0] == "row" and {"noise", "psrr", "logic", "flow"} <= set(benches)


def test_miss_and_header_only_values(tmp_path):
    result = run_table(tmp_path, "quits", "misses")
    assert result.returncode != 0
    rows = table_rows(result)
    assert rows["second_noise"][3] == "16.3" and rows["second_noise"][7] == "fail (out of reach)"
    assert rows["first_gain"][7] == "no value" and rows["first_current"][7] == "no value"
    assert failed_benches(result) == {"quits"}
    assert "first_gain, first_current, first_settling, first_offset" in result.stderr


def test_header_only_values_after_a_miss(tmp_path):
    result = run_table(tmp_path, "misses", "quits")
    assert result.returncode != 0
    rows = table_rows(result)
    assert rows["first_gain"][7] == "fail" and rows["second_noise"][7] == "no value"
    assert failed_benches(result) == {"quits"}


def test_one_row_unmeasured(tmp_path):
    result = run_table(tmp_path, "short", "misses")
    assert result.returncode != 0
    rows = table_rows(result)
    assert rows["first_gain"][7] == "pass" and rows["first_current"][7] == "no value"
    assert failed_benches(result) == {"short"}
    assert "first_current" in result.stderr and "first_gain" not in result.stderr


def test_no_values_file(tmp_path):
    result = run_table(tmp_path, "silent", "misses")
    assert result.returncode != 0
    assert table_rows(result)["second_noise"][3] == "16.3"
    assert failed_benches(result) == {"silent"}


def test_stale_values_never_read(tmp_path):
    result = run_table(tmp_path, "unread", "silent", stale=True)
    assert result.returncode != 0
    rows = table_rows(result)
    assert all(row[7] == "no value" for row in rows.values())
    assert failed_benches(result) == {"unread", "silent"}
    assert "exited with 2" in result.stderr


def test_crash(tmp_path):
    result = run_table(tmp_path, "meets", "crashes")
    assert result.returncode != 0
    assert table_rows(result)["first_gain"][7] == "pass"
    assert failed_benches(result) == {"crashes"}


def test_garbled_values(tmp_path):
    result = run_table(tmp_path, "meets", "garbled")
    assert result.returncode != 0
    assert table_rows(result)["second_noise"][7] == "no value"
    assert failed_benches(result) == {"garbled"}
    assert "unreadable values" in result.stderr
    joined = (tmp_path / "build" / "typical_values.csv").read_text()
    assert "first_gain" in joined and "sixteen" not in joined


def test_signoff_missing(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG.format(first="meets", second="misses"))
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "typical_table.py"), "--config", "config.toml"],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert failed_benches(result) == {"meets", "misses"}


def test_garbled_configuration(tmp_path):
    (tmp_path / "config.toml").write_text("[[bench]\nname = 'x'\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "typical_table.py"), "--config", "config.toml"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read configuration" in result.stderr
