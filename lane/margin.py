"""Horizontal eye margin at a low symbol error rate: worst-case eye, Gaussian noise and jitter."""

import math

import numpy as np

from . import eye

# One-sided Gaussian tail of 1e-12: 0.5 erfc(Q / sqrt(2)) = 1e-12.
Q_1E12 = 7.034
NOISE_V = 2e-3
JITTER_S = 1e-12


class MarginError(Exception):
    pass


def widest_run(mask):
    """Length of the longest run of True values."""
    best = run = 0
    for value in mask:
        run = run + 1 if value else 0
        best = max(best, run)
    return best


def eye_margin(high_min, low_max, vref, step, noise_v=NOISE_V, jitter_s=JITTER_S, q=Q_1E12):
    """Width (s) of the sampling phases where both rails clear vref by q noise sigmas, less q jitter
    sigmas at each side. Negative when jitter alone closes what is left."""
    high_min, low_max = np.asarray(high_min, dtype=float), np.asarray(low_max, dtype=float)
    if high_min.shape != low_max.shape or high_min.size < 3:
        raise MarginError("eye rails must be equal arrays of at least three phases")
    if not (np.all(np.isfinite(high_min)) and np.all(np.isfinite(low_max)) and math.isfinite(vref)):
        raise MarginError("eye rails or threshold not finite")
    clear = (high_min - vref > q * noise_v) & (vref - low_max > q * noise_v)
    return widest_run(clear) * step - 2 * q * jitter_s


def margin(time, volts, symbols, t0, ui, window, thresholds, span, step=1e-12):
    """Smaller horizontal margin (UI) of the two sub-eyes at their thresholds, and each eye's."""
    delays = np.arange(span[0], span[1] + step / 2, step)
    rails = eye.openings(time, volts, symbols, t0, ui, delays, window)
    result = {}
    for name in eye.EYES:
        result[name] = eye_margin(rails[name + "_high_min"], rails[name + "_low_max"], thresholds[name], step) / ui
    result["margin_ui"] = min(result["upper"], result["lower"])
    return result
