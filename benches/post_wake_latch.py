#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_wake_latch.py   first decisions after a wake from sleep
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_plan, read_wave, report, supply_from_environment, value_at
from measure_analog import plan_line

# ---- Judged comparators ------------------------------------------------------
# comparator  type
JUDGED = {
    1:        "p",
    7:        "p",
    8:        "p",
    9:        "n",
    10:       "n",
    15:       "n",
}
RANGES = ("full", "fine")

# The taps are read this long ahead of the strobe's rising edge.
AHEAD = 5e-9


def placements(plan, name):
    """{comparator: (tap, input, expected q)} of one conversion, each judged comparator once."""
    if name not in plan:
        raise MeasureError(f"the plan has no '{name}' line")
    found = {}
    for values in plan[name]:
        if len(values) != 4 or values[3] not in (0, 1):
            raise MeasureError(f"a '{name}' line should hold a comparator, a tap, an input and an expected 0 or 1")
        comparator, tap, applied, expected = values
        comparator = int(comparator)
        if comparator in found:
            raise MeasureError(f"comparator {comparator} has two '{name}' lines")
        if (applied > tap) != bool(expected):
            raise MeasureError(f"comparator {comparator} in the {name} range expects {int(expected)} with its input "
                               f"{(applied - tap) * 1e3:+.3f} mV from its tap")
        found[comparator] = (tap, applied, int(expected))
    if set(found) != set(JUDGED):
        raise MeasureError(f"the {name} range places comparators {sorted(found)}, not {sorted(JUDGED)}")
    return found


def timing(plan):
    """(wake, strobe, check delays after the strobe), with the strobe after the wake."""
    wake = plan_line(plan, "wake", 1)[0]
    strobe = plan_line(plan, "strobe", 1)[0]
    checks = plan_line(plan, "check")
    if strobe <= wake:
        raise MeasureError(f"the strobe at {strobe * 1e6:.3f} us does not follow the wake at {wake * 1e6:.3f} us")
    if not checks or any(delay <= 0 for delay in checks):
        raise MeasureError("the checks must follow the strobe")
    return wake, strobe, checks


def decision_errors(wave, placed, strobe, checks, vdd):
    """{type: wrong or unresolved outputs at every check} of one conversion."""
    time = wave["time"]
    errors = {side: 0 for side in "pn"}
    for comparator, (_, _, expected) in placed.items():
        output = column(wave, f"v(q{comparator})")
        for delay in checks:
            level = value_at(time, output, strobe + delay)
            if 0.2 * vdd < level < 0.8 * vdd:
                errors[JUDGED[comparator]] += 1
                print(f"q{comparator} {delay * 1e6:.2f} us after the strobe: unresolved at {level:.3f} V")
            elif (level > vdd / 2) != bool(expected):
                errors[JUDGED[comparator]] += 1
                print(f"q{comparator} {delay * 1e6:.2f} us after the strobe: {int(level > vdd / 2)}, "
                      f"expected {int(expected)}")
    return errors


def overdrive(wave, placed, strobe):
    """Least input over or under the tap as the tap stands just ahead of the strobe."""
    time = wave["time"]
    least = None
    for comparator, (_, applied, expected) in placed.items():
        tap = value_at(time, column(wave, f"v(r{comparator})"), strobe - AHEAD)
        margin = applied - tap if expected else tap - applied
        least = margin if least is None else min(least, margin)
    return least


def tap_error(wave, placed, strobe):
    """Largest distance of a judged tap from its awake operating point just ahead of the strobe."""
    time = wave["time"]
    return max(abs(value_at(time, column(wave, f"v(r{comparator})"), strobe - AHEAD) - tap)
               for comparator, (tap, _, _) in placed.items())


def evaluate(waves, plan, vdd):
    _, strobe, checks = timing(plan)
    lsb = plan_line(plan, "lsb", 1)[0]
    if lsb <= 0:
        raise MeasureError(f"the LSB {lsb} is not positive")
    errors = {side: 0 for side in "pn"}
    least, worst, step = None, 0.0, None
    for name in RANGES:
        if name not in waves:
            raise MeasureError(f"no waveform of the {name}-range conversion was given")
        placed = placements(plan, name)
        found = decision_errors(waves[name], placed, strobe, checks, vdd)
        for side in errors:
            errors[side] += found[side]
        margin = overdrive(waves[name], placed, strobe)
        least = margin if least is None else min(least, margin)
        worst = max(worst, tap_error(waves[name], placed, strobe))
        nearest = min(abs(applied - tap) for tap, applied, _ in placed.values())
        step = nearest if step is None else min(step, nearest)
    return {"errors_p": errors["p"], "errors_n": errors["n"], "wake_errors": errors["p"] + errors["n"],
            "overdrive_min_mv": least * 1e3, "tap_error_max_mv": worst * 1e3, "step_mv": step * 1e3, "step_lsb": step / lsb,
            "vtop_full_mv": plan_line(plan, "vtop_full", 1)[0] * 1e3}


def evaluate_folder(folder, vdd):
    plan = read_plan(os.path.join(folder, "wake_plan.txt"))
    waves = {name: read_wave(os.path.join(folder, f"wake_{name}.txt")) for name in RANGES}
    return evaluate(waves, plan, vdd)


def main():
    report("post_wake_latch", lambda folder: evaluate_folder(folder, supply_from_environment()))

if __name__ == "__main__":
    main()
