#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_buffer.py   buffer wake settling, offset and phase margin
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_plan, read_wave, report
from measure_analog import (complex_column, gain_db, plan_line, read_point, settling_time, tian_loop_gain,
                            unity_crossing)

BAND_V = 1e-3

# The control raises wake on the clock edge of cycle 0 and strobes in the high
# half that follows the edge of cycle 4.
STROBE_CYCLES = 4


def wake_settling(wave, plan):
    """Time after the wake edge until both vtop and tap 3 stay in their band."""
    time = wave["time"]
    wake = plan_line(plan, "wake", 1)[0]
    return max(settling_time(time, column(wave, name), wake, BAND_V) for name in ("v(vtop)", "v(r3)"))


def strobe_time(plan):
    """Time after the wake edge at which the control's first strobe rises."""
    period = plan_line(plan, "clock", 1)[0]
    if period <= 0:
        raise MeasureError(f"the clock period {period} is not positive")
    return STROBE_CYCLES * period


def loop_gain(wave):
    link = complex_column(wave, "lnk")
    feedback = complex_column(wave, "fb")
    current = [-value for value in complex_column(wave, "itian")]
    if any(value == 0 for value in feedback) or any(value == 0 for value in current):
        raise MeasureError("a Tian return ratio divides by zero")
    return_v = [-near / far for near, far in zip(link, feedback)]
    return_i = [(1 - share) / share for share in current]
    return tian_loop_gain(return_v, return_i)


def evaluate(wake_wave, plan, point, ac_wave):
    for name in ("v(vtop)", "v(vin)"):
        if name not in point:
            raise MeasureError(f"the operating point has no {name}")
    gains = loop_gain(ac_wave)
    settle_us = wake_settling(wake_wave, plan) * 1e6
    strobe_us = strobe_time(plan) * 1e6
    results = {"settle_us": settle_us,
               "strobe_us": strobe_us,
               "strobe_margin_us": strobe_us - settle_us,
               "vtop_offset_mv": (point["v(vtop)"] - point["v(vin)"]) * 1e3,
               "dc_gain_db": gain_db(gains[0])}
    unity_hz, margin = unity_crossing(ac_wave["time"], gains)
    results["phase_margin_deg"] = margin
    results["unity_mhz"] = unity_hz / 1e6
    return results


def main():
    report("post_buffer", lambda folder: evaluate(read_wave(os.path.join(folder, "buffer_wake.txt")),
                                                  read_plan(os.path.join(folder, "buffer_plan.txt")),
                                                  read_point(os.path.join(folder, "buffer_op.txt")),
                                                  read_wave(os.path.join(folder, "buffer_ac.txt"))))

if __name__ == "__main__":
    main()
