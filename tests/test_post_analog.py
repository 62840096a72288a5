# ----------------------------------------------------------------------------
# test_post_analog.py   analog bench figures from made-up simulator output
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

import post_latch
import post_loop
import post_startup
import post_tc
import post_vref
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
US = 1e-6


def log_grid(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def two_pole(frequency, dc_gain=100, first_pole=10, second_pole=1000):
    return [dc_gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) for f in frequency]


def two_pole_margin(dc_gain=100, first_pole=10, second_pole=1000):
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole))


def middlebrook(gains, frequency):
    """Voltage and current return ratios of a loop gain seen through a loaded probe."""
    ratio = [0.3 / (1 + 1j * f / 5e3) for f in frequency]
    voltage = [t * (1 + r) + r for t, r in zip(gains, ratio)]
    current = [t * (1 + 1 / r) + 1 / r for t, r in zip(gains, ratio)]
    return voltage, current


def complex_columns(wave, name, values):
    wave["re_" + name] = [value.real for value in values]
    wave["im_" + name] = [value.imag for value in values]


def write_wave(path, wave, scale):
    names = [scale] + [name for name in wave if name not in ("time", scale)]
    rows = zip(wave["time"], *(wave[name] for name in names[1:]))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_plan(path, plan):
    with open(path, "w") as handle:
        for key, lines in plan.items():
            for values in lines:
                handle.write(key + " " + " ".join(f"{value:.12g}" for value in values) + "\n")


def run_post(script, folder, **environment):
    settings = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), **environment)
    done = subprocess.run([sys.executable, f"benches/{script}.py"], cwd=ROOT, env=settings, capture_output=True,
                          text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


# ---- vref --------------------------------------------------------------------

def supply_sweep(slope):
    supply = [1.62 + 0.01 * k for k in range(37)]
    return {"time": supply, "v(vref)": [1.24 + slope * (v - 1.8) for v in supply]}


def test_line_regulation_of_a_known_slope_in_either_sign():
    plan = {"line": [[1.62, 1.98]]}
    assert post_vref.evaluate(supply_sweep(0.75e-3), plan)["line_mv_per_v"] == pytest.approx(0.75)
    assert post_vref.evaluate(supply_sweep(-0.75e-3), plan)["line_mv_per_v"] == pytest.approx(0.75)


def test_line_regulation_refuses_a_span_past_the_sweep():
    with pytest.raises(MeasureError):
        post_vref.evaluate(supply_sweep(1e-3), {"line": [[1.6, 1.98]]})
    with pytest.raises(MeasureError):
        post_vref.evaluate(supply_sweep(1e-3), {"line": [[1.98, 1.62]]})


# ---- tc ----------------------------------------------------------------------

TC_PLAN = {"range": [[0, 70]], "line": [[1.62, 1.98]]}
TC_POINT = {"vdd": 1.8, "v(vref)": 1.24, "v(vtop)": 1.215}


def tc_line(slope):
    supply = [1.62 + 0.01 * k for k in range(37)]
    return {"time": supply, "v(vref)": [1.24] * len(supply), "v(vtop)": [1.215 + slope * (v - 1.8) for v in supply]}


def test_tc_figures_of_a_parabola_and_a_slope():
    temperature = [5.0 * k for k in range(15)]
    sweep = {"time": temperature, "v(vref)": [1.24 - 1e-6 * (t - 35) ** 2 for t in temperature],
             "v(vtop)": [1.2 + 5e-5 * t for t in temperature]}
    results = post_tc.evaluate(sweep, TC_PLAN, TC_POINT, tc_line(4e-3))
    assert results["box_mv"] == pytest.approx(1.225)
    assert results["tc_ppm"] == pytest.approx(1.225e-3 / ((1.24 - 1e-6 * 35 ** 2 / 3) * 70) * 1e6, rel=1e-4)
    assert results["vtop_box_mv"] == pytest.approx(3.5)
    assert results["vtop_tc_ppm"] == pytest.approx(3.5e-3 / (1.20175 * 70) * 1e6, rel=1e-6)
    assert results["vtop_line_mv_per_v"] == pytest.approx(4.0)
    assert results["vref_mv"] == pytest.approx(1240)
    assert results["vtop_mv"] == pytest.approx(1215)


@pytest.mark.parametrize("slope", [2e-3, -2e-3])
def test_tc_vtop_line_in_either_sign(slope):
    temperature = [5.0 * k for k in range(15)]
    sweep = {"time": temperature, "v(vref)": [1.24] * 15, "v(vtop)": [1.215] * 15}
    results = post_tc.evaluate(sweep, TC_PLAN, TC_POINT, tc_line(slope))
    assert results["vtop_line_mv_per_v"] == pytest.approx(2.0)
    assert results["vtop_tc_ppm"] == 0


def test_tc_refuses_a_short_supply_sweep_or_a_point_without_vtop():
    temperature = [5.0 * k for k in range(15)]
    sweep = {"time": temperature, "v(vref)": [1.24] * 15, "v(vtop)": [1.215] * 15}
    short = {name: values[:30] for name, values in tc_line(2e-3).items()}
    with pytest.raises(MeasureError):
        post_tc.evaluate(sweep, TC_PLAN, TC_POINT, short)
    with pytest.raises(MeasureError):
        post_tc.evaluate(sweep, TC_PLAN, {"vdd": 1.8, "v(vref)": 1.24}, tc_line(2e-3))
    with pytest.raises(MeasureError):
        post_tc.evaluate(sweep, {"range": [[0, 70]]}, TC_POINT, tc_line(2e-3))


# ---- loop --------------------------------------------------------------------

def core_loop_wave(gains, frequency):
    voltage, current = middlebrook(gains, frequency)
    wave = {"time": frequency}
    complex_columns(wave, "probe", [-t for t in voltage])
    complex_columns(wave, "pg", [1.0 + 0j] * len(frequency))
    complex_columns(wave, "iprobe", [-t / (1 + t) for t in current])
    return wave


def test_core_loop_margin_through_the_probe():
    frequency = log_grid(0.1, 1e7, 20)
    results = post_loop.evaluate(core_loop_wave(two_pole(frequency), frequency))
    unity, margin = two_pole_margin()
    assert results["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert results["unity_hz"] == pytest.approx(unity, rel=5e-3)
    assert results["dc_gain_db"] == pytest.approx(40, abs=0.01)


def test_core_loop_with_swapped_probe_sign_is_caught():
    frequency = log_grid(0.1, 1e7, 20)
    wave = core_loop_wave(two_pole(frequency), frequency)
    wave["re_probe"] = [-value for value in wave["re_probe"]]
    wave["im_probe"] = [-value for value in wave["im_probe"]]
    _, margin = two_pole_margin()
    try:
        found = post_loop.evaluate(wave)["phase_margin_deg"]
    except MeasureError:
        return
    assert abs(found - margin) > 5


# ---- startup -----------------------------------------------------------------

def startup_wave(final, tau=100 * US, ramp=1 * US, window=2000 * US):
    time = [k * 1 * US for k in range(round((ramp + window) / US) + 1)]
    return {"time": time, "v(vref)": [final + 0.5 * math.exp(-max(t - ramp, 0) / tau) for t in time]}


def startup_plan(ramp=1e-6):
    return {"ramp": [[ramp]], "window": [[2e-3]]}


def test_startup_settles_like_its_exponential():
    results = post_startup.evaluate(startup_wave(1.24), startup_plan(), 1e-6)
    assert results["settle_us"] == pytest.approx(100 * math.log(500), abs=0.5)
    assert results["final_mv"] == pytest.approx(1240, abs=0.01)


@pytest.mark.parametrize("final", [1.10, 1.35])
def test_startup_outside_its_window_reports_the_whole_window(final):
    assert post_startup.evaluate(startup_wave(final), startup_plan(), 1e-6)["settle_us"] == pytest.approx(2000)


def test_startup_refuses_another_runs_plan_or_a_short_transient():
    with pytest.raises(MeasureError):
        post_startup.evaluate(startup_wave(1.24), startup_plan(1e-6), 1e-3)
    with pytest.raises(MeasureError):
        post_startup.evaluate(startup_wave(1.24, window=1000 * US), startup_plan(), 1e-6)


# ---- dropout -----------------------------------------------------------------

DROPOUT_PLAN = {"fall": [[20e-6]], "ramp": [[1e-6]], "hold": [[20e-6]], "window": [[2e-3]]}
BACK = 42 * US


def dropout_wave(final=1.24, before=1.24, tau=50 * US, low=0.4, window=2000 * US):
    time = [k * 0.5 * US for k in range(round((BACK + window) / (0.5 * US)) + 1)]
    vref = []
    for t in time:
        if t <= 20 * US:
            vref.append(before)
        elif t < 21 * US:
            vref.append(before + (low - before) * (t - 20 * US) / US)
        elif t < BACK:
            vref.append(low)
        else:
            vref.append(final + (low - final) * math.exp(-(t - BACK) / tau))
    return {"time": time, "v(vref)": vref}


def test_dropout_settles_like_its_exponential_from_the_return():
    results = post_startup.evaluate_dropout(dropout_wave(), DROPOUT_PLAN)
    assert results["settle_us"] == pytest.approx(50 * math.log(840), abs=0.5)
    assert results["before_mv"] == pytest.approx(1240, abs=0.01)
    slower = post_startup.evaluate_dropout(dropout_wave(tau=100 * US), DROPOUT_PLAN)
    assert slower["settle_us"] == pytest.approx(2 * results["settle_us"], rel=0.01)


@pytest.mark.parametrize("final", [0.5, 1.245, 1.235])
def test_dropout_that_ends_away_from_the_settled_reference_reports_the_whole_window(final):
    assert post_startup.evaluate_dropout(dropout_wave(final=final), DROPOUT_PLAN)["settle_us"] == pytest.approx(2000)


def test_dropout_refuses_a_core_that_had_not_started_a_short_run_or_a_plan_without_its_hold():
    with pytest.raises(MeasureError):
        post_startup.evaluate_dropout(dropout_wave(before=0.5, final=0.5), DROPOUT_PLAN)
    with pytest.raises(MeasureError):
        post_startup.evaluate_dropout(dropout_wave(window=1000 * US), DROPOUT_PLAN)
    plan = {key: value for key, value in DROPOUT_PLAN.items() if key != "hold"}
    with pytest.raises(MeasureError):
        post_startup.evaluate_dropout(dropout_wave(), plan)


def test_dropout_script_prints_its_figures_and_fails_without_its_files(tmp_path):
    write_wave(tmp_path / "dropout_wave.txt", dropout_wave(), "time")
    write_plan(tmp_path / "dropout_plan.txt", DROPOUT_PLAN)
    settings = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "benches/post_startup.py", "dropout"], cwd=ROOT, env=settings,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(line.split(" = ")[0] for line in done.stdout.splitlines()) == ["before_mv", "final_mv", "settle_us"]
    (tmp_path / "dropout_plan.txt").unlink()
    done = subprocess.run([sys.executable, "benches/post_startup.py", "dropout"], cwd=ROOT, env=settings,
                          capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run([sys.executable, "benches/post_startup.py", "drop"], cwd=ROOT, env=settings,
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_spice_numbers():
    assert post_startup.spice_number("1u") == pytest.approx(1e-6)
    assert post_startup.spice_number("1m") == pytest.approx(1e-3)
    assert post_startup.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert post_startup.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        post_startup.spice_number("fast")


# ---- latch -------------------------------------------------------------------

LATCH_TAPS = {1: 0.0768, 8: 0.9215, 9: 0.6912, 15: 1.1903}
LATCH_STEPS = (0.5, -0.01, -0.5, 0.01)
LATCH_STARTS = {1: 1.05e-6, 9: 1.05e-6, 8: 12.05e-6, 15: 12.05e-6}
LATCH_GATED = (9.05e-6, 12.05e-6)            # clock off while the taps settle
LATCH_DECIDE = 25.5e-6


def logic(changes, start, time):
    """Levels of a logic output that switches in 10 ns at the given instants."""
    values = []
    for when in time:
        level = start
        for edge, new in changes:
            if when >= edge + 10e-9:
                level = new
            elif when > edge:
                level = level + (new - level) * (when - edge) / 10e-9
        values.append(VDD * level)
    return values


def latch_edges():
    edges = [0.5e-6 + n * 1e-6 for n in range(26)]
    return [edge for edge in edges if not LATCH_GATED[0] < edge < LATCH_GATED[1]]


def latch_case(offset_mv=(2.5, -3.5), decide_ns=(10, 20), wrong=None, no_rise=None):
    """Plan and waveforms of four ideal comparators driven as the deck drives them."""
    plan = {"tap": [[k, tap] for k, tap in LATCH_TAPS.items()], "strobe": [[0.5e-6, 1e-6]],
            "check": [[1.0e-6, 1.4e-6, 2.0e-6, 2.4e-6]], "search": [[16e-3, 4]],
            "tap_p": [[8, LATCH_TAPS[8]]], "tap_n": [[15, LATCH_TAPS[15]]], "step_p": [], "step_n": [],
            "decide": [[LATCH_DECIDE]], "vtop_full": [[1.2287]], "vtop_fine": [[1.2287]],
            "bias": [[0.5804, 1.0398]]}
    offsets = {1: 0.0, 9: 0.0, 8: offset_mv[0] * 1e-3, 15: offset_mv[1] * 1e-3}
    delays = {1: 10e-9, 8: decide_ns[0] * 1e-9, 9: 10e-9, 15: decide_ns[1] * 1e-9}
    inputs = {}
    for k, start in LATCH_STARTS.items():
        changes = [(0.0, LATCH_TAPS[k] - 0.5)]
        plan[f"vector_{k}"] = []
        for index, step in enumerate(LATCH_STEPS):
            when = start + 2e-6 * index
            plan[f"vector_{k}"].append([when, int(step > 0), step])
            changes.append((when, LATCH_TAPS[k] + step))
        inputs[k] = changes

    # successive approximation and decision strobes of comparators 8 and 15
    for side, k in (("p", 8), ("n", 15)):
        low, high = -8e-3, 8e-3
        inputs[k].append((20.05e-6, LATCH_TAPS[k]))
        for strobe in range(1, 5):
            applied = LATCH_TAPS[k] + (low + high) / 2
            above = applied > LATCH_TAPS[k] + offsets[k]
            plan[f"step_{side}"].append([strobe, k, applied, VDD if above else 1e-5])
            middle = (low + high) / 2
            high, low = (middle, low) if above else (high, middle)
            inputs[k].append((20.05e-6 + strobe * 1e-6, LATCH_TAPS[k] + (low + high) / 2))
        threshold = LATCH_TAPS[k] + (low + high) / 2
        inputs[k].append((24.05e-6, threshold - 3e-3))
        inputs[k].append((25.05e-6, threshold + 1e-3))

    time = [n * 5e-9 for n in range(5801)]
    wave = {"time": time}
    for k in LATCH_TAPS:
        def level(when, changes=inputs[k]):
            return [value for start, value in changes if start <= when][-1]
        decisions = []
        state = 0
        for edge in latch_edges():
            new = int(level(edge) > LATCH_TAPS[k] + offsets[k])
            if wrong == k and 5.05e-6 <= edge - (LATCH_STARTS[k] - 1.05e-6) < 7.05e-6:
                new = 1 - new
            if no_rise == k and abs(edge - LATCH_DECIDE) < 1e-12:
                new = 0
            if new != state:
                decisions.append((edge + delays[k], new))
                state = new
        wave[f"v(q{k})"] = logic(decisions, 0, time)
        wave[f"v(r{k})"] = [LATCH_TAPS[k]] * len(time)
    wave["v(vtop)"] = [1.2287] * len(time)
    return wave, plan


def test_latch_right_decisions_and_known_offsets():
    results = post_latch.evaluate(*latch_case(), VDD)
    assert results["errors_p"] == 0 and results["errors_n"] == 0 and results["latch_errors"] == 0
    assert results["offset_p_mv"] == pytest.approx(2.5, abs=1e-6)
    assert results["offset_n_mv"] == pytest.approx(-3.5, abs=1e-6)
    # q crosses half the supply 5 ns into its 10 ns edge
    assert results["t_decide_p_ns"] == pytest.approx(15, abs=0.01)
    assert results["t_decide_n_ns"] == pytest.approx(25, abs=0.01)
    assert results["overdrive_min_mv"] == pytest.approx(10, abs=1e-6)
    assert results["tap_shift_search_mv"] == pytest.approx(0, abs=1e-9)
    assert results["tap24_mv"] == pytest.approx(921.5) and results["tap18_mv"] == pytest.approx(691.2)


@pytest.mark.parametrize("comparator, side", [(1, "p"), (8, "p"), (9, "n"), (15, "n")])
def test_latch_counts_a_wrong_decision_at_each_check(comparator, side):
    results = post_latch.evaluate(*latch_case(wrong=comparator), VDD)
    assert results[f"errors_{side}"] == 4
    assert results["errors_p" if side == "n" else "errors_n"] == 0
    assert results["latch_errors"] == 4


@pytest.mark.parametrize("level", [0.0, VDD / 2])
def test_latch_counts_a_lost_or_unresolved_hold(level):
    wave, plan = latch_case()
    wave["v(q1)"] = [level if 2.0e-6 < t < 2.1e-6 else v for t, v in zip(wave["time"], wave["v(q1)"])]
    results = post_latch.evaluate(wave, plan, VDD)
    assert results["errors_p"] == 1 and results["errors_n"] == 0


def test_latch_tap_kick_lowers_the_overdrive_and_shows_in_the_search():
    wave, plan = latch_case()
    # tap 18 3 mV up ahead of the first strobe of the +10 mV vector
    wave["v(r9)"] = [v + 3e-3 if 7.4e-6 < t < 7.6e-6 else v for t, v in zip(wave["time"], wave["v(r9)"])]
    wave["v(r15)"] = [v - 0.4e-3 if 22.4e-6 < t < 22.6e-6 else v for t, v in zip(wave["time"], wave["v(r15)"])]
    results = post_latch.evaluate(wave, plan, VDD)
    assert results["overdrive_min_mv"] == pytest.approx(7, abs=1e-6)
    assert results["tap_shift_search_mv"] == pytest.approx(0.4, abs=1e-6)


def test_latch_without_a_rise_or_a_record_fails():
    with pytest.raises(MeasureError):
        post_latch.evaluate(*latch_case(no_rise=8), VDD)
    for key in ("tap", "vector_15", "decide", "step_n", "strobe"):
        wave, plan = latch_case()
        del plan[key]
        with pytest.raises(MeasureError):
            post_latch.evaluate(wave, plan, VDD)
    wave, plan = latch_case()
    plan["vector_1"][1][1] = 1
    with pytest.raises(MeasureError):
        post_latch.evaluate(wave, plan, VDD)


# ---- Scripts as signoff runs them --------------------------------------------

def good_files():
    frequency = log_grid(0.1, 1e7, 20)
    return {
        "post_vref": {"vref_sweep.txt": (supply_sweep(0.75e-3), "v-sweep"),
                      "vref_plan.txt": {"line": [[1.62, 1.98]]}},
        "post_tc": {"tc_sweep.txt": ({"time": [0.0, 35.0, 70.0], "v(vref)": [1.24, 1.241, 1.24],
                                      "v(vtop)": [1.2, 1.2, 1.2]}, "temp-sweep"),
                    "tc_plan.txt": TC_PLAN,
                    "tc_op.txt": " vdd v(vref) v(vtop)\n 1.8 1.24 1.215\n",
                    "tc_line.txt": (tc_line(2e-3), "v-sweep")},
        "post_loop": {"loop_ac.txt": (core_loop_wave(two_pole(frequency), frequency), "frequency")},
        "post_startup": {"startup_wave.txt": (startup_wave(1.24), "time"), "startup_plan.txt": startup_plan()},
        "post_latch": {"latch_wave.txt": (latch_case()[0], "time"), "latch_plan.txt": latch_case()[1]},
    }


FIGURES = {"post_vref": ["line_mv_per_v"], "post_tc": ["tc_ppm", "box_mv", "vtop_tc_ppm", "vtop_box_mv", "vtop_line_mv_per_v", "vref_mv",
                       "vtop_mv"],
           "post_loop": ["phase_margin_deg", "unity_hz", "dc_gain_db"], "post_startup": ["final_mv", "settle_us"],
           "post_latch": ["errors_p", "errors_n", "latch_errors", "offset_p_mv", "t_decide_p_ns", "offset_n_mv",
                          "t_decide_n_ns", "overdrive_min_mv", "tap_shift_search_mv", "tap2_mv", "tap24_mv", "tap18_mv",
                          "tap31_mv", "vtop_full_mv", "vtop_fine_mv", "vbn_mv", "vbp_drop_mv"]}


def fill(folder, files):
    for name, content in files.items():
        if isinstance(content, tuple):
            write_wave(folder / name, *content)
        elif isinstance(content, str):
            (folder / name).write_text(content)
        else:
            write_plan(folder / name, content)


@pytest.mark.parametrize("script", sorted(FIGURES))
def test_script_prints_its_figures(tmp_path, script):
    fill(tmp_path, good_files()[script])
    code, figures, error = run_post(script, tmp_path, SIGNOFF_TRAMP="1u")
    assert code == 0, error
    assert sorted(figures) == sorted(FIGURES[script])


@pytest.mark.parametrize("script", sorted(FIGURES))
def test_script_fails_on_every_missing_file(tmp_path, script):
    for missing in good_files()[script]:
        folder = tmp_path / missing.replace(".", "_")
        folder.mkdir()
        fill(folder, good_files()[script])
        (folder / missing).unlink()
        code, figures, error = run_post(script, folder, SIGNOFF_TRAMP="1u")
        assert code != 0 and not figures, missing
        assert error.startswith(script), error


@pytest.mark.parametrize("script", sorted(FIGURES))
def test_script_fails_on_a_garbled_file(tmp_path, script):
    for garbled in good_files()[script]:
        folder = tmp_path / garbled.replace(".", "_")
        folder.mkdir()
        fill(folder, good_files()[script])
        lines = (folder / garbled).read_text().splitlines()
        lines[len(lines) // 2 or 0] += " x"
        (folder / garbled).write_text("\n".join(lines) + "\n")
        code, figures, _ = run_post(script, folder, SIGNOFF_TRAMP="1u")
        assert code != 0 and not figures, garbled


def test_script_without_its_run_folder_fails():
    settings = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "benches/post_loop.py"], cwd=ROOT, env=settings, capture_output=True)
    assert done.returncode != 0
