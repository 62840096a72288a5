# ----------------------------------------------------------------------------
# converter.py   parameter checks, vtop and fine-range DNL yield
# ----------------------------------------------------------------------------
import math
import numbers

import numpy as np

from . import equations

COMPARATORS_P = 8
DNL_LIMIT_LSB = 0.5

# ----------------------------------------------------------------------------
# parameter set
# ----------------------------------------------------------------------------
# name                   kind        low      high
FIELDS = (
    ("corner",             "text",     None,    None),
    ("temp_c",             "number",   -55.0,   150.0),
    ("vdd_v",              "number",   1.0,     2.5),
    ("vref_v",             "number",   0.5,     2.0),
    ("vref_slope_v_per_c", "number",   -5e-3,   5e-3),
    ("vos_buf_v",          "number",   -0.2,    0.2),
    ("rout_buf_ohm",       "number",   0.0,     1e8),
    ("r_ladder_ohm",       "number",   1e3,     1e9),
    ("tap_fraction_full",  "taps",     0.0,     1.0),
    ("tap_fraction_fine",  "taps",     0.0,     1.0),
    ("segment_sigma",      "number",   0.0,     0.1),
    ("segment_draws",      "count",    1,       10**6),
    ("offset_p_mean_v",    "number",   -0.5,    0.5),
    ("offset_p_sigma_v",   "number",   0.0,     0.1),
    ("offset_n_mean_v",    "number",   -0.5,    0.5),
    ("offset_n_sigma_v",   "number",   0.0,     0.1),
    ("offset_p_draws",     "count",    2,       10**6),
    ("offset_n_draws",     "count",    2,       10**6),
    ("kick_p_v",           "number",   -0.2,    0.2),
    ("kick_n_v",           "number",   -0.2,    0.2),
    ("noise_vref_v_rms",   "number",   0.0,     0.1),
    ("noise_vtop_v_rms",   "number",   0.0,     0.1),
    ("noise_bandwidth_hz", "number",   1.0,     1e12),
    ("vtop_transistor_v",  "number",   0.0,     2.5),
)
REQUIRED = [name for name, *_ in FIELDS]


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def check_number(name, value, low, high):
    if not is_number(value):
        raise ValueError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not finite")
    if not low <= value <= high:
        raise ValueError(f"{name}: {value!r} lies outside {low:g} .. {high:g}")


def check(params):
    """The parameter set itself, or a ValueError that names the first bad key."""
    if not isinstance(params, dict):
        raise ValueError(f"the parameter set is a {type(params).__name__}, not a dict")
    for name, kind, low, high in FIELDS:
        if name not in params:
            raise ValueError(f"{name}: missing")
        value = params[name]
        if kind == "text":
            if not isinstance(value, str) or not value.strip():
                raise ValueError(f"{name}: {value!r} is not a name")
        elif kind == "count":
            if not isinstance(value, numbers.Integral) or isinstance(value, bool):
                raise ValueError(f"{name}: {value!r} is not a whole number")
            check_number(name, value, low, high)
        elif kind == "taps":
            if isinstance(value, (str, bytes)) or not hasattr(value, "__len__"):
                raise ValueError(f"{name}: {value!r} is not a list")
            if len(value) != equations.COMPARATORS:
                raise ValueError(f"{name}: {len(value)} values for {equations.COMPARATORS} comparators")
            for index, fraction in enumerate(value, start=1):
                check_number(f"{name}[{index}]", fraction, low, high)
        else:
            check_number(name, value, low, high)
    return params


# ----------------------------------------------------------------------------
# ladder top
# ----------------------------------------------------------------------------
def predict_vtop(params):
    return equations.ladder_top(params["vref_v"], params["vos_buf_v"],
                                params["rout_buf_ohm"], params["r_ladder_ohm"])


# ----------------------------------------------------------------------------
# fine-range DNL yield
# ----------------------------------------------------------------------------
def comparator_offsets(params):
    """Mean (offset + kick) and sigma of comparators 1..15, comp_p then comp_n."""
    count_n = equations.COMPARATORS - COMPARATORS_P
    mean_v = np.array([params["offset_p_mean_v"] + params["kick_p_v"]] * COMPARATORS_P
                      + [params["offset_n_mean_v"] + params["kick_n_v"]] * count_n)
    sigma_v = np.array([params["offset_p_sigma_v"]] * COMPARATORS_P
                       + [params["offset_n_sigma_v"]] * count_n)
    return mean_v, sigma_v


def fine_dnl_yield(params, draws=20000, seed=1):
    """(share of draws with every inner fine code within 0.5 LSB, details)"""
    check(params)
    if not isinstance(draws, numbers.Integral) or isinstance(draws, bool) or draws < 1:
        raise ValueError(f"draws: {draws!r} is not a positive whole number")
    random = np.random.default_rng(seed)
    vtop_v = predict_vtop(params)
    measured = np.asarray(params["tap_fraction_fine"], dtype=float)
    tap_numbers = np.arange(1, equations.COMPARATORS + 1) + equations.SEGMENTS // 2
    mean_v, sigma_v = comparator_offsets(params)

    # segment mismatch on top of the measured fine taps
    segments = 1.0 + params["segment_sigma"] * random.standard_normal((draws, equations.SEGMENTS))
    drawn = equations.tap_fractions(segments)[:, tap_numbers - 1]
    fractions = measured + drawn - tap_numbers / equations.SEGMENTS

    # comparator offsets
    offsets_v = mean_v + sigma_v * random.standard_normal((draws, equations.COMPARATORS))

    # Noise on vtop moves every threshold of a draw together, so it changes no
    # code width and no DNL. It is drawn all the same, so that every threshold
    # of a draw is complete.
    common_v = params["noise_vtop_v_rms"] * random.standard_normal((draws, 1))

    levels_v = equations.thresholds(equations.tap_voltages(vtop_v, fractions), offsets_v + common_v)
    dnl = equations.fine_dnl(levels_v, vtop_v)
    good = np.all(np.abs(dnl) <= DNL_LIMIT_LSB, axis=1)

    nominal = equations.fine_dnl(equations.thresholds(equations.tap_voltages(vtop_v, measured), mean_v),
                                 vtop_v)
    details = {
        "draws":           int(draws),
        "seed":            seed,
        "good":            int(np.count_nonzero(good)),
        "vtop_v":          float(vtop_v),
        "lsb_v":           float(vtop_v / equations.SEGMENTS),
        "nominal_dnl_lsb": nominal.tolist(),
        "dnl_mean_lsb":    dnl.mean(axis=0).tolist(),
        "dnl_sigma_lsb":   dnl.std(axis=0).tolist(),
        "code_failures":   np.count_nonzero(np.abs(dnl) > DNL_LIMIT_LSB, axis=0).tolist(),
        "worst_dnl_lsb":   float(np.max(np.abs(dnl))),
    }
    return float(np.mean(good)), details
