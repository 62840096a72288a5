#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_offset.py   offset mean and sigma of both comparator types
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import read_plan, report, supply_from_environment
from measure_comp import mean_and_sigma, offsets

SIDES = ("p", "n")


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


def main():
    report("post_offset", lambda folder: evaluate(read_plan(os.path.join(folder, "offset_plan.txt")),
                                                  supply_from_environment()))

if __name__ == "__main__":
    main()
