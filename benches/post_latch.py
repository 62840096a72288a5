#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_latch.py   comparator decisions, offset and decision time
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, column, crossings, logic_level, read_plan, read_wave, report,
                     supply_from_environment, value_at)
from measure_analog import plan_line
from measure_comp import offsets

# ---- Judged comparators ------------------------------------------------------
# comparator  type  tap of 32
JUDGED = {
    1:        ("p", 2),
    8:        ("p", 24),
    9:        ("n", 18),
    15:       ("n", 31),
}
SEARCHED = {"p": 8, "n": 15}

# The taps are read this long ahead of a strobe's rising edge.
AHEAD = 5e-9


def taps(plan):
    """{comparator: tap voltage} from the operating points."""
    if "tap" not in plan:
        raise MeasureError("the plan has no 'tap' line")
    found = {}
    for values in plan["tap"]:
        if len(values) != 2:
            raise MeasureError("a 'tap' line should hold a comparator and a voltage")
        comparator = int(values[0])
        if comparator in found:
            raise MeasureError(f"comparator {comparator} has two 'tap' lines")
        found[comparator] = values[1]
    if set(found) != set(JUDGED):
        raise MeasureError(f"the taps of comparators {sorted(found)} differ from those judged {sorted(JUDGED)}")
    return found


def vectors(plan, comparator):
    """[(start, expected q, input minus tap), ...] of one comparator, at least two."""
    key = f"vector_{comparator}"
    if key not in plan:
        raise MeasureError(f"the plan has no '{key}' line")
    for index, vector in enumerate(plan[key]):
        if len(vector) != 3 or vector[1] not in (0, 1):
            raise MeasureError(f"{key} {index} should be a start time, an expected 0 or 1 and an input step")
        if (vector[2] > 0) != bool(vector[1]):
            raise MeasureError(f"{key} {index} expects {int(vector[1])} with the input {vector[2]:+g} V from its tap")
    if len(plan[key]) < 2:
        raise MeasureError(f"comparator {comparator} has fewer than two vectors")
    return plan[key]


def decision_errors(wave, plan, vdd, comparator):
    """Wrong or unresolved outputs of one comparator at every check instant of its vectors."""
    time = wave["time"]
    checks = plan_line(plan, "check")
    output = column(wave, f"v(q{comparator})")
    errors = 0
    for index, (start, expected, _) in enumerate(vectors(plan, comparator)):
        for delay in checks:
            when = start + delay
            level = value_at(time, output, when)
            if 0.2 * vdd < level < 0.8 * vdd:
                errors += 1
                print(f"q{comparator} vector {index} at {when * 1e6:.2f} us: unresolved at {level:.3f} V")
            elif (level > vdd / 2) != bool(expected):
                errors += 1
                print(f"q{comparator} vector {index} at {when * 1e6:.2f} us: {int(level > vdd / 2)}, "
                      f"expected {int(expected)}")
    return errors


def strobe_edges(plan, start, stop):
    first, period = plan_line(plan, "strobe", 2)
    if period <= 0:
        raise MeasureError(f"strobe period {period} is not positive")
    edges = []
    edge = first
    while edge < stop:
        if edge > start:
            edges.append(edge)
        edge += period
    return edges


def overdrive(wave, plan, found):
    """Least input over or under the tap as it stands just ahead of each strobe of every vector."""
    time = wave["time"]
    least = None
    for comparator in JUDGED:
        tap = column(wave, f"v(r{comparator})")
        judged = vectors(plan, comparator)
        spacing = judged[1][0] - judged[0][0]
        for start, expected, step in judged:
            edges = strobe_edges(plan, start, start + spacing)
            if not edges:
                raise MeasureError(f"no strobe judges comparator {comparator} in its vector from {start * 1e6:.2f} us")
            for edge in edges:
                margin = found[comparator] + step - value_at(time, tap, edge - AHEAD)
                margin = margin if expected else -margin
                least = margin if least is None else min(least, margin)
    return least


def tap_shift(wave, plan, found):
    """Largest move of a searched tap from its operating point just ahead of the search's strobes."""
    time = wave["time"]
    decide = plan_line(plan, "decide", 1)[0]
    worst = 0.0
    for comparator in SEARCHED.values():
        judged = vectors(plan, comparator)
        edges = strobe_edges(plan, 2 * judged[-1][0] - judged[-2][0], decide + AHEAD)
        if not edges:
            raise MeasureError(f"no strobe searches comparator {comparator}")
        tap = column(wave, f"v(r{comparator})")
        for edge in edges:
            worst = max(worst, abs(value_at(time, tap, edge - AHEAD) - found[comparator]))
    return worst


def decision_time(wave, plan, vdd, comparator):
    """Time from the last strobe's edge to q rising, 1 mV over the threshold found."""
    time = wave["time"]
    decide = plan_line(plan, "decide", 1)[0]
    output = column(wave, f"v(q{comparator})")
    try:
        before = logic_level(value_at(time, output, decide - AHEAD), vdd)
    except MeasureError as error:
        raise MeasureError(f"q{comparator} ahead of the last strobe: {error}")
    if before:
        raise MeasureError(f"q{comparator} is already high ahead of the last strobe, 3 mV under the threshold")
    rises = crossings(time, output, vdd / 2, rising=True, start=decide)
    if not rises:
        raise MeasureError(f"q{comparator} never rises 1 mV over the threshold")
    return rises[0] - decide


def evaluate(wave, plan, vdd):
    found = taps(plan)
    errors = {side: 0 for side in "pn"}
    for comparator, (side, _) in JUDGED.items():
        errors[side] += decision_errors(wave, plan, vdd, comparator)
    results = {"errors_p": errors["p"], "errors_n": errors["n"], "latch_errors": errors["p"] + errors["n"]}
    for side, comparator in SEARCHED.items():
        threshold = offsets(plan, side, vdd)[comparator]
        results[f"offset_{side}_mv"] = threshold * 1e3
        results[f"t_decide_{side}_ns"] = decision_time(wave, plan, vdd, comparator) * 1e9
    results["overdrive_min_mv"] = overdrive(wave, plan, found) * 1e3
    results["tap_shift_search_mv"] = tap_shift(wave, plan, found) * 1e3
    for comparator, (_, number) in JUDGED.items():
        results[f"tap{number}_mv"] = found[comparator] * 1e3
    results["vtop_full_mv"] = plan_line(plan, "vtop_full", 1)[0] * 1e3
    results["vtop_fine_mv"] = plan_line(plan, "vtop_fine", 1)[0] * 1e3
    vbn, vbp_drop = plan_line(plan, "bias", 2)
    results["vbn_mv"] = vbn * 1e3
    results["vbp_drop_mv"] = vbp_drop * 1e3
    return results


def main():
    report("post_latch", lambda folder: evaluate(read_wave(os.path.join(folder, "latch_wave.txt")),
                                                 read_plan(os.path.join(folder, "latch_plan.txt")),
                                                 supply_from_environment()))

if __name__ == "__main__":
    main()
