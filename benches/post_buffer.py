#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_buffer.py   buffer wake settling, offset and phase margin
# ----------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_plan, read_wave, report, value_at
from measure_analog import (band_entry, complex_column, gain_db, plan_line, read_point, slowest, tian_loop_gain,
                            unity_crossing)

BAND_V = 1e-3
JUDGED_PAST_STROBE_S = 2e-6
VTOP_TAP = 32
PORTS = range(1, 16)

# Files of each range: wake transient and awake operating point (fine = 0, 1)
RUNS = {0: ("buffer_wake_full.txt", "buffer_op.txt"),
        1: ("buffer_wake_fine.txt", "buffer_op_fine.txt")}
RANGE_NAMES = {0: "full", 1: "fine"}

CONTROL = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "rtl", "ctrl.sv")


# ---- Strobe from the control ------------------------------------------------

def verilog_number(text):
    """Value of a plain or based Verilog integer literal (4, 3'd3, 3'b011, 'h3)."""
    text = text.strip()
    if re.fullmatch(r"[0-9][0-9_]*", text):
        return int(text.replace("_", ""))
    match = re.fullmatch(r"([0-9]*)\s*'\s*[sS]?([bBoOdDhH])\s*([0-9a-fA-F][0-9a-fA-F_]*)", text)
    if not match:
        raise MeasureError(f"'{text}' is not an integer literal")
    width, base, digits = match.groups()
    try:
        value = int(digits.replace("_", ""), {"b": 2, "o": 8, "d": 10, "h": 16}[base.lower()])
    except ValueError:
        raise MeasureError(f"'{text}' has a digit outside its base")
    if width and (int(width) == 0 or value >= 2 ** int(width)):
        raise MeasureError(f"'{text}' does not fit in {width} bits")
    return value


def strobe_cycles(control):
    """Clock cycles from the wake edge to the edge on which the first strobe rises.

    wake is awake, or awake & ~quiet, where quiet only ends a conversion half a
    period early and is low whenever awake rises; either rises on the edge of
    cycle 0. strobe_enable is set on the edge at which step equals STROBE_SET.
    The clock gate passes the next high half, so the strobe rises on the edge of
    cycle STROBE_SET + 1. Any other form of the sequence is refused, because
    the count would be wrong.
    """
    code = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", control, flags=re.S))
    if not re.search(r"\bassign\s+wake\s*=\s*awake\s*(&\s*~\s*quiet\s*)?;", code):
        raise MeasureError("the control no longer assigns wake = awake or wake = awake & ~quiet")
    if not re.search(r"\bif\s*\(\s*step\s*==\s*STROBE_SET\s*\)\s*strobe_enable\s*<=\s*1'b1\s*;", code):
        raise MeasureError("the control no longer sets strobe_enable when step == STROBE_SET")
    values = []
    for statement in re.findall(r"\blocalparam\b([^;]*);", code):
        for declaration in statement.split(","):
            name, equals, value = declaration.partition("=")
            if re.search(r"\bSTROBE_SET\s*$", name):
                if not equals:
                    raise MeasureError("the localparam STROBE_SET has no value")
                values.append(value)
    if len(values) != 1:
        raise MeasureError(f"the control declares the localparam STROBE_SET {len(values)} times")
    step = verilog_number(values[0])
    if step < 1:
        raise MeasureError(f"STROBE_SET = {step} is never reached, because step counts from 1")
    return step + 1


def read_control(path):
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def strobe_time(plan, control):
    """Time after the wake edge at which the control's first strobe rises."""
    period = plan_line(plan, "clock", 1)[0]
    if period <= 0:
        raise MeasureError(f"the clock period {period} is not positive")
    return strobe_cycles(control) * period


# ---- Wake settling ----------------------------------------------------------

def tap_number(port, fine):
    """Ladder tap that comparator port r<port> selects in a range."""
    return 16 + port if fine else 2 * port


def judged_nodes(fine):
    """{column: ladder tap} of vtop and the fifteen comparator ports."""
    return {"v(vtop)": VTOP_TAP, **{f"v(r{port})": tap_number(port, fine) for port in PORTS}}


def operating_value(point, name, fine):
    if name not in point:
        raise MeasureError(f"the awake operating point of the {RANGE_NAMES[fine]} range has no {name}")
    return point[name]


def wake_settling(waves, points, wake, stop):
    """((tap, fine), time) of the node that enters its 1 mV band last.

    Each wave is judged from wake to its end, which must reach stop.
    """
    times = {}
    for fine in RUNS:
        wave = waves[fine]
        if wave["time"][-1] < stop:
            raise MeasureError(f"the {RANGE_NAMES[fine]} range's wake ends at {wave['time'][-1]:.4g} s, "
                               f"before {stop:.4g} s")
        for name, tap in judged_nodes(fine).items():
            final = operating_value(points[fine], name, fine)
            try:
                times[tap, fine] = band_entry(wave["time"], column(wave, name), wake, final, BAND_V)
            except MeasureError as error:
                raise MeasureError(f"{RANGE_NAMES[fine]} range, tap {tap} ({name}): {error}")
    return slowest(times)


def reference_figures(waves, points, wake, strobe):
    """(vref error at the strobe, largest dip below the operating point), both in volts.

    Of the two ranges, the error of larger size and the deeper dip are kept.
    """
    errors, dips = [], []
    for fine in RUNS:
        time, vref = waves[fine]["time"], column(waves[fine], "v(vin)")
        final = operating_value(points[fine], "v(vin)", fine)
        errors.append(value_at(time, vref, wake + strobe) - final)
        inside = [value for when, value in zip(time, vref) if when >= wake] + [value_at(time, vref, wake)]
        dips.append(final - min(inside))
    return max(errors, key=abs), max(dips)


# ---- Loop gain --------------------------------------------------------------

def loop_gain(wave):
    link = complex_column(wave, "lnk")
    feedback = complex_column(wave, "fb")
    current = [-value for value in complex_column(wave, "itian")]
    if any(value == 0 for value in feedback) or any(value == 0 for value in current):
        raise MeasureError("a Tian return ratio divides by zero")
    return_v = [-near / far for near, far in zip(link, feedback)]
    return_i = [(1 - share) / share for share in current]
    return tian_loop_gain(return_v, return_i)


# ---- Figures ----------------------------------------------------------------

def evaluate(waves, points, plan, ac_wave, control):
    """Figures from the two wake transients and operating points {fine: ...}, the plan, the loop and the RTL."""
    full_point = points[0]
    for name in ("v(vtop)", "v(vin)"):
        operating_value(full_point, name, 0)
    gains = loop_gain(ac_wave)
    wake = plan_line(plan, "wake", 1)[0]
    strobe = strobe_time(plan, control)
    (tap, fine), settle = wake_settling(waves, points, wake, wake + strobe + JUDGED_PAST_STROBE_S)
    vref_error, vref_dip = reference_figures(waves, points, wake, strobe)
    results = {"settle_us": settle * 1e6,
               "slowest_tap_number": tap,
               "slowest_range": fine,
               "strobe_us": strobe * 1e6,
               "strobe_margin_us": (strobe - settle) * 1e6,
               "vref_strobe_error_mv": vref_error * 1e3,
               "vref_dip_mv": vref_dip * 1e3,
               "vtop_offset_mv": (full_point["v(vtop)"] - full_point["v(vin)"]) * 1e3,
               "dc_gain_db": gain_db(gains[0])}
    unity_hz, margin = unity_crossing(ac_wave["time"], gains)
    results["phase_margin_deg"] = margin
    results["unity_mhz"] = unity_hz / 1e6
    return results


def main():
    def compute(folder):
        waves = {fine: read_wave(os.path.join(folder, wave)) for fine, (wave, _) in RUNS.items()}
        points = {fine: read_point(os.path.join(folder, point)) for fine, (_, point) in RUNS.items()}
        return evaluate(waves, points, read_plan(os.path.join(folder, "buffer_plan.txt")),
                        read_wave(os.path.join(folder, "buffer_ac.txt")), read_control(CONTROL))

    report("post_buffer", compute)


if __name__ == "__main__":
    main()
