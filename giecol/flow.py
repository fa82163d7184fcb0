import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "giecol_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

# The kit's fill rules judge a whole chip (global density, or coverage of any
# 800 x 800 um window), so on this 95 um block they flag the die outline. They
# are counted apart and printed, and the block's own rules make the figure.
DENSITY_RULE = re.compile(r"\bdensity\b|coverage ratio", re.IGNORECASE)


class FlowError(RuntimeError):
    """A flow run, or one of its reports, that cannot be read."""


def folders(work):
    """The flow's results, reports and logs folders under its work folder."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return {kind: Path(work) / kind / tail for kind in ("results", "reports", "logs")}


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


# ROUTING
def route_violations(report, log):
    """Detailed routing violations, from the router's report and its log, which must agree."""
    text = _read(report)
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and markers == 0:
        raise FlowError(f"{report} holds no violation that can be read")

    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", _read(log))
    if not counts:
        raise FlowError(f"{log} gives no final violation count")
    if int(counts[-1]) != markers:
        raise FlowError(f"{report} lists {markers} violations and {log} counts {counts[-1]}")
    return markers


# DRC
def drc_markers(lyrdb):
    """DRC markers of the KLayout report as (block rules, chip density rules), each by rule."""
    try:
        root = ET.fromstring(_read(lyrdb))
    except ET.ParseError as error:
        raise FlowError(f"{lyrdb} is not a KLayout report: {error}") from error
    if root.tag != "report-database" or root.findtext("top-cell") != DESIGN:
        raise FlowError(f"{lyrdb} is not a DRC report of {DESIGN}")

    described = {}
    for category in root.iter("category"):
        described[category.findtext("name")] = category.findtext("description") or ""
    if not described:
        raise FlowError(f"{lyrdb} lists no rules")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{lyrdb} has no item list")

    block, density = {}, {}
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in described:
            raise FlowError(f"{lyrdb} has a marker of unknown rule {rule!r}")
        counts = density if DENSITY_RULE.search(described[rule]) else block
        counts[rule] = counts.get(rule, 0) + 1
    return block, density


# TIMING
def worst_slack(report, corner):
    """Worse of the setup and hold slack in one corner's report_checks output, in ns."""
    text = _read(report)
    paths = re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]
    slacks = {}
    for path in paths:
        kind = re.search(r"^Path Type:\s*(max|min)\s*$", path, re.MULTILINE)
        scene = re.search(r"^Corner:\s*(\S+)\s*$", path, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", path, re.MULTILINE)
        if not (kind and scene and slack):
            raise FlowError(f"{report} has a path without its type, corner or slack")
        if scene.group(1) != corner:
            raise FlowError(f"{report} has a path of corner {scene.group(1)}, not {corner}")
        slacks[kind.group(1)] = float(slack.group(1))
    if set(slacks) != {"max", "min"} or len(paths) != 2:
        raise FlowError(f"{report} needs one setup and one hold path, found {len(paths)}")
    return min(slacks.values())


def check_derate(sdc):
    """The final SDC must carry the 5 % derate that the slack figures assume."""
    text = _read(sdc)
    for edge, factor in DERATE.items():
        found = re.search(rf"^set_timing_derate -{edge} (\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
        if not found or abs(float(found.group(1)) - factor) > 1e-6:
            raise FlowError(f"{sdc} does not derate {edge} paths by {factor}")


# RUN
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish", "drc"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = _read(work / "flow.log").splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def figures(work):
    where = folders(work)
    routing = route_violations(where["reports"] / "5_route_drc.rpt", where["logs"] / "5_2_route.log")
    block, density = drc_markers(where["reports"] / "6_drc.lyrdb")
    check_derate(where["results"] / "6_final.sdc")
    slack = {corner: worst_slack(where["reports"] / f"6_finish_{corner}.rpt", corner) for corner in CORNERS}
    for name in ("6_final.v", "6_final.def", "6_final.spef"):
        if not (where["results"] / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    return routing, block, density, slack


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    try:
        start = time.monotonic()
        run_flow(work)
        elapsed = time.monotonic() - start
        routing, block, density, slack = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"flow: {elapsed:.0f} s in {work}", file=sys.stderr)
    for rule, count in sorted(block.items()):
        print(f"flow: {count} markers of {rule}", file=sys.stderr)
    if density:
        rules = ", ".join(sorted(density))
        print(f"flow: {sum(density.values())} markers of the chip density rules, not counted ({rules})",
              file=sys.stderr)
    print(f"violations = {routing + sum(block.values())}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.4f}")


if __name__ == "__main__":
    main()
