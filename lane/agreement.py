import math

import numpy as np

from . import deck, eye

GRID = 1e-12
GRID_TOLERANCE = 0.2e-12        # printed times may be rounded to a few digits


class AgreementError(Exception):
    pass


def read_wave(path, start, stop):
    """Victim's slicer-input voltage from the model: a line "time v", then "time_s volts" on a 1 ps grid.

    The file must cover start to stop. A missing, short, garbled or non-finite file is an error.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise AgreementError(f"cannot read the model waveform {path}: {err}") from None
    if not lines or [name.lower() for name in lines[0].split()] != ["time", "v"]:
        raise AgreementError(f"{path}: first line must be \"time v\"")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise AgreementError(f"{path} line {number}: {len(fields)} fields, expected 2")
        try:
            row = (float(fields[0]), float(fields[1]))
        except ValueError:
            raise AgreementError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(x) for x in row):
            raise AgreementError(f"{path} line {number}: value not finite")
        rows.append(row)
    if len(rows) < 2:
        raise AgreementError(f"{path} holds no waveform")
    time, volts = np.array(rows).T

    # GRID
    index = np.round(time / GRID)
    off = (np.abs(time - index * GRID) > GRID_TOLERANCE) | np.append(False, np.diff(index) != 1)
    if np.any(off):
        bad = int(np.argmax(off))
        raise AgreementError(f"{path}: sample {bad + 1} at {time[bad]:.4e} s breaks the 1 ps grid")

    if time[0] > start or time[-1] < stop:
        raise AgreementError(f"{path} runs from {time[0]:.4e} to {time[-1]:.4e} s, the eye needs "
                             f"{start:.4e} to {stop:.4e} s")
    return index * GRID, volts


def measure(path, symbols, window, thresholds, transistor, t0=deck.SYMBOL0, delay_span=(0.0, deck.LATENCY_SPAN)):
    """The model's eye at the slicer input against the transistor eye of the same symbols and codes.

    The model's waveform is measured as the lane measures its own (lane/eye.py, same window, delay
    span and thresholds). Each error is the absolute difference over the transistor value, in percent,
    taken on the smaller eye of each. transistor is the lane's eye.measure result.
    """
    first, stop = window
    wave = read_wave(path, t0 + first * deck.UI + delay_span[0], t0 + (stop - 1) * deck.UI + delay_span[1])
    model = eye.measure(*wave, symbols, t0, deck.UI, window, delay_span, GRID, thresholds)

    model_height, model_width = eye.worst(model)
    height, width = eye.worst(transistor)
    if height <= 0 or width <= 0:
        raise AgreementError(f"the transistor eye is closed ({1e3 * height:.1f} mV, {width:.3f} UI), "
                             "so the model has nothing to agree with")
    figures = {
        "model_height_error_pct": 100 * abs(model_height - height) / height,
        "model_width_error_pct": 100 * abs(model_width - width) / width,
        "model_eye_height_mv": 1e3 * model_height,
        "model_eye_width_ui": model_width,
    }
    for name in eye.EYES:
        figures[f"model_{name}_eye_height_mv"] = 1e3 * model[name]["height"]
        figures[f"model_{name}_eye_width_ui"] = model[name]["width_ui"]
    return figures
