# ----------------------------------------------------------------------------
# test_flow.py   report parsing of the flow script
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ---- slack ----
def test_worst_slacks_are_read():
    assert flow.parse_worst_slack(text("sta_slow.log"), "max") == pytest.approx(793.6718)
    assert flow.parse_worst_slack(text("sta_slow.log"), "min") == pytest.approx(0.5301)


def test_missing_or_unconstrained_slack_raises():
    for name in ["sta_fast_unconstrained.log", "sta_truncated.log"]:
        with pytest.raises(flow.FlowError):
            flow.parse_worst_slack(text(name), "min")
    for report in ["", "worst slack max 1.0\nworst slack max 2.0\n", "worst slack max -\n",
                   "worst slack max nan\n"]:
        with pytest.raises(flow.FlowError):
            flow.parse_worst_slack(report, "max")


# ---- routing ----
def test_route_violations_are_read():
    assert flow.parse_route_violations(text("route_clean.json"), text("route_clean_drc.rpt")) == 0
    assert flow.parse_route_violations(text("route_two.json"), text("route_two_drc.rpt")) == 2


def test_route_metrics_and_report_must_agree():
    pairs = [("route_clean.json", "route_two_drc.rpt"),
             ("route_two.json", "route_clean_drc.rpt"),
             ("route_clean.json", "route_garbled_drc.rpt"),
             ("route_cut.json", "route_clean_drc.rpt"),
             ("route_no_count.json", "route_clean_drc.rpt")]
    for metrics, report in pairs:
        with pytest.raises(flow.FlowError):
            flow.parse_route_violations(text(metrics), text(report))


# ---- derate ----
def test_derate_is_the_smallest_design_wide_one():
    assert flow.parse_derate_pct(text("final.sdc")) == pytest.approx(5.0)
    assert flow.parse_derate_pct(text("derate_split.sdc")) == pytest.approx(3.0)
    assert flow.parse_derate_pct(text("derate_cells_only.sdc")) == pytest.approx(0.0)


def test_missing_or_garbled_derate_raises():
    for name in ["derate_none.sdc", "derate_garbled.sdc"]:
        with pytest.raises(flow.FlowError):
            flow.parse_derate_pct(text(name))
    with pytest.raises(flow.FlowError):
        flow.parse_derate_pct("set_timing_derate -early -late 0.95\n")
    with pytest.raises(flow.FlowError):
        flow.parse_derate_pct("set_timing_derate -increment -late 0.05\n")


def test_missing_report_raises():
    with pytest.raises(flow.FlowError):
        flow.read(CASES / "absent.rpt")
