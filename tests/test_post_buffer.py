# ----------------------------------------------------------------------------
# test_post_buffer.py   buffer wake, strobe and loop figures from made-up runs
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

import post_buffer
from measure import MeasureError
from measure_analog import band_entry, slowest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
US = 1e-6
WAKE = 2.003 * US
VTOP = 1.2
VREF = 1.21
PLAN = {"wake": [[WAKE]], "clock": [[1 * US]]}

with open(os.path.join(ROOT, "rtl", "ctrl.sv")) as handle:
    CONTROL = handle.read()


# ---- Made-up runs -------------------------------------------------------------

def log_grid(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def two_pole(frequency, dc_gain, first_pole, second_pole):
    return [dc_gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) for f in frequency]


def two_pole_margin(dc_gain, first_pole, second_pole):
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole))


def ac_wave(dc_gain=30):
    """Tian probe vectors of a two-pole loop seen through a loaded probe."""
    frequency = log_grid(10, 1e9, 40)
    gains = two_pole(frequency, dc_gain, 1e5, 1e7)
    ratio = [0.3 / (1 + 1j * f / 5e3) for f in frequency]
    voltage = [t * (1 + r) + r for t, r in zip(gains, ratio)]
    current = [t * (1 + 1 / r) + 1 / r for t, r in zip(gains, ratio)]
    wave = {"time": frequency}
    for name, values in (("lnk", [-t for t in voltage]), ("fb", [1.0 + 0j] * len(frequency)),
                         ("itian", [-1 / (1 + t) for t in current])):
        wave["re_" + name] = [value.real for value in values]
        wave["im_" + name] = [value.imag for value in values]
    return wave


def tap_voltage(tap):
    return VTOP * tap / 32


def operating_point(fine):
    point = {"vtop": VTOP, "v(vtop)": VTOP, "v(vin)": VREF}
    for port in range(1, 16):
        point[f"v(r{port})"] = tap_voltage(post_buffer.tap_number(port, fine))
    return point


def wake_wave(fine, taus=None, dip=2e-3, ref_tau=5 * US, stop=14 * US, step=20e-9):
    """Every node 0.1 V under its operating point until wake, then back with its own time constant.

    vref dips by dip at wake and recovers with ref_tau.
    """
    taus = taus or {}
    time = [k * step for k in range(round(stop / step) + 1)]
    point = operating_point(fine)
    wave = {"time": time}
    for name in ["v(vtop)"] + [f"v(r{port})" for port in range(1, 16)]:
        tau = taus.get(name, 0.2 * US)
        wave[name] = [point[name] - 0.1 * (math.exp(-(t - WAKE) / tau) if t > WAKE else 1) for t in time]
    wave["v(vin)"] = [VREF - (dip * math.exp(-(t - WAKE) / ref_tau) if t > WAKE else 0) for t in time]
    return wave


def runs(full_taus=None, fine_taus=None, full_dip=2e-3, fine_dip=1e-3):
    waves = {0: wake_wave(0, full_taus, full_dip), 1: wake_wave(1, fine_taus, fine_dip)}
    return waves, {0: operating_point(0), 1: operating_point(1)}


def evaluate(waves, points, plan=PLAN, control=CONTROL):
    return post_buffer.evaluate(waves, points, plan, ac_wave(), control)


# ---- Band entry ---------------------------------------------------------------

@pytest.mark.parametrize("step", [0.1, -0.1])
def test_exponential_enters_its_band_at_its_known_time(step):
    tau = 0.4 * US
    time = [k * 10e-9 for k in range(1401)]
    values = [1.2 + (step * math.exp(-(t - WAKE) / tau) if t > WAKE else step) for t in time]
    assert band_entry(time, values, WAKE, 1.2, 1e-3) == pytest.approx(tau * math.log(100), abs=5e-9)
    assert band_entry(time, values, WAKE, 1.2, 2e-3) == pytest.approx(tau * math.log(50), abs=5e-9)


def test_band_entry_is_judged_against_the_given_final_value():
    # Settled 0.8 mV above the operating point: the entry comes late, not at the last sample's band.
    tau = 0.4 * US
    time = [k * 10e-9 for k in range(1401)]
    values = [1.2008 + 0.1 * math.exp(-(t - WAKE) / tau) for t in time]
    assert band_entry(time, values, WAKE, 1.2, 1e-3) == pytest.approx(tau * math.log(500), abs=5e-9)


def test_band_entry_takes_the_last_entry():
    time = [0, 1e-6, 2e-6, 3e-6, 3.5e-6, 4e-6, 8e-6]
    values = [1.1, 1.2, 1.2, 1.2, 1.203, 1.2, 1.2]
    assert band_entry(time, values, 0.0, 1.2, 1e-3) == pytest.approx(4e-6 - 0.5e-6 / 3)
    assert band_entry(time, values, 5e-6, 1.2, 1e-3) == 0.0


def test_band_entry_of_a_node_that_never_settles_fails():
    time = [k * 10e-9 for k in range(1401)]
    with pytest.raises(MeasureError):
        band_entry(time, [1.2 + 1.5e-3 * math.exp(-t / 1e-3) for t in time], 0.0, 1.2, 1e-3)
    with pytest.raises(MeasureError):
        band_entry(time, [1.2] * len(time), 0.0, 1.2, 0.0)
    with pytest.raises(MeasureError):
        band_entry(time, [1.2] * len(time), 20e-6, 1.2, 1e-3)


@pytest.mark.parametrize("times, name", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_slowest_in_either_order(times, name):
    assert slowest(times) == (name, times[name])
    with pytest.raises(MeasureError):
        slowest({})


# ---- Wake settling ------------------------------------------------------------

def test_tap_numbers_of_both_ranges():
    assert [post_buffer.tap_number(port, 0) for port in range(1, 16)] == list(range(2, 31, 2))
    assert [post_buffer.tap_number(port, 1) for port in range(1, 16)] == list(range(17, 32))


@pytest.mark.parametrize("full_tau, fine_tau, tap, fine", [(0.5 * US, 0.3 * US, 10, 0), (0.3 * US, 0.5 * US, 21, 1)])
def test_slowest_tap_of_unequal_ranges_in_either_order(full_tau, fine_tau, tap, fine):
    waves, points = runs({"v(r5)": full_tau}, {"v(r5)": fine_tau})
    results = evaluate(waves, points)
    assert results["settle_us"] == pytest.approx(0.5 * math.log(100), abs=0.005)
    assert (results["slowest_tap_number"], results["slowest_range"]) == (tap, fine)
    assert results["strobe_margin_us"] == pytest.approx(4 - 0.5 * math.log(100), abs=0.005)


@pytest.mark.parametrize("slow, other", [("v(vtop)", "v(r15)"), ("v(r15)", "v(vtop)")])
def test_slowest_of_vtop_and_a_tap_in_either_order(slow, other):
    waves, points = runs({slow: 0.6 * US, other: 0.4 * US})
    results = evaluate(waves, points)
    assert results["settle_us"] == pytest.approx(0.6 * math.log(100), abs=0.005)
    assert results["slowest_tap_number"] == (32 if slow == "v(vtop)" else 30)


def test_taps_are_judged_against_the_operating_point():
    waves, points = runs()
    points[1]["v(r8)"] += 0.8e-3
    results = evaluate(waves, points)
    assert results["settle_us"] == pytest.approx(0.2 * math.log(0.1 / 0.2e-3), abs=0.005)
    assert (results["slowest_tap_number"], results["slowest_range"]) == (24, 1)


def test_a_tap_that_never_enters_its_band_fails():
    waves, points = runs()
    points[0]["v(r11)"] -= 1.5e-3
    with pytest.raises(MeasureError, match="tap 22"):
        evaluate(waves, points)


def test_the_band_is_judged_two_us_past_the_strobe_at_least():
    waves, points = runs()
    waves[1] = wake_wave(1, stop=7.9 * US)
    with pytest.raises(MeasureError):
        evaluate(waves, points)
    waves[1] = wake_wave(1, stop=8.1 * US)
    assert evaluate(waves, points)["settle_us"] == pytest.approx(0.2 * math.log(100), abs=0.005)


@pytest.mark.parametrize("fine", [0, 1])
def test_an_operating_point_or_wave_without_a_tap_fails(fine):
    waves, points = runs()
    del points[fine]["v(r7)"]
    with pytest.raises(MeasureError, match="v\\(r7\\)"):
        evaluate(waves, points)
    waves, points = runs()
    del waves[fine]["v(r7)"]
    with pytest.raises(MeasureError, match="v\\(r7\\)"):
        evaluate(waves, points)


# ---- Reference at the strobe --------------------------------------------------

@pytest.mark.parametrize("full_dip, fine_dip", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_reference_error_at_the_strobe_and_dip_in_either_order(full_dip, fine_dip):
    waves, points = runs(full_dip=full_dip, fine_dip=fine_dip)
    results = evaluate(waves, points)
    assert results["vref_strobe_error_mv"] == pytest.approx(-2 * math.exp(-4 / 5), abs=0.002)
    assert results["vref_dip_mv"] == pytest.approx(2, abs=0.01)


# ---- Strobe from the control ----------------------------------------------------

STROBE_LINE = "localparam logic [2:0] STROBE_SET = 3'd3;"


def test_the_project_control_strobes_four_cycles_after_wake():
    assert STROBE_LINE in CONTROL
    assert post_buffer.strobe_cycles(CONTROL) == 4


@pytest.mark.parametrize("declaration, cycles", [
    ("localparam logic [2:0] STROBE_SET = 3'd2;", 3),
    ("localparam logic [2:0] STROBE_SET = 3'b011;", 4),
    ("localparam [3:0] STROBE_SET = 4'h5;", 6),
    ("localparam int STROBE_SET = 4;", 5),
    ("localparam STROBE_SET = 'd3, SPARE = 2;", 4),
])
def test_strobe_set_in_any_literal_form(declaration, cycles):
    assert post_buffer.strobe_cycles(CONTROL.replace(STROBE_LINE, declaration)) == cycles


@pytest.mark.parametrize("declaration", [
    "",
    "// localparam logic [2:0] STROBE_SET = 3'd3;",
    "localparam logic [2:0] STROBE_SET = 3'd;",
    "localparam logic [2:0] STROBE_SET = 3'q3;",
    "localparam logic [2:0] STROBE_SET = 3'b012;",
    "localparam logic [2:0] STROBE_SET = 3'd9;",
    "localparam logic [2:0] STROBE_SET = 3'bx11;",
    "localparam logic [2:0] STROBE_SET = CAPTURE - 3'd2;",
    "localparam logic [2:0] STROBE_SET = 3'd0;",
    "localparam logic [2:0] STROBE_SET;",
    "localparam logic [2:0] STROBE_SET = 3'd3;\n    localparam logic [2:0] STROBE_SET = 3'd3;",
])
def test_missing_or_garbled_strobe_set_fails(declaration):
    with pytest.raises(MeasureError):
        post_buffer.strobe_cycles(CONTROL.replace(STROBE_LINE, declaration))


@pytest.mark.parametrize("old, new", [
    ("assign wake = awake & ~quiet;", "assign wake = awake | start;"),
    ("assign wake = awake & ~quiet;", "assign wake = busy;"),
    ("assign wake = awake & ~quiet;", "assign wake = awake & ~busy;"),
    ("if (step == STROBE_SET) strobe_enable <= 1'b1;", "if (step == CAPTURE - 3'd2) strobe_enable <= 1'b1;"),
])
def test_another_sequence_fails(old, new):
    assert old in CONTROL
    with pytest.raises(MeasureError):
        post_buffer.strobe_cycles(CONTROL.replace(old, new))


@pytest.mark.parametrize("period, strobe", [(1 * US, 4.0), (0.5 * US, 2.0)])
def test_strobe_is_the_control_cycles_times_the_clock_period(period, strobe):
    waves, points = runs({"v(r2)": 0.4 * US})
    results = evaluate(waves, points, {"wake": [[WAKE]], "clock": [[period]]})
    assert results["strobe_us"] == pytest.approx(strobe)
    assert results["strobe_margin_us"] == pytest.approx(strobe - 0.4 * math.log(100), abs=0.005)
    control = CONTROL.replace(STROBE_LINE, "localparam logic [2:0] STROBE_SET = 3'd2;")
    results = evaluate(waves, points, {"wake": [[WAKE]], "clock": [[period]]}, control)
    assert results["strobe_us"] == pytest.approx(strobe * 3 / 4)


def test_plan_without_a_clock_period_or_a_missing_control_fails(tmp_path):
    waves, points = runs()
    for plan in ({"wake": [[WAKE]]}, {"wake": [[WAKE]], "clock": [[0.0]]},
                 {"wake": [[WAKE]], "clock": [[1e-6], [2e-6]]}, {"clock": [[1e-6]]}):
        with pytest.raises(MeasureError):
            evaluate(waves, points, plan)
    with pytest.raises(MeasureError):
        post_buffer.read_control(str(tmp_path / "ctrl.sv"))


# ---- Offset and loop ------------------------------------------------------------

def test_offset_sign_and_loop_margin():
    waves, points = runs()
    results = evaluate(waves, points)
    unity, margin = two_pole_margin(30, 1e5, 1e7)
    assert results["vtop_offset_mv"] == pytest.approx(-10)
    assert results["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert results["unity_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
    assert results["dc_gain_db"] == pytest.approx(20 * math.log10(30), abs=0.01)


def test_loop_that_never_reaches_unity_fails():
    waves, points = runs()
    with pytest.raises(MeasureError):
        post_buffer.evaluate(waves, points, PLAN, ac_wave(0.5), CONTROL)


# ---- Script as signoff runs it ----------------------------------------------------

FIGURES = ["settle_us", "slowest_tap_number", "slowest_range", "strobe_us", "strobe_margin_us",
           "vref_strobe_error_mv", "vref_dip_mv", "vtop_offset_mv", "dc_gain_db", "phase_margin_deg", "unity_mhz"]


def write_table(path, wave, scale):
    names = [name for name in wave if name != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join([scale] + names) + "\n")
        for row in zip(wave["time"], *(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_point(path, point):
    names = list(point)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n" + " ".join(f"{point[name]:.10e}" for name in names) + "\n")


def fill(folder):
    waves, points = runs({"v(r4)": 0.4 * US})
    write_table(folder / "buffer_wake_full.txt", waves[0], "time")
    write_table(folder / "buffer_wake_fine.txt", waves[1], "time")
    write_point(folder / "buffer_op.txt", points[0])
    write_point(folder / "buffer_op_fine.txt", points[1])
    write_table(folder / "buffer_ac.txt", ac_wave(), "frequency")
    (folder / "buffer_plan.txt").write_text("wake 2.003e-6\nclock 1e-6\n")
    return sorted(path.name for path in folder.iterdir())


def run_post(folder):
    settings = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, "benches/post_buffer.py"], cwd=ROOT, env=settings, capture_output=True,
                          text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_script_prints_its_figures(tmp_path):
    fill(tmp_path)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert list(figures) == FIGURES
    assert figures["settle_us"] == pytest.approx(0.4 * math.log(100), abs=0.005)
    assert (figures["slowest_tap_number"], figures["slowest_range"]) == (8, 0)
    assert figures["strobe_us"] == 4


def test_script_fails_on_every_missing_or_garbled_file(tmp_path):
    for name in fill(tmp_path):
        for change in ("missing", "garbled"):
            folder = tmp_path / change / name
            folder.mkdir(parents=True)
            fill(folder)
            if change == "missing":
                (folder / name).unlink()
            else:
                lines = (folder / name).read_text().splitlines()
                lines[len(lines) // 2] += " x"
                (folder / name).write_text("\n".join(lines) + "\n")
            code, figures, error = run_post(folder)
            assert code != 0 and not figures, (change, name)
            assert error.startswith("post_buffer"), error


def test_wake_without_the_early_sleep_counts_the_same():
    assert post_buffer.strobe_cycles(CONTROL.replace("assign wake = awake & ~quiet;", "assign wake = awake;")) == 4
