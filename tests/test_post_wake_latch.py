# ----------------------------------------------------------------------------
# test_post_wake_latch.py   first decisions after a wake, made-up waveforms
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

import post_wake_latch
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
VTOP = 1.2
LSB = VTOP / 32
STEP = 0.2 * LSB
STROBE = 5e-6
TAPS = {"full": {1: 0.075, 7: 0.525, 8: 0.6, 9: 0.675, 10: 0.75, 15: 1.125},
        "fine": {1: 0.6375, 7: 0.8625, 8: 0.9, 9: 0.9375, 10: 0.975, 15: 1.1625}}
OVER = (7, 10)


def plan_case():
    plan = {"wake": [[1e-6]], "strobe": [[STROBE]], "check": [[0.45e-6, 0.95e-6]], "vtop_full": [[VTOP]],
            "lsb": [[LSB]], "vtop_fine": [[VTOP]]}
    for name, taps in TAPS.items():
        plan[name] = []
        for comparator, tap in taps.items():
            over = comparator in OVER
            plan[name].append([comparator, tap, tap + STEP if over else tap - STEP, int(over)])
    return plan


def wave_case(name, flip=None, level=None, shift=None):
    """A conversion whose comparators decide 10 ns after the strobe, as the plan expects.

    flip inverts one comparator's decision, level leaves its output at half the
    supply from 0.5 us after the strobe, and shift is {comparator: volts} added to a tap from
    100 ns ahead of the strobe until 100 ns after it.
    """
    time = [n * 5e-9 for n in range(1241)]
    wave = {"time": time}
    for comparator, tap in TAPS[name].items():
        expected = int(comparator in OVER)
        if comparator == flip:
            expected = 1 - expected
        output = []
        for when in time:
            if when < STROBE:
                output.append(VDD / 2)
            elif when < STROBE + 10e-9:
                output.append(VDD * (0.5 + (expected - 0.5) * (when - STROBE) / 10e-9))
            elif comparator == level and when >= STROBE + 0.5e-6:
                output.append(VDD / 2)
            else:
                output.append(VDD * expected)
        moved = (shift or {}).get(comparator, 0.0)
        wave[f"v(q{comparator})"] = output
        wave[f"v(r{comparator})"] = [tap + moved if STROBE - 100e-9 < when < STROBE + 100e-9 else tap for when in time]
    wave["v(vtop)"] = [VTOP] * len(time)
    return wave


def waves_case(**changes):
    return {name: wave_case(name, **changes.get(name, {})) for name in ("full", "fine")}


def test_right_decisions_give_no_error_and_the_step_as_overdrive():
    results = post_wake_latch.evaluate(waves_case(), plan_case(), VDD)
    assert results["errors_p"] == 0 and results["errors_n"] == 0 and results["wake_errors"] == 0
    assert results["overdrive_min_mv"] == pytest.approx(STEP * 1e3, abs=1e-9)
    assert results["step_mv"] == pytest.approx(7.5, abs=1e-9)
    assert results["step_lsb"] == pytest.approx(0.2, abs=1e-12)
    assert results["tap_error_max_mv"] == pytest.approx(0, abs=1e-9)
    assert results["vtop_full_mv"] == pytest.approx(1200)


@pytest.mark.parametrize("name", ["full", "fine"])
@pytest.mark.parametrize("comparator, side", [(1, "p"), (7, "p"), (8, "p"), (9, "n"), (10, "n"), (15, "n")])
def test_a_wrong_decision_counts_at_both_checks_of_its_type(name, comparator, side):
    results = post_wake_latch.evaluate(waves_case(**{name: {"flip": comparator}}), plan_case(), VDD)
    assert results[f"errors_{side}"] == 2
    assert results["errors_n" if side == "p" else "errors_p"] == 0
    assert results["wake_errors"] == 2


def test_an_unresolved_output_counts_once():
    results = post_wake_latch.evaluate(waves_case(fine={"level": 15}), plan_case(), VDD)
    assert results["errors_n"] == 1 and results["errors_p"] == 0


@pytest.mark.parametrize("full_shift, fine_shift", [({9: -3e-3}, {10: 2e-3}), ({10: 2e-3}, {9: -3e-3})])
def test_the_least_overdrive_is_taken_from_the_tap_at_the_strobe(full_shift, fine_shift):
    # tap 9 3 mV under its operating point eats 3 mV of its 7.5 mV under the tap,
    # tap 10 2 mV over eats 2 mV of its 7.5 mV over, in either range
    waves = waves_case(full={"shift": full_shift}, fine={"shift": fine_shift})
    results = post_wake_latch.evaluate(waves, plan_case(), VDD)
    assert results["overdrive_min_mv"] == pytest.approx(STEP * 1e3 - 3, abs=1e-6)
    assert results["tap_error_max_mv"] == pytest.approx(3, abs=1e-6)


def test_a_tap_moved_away_from_its_input_adds_overdrive():
    waves = waves_case(full={"shift": {1: 4e-3, 7: -4e-3}})
    results = post_wake_latch.evaluate(waves, plan_case(), VDD)
    assert results["overdrive_min_mv"] == pytest.approx(STEP * 1e3, abs=1e-6)
    assert results["tap_error_max_mv"] == pytest.approx(4, abs=1e-6)


@pytest.mark.parametrize("key", ["wake", "strobe", "check", "lsb", "full", "fine", "vtop_full"])
def test_a_missing_plan_line_fails(key):
    plan = plan_case()
    del plan[key]
    with pytest.raises(MeasureError):
        post_wake_latch.evaluate(waves_case(), plan, VDD)


def test_a_plan_at_odds_with_itself_fails():
    plan = plan_case()
    plan["full"][1][3] = 0
    with pytest.raises(MeasureError, match="expects 0"):
        post_wake_latch.evaluate(waves_case(), plan, VDD)
    plan = plan_case()
    plan["fine"].append(list(plan["fine"][0]))
    with pytest.raises(MeasureError, match="two 'fine' lines"):
        post_wake_latch.evaluate(waves_case(), plan, VDD)
    plan = plan_case()
    plan["fine"].pop()
    with pytest.raises(MeasureError, match="places comparators"):
        post_wake_latch.evaluate(waves_case(), plan, VDD)
    plan = plan_case()
    plan["strobe"] = [[0.5e-6]]
    with pytest.raises(MeasureError, match="does not follow the wake"):
        post_wake_latch.evaluate(waves_case(), plan, VDD)


def test_a_missing_column_or_conversion_fails():
    waves = waves_case()
    del waves["fine"]["v(q9)"]
    with pytest.raises(MeasureError):
        post_wake_latch.evaluate(waves, plan_case(), VDD)
    waves = waves_case()
    del waves["full"]
    with pytest.raises(MeasureError):
        post_wake_latch.evaluate(waves, plan_case(), VDD)


# ---- The script as signoff runs it -------------------------------------------

def write_files(folder, waves, plan):
    for name, wave in waves.items():
        names = ["time"] + [key for key in wave if key != "time"]
        with open(folder / f"wake_{name}.txt", "w") as handle:
            handle.write(" ".join(names) + "\n")
            for row in zip(*(wave[key] for key in names)):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(folder / "wake_plan.txt", "w") as handle:
        for key, lines in plan.items():
            for values in lines:
                handle.write(key + " " + " ".join(f"{value:.12g}" for value in values) + "\n")


def run_script(folder):
    settings = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "benches/post_wake_latch.py"], cwd=ROOT, env=settings,
                          capture_output=True, text=True)


def test_the_script_prints_its_figures(tmp_path):
    write_files(tmp_path, waves_case(fine={"flip": 8}), plan_case())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert sorted(figures) == sorted(["errors_p", "errors_n", "wake_errors", "overdrive_min_mv", "tap_error_max_mv",
                                      "step_mv", "step_lsb", "vtop_full_mv"])
    assert float(figures["errors_p"]) == 2 and float(figures["errors_n"]) == 0


@pytest.mark.parametrize("missing", ["wake_plan.txt", "wake_full.txt", "wake_fine.txt"])
def test_the_script_fails_on_a_missing_file(tmp_path, missing):
    write_files(tmp_path, waves_case(), plan_case())
    os.remove(tmp_path / missing)
    done = run_script(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr


def test_the_script_fails_on_a_garbled_line(tmp_path):
    write_files(tmp_path, waves_case(), plan_case())
    with open(tmp_path / "wake_fine.txt", "a") as handle:
        handle.write("5.0e-6 0.1 oops\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    write_files(tmp_path, waves_case(), plan_case())
    with open(tmp_path / "wake_plan.txt", "a") as handle:
        handle.write("strobe x\n")
    assert run_script(tmp_path).returncode != 0
