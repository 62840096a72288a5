#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_offset.py   offset mean and sigma of both comparator types
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_plan, read_wave, report, supply_from_environment, value_at
from measure_analog import plan_line
from measure_comp import mean_and_sigma, offsets, search_settings

SIDES = ("p", "n")

# The taps are read this long ahead of each strobe's rising edge.
AHEAD = 5e-9


def check_pauses(plan):
    """Every strobe's outputs must be read once, after its decision and before the next strobe."""
    _, strobes = search_settings(plan)
    first, period = plan_line(plan, "strobe", 2)
    if period <= 0:
        raise MeasureError(f"strobe period {period} is not positive")
    if "pause" not in plan:
        raise MeasureError("the plan has no 'pause' line")
    pauses = plan["pause"]
    if [int(values[0]) for values in pauses] != list(range(1, strobes + 1)):
        raise MeasureError(f"the pauses should be those of strobes 1 to {strobes} in order")
    for strobe, when in pauses:
        edge = first + (strobe - 1) * period
        if not edge + 0.25 * period < when < edge + period - AHEAD:
            raise MeasureError(f"strobe {int(strobe)} was read at {when * 1e6:.3f} us, outside its period "
                               f"from {edge * 1e6:.3f} us")


def tap_shift(wave, plan):
    """Largest move of any tap from its operating point, just ahead of every strobe."""
    _, strobes = search_settings(plan)
    first, period = plan_line(plan, "strobe", 2)
    time = wave["time"]
    taps = [name for name in wave if name.startswith("v(t")]
    if not taps:
        raise MeasureError("the tap record has no tap column")
    worst = 0.0
    for name in taps:
        rest = wave[name][0]
        for strobe in range(1, strobes + 1):
            when = first + (strobe - 1) * period - AHEAD
            worst = max(worst, abs(value_at(time, wave[name], when) - rest))
    return worst


def evaluate(plan, vdd):
    results = {}
    for side in SIDES:
        found = offsets(plan, side, vdd)
        values = [found[instance] * 1e3 for instance in sorted(found)]
        print(f"comp_{side} offsets (mV): " + " ".join(f"{value:+.2f}" for value in values))
        mean, sigma = mean_and_sigma(values)
        results[f"offset_{side}_mean_mv"] = mean
        results[f"offset_{side}_sigma_mv"] = sigma
        results[f"offset_{side}_spread_mv"] = max(values) - min(values)
        results[f"offset_{side}_draws"] = len(values)
    return results


def chain(plan):
    """Ladder top and bias lines at the operating point."""
    vbn, vbp_drop = plan_line(plan, "bias", 2)
    return {"vtop_mv": plan_line(plan, "vtop", 1)[0] * 1e3, "vbn_mv": vbn * 1e3, "vbp_drop_mv": vbp_drop * 1e3}


def evaluate_folder(folder, vdd):
    plan = read_plan(os.path.join(folder, "offset_plan.txt"))
    check_pauses(plan)
    results = evaluate(plan, vdd)
    results.update(chain(plan))
    results["tap_shift_max_mv"] = tap_shift(read_wave(os.path.join(folder, "offset_taps.txt")), plan) * 1e3
    return results


def main():
    report("post_offset", lambda folder: evaluate_folder(folder, supply_from_environment()))

if __name__ == "__main__":
    main()
