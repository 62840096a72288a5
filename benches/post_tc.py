#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_tc.py   box-method drift of vref and vtop
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_plan, read_wave, report
from measure_analog import box_drift, plan_line, read_point, supply_slope


def evaluate(sweep, plan, point, line):
    temperature = sweep["time"]
    low, high = plan_line(plan, "range", 2)
    tc_ppm, box = box_drift(temperature, column(sweep, "v(vref)"), low, high)
    vtop_tc_ppm, vtop_box = box_drift(temperature, column(sweep, "v(vtop)"), low, high)
    supply_low, supply_high = plan_line(plan, "line", 2)
    vtop_line = supply_slope(line["time"], column(line, "v(vtop)"), supply_low, supply_high)
    for name in ("v(vref)", "v(vtop)"):
        if name not in point:
            raise MeasureError(f"the operating point has no {name}")
    return {"tc_ppm": tc_ppm, "box_mv": box * 1000, "vtop_tc_ppm": vtop_tc_ppm, "vtop_box_mv": vtop_box * 1000,
            "vtop_line_mv_per_v": vtop_line * 1000, "vref_mv": point["v(vref)"] * 1000,
            "vtop_mv": point["v(vtop)"] * 1000}


def main():
    report("post_tc", lambda folder: evaluate(read_wave(os.path.join(folder, "tc_sweep.txt")),
                                              read_plan(os.path.join(folder, "tc_plan.txt")),
                                              read_point(os.path.join(folder, "tc_op.txt")),
                                              read_wave(os.path.join(folder, "tc_line.txt"))))

if __name__ == "__main__":
    main()
