#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_codes.py   wrong codes at the centres of both ranges
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, column, logic_level, read_plan, read_wave, report, supply_from_environment,
                     value_at)


def wrong_codes(wave, lines, vdd, what):
    """Reads that are not the planned range and code, printed one a line.

    valid is printed but not judged: in cont it stays low while every strobe
    changes the code, as every step of this bench does.
    """
    time = wave["time"]
    errors = 0
    for values in lines:
        if len(values) != 3:
            raise MeasureError(f"a plan line of the {what} should hold a time, a range and a code")
        when, range_planned, code_planned = values
        level = {name: logic_level(value_at(time, column(wave, f"v({name})"), when), vdd)
                 for name in ("valid", "range_q", "code0", "code1", "code2", "code3")}
        code = sum(level[f"code{k}"] << k for k in range(4))
        wrong = level["range_q"] != int(range_planned) or code != int(code_planned)
        errors += wrong
        if wrong:
            print(f"{what} at {when * 1e6:.2f} us: valid {level['valid']} range {level['range_q']} code {code}, "
                  f"planned range {int(range_planned)} code {int(code_planned)}")
    return errors


def evaluate(wave, plan, vdd):
    for key in ("step", "outside"):
        if key not in plan:
            raise MeasureError(f"the plan has no '{key}' line")
    centre_errors = wrong_codes(wave, plan["step"], vdd, "centre")
    outside_errors = wrong_codes(wave, plan["outside"], vdd, "input outside the range")
    return {"code_errors": centre_errors + outside_errors, "centres": len(plan["step"]),
            "outside_steps": len(plan["outside"]), "outside_errors": outside_errors}


def main():
    report("post_codes", lambda folder: evaluate(read_wave(os.path.join(folder, "codes_wave.txt")),
                                                 read_plan(os.path.join(folder, "codes_plan.txt")),
                                                 supply_from_environment()))

if __name__ == "__main__":
    main()
