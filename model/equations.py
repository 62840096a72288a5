# ----------------------------------------------------------------------------
# equations.py   reference, ladder and comparator equations
# ----------------------------------------------------------------------------
import math

import numpy as np

SEGMENTS = 32
COMPARATORS = 15


# ----------------------------------------------------------------------------
# reference and buffer
# ----------------------------------------------------------------------------
def vref_at(temp_c, vref_v, slope_v_per_c, temp_ref_c):
    """Vref(T) = Vref(T0) + (dVref/dT) (T - T0)"""
    return vref_v + slope_v_per_c * (temp_c - temp_ref_c)


def ladder_top(vref_v, vos_buf_v, rout_ohm, r_ladder_ohm):
    """vtop = (Vref + Vos_buf) / (1 + Rout / R_ladder)

    From vtop = Vref + Vos_buf - I_ladder Rout with I_ladder = vtop / R_ladder.
    """
    return (vref_v + vos_buf_v) / (1.0 + rout_ohm / r_ladder_ohm)


# ----------------------------------------------------------------------------
# ladder
# ----------------------------------------------------------------------------
def tap_fractions(segments):
    """fraction_j = sum(R_1 .. R_j) / sum(R_1 .. R_32), j = 1..32

    The last axis holds the 32 segments, bottom first, so index j - 1 is tap j.
    """
    segments = np.asarray(segments, dtype=float)
    if segments.shape[-1] != SEGMENTS:
        raise ValueError(f"tap_fractions needs {SEGMENTS} segments, got {segments.shape[-1]}")
    cumulative = np.cumsum(segments, axis=-1)
    return cumulative / cumulative[..., -1:]


def tap_voltages(vtop_v, fractions):
    """tap_k = vtop fraction_k"""
    return vtop_v * np.asarray(fractions, dtype=float)


# ----------------------------------------------------------------------------
# comparators
# ----------------------------------------------------------------------------
def thresholds(taps_v, offsets_v):
    """threshold_k = tap_k + Vos_k"""
    return np.asarray(taps_v, dtype=float) + np.asarray(offsets_v, dtype=float)


def fine_dnl(thresholds_v, vtop_v):
    """DNL_c = (threshold_(c+1) - threshold_c) / LSB - 1, LSB = vtop / 32, c = 1..14

    The last axis holds the 15 fine-range thresholds, comparator 1 first.
    """
    thresholds_v = np.asarray(thresholds_v, dtype=float)
    if thresholds_v.shape[-1] != COMPARATORS:
        raise ValueError(f"fine_dnl needs {COMPARATORS} thresholds, got {thresholds_v.shape[-1]}")
    lsb_v = vtop_v / SEGMENTS
    return np.diff(thresholds_v, axis=-1) / lsb_v - 1.0


def noise_bandwidth(pole_hz):
    """B = (pi / 2) f_p, the noise bandwidth of a single pole at f_p"""
    return math.pi / 2.0 * pole_hz


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------
def noise_rms(freq_hz, psd_v2_per_hz, bandwidth_hz):
    """v_rms = sqrt(integral of S(f) df from f_first to B), trapezoidal

    S(B) is interpolated linearly between the two points around B. A band that
    leaves the swept range is refused, because the noise above it is unknown.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    psd_v2_per_hz = np.asarray(psd_v2_per_hz, dtype=float)
    if freq_hz.ndim != 1 or freq_hz.shape != psd_v2_per_hz.shape or freq_hz.size < 2:
        raise ValueError("noise_rms needs two equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(psd_v2_per_hz))):
        raise ValueError("noise_rms got a value that is not finite")
    if np.any(np.diff(freq_hz) <= 0):
        raise ValueError("noise_rms needs rising frequencies")
    if np.any(psd_v2_per_hz < 0):
        raise ValueError("noise_rms got a negative spectral density")
    if not freq_hz[0] < bandwidth_hz <= freq_hz[-1]:
        raise ValueError(f"bandwidth {bandwidth_hz:g} Hz lies outside the sweep "
                         f"{freq_hz[0]:g} .. {freq_hz[-1]:g} Hz")

    inside = freq_hz < bandwidth_hz
    band_freq = np.append(freq_hz[inside], bandwidth_hz)
    band_psd = np.append(psd_v2_per_hz[inside], np.interp(bandwidth_hz, freq_hz, psd_v2_per_hz))
    power = np.sum(np.diff(band_freq) * (band_psd[1:] + band_psd[:-1]) / 2.0)
    return float(np.sqrt(power))
