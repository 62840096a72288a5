# ----------------------------------------------------------------------------
# measure_analog.py   drift, loop gain and settling measurements
# ----------------------------------------------------------------------------
import cmath
import math
import os

from measure import MeasureError, average, column, crossings, row_values, value_at


# ---- Operating point --------------------------------------------------------

def read_point(path):
    """The one row of a wrdata file written after an operating point."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path} should hold a header and one row, not {len(lines)} lines")
    header, words = lines
    return dict(zip(header, row_values(words, len(header), path)))


def plan_line(plan, key, count=None):
    """The values of a plan line that must appear exactly once."""
    if key not in plan:
        raise MeasureError(f"the plan has no '{key}' line")
    if len(plan[key]) != 1:
        raise MeasureError(f"the plan's '{key}' line appears {len(plan[key])} times")
    values = plan[key][0]
    if count is not None and len(values) != count:
        raise MeasureError(f"the plan's '{key}' line should hold {count} values, not {len(values)}")
    return values


# ---- Temperature drift ------------------------------------------------------

def box_drift(temperature, values, low, high):
    """Box-method drift over [low, high]: (ppm per degree, box height)."""
    if high <= low:
        raise MeasureError(f"empty temperature range {low} to {high}")
    if temperature[0] > low or temperature[-1] < high:
        raise MeasureError(f"the sweep covers {temperature[0]} to {temperature[-1]} C, not {low} to {high} C")
    inside = [value for when, value in zip(temperature, values) if low <= when <= high]
    inside += [value_at(temperature, values, low), value_at(temperature, values, high)]
    box = max(inside) - min(inside)
    mean = average(temperature, values, low, high)
    if mean <= 0:
        raise MeasureError(f"the mean {mean:.4g} over temperature is not positive")
    return box / (mean * (high - low)) * 1e6, box


# ---- Supply regulation ------------------------------------------------------

def supply_slope(supply, values, low, high):
    """|values(high) - values(low)| / (high - low) over a supply sweep."""
    if high <= low:
        raise MeasureError(f"the supply span {low} to {high} V is empty")
    return abs(value_at(supply, values, high) - value_at(supply, values, low)) / (high - low)


# ---- Loop gain --------------------------------------------------------------

def complex_column(wave, name):
    """A complex vector written as the columns re_NAME and im_NAME."""
    return [complex(re, im) for re, im in zip(column(wave, "re_" + name), column(wave, "im_" + name))]


def tian_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the voltage- and current-injection return ratios."""
    gains = []
    for tv, ti in zip(voltage_ratio, current_ratio):
        denominator = tv + ti + 2
        if denominator == 0:
            raise MeasureError("the Tian return ratios give a zero denominator")
        gains.append((tv * ti - 1) / denominator)
    return gains


def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def unity_crossing(frequency, gains):
    """(unity frequency, phase margin) where |gain| falls through 1.

    Both are interpolated in log frequency. Where the gain falls through 1
    more than once the crossing with the least margin is returned.
    """
    if len(frequency) != len(gains) or len(frequency) < 2:
        raise MeasureError("the loop gain needs at least two points")
    if any(f <= 0 for f in frequency) or any(g == 0 for g in gains):
        raise MeasureError("the loop gain has a zero frequency or a zero value")
    log_frequency = [math.log10(f) for f in frequency]
    magnitude_db = [20 * math.log10(abs(g)) for g in gains]
    phases = unwrapped_phase(gains)
    found = []
    for index in crossings(log_frequency, magnitude_db, 0.0, rising=False):
        found.append((10 ** index, 180 + value_at(log_frequency, phases, index)))
    if not found:
        raise MeasureError(f"the loop gain never falls through 0 dB (from {magnitude_db[0]:.1f} dB "
                           f"to {magnitude_db[-1]:.1f} dB)")
    return min(found, key=lambda crossing: crossing[1])


def gain_db(gain):
    return 20 * math.log10(abs(gain))


# ---- Settling ---------------------------------------------------------------

def settling_time(time, values, start, band, final=None):
    """Time from start until values last enter final +- band.

    final defaults to the last value. The entry is interpolated at the band
    edge, and a signal inside the band from start on gives zero.
    """
    if band <= 0:
        raise MeasureError(f"settling band {band} is not positive")
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"settling start {start:.4g} s lies outside the waveform")
    if final is None:
        final = values[-1]
    deviation = [abs(value - final) for value in values]
    points = [(start, abs(value_at(time, values, start) - final))]
    points += [(when, offset) for when, offset in zip(time, deviation) if when > start]
    outside = [index for index, (_, offset) in enumerate(points) if offset > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(points) - 1:
        return points[-1][0] - start
    (t0, d0), (t1, d1) = points[last], points[last + 1]
    return t0 + (d0 - band) / (d0 - d1) * (t1 - t0) - start


def band_entry(time, values, start, final, band):
    """Time from start until values last enter final +- band, judged to the end of the wave.

    The entry is interpolated at the band edge, and a signal inside the band
    from start on gives zero. A signal outside the band at the end has not
    settled, which is an error rather than a late time.
    """
    if band <= 0:
        raise MeasureError(f"settling band {band} is not positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"settling start {start:.4g} s lies outside the waveform")
    points = [(start, abs(value_at(time, values, start) - final))]
    points += [(when, abs(value - final)) for when, value in zip(time, values) if when > start]
    if points[-1][1] > band:
        raise MeasureError(f"still {points[-1][1] * 1e3:.3g} mV from {final:.6g} V at {time[-1]:.4g} s, "
                           f"outside its {band * 1e3:.3g} mV band")
    outside = [index for index, (_, offset) in enumerate(points) if offset > band]
    if not outside:
        return 0.0
    (t0, d0), (t1, d1) = points[outside[-1]], points[outside[-1] + 1]
    return t0 + (d0 - band) / (d0 - d1) * (t1 - t0) - start


def slowest(times):
    """(name, time) of the largest of {name: time}; the first such name on a tie."""
    if not times:
        raise MeasureError("there is no settling time to compare")
    name = max(times, key=lambda key: times[key])
    return name, times[name]
