"""Horizontal eye margin at a low symbol error rate: worst-case eye, Gaussian noise and jitter."""

import math

import numpy as np
from scipy import special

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
    high_min, low_max = checked_rails(high_min, low_max, vref)
    clear = (high_min - vref > q * noise_v) & (vref - low_max > q * noise_v)
    return widest_run(clear) * step - 2 * q * jitter_s


def checked_rails(high_min, low_max, vref):
    high_min, low_max = np.asarray(high_min, dtype=float), np.asarray(low_max, dtype=float)
    if high_min.shape != low_max.shape or high_min.ndim != 1 or high_min.size < 3:
        raise MarginError("eye rails must be equal arrays of at least three phases")
    if not (np.all(np.isfinite(high_min)) and np.all(np.isfinite(low_max)) and math.isfinite(vref)):
        raise MarginError("eye rails or threshold not finite")
    return high_min, low_max


def phase_q(high_min, low_max, vref, step, noise_v=NOISE_V, jitter_s=JITTER_S):
    """Largest q at each sampling phase for which eye_margin's estimate still holds that phase.

    A phase is held at q when every phase within q jitter sigmas of it, each taken as one step wide,
    clears vref by q noise sigmas. The phases held at Q_1E12 are those that eye_margin counts.
    """
    high_min, low_max = checked_rails(high_min, low_max, vref)
    if not (noise_v > 0 and jitter_s > 0 and step > 0):
        raise MarginError("noise, jitter and step must be positive")
    clearance = np.minimum(high_min - vref, vref - low_max) / noise_v
    phases = np.arange(high_min.size) * step
    reach = (np.abs(phases[:, None] - phases[None, :]) - step / 2) / jitter_s

    # the phase itself counts at any q, so a closed phase gets a negative q
    np.fill_diagonal(reach, -np.inf)
    return np.min(np.maximum(reach, clearance[None, :]), axis=1)


def error_rate(q):
    """Symbol error rate of a one-sided Gaussian tail at q sigmas."""
    return 0.5 * special.erfc(np.asarray(q, dtype=float) / math.sqrt(2))


def phase_rails(time, volts, symbols, t0, ui, window, span, step=1e-12):
    """Sampling phases over span and the rails of both sub-eyes at each (eye.openings)."""
    delays = np.arange(span[0], span[1] + step / 2, step)
    return delays, eye.openings(time, volts, symbols, t0, ui, delays, window)


def margin(time, volts, symbols, t0, ui, window, thresholds, span, step=1e-12):
    """Smaller horizontal margin (UI) of the two sub-eyes at their thresholds, and each eye's."""
    _, rails = phase_rails(time, volts, symbols, t0, ui, window, span, step)
    result = {}
    for name in eye.EYES:
        result[name] = eye_margin(rails[name + "_high_min"], rails[name + "_low_max"], thresholds[name], step) / ui
    result["margin_ui"] = min(result["upper"], result["lower"])
    return result


def bathtub(time, volts, symbols, t0, ui, window, thresholds, span, step=1e-12):
    """Sampling phases over span and the estimated symbol error rate of each sub-eye at them (phase_q)."""
    delays, rails = phase_rails(time, volts, symbols, t0, ui, window, span, step)
    rates = {name: error_rate(phase_q(rails[name + "_high_min"], rails[name + "_low_max"], thresholds[name], step))
             for name in eye.EYES}
    return delays, rates
