#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_whole.py   currents, wake time and codes of the whole bench
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, average, column, crossings, extreme_deviation, logic_level, read_plan,
                     read_wave, report, supply_from_environment, value_at)

# the code is read this long after valid rises
READ_DELAY = 200e-9

# the return to sleep is judged on the current averaged over one clock period
CLOCK_PERIOD = 1e-6
ASLEEP_BAND = 0.10
STEP = 20e-9


def read_code(wave, when, vdd):
    time = wave["time"]
    bits = [logic_level(value_at(time, column(wave, f"v(code{k})"), when), vdd) for k in range(4)]
    return sum(bit << k for k, bit in enumerate(bits)), logic_level(value_at(time, column(wave, "v(range_q)"), when), vdd)


def return_to_sleep(time, current, start, stop, asleep):
    """First instant after start from which one clock period of current averages within the band of asleep."""
    when = start
    while when + CLOCK_PERIOD <= stop:
        if abs(average(time, current, when, when + CLOCK_PERIOD) - asleep) <= ASLEEP_BAND * asleep:
            return when
        when += STEP
    raise MeasureError(f"the supply current does not return to within {ASLEEP_BAND:.0%} of its asleep "
                       f"{asleep * 1e6:.3f} uA between {start * 1e6:.3f} and {stop * 1e6:.3f} us")


def evaluate(wave, plan, vdd):
    time = wave["time"]
    end = time[-1]
    half = vdd / 2
    current = column(wave, "isup")
    enable = column(wave, "v(en)")
    valid = column(wave, "v(valid)")
    busy = column(wave, "v(busy)")
    vref = column(wave, "v(xdut.vref)")
    wake = column(wave, "v(xdut.wake)")
    strobe = column(wave, "v(xdut.strobe)")

    for key in ("sleep", "conversion"):
        if key not in plan:
            raise MeasureError(f"the plan has no '{key}' line")
    sleep_from, sleep_to = plan["sleep"][0]
    conversions = plan["conversion"]
    # conversions whose en rises at the phase that gives the highest average
    late = set()
    if len(plan.get("late", [])) > 1:
        raise MeasureError("the plan names more than one late conversion")
    for (number,) in plan.get("late", []):
        if number != int(number) or not 0 < number < len(conversions):
            raise MeasureError(f"the plan's late conversion {number:g} is not one of conversions 1 to {len(conversions) - 1}")
        late.add(int(number))

    starts = crossings(time, enable, half, rising=True, start=sleep_to)
    if len(starts) != len(conversions):
        raise MeasureError(f"{len(starts)} rising edges of en after the sleep window, {len(conversions)} planned")

    asleep = average(time, current, sleep_from, sleep_to)
    results = {"i_sleep_ua": asleep * 1e6}
    errors = 0
    wake_times = []
    excursions = []
    strobe_errors = []
    for index, ((range_planned, code_planned), t_en) in enumerate(zip(conversions, starts)):
        window_end = starts[index + 1] if index + 1 < len(starts) else end
        rises = crossings(time, valid, half, rising=True, start=t_en, stop=window_end)
        falls = crossings(time, busy, half, rising=False, start=t_en, stop=window_end)
        t_sleep = falls[0] if falls else window_end
        if index == 0 or index in late:
            # the first conversion at en's present phase, a late one at en's worst
            suffix = "" if index == 0 else "_late"
            t_asleep = return_to_sleep(time, current, t_sleep, window_end, asleep)
            drawn = average(time, current, t_en, t_asleep)
            results[f"i_avg{suffix}_ua"] = drawn * 1e6
            results[f"energy{suffix}_pj"] = (drawn - asleep) * (t_asleep - t_en) * vdd * 1e12
            results[f"t_asleep{suffix}_us"] = (t_asleep - t_en) * 1e6
        if index == 0:
            woken = crossings(time, wake, half, rising=True, start=t_en, stop=t_sleep)
            if not woken:
                raise MeasureError(f"wake does not rise between en at {t_en * 1e6:.3f} us and busy's fall")
            slept = crossings(time, wake, half, rising=False, start=woken[0], stop=window_end)
            if not slept:
                raise MeasureError(f"wake does not fall after it rose at {woken[0] * 1e6:.3f} us")
            results["i_awake_ua"] = average(time, current, woken[0], slept[0]) * 1e6
        before = value_at(time, vref, t_en)
        excursions.append(extreme_deviation(time, vref, t_en, t_sleep, before))
        strobes = crossings(time, strobe, half, rising=True, start=t_en, stop=t_sleep)
        if not strobes:
            raise MeasureError(f"no strobe between en at {t_en * 1e6:.3f} us and busy's fall")
        strobe_errors.append(value_at(time, vref, strobes[0]) - before)

        if not rises or rises[0] + READ_DELAY > window_end:
            errors += 1
            wake_times.append(window_end - t_en)
            print(f"conversion {index}: no valid code after en at {t_en * 1e6:.3f} us")
            continue
        wake_times.append(rises[0] - t_en)
        code, range_read = read_code(wave, rises[0] + READ_DELAY, vdd)
        wrong = code != int(code_planned) or range_read != int(range_planned)
        errors += wrong
        print(f"conversion {index}: range {range_read} code {code}, planned range {int(range_planned)} "
              f"code {int(code_planned)}, valid {wake_times[-1] * 1e6:.3f} us after en{' WRONG' if wrong else ''}")

    results["t_valid_us"] = max(wake_times) * 1e6
    results["code_errors"] = errors
    results["vref_excursion_mv"] = max(excursions) * 1e3
    # vref at the first strobe of each conversion against its value at en, the larger in size with its sign
    results["vref_strobe_error_mv"] = max(strobe_errors, key=abs) * 1e3
    return results


def main():
    report("post_whole", lambda folder: evaluate(read_wave(os.path.join(folder, "whole_wave.txt")),
                                                 read_plan(os.path.join(folder, "whole_plan.txt")),
                                                 supply_from_environment()))

if __name__ == "__main__":
    main()
