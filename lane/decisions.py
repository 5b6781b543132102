"""Received PAM3 symbols from the demux outputs, and their comparison with the symbols sent."""

import numpy as np


class DecisionError(Exception):
    pass


def symbol_of(upper, lower):
    """Symbol from the two slicer bits; upper set with lower clear is no symbol (None)."""
    if upper is None or lower is None:
        return None
    if upper and lower:
        return 1
    if lower:
        return 0
    if not upper:
        return -1
    return None


def logic_level(value, vdd):
    """1 or 0 for a settled rail value, None for one stuck between 20% and 80% of the supply."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def captures(waves, groups, vdd, read_after, start):
    """Symbols in time order.

    groups is a list of (clock vector, rising, upper vector, lower vector): at every such edge of the
    clock after start, the two demux outputs are read read_after seconds later.
    """
    found = []
    for clock, rising, upper, lower in groups:
        edges = waves.crossings(clock, vdd / 2, rising=rising)
        edges = edges[(edges > start) & (edges + read_after < waves.time[-1])]
        if len(edges) == 0:
            raise DecisionError(f"no {'rising' if rising else 'falling'} edge of {clock} after {start:.3e} s")
        up = waves.at(upper, edges + read_after)
        low = waves.at(lower, edges + read_after)
        for t, u, l in zip(edges, up, low):
            found.append((float(t), symbol_of(logic_level(u, vdd), logic_level(l, vdd))))
    found.sort(key=lambda item: item[0])
    return found


def compare(received, sent, window):
    """Aligns the received stream to the sent one and counts symbol errors inside window.

    received is a list of symbols (None for no symbol) in time order; symbol n of sent is compared with
    received[n - offset] for the offset that gives the fewest errors, as a checker relocks. A stream
    shorter than the window is read as one that stopped early. Returns (errors, compared, offset), where
    compared counts the window's symbols that a decision was received for; a missing one counts as an
    error and is not compared.
    """
    first, stop = window
    if first < 0 or stop > len(sent) or stop <= first:
        raise DecisionError("compare window outside the sent symbols")
    if not received:
        raise DecisionError("no symbol was received")
    padded = list(received) + [None] * max(0, (stop - first) - len(received))
    best = None
    for offset in range(first - len(padded) + (stop - first), first + 1):
        rx = [padded[n - offset] for n in range(first, stop)]
        errors = sum(1 for n, r in zip(range(first, stop), rx) if r is None or r != sent[n])
        if best is None or errors < best[0]:
            best = (errors, sum(1 for r in rx if r is not None), offset)
    return best


def level_edges(time, volts, vdd, start, stop, dwell):
    """Changes of PAM3 level between start and stop; a level counts once held for dwell seconds."""
    inside = (time >= start) & (time <= stop)
    time, volts = time[inside], volts[inside]
    bands = np.full(len(volts), -2)
    bands[volts < 0.25 * vdd] = -1
    bands[(volts > 0.375 * vdd) & (volts < 0.625 * vdd)] = 0
    bands[volts > 0.75 * vdd] = 1
    held = []
    run_start = 0
    for i in range(1, len(bands) + 1):
        if i == len(bands) or bands[i] != bands[run_start]:
            if bands[run_start] != -2 and time[i - 1] - time[run_start] >= dwell:
                if not held or held[-1] != bands[run_start]:
                    held.append(int(bands[run_start]))
            run_start = i
    if not held:
        raise DecisionError("waveform never settles in a PAM3 band inside the window")
    return len(held) - 1
