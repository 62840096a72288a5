# ----------------------------------------------------------------------------
# test_measure_analog.py   drift, loop gain and settling against known answers
# ----------------------------------------------------------------------------
import cmath
import math

import pytest

from measure import MeasureError
from measure_analog import (box_drift, plan_line, read_point, settling_time, supply_slope, tian_loop_gain,
                            unity_crossing, unwrapped_phase)


def log_grid(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def two_pole(frequency, dc_gain, first_pole, second_pole):
    return [dc_gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) for f in frequency]


def two_pole_answer(dc_gain, first_pole, second_pole):
    """Unity frequency and phase margin of A0 / ((1 + s/p1)(1 + s/p2))."""
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole))
    return unity, margin


# ---- Box drift ---------------------------------------------------------------

def test_box_drift_of_a_parabola():
    temperature = [5.0 * k for k in range(15)]
    for curvature in (1e-7, -1e-7):
        values = [1.2 + curvature * (t - 35) ** 2 for t in temperature]
        tc_ppm, box = box_drift(temperature, values, 0, 70)
        mean = 1.2 + curvature * 35 ** 2 / 3
        assert box == pytest.approx(1e-7 * 35 ** 2, rel=1e-9)
        assert tc_ppm == pytest.approx(1e-7 * 35 ** 2 / (mean * 70) * 1e6, rel=1e-4)


def test_box_drift_of_a_slope_in_either_direction():
    temperature = [5.0 * k for k in range(15)]
    rising = box_drift(temperature, [1.0 + 1e-5 * t for t in temperature], 0, 70)
    falling = box_drift(temperature, [1.0 - 1e-5 * t for t in temperature], 0, 70)
    assert rising[1] == pytest.approx(7e-4)
    assert falling[1] == pytest.approx(7e-4)
    assert rising[0] == pytest.approx(7e-4 / (1.00035 * 70) * 1e6)
    assert falling[0] == pytest.approx(7e-4 / (0.99965 * 70) * 1e6)


def test_box_drift_ignores_points_outside_its_range():
    temperature = [-40.0, 0.0, 35.0, 70.0, 125.0]
    tc_ppm, box = box_drift(temperature, [1.5, 1.0, 1.0, 1.0, 0.5], 0, 70)
    assert box == 0
    assert tc_ppm == 0


def test_box_drift_refuses_a_short_sweep_or_empty_range():
    temperature = [0.0, 35.0, 60.0]
    with pytest.raises(MeasureError):
        box_drift(temperature, [1.0, 1.0, 1.0], 0, 70)
    with pytest.raises(MeasureError):
        box_drift(temperature, [1.0, 1.0, 1.0], 30, 30)


# ---- Supply slope -------------------------------------------------------------

@pytest.mark.parametrize("slope", [12e-3, -12e-3])
def test_supply_slope_of_a_line_in_either_sign(slope):
    supply = [1.62 + 0.01 * k for k in range(37)]
    values = [1.2 + slope * (v - 1.8) for v in supply]
    assert supply_slope(supply, values, 1.62, 1.98) == pytest.approx(12e-3)


def test_supply_slope_takes_the_ends_of_its_span_only():
    supply = [1.6, 1.62, 1.8, 1.98, 2.0]
    assert supply_slope(supply, [1.0, 1.2, 1.5, 1.218, 0.0], 1.62, 1.98) == pytest.approx(0.05)
    assert supply_slope(supply, [1.0, 1.2, 1.5, 1.218, 0.0], 1.62, 1.8) == pytest.approx(0.3 / 0.18)


def test_supply_slope_refuses_a_span_past_the_sweep_or_reversed():
    supply = [1.62 + 0.01 * k for k in range(37)]
    values = [1.2] * len(supply)
    with pytest.raises(MeasureError):
        supply_slope(supply, values, 1.6, 1.98)
    with pytest.raises(MeasureError):
        supply_slope(supply, values, 1.98, 1.62)


# ---- Loop gain ---------------------------------------------------------------

def test_two_pole_phase_margin_and_unity_frequency():
    frequency = log_grid(0.1, 1e7, 20)
    unity, margin = two_pole_answer(100, 10, 1000)
    found_unity, found_margin = unity_crossing(frequency, two_pole(frequency, 100, 10, 1000))
    assert found_unity == pytest.approx(unity, rel=5e-3)
    assert found_margin == pytest.approx(margin, abs=0.1)


def test_a_doubled_or_inverted_gain_gives_another_margin():
    frequency = log_grid(0.1, 1e7, 20)
    _, margin = two_pole_answer(100, 10, 1000)
    gains = two_pole(frequency, 100, 10, 1000)
    assert unity_crossing(frequency, [2 * g for g in gains])[1] < margin - 5
    assert abs(unity_crossing(frequency, [-g for g in gains])[1] - margin) > 90


def test_tian_recovers_the_loop_gain_from_a_loaded_probe():
    frequency = log_grid(0.1, 1e7, 20)
    gains = two_pole(frequency, 100, 10, 1000)
    # Middlebrook's return ratios for a source to load impedance ratio r
    ratio = [0.3 / (1 + 1j * f / 5e3) for f in frequency]
    voltage_ratio = [t * (1 + r) + r for t, r in zip(gains, ratio)]
    current_ratio = [t * (1 + 1 / r) + 1 / r for t, r in zip(gains, ratio)]
    for found, true in zip(tian_loop_gain(voltage_ratio, current_ratio), gains):
        assert abs(found - true) < 1e-9 * abs(true)


def test_the_falling_crossing_is_taken_not_the_rising_one():
    frequency = log_grid(1, 1e7, 40)
    # band-pass: rises through 0 dB near 10 Hz, falls through it near 30 kHz
    gains = [100 * (1j * f / 1e3) / ((1 + 1j * f / 1e3) * (1 + 1j * f / 3e4)) for f in frequency]
    magnitude = [abs(g) for g in gains]
    assert magnitude[0] < 1
    unity, margin = unity_crossing(frequency, gains)
    assert unity > 1e4
    phase = 90 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 3e4))
    assert margin == pytest.approx(180 + phase, abs=0.1)


@pytest.mark.parametrize("slope, worst", [(-10, 180 - 90 - 10 * (3 + 2 / 3)), (10, 180 - 150 + 10 * 4 / 3)])
def test_the_worst_of_two_crossings_is_taken_in_either_order(slope, worst):
    # dB falls through 0 at log f = 4/3 and again at 3 + 2/3; the phase is
    # linear in log f, so both margins are exact
    points = [(0, 20), (2, -10), (3, 10), (5, -20), (6, -30)]
    log_frequency = [k / 20 for k in range(121)]
    gains = []
    for x in log_frequency:
        for (x0, d0), (x1, d1) in zip(points, points[1:]):
            if x0 <= x <= x1:
                level = d0 + (d1 - d0) * (x - x0) / (x1 - x0)
                break
        phase = -90 - 10 * x if slope < 0 else -150 + 10 * x
        gains.append(10 ** (level / 20) * cmath.exp(1j * math.radians(phase)))
    unity, margin = unity_crossing([10 ** x for x in log_frequency], gains)
    assert margin == pytest.approx(worst, abs=1e-6)
    assert math.log10(unity) == pytest.approx(3 + 2 / 3 if slope < 0 else 4 / 3, abs=1e-6)


def test_phase_stays_continuous_through_minus_180():
    gains = [cmath.exp(1j * math.radians(angle)) for angle in (-150, -170, -190, -300, -400)]
    assert unwrapped_phase(gains) == pytest.approx([-150, -170, -190, -300, -400])


def test_a_loop_that_never_crosses_unity_fails():
    frequency = log_grid(1, 1e6, 10)
    with pytest.raises(MeasureError):
        unity_crossing(frequency, [0.5 / (1 + 1j * f / 1e3) for f in frequency])
    with pytest.raises(MeasureError):
        unity_crossing(frequency, [1e9 / (1 + 1j * f / 1e3) for f in frequency])
    with pytest.raises(MeasureError):
        unity_crossing([0.0, 1.0], [10, 0.1])


# ---- Settling ----------------------------------------------------------------

@pytest.mark.parametrize("step", [0.1, -0.1])
def test_exponential_settling_from_either_side(step):
    tau = 10e-6
    start = 5e-6
    time = [k * 0.05e-6 for k in range(4001)]
    values = [1.2 + (step * math.exp(-(t - start) / tau) if t >= start else step) for t in time]
    assert settling_time(time, values, start, 1e-3) == pytest.approx(tau * math.log(100), abs=0.02e-6)
    assert settling_time(time, values, start, 2e-3) == pytest.approx(tau * math.log(50), abs=0.02e-6)


def test_settling_takes_the_last_entry_into_the_band():
    time = [0, 30e-6, 31e-6, 50e-6, 50.5e-6, 51e-6, 100e-6]
    values = [1.005, 1.005, 1.0, 1.0, 1.002, 1.0, 1.0]
    assert settling_time(time, values, 0.0, 1e-3) == pytest.approx(50.75e-6)
    assert settling_time(time, values, 0.0, 3e-3) == pytest.approx(30.4e-6)
    assert settling_time(time, values, 52e-6, 1e-3) == 0.0


def test_settling_that_never_ends_is_the_whole_window():
    time = [0, 1e-6, 2e-6]
    assert settling_time(time, [1.0, 1.1, 1.2], 0.5e-6, 1e-3, final=1.0) == pytest.approx(1.5e-6)


def test_settling_refuses_a_bad_band_or_start():
    with pytest.raises(MeasureError):
        settling_time([0, 1], [1, 1], 0, 0)
    with pytest.raises(MeasureError):
        settling_time([0, 1], [1, 1], 2, 1e-3)


# ---- Inputs ------------------------------------------------------------------

def test_read_point_reads_one_row(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vin  v(vtop)  v(vin)\n 1.2e+00  1.18e+00  1.2e+00\n")
    assert read_point(str(path)) == {"vin": 1.2, "v(vtop)": 1.18, "v(vin)": 1.2}


@pytest.mark.parametrize("text", ["", "a b\n", "a b\n1 2\n3 4\n", "a b\n1\n", "a b\n1 x\n", "a b\n1 inf\n"])
def test_read_point_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_point(str(path))
    with pytest.raises(MeasureError):
        read_point(str(tmp_path / "none.txt"))


def test_plan_line_wants_one_line_of_the_right_length():
    plan = {"ramp": [[15e-6, 1e-3]], "vector": [[1e-6, 1], [4e-6, 0]]}
    assert plan_line(plan, "ramp", 2) == [15e-6, 1e-3]
    for key, count in (("ramp", 1), ("vector", None), ("strobe", None)):
        with pytest.raises(MeasureError):
            plan_line(plan, key, count)
