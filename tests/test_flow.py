import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giecol.flow import FlowError, check_derate, drc_markers, route_violations, worst_slack

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# ROUTING
def test_clean_route_after_violations_in_early_iterations():
    assert route_violations(CASES / "route_clean.rpt", CASES / "route_clean.log") == 0


def test_route_violations_counted_from_the_report():
    assert route_violations(CASES / "route_two.rpt", CASES / "route_two.log") == 2


def test_route_report_and_log_must_agree():
    with pytest.raises(FlowError, match="counts"):
        route_violations(CASES / "route_two.rpt", CASES / "route_clean.log")
    with pytest.raises(FlowError, match="counts"):
        route_violations(CASES / "route_clean.rpt", CASES / "route_two.log")


@pytest.mark.parametrize("report, log", [
    ("route_garbled.rpt", "route_clean.log"),
    ("route_clean.rpt", "route_unfinished.log"),
    ("route_missing.rpt", "route_clean.log"),
    ("route_clean.rpt", "route_missing.log"),
])
def test_unreadable_routing_fails(report, log):
    with pytest.raises(FlowError):
        route_violations(CASES / report, CASES / log)


# DRC
def test_block_rules_and_density_rules_counted_apart():
    block, density = drc_markers(CASES / "drc_mixed.lyrdb")
    assert block == {"M1.b": 2}
    assert density == {"M1.j/k": 1, "AFil.g2/g3": 1}


def test_density_markers_alone_leave_the_block_clean():
    block, density = drc_markers(CASES / "drc_density_only.lyrdb")
    assert block == {} and sum(density.values()) == 2


@pytest.mark.parametrize("name", [
    "drc_truncated.lyrdb", "drc_not_run.lyrdb", "drc_unknown_rule.lyrdb", "drc_other_cell.lyrdb",
    "drc_missing.lyrdb",
])
def test_unreadable_drc_fails(name):
    with pytest.raises(FlowError):
        drc_markers(CASES / name)


# TIMING
def test_setup_is_worse_at_slow():
    assert worst_slack(CASES / "slack_slow.rpt", "slow") == pytest.approx(1.73)


def test_failing_hold_listed_first_is_worse_at_fast():
    assert worst_slack(CASES / "slack_fast_hold_worse.rpt", "fast") == pytest.approx(-0.31)


def test_report_of_another_corner_fails():
    with pytest.raises(FlowError, match="corner"):
        worst_slack(CASES / "slack_slow.rpt", "fast")


@pytest.mark.parametrize("name", ["slack_setup_only.rpt", "slack_missing.rpt", "route_two.rpt"])
def test_incomplete_timing_fails(name):
    with pytest.raises(FlowError):
        worst_slack(CASES / name, "slow")


def test_derate_in_the_final_constraints():
    check_derate(CASES / "final_derated.sdc")


@pytest.mark.parametrize("name", ["final_no_derate.sdc", "final_wrong_derate.sdc", "final_missing.sdc"])
def test_missing_or_wrong_derate_fails(name):
    with pytest.raises(FlowError):
        check_derate(CASES / name)
