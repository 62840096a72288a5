# ----------------------------------------------------------------------------
# test_post_kick.py   kickback figures from made-up searches and waveforms
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

import post_kick
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
SPAN = 64e-3
STROBES = 8
TAPS = {"bp": 0.7595, "ap": 0.7595, "bn": 1.0634, "an": 1.0634}
INSTANCES = {"bp": 4, "ap": 1, "bn": 12, "an": 1}


def search(plan, side, offset):
    """Plan lines of an ideal comparator with this offset, searched as the deck does it."""
    tap, instance = TAPS[side], INSTANCES[side]
    plan.setdefault(f"tap_{side}", []).append([instance, tap])
    low, high = -SPAN / 2, SPAN / 2
    for strobe in range(1, STROBES + 1):
        applied = tap + (low + high) / 2
        above = applied > tap + offset
        plan.setdefault(f"step_{side}", []).append([strobe, instance, float(f"{applied:.6g}"),
                                                    VDD if above else 2e-5])
        if above:
            high = (low + high) / 2
        else:
            low = (low + high) / 2


def plan_of(bank_p, alone_p, bank_n, alone_n):
    plan = {"search": [[SPAN, STROBES]]}
    for side, offset in (("bp", bank_p), ("ap", alone_p), ("bn", bank_n), ("an", alone_n)):
        search(plan, side, offset)
    return plan


def wave_of(vin_kick=0.0, tap4_kick=0.0, tap12_kick=0.0):
    """A strobe at 50 ns that moves vin off its source and the taps off their rest."""
    time = [k * 10e-9 for k in range(31)]
    pulse = [1.0 if 50e-9 < t < 120e-9 else 0.0 for t in time]
    return {"time": time, "v(sb)": [0.76] * len(time),
            "v(vin)": [0.76 - vin_kick * p for p in pulse],
            "v(r4)": [0.7595 + tap4_kick * p for p in pulse],
            "v(r12)": [1.0634 - tap12_kick * p for p in pulse]}


# Bin centres of the 0.25 mV search, so that the replay returns them exactly
PLAN = plan_of(2.125e-3, -0.875e-3, -1.375e-3, 0.625e-3)


def test_shift_of_each_type_and_its_sign():
    figures = post_kick.evaluate(PLAN, [wave_of(), wave_of()], VDD)
    assert figures["kick_p_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["kick_n_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["offset_bank_p_mv"] == pytest.approx(2.125, abs=1e-3)
    assert figures["offset_alone_n_mv"] == pytest.approx(0.625, abs=1e-3)


def test_peak_kicks_are_the_largest_of_both_waveforms_in_either_order():
    small, large = wave_of(vin_kick=5e-3, tap4_kick=3e-3), wave_of(vin_kick=12e-3, tap12_kick=9e-3)
    for waves in ([small, large], [large, small]):
        figures = post_kick.evaluate(PLAN, waves, VDD)
        assert figures["kick_vin_peak_mv"] == pytest.approx(12.0, rel=1e-6)
        assert figures["kick_tap_peak_mv"] == pytest.approx(9.0, rel=1e-6)


def test_search_records_missing_or_doubled_fail():
    plan = plan_of(2.125e-3, -0.875e-3, -1.375e-3, 0.625e-3)
    del plan["step_an"]
    with pytest.raises(MeasureError):
        post_kick.evaluate(plan, [wave_of()], VDD)
    plan = plan_of(2.125e-3, -0.875e-3, -1.375e-3, 0.625e-3)
    plan["tap_bp"].append([5, 0.7964])
    with pytest.raises(MeasureError):
        post_kick.evaluate(plan, [wave_of()], VDD)
    plan = plan_of(2.125e-3, -0.875e-3, -1.375e-3, 0.625e-3)
    plan["step_bn"][5][3] = 0.9
    with pytest.raises(MeasureError):
        post_kick.evaluate(plan, [wave_of()], VDD)


def test_a_kick_beyond_the_search_fails():
    with pytest.raises(MeasureError):
        post_kick.evaluate(plan_of(40e-3, 0.125e-3, 0.125e-3, 0.125e-3), [wave_of()], VDD)


def test_missing_waveform_or_column_fails():
    with pytest.raises(MeasureError):
        post_kick.evaluate(PLAN, [], VDD)
    wave = wave_of()
    del wave["v(r12)"]
    with pytest.raises(MeasureError):
        post_kick.evaluate(PLAN, [wave], VDD)


def test_script_fails_without_its_files(tmp_path):
    settings = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "benches/post_kick.py"], cwd=ROOT, env=settings,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "kick_wave_p.txt" in done.stderr
