# ----------------------------------------------------------------------------
# test_post_codes.py   code-centre errors from made-up waveforms
# ----------------------------------------------------------------------------
import pytest

import post_codes
from measure import MeasureError

VDD = 1.8


def wave_of(steps, valid=1):
    """Piecewise-constant outputs, one microsecond a step, read in the middle."""
    time, columns = [], {name: [] for name in ("v(valid)", "v(range_q)", "v(code0)", "v(code1)", "v(code2)", "v(code3)")}
    for index, (range_q, code) in enumerate(steps):
        for when in (index * 1e-6 + 1e-9, (index + 1) * 1e-6):
            time.append(when)
            columns["v(valid)"].append(VDD * valid)
            columns["v(range_q)"].append(VDD * range_q)
            for k in range(4):
                columns[f"v(code{k})"].append(VDD * ((code >> k) & 1))
    return dict(columns, time=time)


def plan_of(steps, outside=(0,)):
    """Plan lines read in the middle of each step; the steps listed in outside go under 'outside'."""
    plan = {"step": [], "outside": []}
    for index, (range_q, code) in enumerate(steps):
        plan["outside" if index in outside else "step"].append([(index + 0.5) * 1e-6, range_q, code])
    return {key: lines for key, lines in plan.items() if lines}


# Each range as the bench runs it: 1.2 vtop, centres 0 to 14, 0 V, centre 15
BENCH_STEPS = [(r, c) for r in (0, 1) for c in [15] + list(range(15)) + [0, 15]]
BENCH_OUTSIDE = (0, 16, 18, 34)


def test_all_right():
    figures = post_codes.evaluate(wave_of(BENCH_STEPS), plan_of(BENCH_STEPS, BENCH_OUTSIDE), VDD)
    assert figures["code_errors"] == 0
    assert (figures["centres"], figures["outside_steps"]) == (32, 4)


def test_inputs_outside_the_range_count_as_code_errors():
    read = list(BENCH_STEPS)
    read[0] = (0, 14)
    read[34] = (1, 1)
    figures = post_codes.evaluate(wave_of(read), plan_of(BENCH_STEPS, BENCH_OUTSIDE), VDD)
    assert (figures["code_errors"], figures["outside_errors"]) == (2, 2)
    read = list(BENCH_STEPS)
    read[17] = (0, 0)
    figures = post_codes.evaluate(wave_of(read), plan_of(BENCH_STEPS, BENCH_OUTSIDE), VDD)
    assert (figures["code_errors"], figures["outside_errors"]) == (1, 0)


def test_each_kind_of_wrong_counts_once():
    planned = [(0, 15), (0, 3), (1, 12), (0, 8)]
    read = [(0, 15), (0, 2), (0, 12), (0, 8)]
    assert post_codes.evaluate(wave_of(read), plan_of(planned), VDD)["code_errors"] == 2
    # valid stays low in cont while every strobe changes the code, so it is not judged
    assert post_codes.evaluate(wave_of(planned, valid=0), plan_of(planned), VDD)["code_errors"] == 0


def test_bit_order_is_not_swapped():
    # code 1 read where 8 is planned must count
    assert post_codes.evaluate(wave_of([(0, 0), (0, 1)]), plan_of([(0, 0), (0, 8)]), VDD)["code_errors"] == 1


def test_missing_plan_or_column_fails():
    steps = [(0, 15), (0, 1)]
    with pytest.raises(MeasureError):
        post_codes.evaluate(wave_of(steps), {}, VDD)
    with pytest.raises(MeasureError):
        post_codes.evaluate(wave_of(steps), plan_of(steps, outside=()), VDD)
    with pytest.raises(MeasureError):
        post_codes.evaluate(wave_of(steps), plan_of(steps, outside=(0, 1)), VDD)
    garbled = plan_of(steps)
    garbled["outside"][0] = garbled["outside"][0][:2]
    with pytest.raises(MeasureError):
        post_codes.evaluate(wave_of(steps), garbled, VDD)
    wave = wave_of(steps)
    del wave["v(code3)"]
    with pytest.raises(MeasureError):
        post_codes.evaluate(wave, plan_of(steps), VDD)
