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


# ---- pin timing ----
def test_pin_figures_are_read_from_the_slacks():
    figures = flow.parse_pin_timing(text("pins_fast.log"))
    assert figures["en", "setup"] == pytest.approx(1000 - 999.8795)
    assert figures["en", "hold"] == pytest.approx(0.0614)
    assert figures["range", "hold"] == pytest.approx(-0.3458)
    assert figures["valid", "output_max"] == pytest.approx(1000 - 998.7717)
    assert figures["valid", "output_min"] == pytest.approx(1.1114)
    assert figures["clk", "period_min"] == pytest.approx(1.88)
    # each narrow half of 1 ps less its slack
    assert figures["clk", "high_min"] == pytest.approx(0.001 + 0.16)
    assert figures["clk", "low_min"] == pytest.approx(0.001 + 0.27)
    # a flop on the falling edge names a narrow low half of clk its high pulse
    flipped = text("pins_fast.log").replace("required pulse width (low)", "required pulse width (high)")
    assert flow.parse_pin_timing(flipped)["clk", "low_min"] == pytest.approx(0.001 + 0.27)


def test_pin_table_takes_the_worst_bit_of_a_bus():
    figures = flow.parse_pin_timing(text("pins_fast.log"))
    rows = {(pin, check): values for pin, check, *values in flow.pin_table({"slow": figures, "fast": figures})}
    latest = max(figures[f"code[{bit}]", "output_max"] for bit in range(4))
    earliest = min(figures[f"code[{bit}]", "output_min"] for bit in range(4))
    assert rows["code[3:0]", "clock to output, max"] == [pytest.approx(latest)] * 2
    assert rows["code[3:0]", "clock to output, min"] == [pytest.approx(earliest)] * 2
    assert rows["rst_n", "recovery"] == [pytest.approx(figures["rst_n", "setup"])] * 2


def test_missing_or_garbled_pin_figures_raise():
    for name in ["pins_cut.log", "pins_no_path.log"]:
        with pytest.raises(flow.FlowError):
            flow.parse_pin_timing(text(name))
    full = text("pins_fast.log")
    for broken in [full.replace("pin_period 1000.000000\n", ""),
                   full.replace("pin_slack busy to min 0.8606\n", ""),
                   full + "pin_slack busy to min 0.8606\n",
                   full.replace("period_min = 1.88", "period_min = INF"),
                   full.replace("pin_pulse low", "pin_pulse high"),
                   full.replace("required pulse width (low)", "required pulse width")]:
        with pytest.raises(flow.FlowError):
            flow.parse_pin_timing(broken)
