# ----------------------------------------------------------------------------
# blocks.py   block-run decks, parsers and fits of the model bench
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import post_kick
import post_offset
from measure import MeasureError, column, read_wave
from measure_analog import read_point

SEGMENTS = 32
COMPARATORS = 15
LADDER_COUNT = 8
SPARE_PARAMETERS = 100

# Lines of an ngspice log that void a run. Dynamic gmin stepping may fail on the
# way to an operating point that a later step finds, so it is not among them.
FAILURES = re.compile(r"\berror\b|timestep too small|aborted", re.IGNORECASE)
FALLBACK = re.compile(r"transient op", re.IGNORECASE)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def compose(text, header, netlist, extra=(), parameters=None, mismatch_seed=None):
    """A run deck: the deck's title line, its includes and parameters, then its body.

    With a mismatch seed, the seed option goes before the header, because
    ngspice keeps the first 'seed=' option it reads and the header has its own.
    Mismatch is switched on after the header, where a later .param wins, and
    the spare parameters pad the deck as signoff pads its own.
    """
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise MeasureError("a deck must start with a title line")
    block = [lines[0]]
    if mismatch_seed is not None:
        block.append(f".option seed={mismatch_seed}")
    block.append(f".include {header}")
    if mismatch_seed is not None:
        spares = " ".join(f"model_spare{index}=0" for index in range(SPARE_PARAMETERS))
        block += [".param mc_mm_switch=1", f".param {spares}"]
    block.append(f".include {netlist}")
    block += [f".include {path}" for path in extra]
    for name, value in (parameters or {}).items():
        if not math.isfinite(value):
            raise MeasureError(f"deck parameter {name} = {value} is not finite")
        block.append(f".param {name} = {value:.12g}")
    return "\n".join(block + lines[1:]) + "\n"


def without_cell_includes(text, cells, root=ROOT):
    """Bench text with its listed cells' includes dropped and other project includes made absolute."""
    kept = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = os.path.basename(words[1])
            if words[1].startswith("cells/") and name[:-len(".spice")] in cells:
                continue
            if not os.path.isabs(words[1]):
                line = f".include {os.path.join(root, words[1])}"
        kept.append(line)
    return "\n".join(kept) + "\n"


def set_control_value(text, name, value):
    """Replace the one control line 'let NAME = ...'."""
    pattern = re.compile(rf"^let\s+{name}\s*=.*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the deck holds {len(found)} lines 'let {name} = ...', not one")
    return pattern.sub(f"let {name} = {value}", text)


def kit_cells(text, library):
    """The subcircuits of the kit's standard cells that text instantiates."""
    names = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", text)))
    if not names:
        return ""
    if not os.path.exists(library):
        raise MeasureError(f"the kit's cell library {library} is missing")
    with open(library) as handle:
        source = handle.read()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", source, re.MULTILINE | re.DOTALL)
        if match is None:
            raise MeasureError(f"the kit's cell library has no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def log_problems(text):
    """Lines of an ngspice log that void the run."""
    return [line.strip() for line in text.splitlines() if FAILURES.search(line)]


def fell_back_to_transient(text):
    return any(FALLBACK.search(line) for line in text.splitlines())


# ----------------------------------------------------------------------------
# values
# ----------------------------------------------------------------------------
def value(point, name):
    if name not in point:
        raise MeasureError(f"the operating point has no {name}")
    return point[name]


def positive(name, number):
    if not number > 0:
        raise MeasureError(f"{name} = {number:.6g} is not positive")
    return number


# ----------------------------------------------------------------------------
# core
# ----------------------------------------------------------------------------
def fit_core(point, sweep, temp_c):
    """vref at temp_c (interpolated), its slope, ibias, and vref of the corner's operating point."""
    temps = np.asarray(sweep["time"])
    vref = np.asarray(column(sweep, "v(vref)"))
    if not temps[0] <= temp_c <= temps[-1]:
        raise MeasureError(f"{temp_c} C lies outside the sweep {temps[0]:g} to {temps[-1]:g} C")
    near = np.abs(temps - temp_c) <= 10.0 + 1e-9
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than three sweep points lie within 10 C of {temp_c} C")

    # slope of a local quadratic, which follows the curvature at the ends of the sweep
    curve = np.polyfit(temps[near] - temp_c, vref[near], 2)
    ibias = value(point, "i(vib)")
    if not 1e-9 < ibias < 1e-6:
        raise MeasureError(f"ibias = {ibias:.4g} A lies outside 1 nA to 1 uA")
    return {
        "vref_v":             float(np.interp(temp_c, temps, vref)),
        "vref_slope_v_per_c": float(curve[1]),
        "ibias_a":            ibias,
        "vref_op_v":          value(point, "v(vref)"),
    }


# ----------------------------------------------------------------------------
# buffer
# ----------------------------------------------------------------------------
def fit_buffer(point):
    """Offset of the unloaded buffer and output resistance from both buffers' offsets.

    Each buffer's offset is taken against its own core's vref, and the
    resistance over the ladder current measured in the loaded one.
    """
    load = positive("ladder current", value(point, "i(vlad)"))
    unloaded = value(point, "v(out0)") - value(point, "v(ref0)")
    loaded = value(point, "v(ntop)") - value(point, "v(nref)")
    return {
        "vos_buf_v":    unloaded,
        "rout_buf_ohm": (unloaded - loaded) / load,
        "load_a":       load,
    }


def corner_frequency(wave, name):
    """-3 dB frequency of a low-pass magnitude, interpolated in log frequency."""
    frequency = np.asarray(wave["time"])
    gain = np.asarray(column(wave, name))
    if gain[0] <= 0:
        raise MeasureError(f"{name} has no gain at {frequency[0]:g} Hz")
    level = gain[0] / math.sqrt(2.0)
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise MeasureError(f"{name} stays within 3 dB up to {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise MeasureError(f"{name} is already 3 dB down at {frequency[0]:g} Hz")
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    g0, g1 = gain[index - 1], gain[index]
    return math.exp(f0 + (level - g0) / (g1 - g0) * (f1 - f0))


def noise_density(wave):
    """(frequency, V^2/Hz) of an onoise_spectrum written by wrdata."""
    density = np.asarray(column(wave, "onoise_spectrum"))
    if np.any(density < 0):
        raise MeasureError("the noise spectrum holds a negative value")
    return np.asarray(wave["time"]), density ** 2


# ----------------------------------------------------------------------------
# ladder
# ----------------------------------------------------------------------------
def fit_ladder(point):
    """Total resistance and the fraction of vtop at every comparator input in both ranges."""
    fractions = {}
    resistances = []
    for key, top, source, prefix in (("full", "v(topf)", "i(vtopf)", "f"),
                                     ("fine", "v(toph)", "i(vtoph)", "h")):
        vtop = positive(top, value(point, top))
        resistances.append(positive(f"ladder resistance ({key})", vtop / -value(point, source)))
        fractions[key] = [value(point, f"v({prefix}{k})") / vtop for k in range(1, COMPARATORS + 1)]
    return {
        "r_ladder_ohm":      float(np.mean(resistances)),
        "tap_fraction_full": fractions["full"],
        "tap_fraction_fine": fractions["fine"],
    }


def segment_errors(point, instance):
    """32 segment voltages of one ladder over their nominal share of vtop, minus one."""
    vtop = positive("v(vtop)", value(point, "v(vtop)"))
    taps = [0.0] + [value(point, f"v(xl{instance}.t{k})") for k in range(1, SEGMENTS)] + [vtop]
    segments = np.diff(taps)
    if np.any(segments <= 0):
        raise MeasureError(f"ladder {instance} has a segment that drops no voltage")
    return segments * SEGMENTS / vtop - 1.0


def fit_segments(errors):
    """Pooled relative sigma of one segment from ladders whose errors each sum to zero.

    Each ladder's errors are taken about its own mean, so a ladder gives 31
    degrees of freedom.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != SEGMENTS or errors.shape[0] < 2:
        raise MeasureError(f"segment errors of shape {errors.shape}, not (at least 2, {SEGMENTS})")
    centred = errors - errors.mean(axis=1, keepdims=True)
    sigma = math.sqrt(np.sum(centred ** 2) / (errors.shape[0] * (SEGMENTS - 1)))
    if sigma == 0:
        raise MeasureError("every segment of every ladder is equal, so mismatch was off")
    return {"segment_sigma": sigma, "segment_draws": int(errors.shape[0]),
            "segment_spread": float(np.ptp(errors))}


# ----------------------------------------------------------------------------
# comparators
# ----------------------------------------------------------------------------
def fit_offsets(plan, vdd):
    """Mean, sigma and count of each type's offset, in volts; every draw must differ."""
    figures = post_offset.evaluate(plan, vdd)
    fitted = {}
    for side in ("p", "n"):
        if figures[f"offset_{side}_spread_mv"] <= 0:
            raise MeasureError(f"every comp_{side} draw has the same offset, so mismatch was off")
        fitted[f"offset_{side}_mean_v"] = figures[f"offset_{side}_mean_mv"] * 1e-3
        fitted[f"offset_{side}_sigma_v"] = figures[f"offset_{side}_sigma_mv"] * 1e-3
        fitted[f"offset_{side}_draws"] = int(figures[f"offset_{side}_draws"])
    return fitted


def fit_kick(plan, waves, vdd):
    """Threshold shift of each type in the bank against one alone, in volts."""
    figures = post_kick.evaluate(plan, waves, vdd)
    return {
        "kick_p_v":        figures["kick_p_mv"] * 1e-3,
        "kick_n_v":        figures["kick_n_mv"] * 1e-3,
        "kick_vin_peak_v": figures["kick_vin_peak_mv"] * 1e-3,
    }


# ----------------------------------------------------------------------------
# whole chain
# ----------------------------------------------------------------------------
def fit_vtop(point):
    return {
        "vtop_transistor_v": positive("v(vtop)", value(point, "v(vtop)")),
        "vref_chain_v":      positive("v(vref)", value(point, "v(vref)")),
    }


def read_segments(folder, count=LADDER_COUNT):
    return [segment_errors(read_point(os.path.join(folder, f"ladder_mm_{n}.txt")), n)
            for n in range(1, count + 1)]

