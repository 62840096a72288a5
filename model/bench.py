#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py   model bench: block runs, fitted parameters, model figures
# ----------------------------------------------------------------------------
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

MODEL = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL)
sys.path.insert(0, ROOT)

from model import blocks, converter, equations
from model.blocks import MeasureError, read_point, read_wave
from measure import read_plan

CELLS = ("bg_core", "bg_startup", "ref_buf", "ladder", "comp_p", "comp_n")
DECKS = os.path.join(MODEL, "decks")
BENCHES = os.path.join(ROOT, "benches")
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ---- Settings ----------------------------------------------------------------
# name             value
LADDER_SEED      = 7
OFFSET_SEED      = 3
KICK_SPAN        = 8e-3      # three strobes halve it to 1 mV
KICK_STROBES     = 3
YIELD_DRAWS      = 20000
YIELD_SEED       = 1
MAX_JOBS         = 3


# ----------------------------------------------------------------------------
# environment
# ----------------------------------------------------------------------------
def setting(name):
    text = os.environ.get(name, "")
    if not text:
        raise MeasureError(f"{name} is not set")
    return text


def number_setting(name):
    text = setting(name)
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number")


def jobs():
    """Parallel ngspice runs, at most three; MODEL_BENCH_JOBS may lower it."""
    text = os.environ.get("MODEL_BENCH_JOBS", str(MAX_JOBS))
    if not text.isdigit() or not 1 <= int(text) <= MAX_JOBS:
        raise MeasureError(f"MODEL_BENCH_JOBS = {text!r} is not 1 to {MAX_JOBS}")
    return int(text)


def read_text(path):
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.cpu_s = {}

    def run(self, name, text, outputs):
        """Run one deck in the run folder; any error, or a missing output, raises."""
        deck = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        with open(deck, "w") as handle:
            handle.write(text)
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s[name] = usage.ru_utime + usage.ru_stime
        output_log = read_text(log)
        if process.returncode != 0:
            raise MeasureError(f"ngspice on {name}.sp exited with {process.returncode}; see {log}")
        problems = blocks.log_problems(output_log)
        if problems:
            raise MeasureError(f"ngspice on {name}.sp: {problems[0]}; see {log}")
        if blocks.fell_back_to_transient(output_log):
            raise MeasureError(f"an operating point of {name}.sp was found only by a transient, whose end "
                               f"need not be a DC solution; see {log}")
        missing = [output for output in outputs if not os.path.exists(os.path.join(self.folder, output))]
        if missing:
            raise MeasureError(f"ngspice on {name}.sp wrote no {', '.join(missing)}; see {log}")


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
class Decks:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def own(self, name):
        return read_text(os.path.join(DECKS, f"{name}.sp"))

    def with_kit_cells(self, text, name):
        """The kit's standard cells that text uses, written beside it."""
        cells = blocks.kit_cells(text, os.path.join(setting("PDK_ROOT"), KIT_LIBRARY))
        if not cells:
            return []
        path = os.path.join(self.folder, f"{name}_kit.spice")
        with open(path, "w") as handle:
            handle.write(cells)
        return [path]

    def compose(self, text, name, **options):
        text = blocks.without_cell_includes(text, CELLS)
        return blocks.compose(text, self.header, self.netlist, self.with_kit_cells(text, name), **options)

    def core(self):
        return self.compose(self.own("core"), "core")

    def ladder(self, vtop_v):
        return self.compose(self.own("ladder"), "ladder", parameters={"vtop_ladder": vtop_v})

    def ladder_mismatch(self, vtop_v):
        return self.compose(self.own("ladder_mm"), "ladder_mm", parameters={"vtop_ladder": vtop_v},
                            mismatch_seed=LADDER_SEED)

    def offset(self):
        return self.compose(read_text(os.path.join(BENCHES, "offset.sp")), "offset", mismatch_seed=OFFSET_SEED)

    def kick(self):
        text = read_text(os.path.join(BENCHES, "kick.sp"))
        text = blocks.set_control_value(text, "span", f"{KICK_SPAN:g}")
        text = blocks.set_control_value(text, "strobes", str(KICK_STROBES))
        return self.compose(text, "kick")

    def vtop(self):
        return self.compose(self.own("vtop"), "vtop")

    def buffer(self):
        return self.compose(self.own("buffer"), "buffer")


# ----------------------------------------------------------------------------
# fits of the recorded outputs
# ----------------------------------------------------------------------------
def in_folder(folder, name):
    return os.path.join(folder, name)


def fit_core(folder, temp_c):
    return blocks.fit_core(read_point(in_folder(folder, "core_op.txt")),
                           read_wave(in_folder(folder, "core_temp.txt")), temp_c)


def fit_ladder(folder):
    return blocks.fit_ladder(read_point(in_folder(folder, "ladder_op.txt")))


def fit_buffer(folder):
    return blocks.fit_buffer(read_point(in_folder(folder, "buffer_op.txt")))


def fit_others(folder, vdd, fits):
    """Every fit after the core, the ladder and the buffer."""
    fits["segments"] = blocks.fit_segments(blocks.read_segments(folder))
    fits["offsets"] = blocks.fit_offsets(read_plan(in_folder(folder, "offset_plan.txt")), vdd)
    fits["kick"] = blocks.fit_kick(read_plan(in_folder(folder, "kick_plan.txt")),
                                   [read_wave(in_folder(folder, f"kick_wave_{side}.txt")) for side in "pn"], vdd)
    fits["vtop"] = blocks.fit_vtop(read_point(in_folder(folder, "vtop_op.txt")))

    # ---- Noise over the comparator bandwidth ----
    preamp = read_wave(in_folder(folder, "buffer_ac.txt"))
    poles = {side: blocks.corner_frequency(preamp, f"gain_{side}") for side in "pn"}
    bandwidth = equations.noise_bandwidth(max(poles.values()))
    vref_density = blocks.noise_density(read_wave(in_folder(folder, "core_noise.txt")))
    vtop_density = blocks.noise_density(read_wave(in_folder(folder, "buffer_noise.txt")))
    total = equations.noise_rms(*vtop_density, bandwidth)
    below_1k = equations.noise_rms(*vtop_density, 1e3)
    fits["noise"] = {
        "preamp_pole_p_hz":          poles["p"],
        "preamp_pole_n_hz":          poles["n"],
        "noise_bandwidth_hz":        bandwidth,
        "noise_vref_v_rms":          equations.noise_rms(*vref_density, bandwidth),
        "noise_vtop_v_rms":          total,
        "noise_vtop_above_1k_v_rms": math.sqrt(max(total ** 2 - below_1k ** 2, 0.0)),
    }
    return fits


def fit_folder(folder, temp_c, vdd):
    """Every fit from the recorded outputs of a run folder."""
    fits = {"core": fit_core(folder, temp_c), "ladder": fit_ladder(folder), "buffer": fit_buffer(folder)}
    return fit_others(folder, vdd, fits)


# ----------------------------------------------------------------------------
# block runs
# ----------------------------------------------------------------------------
def simulate(folder, decks, runner, temp_c, vdd):
    """Every block run and its fit.

    The ladder decks wait for the chain's vtop, which is their top.
    """
    independent = {
        "vtop":      (decks.vtop,            ["vtop_op.txt"]),
        "offset":    (decks.offset,          ["offset_plan.txt", "offset_taps.txt"]),
        "kick":      (decks.kick,            ["kick_plan.txt", "kick_wave_p.txt", "kick_wave_n.txt"]),
        "core":      (decks.core,            ["core_op.txt", "core_noise.txt", "core_temp.txt"]),
        "buffer":    (decks.buffer,          ["buffer_op.txt", "buffer_ac.txt", "buffer_noise.txt"]),
    }
    ladders = {
        "ladder":    (decks.ladder,          ["ladder_op.txt"]),
        "ladder_mm": (decks.ladder_mismatch, [f"ladder_mm_{n}.txt" for n in range(1, blocks.LADDER_COUNT + 1)]),
    }
    failures = []

    def finished(future):
        try:
            future.result()
            return True
        except MeasureError as error:
            failures.append(str(error))
            return False

    fits = {}
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {name: pool.submit(runner.run, name, make(), outputs)
                   for name, (make, outputs) in independent.items()}
        if finished(futures["vtop"]):
            fits["vtop"] = blocks.fit_vtop(read_point(in_folder(folder, "vtop_op.txt")))
            futures.update({name: pool.submit(runner.run, name, make(fits["vtop"]["vtop_transistor_v"]), outputs)
                            for name, (make, outputs) in ladders.items()})
        if finished(futures["core"]):
            fits["core"] = fit_core(folder, temp_c)
        if "ladder" in futures and finished(futures["ladder"]):
            fits["ladder"] = fit_ladder(folder)
        if finished(futures["buffer"]):
            fits["buffer"] = fit_buffer(folder)
        for name in ("ladder_mm", "offset", "kick"):
            if name in futures:
                finished(futures[name])
    if failures:
        raise MeasureError("; ".join(failures))
    return fit_others(folder, vdd, fits)


def parameter_set(corner, temp_c, vdd, fits):
    core, buffer, ladder = fits["core"], fits["buffer"], fits["ladder"]
    params = {
        "corner":             corner,
        "temp_c":             temp_c,
        "vdd_v":              vdd,
        "vref_v":             core["vref_v"],
        "vref_slope_v_per_c": core["vref_slope_v_per_c"],
        "vos_buf_v":          buffer["vos_buf_v"],
        "rout_buf_ohm":       buffer["rout_buf_ohm"],
        "r_ladder_ohm":       ladder["r_ladder_ohm"],
        "tap_fraction_full":  ladder["tap_fraction_full"],
        "tap_fraction_fine":  ladder["tap_fraction_fine"],
        "segment_sigma":      fits["segments"]["segment_sigma"],
        "segment_draws":      fits["segments"]["segment_draws"],
    }
    params.update(fits["offsets"])
    params["kick_p_v"] = fits["kick"]["kick_p_v"]
    params["kick_n_v"] = fits["kick"]["kick_n_v"]
    for name in ("noise_vref_v_rms", "noise_vtop_v_rms", "noise_bandwidth_hz"):
        params[name] = fits["noise"][name]
    params["vtop_transistor_v"] = fits["vtop"]["vtop_transistor_v"]
    return params


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def figure(name, number):
    print(f"{name:<24s}= {number:.6g}")


def report(params, fits, vtop_model, yield_share, details):
    print(f"comp_p draws {params['offset_p_draws']}, comp_n draws {params['offset_n_draws']}, "
          f"ladder draws {params['segment_draws']} (segment errors span "
          f"{fits['segments']['segment_spread'] * 100:.3f} %)")
    print(f"vref at the corner's operating point {fits['core']['vref_op_v'] * 1e3:.3f} mV, "
          f"in the whole chain {fits['vtop']['vref_chain_v'] * 1e3:.3f} mV")
    print(f"buffers on their own cores: offset {fits['buffer']['vos_buf_v'] * 1e3:.4f} mV unloaded, ladder current "
          f"{fits['buffer']['load_a'] * 1e9:.2f} nA in the loaded one")
    print(f"preamp poles {fits['noise']['preamp_pole_p_hz'] / 1e6:.3f} MHz (comp_p), "
          f"{fits['noise']['preamp_pole_n_hz'] / 1e6:.3f} MHz (comp_n); noise bandwidth pi/2 times the higher")
    print(f"worst |DNL| {details['worst_dnl_lsb']:.3f} LSB, {details['good']} of {details['draws']} draws good")
    print(f"noise at vtop above 1 kHz {fits['noise']['noise_vtop_above_1k_v_rms'] * 1e6:.1f} uV rms, "
          "the rest lies below 1 kHz")
    print("noise_vtop_uv_rms and noise_vref_uv_rms are estimates: .noise integrated from 1 Hz to the noise "
          "bandwidth, as ngspice has no periodic noise analysis")

    figure("fine_dnl_yield", yield_share)
    figure("ladder_top_error_mv", abs(vtop_model - params["vtop_transistor_v"]) * 1e3)
    figure("noise_vtop_uv_rms", params["noise_vtop_v_rms"] * 1e6)
    figure("noise_vref_uv_rms", params["noise_vref_v_rms"] * 1e6)
    figure("noise_bandwidth_mhz", params["noise_bandwidth_hz"] / 1e6)
    figure("vref_mv", params["vref_v"] * 1e3)
    figure("vref_slope_uv_per_c", params["vref_slope_v_per_c"] * 1e6)
    figure("ibias_na", fits["core"]["ibias_a"] * 1e9)
    figure("vos_buf_mv", params["vos_buf_v"] * 1e3)
    figure("rout_buf_kohm", params["rout_buf_ohm"] / 1e3)
    figure("r_ladder_kohm", params["r_ladder_ohm"] / 1e3)
    figure("segment_sigma_pct", params["segment_sigma"] * 100)
    figure("offset_p_mean_mv", params["offset_p_mean_v"] * 1e3)
    figure("offset_p_sigma_mv", params["offset_p_sigma_v"] * 1e3)
    figure("offset_n_mean_mv", params["offset_n_mean_v"] * 1e3)
    figure("offset_n_sigma_mv", params["offset_n_sigma_v"] * 1e3)
    figure("kick_p_mv", params["kick_p_v"] * 1e3)
    figure("kick_n_mv", params["kick_n_v"] * 1e3)
    figure("vtop_model_mv", vtop_model * 1e3)
    figure("vtop_transistor_mv", params["vtop_transistor_v"] * 1e3)
    errors = [(fraction - (16 + k) / 32) * 32 for k, fraction in enumerate(params["tap_fraction_fine"], start=1)]
    print("fine tap errors (LSB): " + " ".join(f"{error:+.4f}" for error in errors))


def main():
    started = time.monotonic()
    try:
        folder = setting("SIGNOFF_DIR")
        corner = setting("SIGNOFF_CORNER")
        temp_c = number_setting("SIGNOFF_TEMP")
        vdd = number_setting("SIGNOFF_VDD")
        decks = Decks(folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
        runner = Runner(folder)
        fits = simulate(folder, decks, runner, temp_c, vdd)
        params = parameter_set(corner, temp_c, vdd, fits)
        with open(os.path.join(folder, "model_params.json"), "w") as handle:
            json.dump(params, handle, indent=2)
        converter.check(params)
        vtop_model = converter.predict_vtop(params)
        yield_share, details = converter.fine_dnl_yield(params, draws=YIELD_DRAWS, seed=YIELD_SEED)
    except (MeasureError, ValueError) as error:
        sys.exit(f"model: {error}")

    report(params, fits, vtop_model, yield_share, details)
    cpu = sum(runner.cpu_s.values())
    print("ngspice CPU time " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in runner.cpu_s.items())
          + f"; {cpu / 60:.2f} CPU-minutes in all, {(time.monotonic() - started) / 60:.2f} minutes of wall time")


if __name__ == "__main__":
    main()
