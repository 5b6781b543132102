"""Eye height and width of a PAM3 waveform against the symbols that were sent."""

import numpy as np

# SUB-EYES
# The upper eye lies between symbols +1 and 0, the lower one between 0 and -1.
EYES = {"upper": (1, 0), "lower": (0, -1)}


class EyeError(Exception):
    pass


def openings(time, volts, symbols, t0, ui, delays, window):
    """Vertical opening of each sub-eye for every trial delay.

    Symbol n is sampled at t0 + n*ui + delay; only symbols inside window = (first, stop) count.
    """
    first, stop = window
    symbols = np.asarray(symbols)[first:stop]
    index = np.arange(first, stop)
    delays = np.asarray(delays, dtype=float)
    times = t0 + index[None, :] * ui + delays[:, None]
    if times.min() < time[0] or times.max() > time[-1]:
        raise EyeError("eye window reaches outside the simulated time")
    samples = np.interp(times, time, volts)
    result = {}
    for name, (high, low) in EYES.items():
        if not np.any(symbols == high) or not np.any(symbols == low):
            raise EyeError(f"window holds no {name} eye transitions")
        result[name] = samples[:, symbols == high].min(axis=1) - samples[:, symbols == low].max(axis=1)
        result[name + "_high_min"] = samples[:, symbols == high].min(axis=1)
        result[name + "_low_max"] = samples[:, symbols == low].max(axis=1)
    return result


def _run_around(mask, centre):
    """First and last index of the run of True values in mask that contains index centre."""
    if not mask[centre]:
        return None
    left = centre
    while left > 0 and mask[left - 1]:
        left -= 1
    right = centre
    while right < len(mask) - 1 and mask[right + 1]:
        right += 1
    return left, right


def measure(time, volts, symbols, t0, ui, window, delay_span, step, thresholds):
    """Height (V) of each sub-eye at its best delay, and width (UI) at its threshold voltage.

    thresholds maps "upper" and "lower" to the slicer reference in volts. The delay is searched over
    delay_span = (start, stop) in steps of step seconds.
    """
    return measure_runs([(time, volts, symbols)], t0, ui, window, delay_span, step, thresholds)


def measure_runs(runs, t0, ui, window, delay_span, step, thresholds):
    """The eye of several runs of one circuit taken as one pattern.

    runs is a list of (time, volts, symbols) on the same time base. At every delay each sub-eye keeps
    its lowest high sample and its highest low sample over all runs, so each height is the worst that
    any run shows at a common sampling instant.
    """
    delays = np.arange(delay_span[0], delay_span[1] + step / 2, step)
    if len(delays) < 3:
        raise EyeError("delay span holds fewer than three steps")
    if not runs:
        raise EyeError("no run to measure")
    eyes = None
    for time, volts, symbols in runs:
        found = openings(time, volts, symbols, t0, ui, delays, window)
        if eyes is None:
            eyes = found
            continue
        for name in EYES:
            eyes[name + "_high_min"] = np.minimum(eyes[name + "_high_min"], found[name + "_high_min"])
            eyes[name + "_low_max"] = np.maximum(eyes[name + "_low_max"], found[name + "_low_max"])
            eyes[name] = eyes[name + "_high_min"] - eyes[name + "_low_max"]

    result = {}
    for name in EYES:
        opening = eyes[name]
        best = int(np.argmax(opening))
        vref = thresholds[name]
        open_at_ref = (eyes[name + "_high_min"] > vref) & (eyes[name + "_low_max"] < vref)
        run = _run_around(open_at_ref, best)
        if run is None:
            width, centre = 0.0, best
        else:
            # a run of n open steps is n*step wide; its middle is the eye centre in time
            width = (run[1] - run[0] + 1) * step / ui
            centre = (run[0] + run[1]) // 2
            if run[0] == 0 or run[1] == len(delays) - 1:
                raise EyeError(f"{name} eye runs off the delay span")
        centre_volts = 0.5 * (eyes[name + "_high_min"][best] + eyes[name + "_low_max"][best])
        result[name] = {
            "height": float(opening[best]),
            "width_ui": float(width),
            "delay": float(delays[centre]),
            "centre_v": float(centre_volts),
        }
    return result


def worst(result):
    """Smaller height (V) and smaller width (UI) of the two sub-eyes, each on its own."""
    return (smaller(result["upper"]["height"], result["lower"]["height"])[0],
            smaller(result["upper"]["width_ui"], result["lower"]["width_ui"])[0])


def height_ratio(result):
    """Smaller over larger sub-eye height; zero when either eye is closed."""
    upper, lower = result["upper"]["height"], result["lower"]["height"]
    if upper <= 0 or lower <= 0:
        return 0.0
    return min(upper, lower) / max(upper, lower)


def smaller(first, second):
    """The worse of two figures and which one it was."""
    return (first, 0) if first <= second else (second, 1)
