#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_kick.py   threshold shift of a comparator inside the bank
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_plan, read_wave, report, supply_from_environment
from measure_comp import offsets

TYPES = ("p", "n")


def single_offset(plan, side, vdd):
    found = offsets(plan, side, vdd)
    if len(found) != 1:
        raise MeasureError(f"the plan holds {len(found)} searches under '{side}', not one")
    return next(iter(found.values()))


def peak_kick(wave):
    """Largest excursions of the bank's input from its source and of taps 20 and 28 from rest."""
    vin, source = column(wave, "v(vin)"), column(wave, "v(sb)")
    kick_vin = max(abs(a - b) for a, b in zip(vin, source))
    kick_tap = 0.0
    for name in ("v(r4)", "v(r12)"):
        tap = column(wave, name)
        kick_tap = max(kick_tap, max(abs(value - tap[0]) for value in tap))
    return kick_vin, kick_tap


def evaluate(plan, waves, vdd):
    results = {}
    for kind in TYPES:
        bank = single_offset(plan, f"b{kind}", vdd)
        alone = single_offset(plan, f"a{kind}", vdd)
        results[f"kick_{kind}_mv"] = (bank - alone) * 1e3
        results[f"offset_bank_{kind}_mv"] = bank * 1e3
        results[f"offset_alone_{kind}_mv"] = alone * 1e3
    peaks = [peak_kick(wave) for wave in waves]
    if not peaks:
        raise MeasureError("no waveform of the bank was given")
    results["kick_vin_peak_mv"] = max(vin for vin, _ in peaks) * 1e3
    results["kick_tap_peak_mv"] = max(tap for _, tap in peaks) * 1e3
    return results


def main():
    def compute(folder):
        waves = [read_wave(os.path.join(folder, f"kick_wave_{kind}.txt")) for kind in TYPES]
        return evaluate(read_plan(os.path.join(folder, "kick_plan.txt")), waves, supply_from_environment())

    report("post_kick", compute)

if __name__ == "__main__":
    main()
