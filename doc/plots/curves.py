#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py   datasheet curves from signoff sim runs
# ----------------------------------------------------------------------------
"""Writes the datasheet's curves from the run folders that `make datasheet-runs`
leaves under build/signoff, and prints the figures that the datasheet quotes
from the same runs. Every PNG in doc/plots except the layout views is made here."""
import json
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from measure import column, crossings, logic_level, read_plan, read_wave, value_at
from model import equations
import post_whole

RUNS = os.path.join(ROOT, "build/signoff")
OUT = os.path.join(ROOT, "doc/plots")
SOURCE = "core extracted, ladder and comparators schematic"

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def values(wave, name):
    return np.asarray(column(wave, name))


def run(bench, folder):
    path = os.path.join(RUNS, f"backuprailgauge.sim.{bench}", "spec", bench, folder)
    if not os.path.isdir(path):
        raise SystemExit(f"curves.py: no run folder {path}; run make datasheet-runs first")
    return path


def figure(title, width=6.0, height=3.4):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name))
    plt.close(fig)
    print(f"wrote doc/plots/{name}")


# ---- vref and vtop against temperature ----------------------------------------
def reference_drift():
    fig, axis = figure(f"vref (solid) and vtop (dashed), tc bench at each corner's supply\n{SOURCE}")
    for corner, vdd in CORNERS.items():
        wave = read_wave(os.path.join(run("tc", f"{corner}_vdd_{vdd:g}"), "tc_sweep.txt"))
        temp = values(wave, "temp-sweep")
        axis.plot(temp, values(wave, "v(vref)") * 1e3, color=COLOURS[corner], label=corner)
        axis.plot(temp, values(wave, "v(vtop)") * 1e3, color=COLOURS[corner], linestyle="--")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("voltage (mV)")
    axis.legend(fontsize=8)
    save(fig, "reference_drift.png")


# ---- supply current over a conversion from sleep ------------------------------
def supply_current():
    folder = run("whole", "tt")
    wave = read_wave(os.path.join(folder, "whole_wave.txt"))
    plan = read_plan(os.path.join(folder, "whole_plan.txt"))
    time = values(wave, "time")
    current = values(wave, "isup")
    vdd = CORNERS["tt"]
    figures = post_whole.evaluate(wave, plan, vdd)
    starts = crossings(wave["time"], column(wave, "v(en)"), vdd / 2, rising=True, start=plan["sleep"][0][1])
    print(f"whole tt: asleep {figures['i_sleep_ua']:.3f} uA, awake {figures['i_awake_ua']:.2f} uA, "
          f"en to sleep {figures['i_avg_ua']:.2f} uA over {figures['t_asleep_us']:.3f} us and "
          f"{figures['i_avg_late_ua']:.2f} uA over {figures['t_asleep_late_us']:.3f} us (late en), "
          f"{figures['energy_pj']:.1f} and {figures['energy_late_pj']:.1f} pJ above the asleep draw")

    # Clock edges make spikes of either sign, so show the mean over each 100 ns
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    fig, axis = figure("supply current over a full-range conversion from sleep, mean over 100 ns\n"
                       f"whole bench at tt; {SOURCE}, control's cells extracted")
    late = int(plan["late"][0][0])
    for index, suffix, label, colour in ((0, "", "en 20 ns after a rising edge", "tab:blue"),
                                         (late, "_late", "en 30 ns before the falling edge", "tab:red")):
        t_en = starts[index]
        t_sleep = t_en + figures[f"t_asleep{suffix}_us"] * 1e-6
        grid = np.arange(t_en - 2e-6, t_sleep + 2e-6, 100e-9)
        mean = np.diff(np.interp(grid, time, cumulative)) / np.diff(grid)
        axis.step((grid[1:] - t_en) * 1e6, mean * 1e6, where="pre", linewidth=0.8, color=colour, label=label)
        axis.axvline((t_sleep - t_en) * 1e6, color=colour, linewidth=0.5, linestyle="--")
    axis.axvline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time after en (us)")
    axis.set_ylabel("supply current (uA)")
    axis.legend(fontsize=8)
    save(fig, "supply_current.png")


# ---- code against vin, both ranges --------------------------------------------
def transfer():
    params = json.load(open(os.path.join(run("model", "tt"), "model_params.json")))
    vtop = params["vtop_transistor_v"]
    folder = run("codes", "tt")
    wave = read_wave(os.path.join(folder, "codes_wave.txt"))
    plan = read_plan(os.path.join(folder, "codes_plan.txt"))
    vdd = CORNERS["tt"]

    offsets = np.array([params["offset_p_mean_v"] + params["kick_p_v"]] * 8
                       + [params["offset_n_mean_v"] + params["kick_n_v"]] * 7)
    fig, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    for axis, fine, key, start in ((axes[0], 0, "tap_fraction_full", 0.0), (axes[1], 1, "tap_fraction_fine", 0.5)):
        model_vtop = equations.ladder_top(params["vref_v"], params["vos_buf_v"], params["rout_buf_ohm"],
                                          params["r_ladder_ohm"])
        levels = np.sort(equations.thresholds(equations.tap_voltages(model_vtop, np.array(params[key])), offsets))
        vin = np.linspace(start * vtop - 0.02, vtop * 1.02, 2000)
        axis.plot(vin / vtop, np.searchsorted(levels, vin), linewidth=0.8, label="model, tt")
        points = [(when, code) for when, range_planned, code in plan["step"] if int(range_planned) == fine]
        read = []
        for when, _ in points:
            code = sum(logic_level(value_at(wave["time"], column(wave, f"v(code{bit})"), when), vdd) << bit
                       for bit in range(4))
            read.append(code)
        centres = [start + (1 - start) * (code + 0.5) / 16 for _, code in points]
        axis.plot(centres, read, "o", markersize=3, label="codes bench, tt")
        axis.set_xlabel("vin / vtop")
        axis.set_ylabel("code")
        axis.set_title(("full" if fine == 0 else "fine") + " range", fontsize=9)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    fig.suptitle(f"code against vin at tt, line from the model bench, points from the codes bench\n{SOURCE}",
                 fontsize=8)
    save(fig, "transfer.png")


# ---- start-up after both ramps ------------------------------------------------
def startup():
    fig, axis = figure("vref after a 1 us and a 1 ms supply ramp from 0 V\nstartup bench at tt; core extracted")
    for ramp, style in (("1u", "-"), ("1m", "--")):
        wave = read_wave(os.path.join(run("startup", f"tt_tramp_{ramp}"), "startup_wave.txt"))
        axis.plot(values(wave, "time") * 1e3, values(wave, "v(vref)") * 1e3, style, linewidth=0.8,
                  label=f"{ramp}s ramp")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("vref (mV)")
    axis.legend(fontsize=8)
    save(fig, "startup.png")


# ---- area estimates of the cells not drawn ------------------------------------
DRAWN = {"bg_core": 68959.0, "bg_startup": 591.39, "ref_buf": 7477.6}   # CELL.area_um2, bg_startup redrawn at a4486e2


def device_area(cell):
    """Sum of MOSFET W L, resistor body, MIM plate and pnp emitter areas in um2."""
    total = 0.0
    for line in open(os.path.join(ROOT, "cells", f"{cell}.spice")):
        match = re.search(r"sky130_fd_pr__(\S+)", line)
        if not line.startswith("x") or not match:
            continue
        device = match.group(1)
        size = {key: float(value) for key, value in re.findall(r"\b(w|l)=([\d.]+)", line)}
        if "fet" in device or "cap_mim" in device:
            total += size["w"] * size["l"]
        elif device.startswith("res_high_po_0p"):
            total += float("0." + device.split("0p")[1]) * size["l"]
        elif device.startswith("pnp_05v5_W3p40"):
            total += 3.4 * 3.4
        else:
            raise SystemExit(f"curves.py: no area rule for {device} in {cell}")
    return total


def area_estimates():
    ratios = {cell: DRAWN[cell] / device_area(cell) for cell in DRAWN}
    for cell, ratio in ratios.items():
        print(f"area {cell}: drawn {DRAWN[cell]:.0f} um2, devices {device_area(cell):.0f} um2, ratio {ratio:.1f}")
    low, high = ratios["bg_core"], ratios["ref_buf"]
    for cell, count in (("ladder", 1), ("comp_p", 8), ("comp_n", 7)):
        devices = device_area(cell) * count
        print(f"area {cell} x {count}: devices {devices:.0f} um2, estimate {devices * low:.0f} to "
              f"{devices * high:.0f} um2")


PLOTS = {"reference_drift": reference_drift, "supply_current": supply_current, "transfer": transfer,
         "startup": startup}


def main():
    # with names, only those curves; without, the area estimates and every curve
    chosen = sys.argv[1:] or ["area_estimates"] + list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS and name != "area_estimates"]
    if unknown:
        raise SystemExit(f"curves.py: no curve named {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    for name in chosen:
        area_estimates() if name == "area_estimates" else PLOTS[name]()


if __name__ == "__main__":
    main()
