"""Linear estimate of the victim's eye from the channel's pulse response at the corner."""

import numpy as np

from . import deck, eye

PAD = "pad"
DRIVER_OHM = 26.67


def pulse_deck(header, netlist):
    """One UI full-swing pulse from a 26.67 ohm source through the channel into the open receiver."""
    start, edge = 100e-12, deck.DATA_EDGE
    return "\n".join([
        "julswingslice channel pulse for the threshold estimate",
        f".include {header}",
        f".include {netlist}",
        f"vs src 0 pwl(0 0 {start:.4e} 0 {start + edge:.4e} {{vdd}} {start + deck.UI:.4e} {{vdd}} "
        f"{start + deck.UI + edge:.4e} 0)",
        f"rs src tx_v {DRIVER_OHM}",
        f"ra1 tx_a1 0 {DRIVER_OHM}",
        f"ra2 tx_a2 0 {DRIVER_OHM}",
        "xch tx_a1 tx_v tx_a2 0 0 rx_a1 rx_v rx_a2 rx_wt rx_wc channel",
        "vpad pad_supply 0 {vdd}",
        "xpad_tx tx_v pad_supply 0 pad",
        "xpad_rx rx_v pad_supply 0 pad",
        "xpad_a1 rx_a1 pad_supply 0 pad",
        "xpad_a2 rx_a2 pad_supply 0 pad",
        "xpad_wt rx_wt pad_supply 0 pad",
        "xpad_wc rx_wc pad_supply 0 pad",
        ".tran 1p 4n 0 1p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "linearize v(rx_v)",
        "wrdata pulse.data v(rx_v)",
        ".endc",
        ".end",
    ]) + "\n"


def superpose(time, pulse, vdd, symbols, swing, post=0.0):
    """Open-receiver waveform of a PAM3 symbol stream, from the response to one full-swing UI pulse.

    Symbol s adds s * swing/2 around the middle level, so a full-swing pulse scaled by swing/(2*vdd)
    is the response to one symbol step of +1. With a post-cursor tap of weight post (the tap's share
    of the driving slices), symbol n drives (1 - post) s[n] - post s[n-1].
    """
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-3, atol=0):
        raise ValueError("the pulse must be on a uniform time grid")
    unit = pulse / vdd * swing / 2
    offset = int(round(deck.UI / step))
    length = len(symbols) * offset + len(unit)
    wave = np.full(length, vdd / 2)
    drive = np.asarray(symbols, dtype=float)
    drive = (1 - post) * drive - post * np.concatenate([[0.0], drive[:-1]])
    for n, s in enumerate(drive):
        if s:
            wave[n * offset:n * offset + len(unit)] += s * unit
    return np.arange(length) * step, wave


def estimate(time, pulse, vdd, symbols, swing, window, thresholds, post=0.0):
    """Eyes of the linear estimate: an ideal transmitter at the given swing and tap, aggressors silent.

    Symbol 0 launches at t = 0 of the superposed waveform, so the delays are not those of the lane.
    """
    t, v = superpose(time, pulse, vdd, symbols, swing, post)
    span = (0.0, min(1.5e-9, t[-1] - window[1] * deck.UI - deck.UI))
    return eye.measure(t, v, symbols, 0.0, deck.UI, window, span, 1e-12, thresholds)


def thresholds(time, pulse, vdd, symbols, swing, window, post=0.0):
    """Eye centres (V) of the upper and lower sub-eyes of the linear estimate."""
    mid = vdd / 2
    ideal = {"upper": mid + swing / 4, "lower": mid - swing / 4}
    result = estimate(time, pulse, vdd, symbols, swing, window, ideal, post)
    return {name: result[name]["centre_v"] for name in ("upper", "lower")}, result


def loss(linear_eye, measured):
    """Height (V) and width (UI) that the measured eye lost against the estimate, smaller eye of each."""
    height, width = eye.worst(linear_eye)
    measured_height, measured_width = eye.worst(measured)
    return height - measured_height, width - measured_width


def ladder_codes(centres, vdd):
    """Ladder codes nearest the two eye centres."""
    high = round((centres["upper"] / vdd - 0.5) / 0.4 * 128)
    low = round((centres["lower"] / vdd - 0.1) / 0.4 * 128)
    if not (0 <= high <= 127 and 0 <= low <= 127):
        raise ValueError(f"eye centres {centres} lie outside the ladders")
    return high, low
