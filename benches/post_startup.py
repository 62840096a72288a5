#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_startup.py   bandgap settling after a supply ramp or dropout
# ----------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_plan, read_wave, report, value_at
from measure_analog import plan_line, settling_time

BAND_V = 1e-3
FINAL_LOW_V = 1.15
FINAL_HIGH_V = 1.30
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2)]


def evaluate(wave, plan, ramp_expected=None):
    time = wave["time"]
    vref = column(wave, "v(vref)")
    ramp = plan_line(plan, "ramp", 1)[0]
    window = plan_line(plan, "window", 1)[0]
    if ramp_expected is not None and abs(ramp - ramp_expected) > 1e-6 * ramp_expected:
        raise MeasureError(f"the run's plan has a {ramp:.4g} s ramp, the run was set up for {ramp_expected:.4g} s")
    if time[-1] < ramp + window * (1 - 1e-6):
        raise MeasureError(f"the transient stops at {time[-1]:.4g} s, before the window ends")

    # A core that ends outside its window has not started properly, so it
    # reports the whole window and fails the row.
    final = vref[-1]
    if FINAL_LOW_V <= final <= FINAL_HIGH_V:
        settle = settling_time(time, vref, ramp, BAND_V, final)
    else:
        settle = window
    return {"final_mv": final * 1000, "settle_us": settle * 1e6}


def evaluate_dropout(wave, plan):
    """Settling after the supply returns, against vref settled before it fell.

    The run starts from the operating point at the corner's supply, so the
    sample just before the fall is the settled reference. A vref that ends more
    than the band away from it has not recovered and reports the whole window.
    """
    time = wave["time"]
    vref = column(wave, "v(vref)")
    fall = plan_line(plan, "fall", 1)[0]
    ramp = plan_line(plan, "ramp", 1)[0]
    hold = plan_line(plan, "hold", 1)[0]
    window = plan_line(plan, "window", 1)[0]
    back = fall + ramp + hold + ramp
    if time[-1] < back + window * (1 - 1e-6):
        raise MeasureError(f"the transient stops at {time[-1]:.4g} s, before the window ends")
    if time[0] > 0 or fall <= time[1]:
        raise MeasureError("the wave holds no settled sample before the supply falls")

    before = value_at(time, vref, fall)
    if not FINAL_LOW_V <= before <= FINAL_HIGH_V:
        raise MeasureError(f"vref is {before:.4g} V before the dropout, so the operating point has not started")
    final = vref[-1]
    if abs(final - before) <= BAND_V:
        settle = settling_time(time, vref, back, BAND_V, before)
    else:
        settle = window
    return {"before_mv": before * 1000, "final_mv": final * 1000, "settle_us": settle * 1e6}


def main():
    if sys.argv[1:] == ["dropout"]:
        report("post_startup", lambda folder: evaluate_dropout(read_wave(os.path.join(folder, "dropout_wave.txt")),
                                                               read_plan(os.path.join(folder, "dropout_plan.txt"))))
        return
    if sys.argv[1:]:
        raise SystemExit(f"post_startup: unknown mode {' '.join(sys.argv[1:])}")
    ramp_text = os.environ.get("SIGNOFF_TRAMP")
    report("post_startup", lambda folder: evaluate(read_wave(os.path.join(folder, "startup_wave.txt")),
                                                   read_plan(os.path.join(folder, "startup_plan.txt")),
                                                   spice_number(ramp_text) if ramp_text else None))

if __name__ == "__main__":
    main()
