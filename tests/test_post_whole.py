# ----------------------------------------------------------------------------
# test_post_whole.py   whole-bench figures from made-up waveforms
# ----------------------------------------------------------------------------
import pytest

import post_whole
from measure import MeasureError

VDD = 1.8
US = 1e-6
NAMES = ["time", "isup", "v(en)", "v(xdut.wake)", "v(xdut.strobe)", "v(vin)", "v(xdut.vref)", "v(valid)", "v(busy)", "v(range_q)",
         "v(code0)", "v(code1)", "v(code2)", "v(code3)"]


def edges(changes, start):
    """A logic waveform as (time, level) pairs, with 1 ns edges."""
    return [(0.0, start)] + [(when, level) for when, level in changes]


def level_at(points, when):
    value = points[0][1]
    for edge, level in points[1:]:
        if when >= edge + 1e-9:
            value = level
        elif when > edge:
            value = value + (level - value) * (when - edge) / 1e-9
    return value


def make_wave(codes=(5, 10), ranges=(0, 1), valid_two=True, sleep_ua=0.5, awake_ua=6.0, wake_us=(8.0, 8.0),
              tail_ua=1.0, tail_us=1.0, strobe_mv=(0.0, 0.0), strobes=True):
    en = edges([(25.02 * US, 1), (30 * US, 0), (35.02 * US, 1), (40 * US, 0)], 0)
    busy = edges([(28 * US, 1), (33 * US, 0), (38 * US, 1), (43 * US, 0)], 0)
    valid_changes = [(28 * US, 0), ((25.02 + wake_us[0]) * US, 1), (38 * US, 0)]
    if valid_two:
        valid_changes.append(((35.02 + wake_us[1]) * US, 1))
    valid = edges(valid_changes, 1)
    range_q = edges([(38 * US, ranges[1])], ranges[0])
    wake = edges([(28 * US, 1), (33 * US, 0), (38 * US, 1), (43 * US, 0)], 0)
    strobe = edges([(32 * US, 1), (32.5 * US, 0), (42 * US, 1), (42.5 * US, 0)] if strobes else [], 0)
    tails = [(33 * US, (33 + tail_us) * US), (43 * US, (43 + tail_us) * US)]
    bits = [edges([(25.02 * US + wake_us[0] * US - 1e-9, (codes[0] >> k) & 1),
                   (35.02 * US + wake_us[1] * US - 1e-9, (codes[1] >> k) & 1)], 0) for k in range(4)]

    times = sorted({round(t * 1e12) / 1e12 for t in [i * 0.05 * US for i in range(0, 901)]}
                   | {edge for wave in [en, busy, valid, range_q, strobe] + bits for edge, _ in wave[1:]}
                   | {edge + 1e-9 for wave in [en, busy, valid, range_q, strobe] + bits for edge, _ in wave[1:]}
                   | {end for _, end in tails} | {end + 1e-9 for _, end in tails})
    rows = []
    for when in times:
        awake = level_at(wake, when) > 0.5
        tail = any(start < when <= end for start, end in tails)
        current = (awake_ua if awake else tail_ua if tail else sleep_ua) * 1e-6
        vref = 1.2 + (0.004 if 29 * US < when < 30 * US else 0.0)
        # vref away from its level at en over each strobe's first microsecond
        vref += sum(shift * 1e-3 for shift, start in zip(strobe_mv, (31.5 * US, 41.5 * US)) if start < when < start + US)
        rows.append([when, current, VDD * level_at(en, when), VDD * level_at(wake, when),
                     VDD * level_at(strobe, when), 0.4, vref, VDD * level_at(valid, when),
                     VDD * level_at(busy, when), VDD * level_at(range_q, when)]
                    + [VDD * level_at(bit, when) for bit in bits])
    return {name: [row[i] for row in rows] for i, name in enumerate(NAMES)}


PLAN = {"vtop": [[1.18]], "sleep": [[5 * US, 25 * US]], "conversion": [[0, 5], [1, 10]]}


def test_right_codes_give_known_figures():
    results = post_whole.evaluate(make_wave(), PLAN, VDD)
    assert results["code_errors"] == 0
    assert results["i_sleep_ua"] == pytest.approx(0.5, rel=1e-3)
    # en at 25.02 us, asleep level to 28, 6 uA to 33, 1 uA to 34 and back
    # within 10 % of 0.5 uA over the next microsecond from 33.9 us
    assert results["t_asleep_us"] == pytest.approx(33.9 - 25.02, abs=0.03)
    assert results["i_avg_ua"] == pytest.approx(32.39 / 8.88, rel=1e-2)
    assert results["i_awake_ua"] == pytest.approx(6.0, rel=1e-2)
    assert results["energy_pj"] == pytest.approx((5 * 5.5 + 0.9 * 0.5) * VDD, rel=1e-2)
    assert results["t_valid_us"] == pytest.approx(8.0, abs=0.01)
    assert results["vref_excursion_mv"] == pytest.approx(4.0, rel=1e-2)
    assert results["vref_strobe_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_vref_error_at_the_strobe_keeps_its_sign_in_either_order():
    for shifts in ((-0.5, 0.2), (0.2, -0.5)):
        results = post_whole.evaluate(make_wave(strobe_mv=shifts), PLAN, VDD)
        assert results["vref_strobe_error_mv"] == pytest.approx(-0.5, abs=1e-6)
        assert results["vref_excursion_mv"] == pytest.approx(4.0, rel=1e-2)


def test_missing_strobe_fails():
    with pytest.raises(MeasureError):
        post_whole.evaluate(make_wave(strobes=False), PLAN, VDD)
    wave = make_wave()
    del wave["v(xdut.strobe)"]
    with pytest.raises(MeasureError):
        post_whole.evaluate(wave, PLAN, VDD)


def test_wake_time_is_the_worse_conversion_in_either_order():
    assert post_whole.evaluate(make_wave(wake_us=(7.0, 9.0)), PLAN, VDD)["t_valid_us"] == pytest.approx(9.0, abs=0.01)
    assert post_whole.evaluate(make_wave(wake_us=(9.0, 7.0)), PLAN, VDD)["t_valid_us"] == pytest.approx(9.0, abs=0.01)


def test_sleep_current_scales():
    results = post_whole.evaluate(make_wave(sleep_ua=1.0), PLAN, VDD)
    assert results["i_sleep_ua"] == pytest.approx(1.0, rel=1e-3)


def test_wrong_code_or_range_counts():
    assert post_whole.evaluate(make_wave(codes=(6, 10)), PLAN, VDD)["code_errors"] == 1
    assert post_whole.evaluate(make_wave(codes=(5, 11)), PLAN, VDD)["code_errors"] == 1
    assert post_whole.evaluate(make_wave(ranges=(0, 0)), PLAN, VDD)["code_errors"] == 1


def test_missing_valid_counts_and_costs_the_window():
    results = post_whole.evaluate(make_wave(valid_two=False), PLAN, VDD)
    assert results["code_errors"] == 1
    assert results["t_valid_us"] > 9.0


def test_missing_plan_line_or_column_fails():
    with pytest.raises(MeasureError):
        post_whole.evaluate(make_wave(), {"sleep": PLAN["sleep"]}, VDD)
    wave = make_wave()
    del wave["v(busy)"]
    with pytest.raises(MeasureError):
        post_whole.evaluate(wave, PLAN, VDD)


def test_unplanned_conversion_fails():
    plan = dict(PLAN, conversion=[[0, 5]])
    with pytest.raises(MeasureError):
        post_whole.evaluate(make_wave(), plan, VDD)


def test_current_that_never_returns_to_sleep_fails():
    with pytest.raises(MeasureError):
        post_whole.evaluate(make_wave(tail_us=4.0), PLAN, VDD)


def test_energy_grows_with_the_tail():
    short = post_whole.evaluate(make_wave(tail_ua=1.0), PLAN, VDD)["energy_pj"]
    long = post_whole.evaluate(make_wave(tail_ua=2.0), PLAN, VDD)["energy_pj"]
    assert long > short


def test_missing_wake_fails():
    wave = make_wave()
    del wave["v(xdut.wake)"]
    with pytest.raises(MeasureError):
        post_whole.evaluate(wave, PLAN, VDD)


def test_late_conversion_gives_its_own_average():
    # the second conversion of the made-up wave is named the late one
    plan = dict(PLAN, late=[[1]])
    results = post_whole.evaluate(make_wave(), plan, VDD)
    assert results["i_avg_ua"] == pytest.approx(32.39 / 8.88, rel=1e-2)
    # en at 35.02 us, asleep to 38, 6 uA to 43, 1 uA to 44, back from 43.9 us
    assert results["t_asleep_late_us"] == pytest.approx(43.9 - 35.02, abs=0.03)
    assert results["i_avg_late_ua"] == pytest.approx(results["i_avg_ua"], rel=2e-2)
    assert results["energy_late_pj"] == pytest.approx(results["energy_pj"], rel=2e-2)


def test_without_a_late_line_there_is_no_late_figure():
    assert "i_avg_late_ua" not in post_whole.evaluate(make_wave(), PLAN, VDD)


@pytest.mark.parametrize("late", [[[0]], [[2]], [[1.5]], [[1], [1]]])
def test_a_late_line_naming_no_later_conversion_fails(late):
    with pytest.raises(MeasureError):
        post_whole.evaluate(make_wave(), dict(PLAN, late=late), VDD)
