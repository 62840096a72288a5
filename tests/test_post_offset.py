# ----------------------------------------------------------------------------
# test_post_offset.py   offset figures from made-up threshold searches
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

import measure_comp
import post_offset
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
SPAN = 64e-3
STROBES = 6
TAPS_P = [1.18 * (17 + k % 8) / 32 for k in range(16)]
TAPS_N = [1.18 * (25 + k % 7) / 32 for k in range(16)]


def rounded(value):
    """As the deck prints it, six significant digits."""
    return float(f"{value:.6g}")


def search_lines(side, taps, offsets, span=SPAN, strobes=STROBES):
    """Plan lines of an ideal comparator searched as the deck does it."""
    lines = {f"tap_{side}": [], f"step_{side}": []}
    for instance, (tap, offset) in enumerate(zip(taps, offsets), start=1):
        lines[f"tap_{side}"].append([instance, rounded(tap)])
        low, high = -span / 2, span / 2
        for strobe in range(1, strobes + 1):
            applied = tap + (low + high) / 2
            above = applied > tap + offset
            lines[f"step_{side}"].append([strobe, instance, rounded(applied), VDD if above else 1e-5])
            if above:
                high = (low + high) / 2
            else:
                low = (low + high) / 2
    return lines


def plan_of(offsets_p, offsets_n, span=SPAN, strobes=STROBES):
    plan = {"search": [[span, strobes]]}
    plan.update(search_lines("p", TAPS_P, offsets_p, span, strobes))
    plan.update(search_lines("n", TAPS_N, offsets_n, span, strobes))
    return plan


# Bin centres of the 1 mV search, so that the replay returns them exactly
OFFSETS_P = [(k - 7.5) * 1e-3 for k in range(16)]
OFFSETS_N = [(-2.5 if k % 2 else 3.5) * 1e-3 for k in range(16)]


def sample_sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def test_mean_and_sigma_of_known_offsets():
    figures = post_offset.evaluate(plan_of(OFFSETS_P, OFFSETS_N), VDD)
    assert figures["offset_p_mean_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["offset_p_sigma_mv"] == pytest.approx(sample_sigma(OFFSETS_P) * 1e3, rel=1e-3)
    assert figures["offset_n_mean_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["offset_n_sigma_mv"] == pytest.approx(3.0984, rel=1e-3)
    assert figures["offset_p_spread_mv"] == pytest.approx(15.0, abs=1e-3)
    assert figures["offset_n_draws"] == 16


def test_offsets_between_bins_land_within_half_a_millivolt():
    offsets = [(k - 7.83) * 1e-3 for k in range(16)]
    found = measure_comp.offsets(plan_of(offsets, OFFSETS_N), "p", VDD)
    for instance, offset in zip(sorted(found), offsets):
        assert abs(found[instance] - offset) <= 0.5e-3 + 1e-9


def test_sign_of_the_offset():
    # a threshold above its tap is a positive offset, on either side
    figures = post_offset.evaluate(plan_of([5.5e-3] * 16, [-9.5e-3] * 16), VDD)
    assert figures["offset_p_mean_mv"] == pytest.approx(5.5, abs=1e-3)
    assert figures["offset_n_mean_mv"] == pytest.approx(-9.5, abs=1e-3)


def test_threshold_beyond_the_search_fails():
    with pytest.raises(MeasureError):
        post_offset.evaluate(plan_of([40e-3] + OFFSETS_P[1:], OFFSETS_N), VDD)
    with pytest.raises(MeasureError):
        post_offset.evaluate(plan_of(OFFSETS_P, OFFSETS_N[:-1] + [-33e-3]), VDD)


def test_unresolved_output_fails():
    plan = plan_of(OFFSETS_P, OFFSETS_N)
    plan["step_n"][7][3] = 0.9
    with pytest.raises(MeasureError):
        post_offset.evaluate(plan, VDD)


def test_input_off_the_search_fails():
    plan = plan_of(OFFSETS_P, OFFSETS_N)
    plan["step_p"][3][2] += 1e-3
    with pytest.raises(MeasureError):
        post_offset.evaluate(plan, VDD)


def test_missing_or_short_records_fail():
    plan = plan_of(OFFSETS_P, OFFSETS_N)
    del plan["search"]
    with pytest.raises(MeasureError):
        post_offset.evaluate(plan, VDD)
    plan = plan_of(OFFSETS_P, OFFSETS_N)
    del plan["tap_n"][4]
    with pytest.raises(MeasureError):
        post_offset.evaluate(plan, VDD)
    plan = plan_of(OFFSETS_P, OFFSETS_N)
    del plan["step_p"][-1]
    with pytest.raises(MeasureError):
        post_offset.evaluate(plan, VDD)
    plan = plan_of(OFFSETS_P[:1], OFFSETS_N)
    with pytest.raises(MeasureError):
        post_offset.evaluate(plan, VDD)


def test_script_fails_without_its_plan(tmp_path):
    settings = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "benches/post_offset.py"], cwd=ROOT, env=settings,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "offset_plan.txt" in done.stderr
    (tmp_path / "offset_plan.txt").write_text("search 0.064 6\ntap_p 1 0.6\nstep_p 1 1 0.6 high\n")
    done = subprocess.run([sys.executable, "benches/post_offset.py"], cwd=ROOT, env=settings,
                          capture_output=True, text=True)
    assert done.returncode != 0


# ---- Pauses and taps of the one-transient search -----------------------------

def timing_plan(pauses=None):
    plan = plan_of(OFFSETS_P, OFFSETS_N)
    plan["strobe"] = [[0.5e-6, 2e-6]]
    plan["pause"] = pauses or [[k, 0.5e-6 + (k - 1) * 2e-6 + 0.55e-6] for k in range(1, STROBES + 1)]
    return plan


def tap_record(kick_mv, strobe):
    time = [k * 10e-9 for k in range(1106)]
    edge = 0.5e-6 + (strobe - 1) * 2e-6
    kicked = [0.65 + (kick_mv * 1e-3 if edge - 20e-9 < t < edge + 20e-9 else 0.0) for t in time]
    return {"time": time, "v(vtop)": [1.2] * len(time), "v(tp1)": kicked, "v(tn1)": [0.95] * len(time)}


def test_pauses_in_their_periods_pass_and_a_missed_one_fails():
    post_offset.check_pauses(timing_plan())
    missed = timing_plan()["pause"]
    missed[3][1] += 2e-6
    with pytest.raises(MeasureError):
        post_offset.check_pauses(timing_plan(missed))
    with pytest.raises(MeasureError):
        post_offset.check_pauses(timing_plan(missed[:-1]))


@pytest.mark.parametrize("kick_mv, strobe", [(0.3, 1), (-0.7, 4)])
def test_tap_shift_ahead_of_a_strobe(kick_mv, strobe):
    shift = post_offset.tap_shift(tap_record(kick_mv, strobe), timing_plan())
    assert shift == pytest.approx(abs(kick_mv) * 1e-3, abs=1e-9)
    with pytest.raises(MeasureError):
        post_offset.tap_shift({"time": [0.0, 1e-6], "v(vtop)": [1.2, 1.2]}, timing_plan())
