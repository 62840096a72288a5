# ----------------------------------------------------------------------------
# measure_comp.py   comparator threshold searches replayed from their records
# ----------------------------------------------------------------------------
import math

from measure import MeasureError, logic_level
from measure_analog import plan_line

# The deck prints its numbers with six significant digits, so a recorded input
# near 1 V can lie 5 uV from the one the search asked for.
PRINT_TOLERANCE = 20e-6


def search_settings(plan):
    """(span, strobes) of the plan's 'search' line."""
    span, strobes = plan_line(plan, "search", 2)
    if span <= 0:
        raise MeasureError(f"search span {span} is not positive")
    if strobes < 1 or strobes != int(strobes):
        raise MeasureError(f"search strobe count {strobes} is not a whole positive number")
    return span, int(strobes)


def taps_of(plan, key):
    """{instance: tap voltage} from lines 'key instance tap'."""
    if key not in plan:
        raise MeasureError(f"the plan has no '{key}' line")
    taps = {}
    for values in plan[key]:
        if len(values) != 2:
            raise MeasureError(f"a '{key}' line should hold an instance and a tap voltage")
        instance = int(values[0])
        if instance in taps:
            raise MeasureError(f"instance {instance} has two '{key}' lines")
        taps[instance] = values[1]
    return taps


def steps_of(plan, key):
    """{instance: [(strobe, input, output), ...]} from lines 'key strobe instance input output'."""
    if key not in plan:
        raise MeasureError(f"the plan has no '{key}' line")
    steps = {}
    for values in plan[key]:
        if len(values) != 4:
            raise MeasureError(f"a '{key}' line should hold a strobe, an instance, an input and an output")
        strobe, instance, applied, output = values
        steps.setdefault(int(instance), []).append((int(strobe), applied, output))
    return steps


def replay(tap, steps, span, strobes, vdd):
    """Threshold minus tap of one comparator from its successive approximation.

    The search starts on [tap - span/2, tap + span/2] and strobes at the middle
    of what is left. q = 1 means the input was above the threshold, so the
    upper bound comes down to that input.
    """
    if [strobe for strobe, _, _ in steps] != list(range(1, strobes + 1)):
        raise MeasureError(f"the search should hold strobes 1 to {strobes} in order")
    low, high = -span / 2, span / 2
    for strobe, applied, output in steps:
        middle = (low + high) / 2
        if abs(applied - tap - middle) > PRINT_TOLERANCE:
            raise MeasureError(f"strobe {strobe} was made at {(applied - tap) * 1e3:+.3f} mV from the tap, "
                               f"where the search asks for {middle * 1e3:+.3f} mV")
        try:
            above = logic_level(output, vdd)
        except MeasureError as error:
            raise MeasureError(f"strobe {strobe} left q unresolved: {error}")
        if above:
            high = middle
        else:
            low = middle
    if low <= -span / 2 or high >= span / 2:
        raise MeasureError(f"the threshold lies at or beyond the edge of the {span * 1e3:.0f} mV search")
    return (low + high) / 2


def offsets(plan, side, vdd):
    """{instance: offset in volts} of every instance under the keys tap_SIDE and step_SIDE."""
    span, strobes = search_settings(plan)
    taps = taps_of(plan, f"tap_{side}")
    steps = steps_of(plan, f"step_{side}")
    if set(steps) != set(taps):
        raise MeasureError(f"the {side} instances with steps {sorted(steps)} differ from those with taps "
                           f"{sorted(taps)}")
    found = {}
    for instance in sorted(taps):
        try:
            found[instance] = replay(taps[instance], steps[instance], span, strobes, vdd)
        except MeasureError as error:
            raise MeasureError(f"{side} instance {instance}: {error}")
    return found


def mean_and_sigma(values):
    """Mean and sample standard deviation; fewer than two values is an error."""
    if len(values) < 2:
        raise MeasureError(f"a sigma needs at least two draws, not {len(values)}")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
