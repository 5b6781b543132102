import math
import re
import time
from pathlib import Path

import numpy as np

from . import codes, deck, pam3, spice, waves, zq


class ParamError(Exception):
    pass


UI = deck.UI
SOURCE_OHM = 26.67
BALL_OHM = 23.33
LINE_OHM = 50.0
PAD_CAP = 200e-15
CDM_OHM = 50.0
RZQ_OHM = 200.0
ZQ_OFFSET_MV = 0.0
OPEN_LEG_OHM = 1e9
LADDER_OHM = 1e3                # the ladder's output resistance at every code
LADDER_CAP = 1.2e-12


# LOGS AND WAVEFORMS
def printed_values(log_text, names):
    """Values that ngspice printed as `name = value`; every name must be there, once, and finite."""
    found = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log_text, re.M):
        name = match.group(1).lower()
        if name in found:
            raise ParamError(f"{name} printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise ParamError(f"{name} printed as {match.group(2)!r}") from None
    values = {}
    for name in names:
        key = name.lower()
        if key not in found:
            raise ParamError(f"the log lacks {name}")
        if not math.isfinite(found[key]):
            raise ParamError(f"{name} is not finite")
        values[name] = found[key]
    return values


def read_run(path, required, stop):
    """A wrdata file that holds every required vector and reaches the analysis' stop time."""
    try:
        w = waves.read_wrdata(path, required)
    except waves.WaveError as err:
        raise ParamError(str(err)) from None
    if w.time[-1] < stop * (1 - 1e-6):
        raise ParamError(f"{Path(path).name} ends at {w.time[-1] * 1e12:.1f} ps, before {stop * 1e12:.1f} ps")
    return w


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def monotonic(values, rising, what, tolerance=0.0):
    steps = np.diff(np.asarray(values, dtype=float))
    bad = np.nonzero(steps <= -tolerance if rising else steps >= tolerance)[0]
    if len(bad):
        raise ParamError(f"{what} is not monotonic at index {bad[0]} to {bad[0] + 1}")


# LEGS
# The calibration range only: the logic never sets a code below it, and the file gives 1e9 there.
LEG_CODES = zq.CODES


def legs_deck(header, netlist):
    """One driver slice per code and leg, pad held at VDD/2 by an ammeter."""
    lines = [
        "julswingslice driver legs at every ZQ code, DC",
        f".include {header}",
        f".include {netlist}",
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
    ]
    off_pu = " ".join([deck.SUPPLY] * 7)
    off_pd = " ".join(["0"] * 7)
    for code in LEG_CODES:
        on = codes.bits(code, 7)
        pu_n = " ".join(deck.tie(1 - b) for b in on)
        pd = " ".join(deck.tie(b) for b in on)
        lines.append(f"xpu{code} 0 0 {pu_n} {off_pd} opu{code} {deck.SUPPLY} 0 driver_slice")
        lines.append(f"vpu{code} opu{code} 0 {{vdd/2}}")
        lines.append(f"xpd{code} {deck.SUPPLY} {deck.SUPPLY} {off_pu} {pd} opd{code} {deck.SUPPLY} 0 driver_slice")
        lines.append(f"vpd{code} opd{code} 0 {{vdd/2}}")
    currents = " ".join(f"i(vpu{c}) i(vpd{c})" for c in LEG_CODES)
    lines += [
        "* Saving only the printed vectors keeps the print fast; with every node saved it takes seconds.",
        "* The direct operating point fails at tt and ff, and gmin stepping then takes over 200",
        "* iterations; source stepping alone takes about 60 at every corner.",
        ".options klu noopiter gminsteps=0",
        f".save {currents}",
        ".control",
        "op",
        "option numdgt=9",
        f"print {currents}",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leg_table(currents, vdd):
    """Pull-up and pull-down resistance of every code from the ammeter currents.

    The pull-up sources current into the held pad, which flows into the ammeter's + node and reads
    positive; the pull-down draws current out of it and reads negative. A wrong sign is an error.
    """
    table = {code: (OPEN_LEG_OHM, OPEN_LEG_OHM) for code in range(128) if code not in LEG_CODES}
    for code in LEG_CODES:
        i_up = currents[f"i(vpu{code})"]
        i_down = -currents[f"i(vpd{code})"]
        if i_up <= 0 or i_down <= 0:
            raise ParamError(f"leg current of code {code} has the wrong sign")
        table[code] = (min(vdd / 2 / i_up, OPEN_LEG_OHM), min(vdd / 2 / i_down, OPEN_LEG_OHM))
    for side, name in ((0, "pull-up"), (1, "pull-down")):
        monotonic([table[c][side] for c in LEG_CODES], False, f"the {name} leg over the calibration range")
    return table


def zq_from_legs(table):
    pull_up = {c: table[c][0] for c in zq.CODES}
    pull_down = {c: table[c][1] for c in zq.CODES}
    return zq.nearest(pull_up), zq.nearest(pull_down)


# LADDERS
LADDER_CODES = range(128)


def ladder_deck(header, netlist):
    """One reference ladder per code with both references at that code, DC."""
    lines = [
        "julswingslice reference ladders at every code, DC",
        f".include {header}",
        f".include {netlist}",
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
    ]
    for code in LADDER_CODES:
        bits = " ".join(deck.tie(b) for b in codes.bits(code, 7))
        lines.append(f"xlad{code} {bits} {bits} h{code} l{code} m{code} {deck.SUPPLY} 0 reference_ladder")
    refs = " ".join(f"v(h{c}) v(l{c})" for c in LADDER_CODES)
    lines += [
        "* The operating point takes over a hundred iterations in gmin stepping. Source stepping alone",
        "* takes sixty at tt and ss but stalls at ff.",
        ".options klu",
        f".save {refs}",
        ".control",
        "op",
        "option numdgt=9",
        f"print {refs}",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ladder_table(values):
    table = {c: (values[f"v(h{c})"], values[f"v(l{c})"]) for c in LADDER_CODES}
    monotonic([table[c][0] for c in LADDER_CODES], True, "vrefh")
    monotonic([table[c][1] for c in LADDER_CODES], True, "vrefl")
    return table


# RECEIVER LOADS
# The four slicers and the divider as rx_slice wires them, clocked by ideal complementary 4 GHz
# sources. The charge that each clock source delivers on an edge gives the lumped load of ck and
# ckb in the strobe deck; 10 mV ramps on rx_in, once in each clock phase, give the slicers' input
# capacitance for the pulse decks.
LOAD_EDGE = 20e-12
LOAD_RISE = 30e-12              # ck rises here and falls half a strobe period later
LOAD_STEP = 10e-3
LOAD_STOP = LOAD_RISE + 2 * UI + 10e-12
LOAD_WINDOWS = {                # integration windows: clock edges, and rx_in ramps well clear of them
    "ck_rise": (LOAD_RISE - 15e-12, LOAD_RISE + 75e-12),
    "ck_fall": (LOAD_RISE + UI - 15e-12, LOAD_RISE + UI + 75e-12),
    "in_high": (LOAD_RISE + 95e-12, LOAD_RISE + UI - 15e-12),
    "in_low": (LOAD_RISE + UI + 95e-12, LOAD_RISE + 2 * UI - 15e-12),
}


def load_deck(header, netlist, vdd, scale=1.0):
    ck = [(0.0, 0.0), (LOAD_RISE - LOAD_EDGE / 2, 0.0), (LOAD_RISE + LOAD_EDGE / 2, vdd),
          (LOAD_RISE + UI - LOAD_EDGE / 2, vdd), (LOAD_RISE + UI + LOAD_EDGE / 2, 0.0),
          (LOAD_RISE + 2 * UI - LOAD_EDGE / 2, 0.0), (LOAD_RISE + 2 * UI + LOAD_EDGE / 2, vdd)]
    ckb = [(t, vdd - v) for t, v in ck]
    rx = [(0.0, vdd / 2)]
    for name, sign in (("in_high", 1), ("in_low", -1)):
        start, stop = LOAD_WINDOWS[name]
        middle = (start + stop) / 2
        level = rx[-1][1]
        rx += [(middle - 5e-12, level), (middle + 5e-12, level + sign * LOAD_STEP)]
    lines = [
        "julswingslice clock and input loads of the receiver",
        f".include {header}",
        f".include {netlist}",
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
        f"vck ck 0 pwl({pwl_text(ck)})",
        f"vckb ckb 0 pwl({pwl_text(ckb)})",
        f"vin rx_in 0 pwl({pwl_text(rx)})",
        f"vrefh vrefh 0 {{{reference_level('upper', 1.0):.6f}*vdd}}",
        f"vrefl vrefl 0 {{{reference_level('lower', 1.0):.6f}*vdd}}",
        "",
        "* SLICERS, LATCHES AND DIVIDER AS IN RX_SLICE",
    ]
    for name, kind, clock in (("uck", "upper", "ck"), ("lck", "lower", "ck"), ("ucb", "upper", "ckb"),
                              ("lcb", "lower", "ckb")):
        ref = "vrefh" if kind == "upper" else "vrefl"
        lines.append(f"xs_{name} rx_in {ref} {clock} 0 0 0 0 0 0 0 s_{name} r_{name} {deck.SUPPLY} 0 {SLICER_CELL[kind]}")
        lines.append(f"xl_{name} s_{name} r_{name} l_{name} {deck.SUPPLY} 0 sr_latch")
        lines.append(f".ic v(l_{name})=0")
        for net in (f"s_{name}", f"r_{name}", f"l_{name}"):
            lines.append(f"cw_{net} {net} 0 {{cwire*cspread}}")
    lines.append(f"xdiv ck ckb 0 ck2_i ck2_ib ck2_q ck2_qb {deck.SUPPLY} 0 clock_divider")
    for net in ("ck2_i", "ck2_ib", "ck2_q", "ck2_qb"):
        lines.append(f"cw_{net} {net} 0 {{cwire*cspread}}")
    lines += [
        "",
        "* As in the slicer decks: a shunt for the floating trim nodes, source stepping, and a starting",
        "* state for each SR latch, whose hold state has no unique operating point.",
        ".options klu rshunt=1e9 noopiter gminsteps=0",
        ".save i(vck) i(vckb) i(vin)",
        f".tran {1e-12 * scale:.3e} {LOAD_STOP:.4e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata loads.data i(vck) i(vckb) i(vin)",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charge(w, name, window):
    start, stop = window
    inside = (w.time >= start) & (w.time <= stop)
    if np.count_nonzero(inside) < 5:
        raise ParamError(f"too few points of {name} between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return float(np.trapezoid(w[name][inside], w.time[inside]))


def load_table(w, vdd):
    """Lumped loads: ck and ckb as charge per edge over VDD, rx_in as charge per 10 mV step."""
    loads = {}
    for source, name in (("i(vck)", "ck"), ("i(vckb)", "ckb")):
        rise = abs(charge(w, source, LOAD_WINDOWS["ck_rise"]))
        fall = abs(charge(w, source, LOAD_WINDOWS["ck_fall"]))
        loads[f"{name}_f"] = (rise + fall) / 2 / vdd
    steps = [abs(charge(w, "i(vin)", LOAD_WINDOWS[n])) / LOAD_STEP for n in ("in_high", "in_low")]
    loads["rx_in_f"] = sum(steps) / 2
    for name, value in loads.items():
        if not 0.1e-15 < value < 100e-15:
            raise ParamError(f"receiver load {name} = {value * 1e15:.3f} fF is implausible")
    return loads


# TRANSMITTER
# After a word at the middle level, every ordered pair of distinct levels lands once on each of the
# four phases (24 transitions). The first word is left out because it leaves the serialiser's
# latches from rest, which moves its transitions by up to 7 ps at ss.
TX_PATTERN = (0, 0, 0, 0, 1, -1, 1, -1, 0, -1, 0, 1, -1, 0, 1, 0, -1, 1, -1, 1, 0, 1, 0, -1, 1, 0, -1, 0)
TX_SETTLE = 4
TX_LONGEST = 4 * UI             # longest transmitter latency looked for
IDEAL_EDGE = 20e-12             # ramp of the ideal copy in the deck


def tx_symbols():
    return list(TX_PATTERN) + [TX_PATTERN[-1]]


def tx_stop():
    return deck.SYMBOL0 + len(TX_PATTERN) * UI + TX_LONGEST


def tx_ports(zq_pu, zq_pd, swing_code=codes.SWING_CODE):
    tx, pt = codes.swing_enables(swing_code)
    return ([f"d_up{k}" for k in range(4)] + [f"d_dn{k}" for k in range(4)]
            + [f"ck{p}_in" for p in (0, 90, 180, 270)]
            + [deck.tie(b) for b in tx] + [deck.tie(b) for b in pt] + [deck.tie(1 - b) for b in pt]
            + [deck.tie(1 - b) for b in codes.bits(zq_pu, 7)] + [deck.tie(b) for b in codes.bits(zq_pd, 7)]
            + ["pad", deck.SUPPLY, "0"])


def tx_deck(header, netlist, root, zq_pu, zq_pd, scale=1.0):
    symbols = tx_symbols()
    up, dn = pam3.rails(symbols)
    lines = [
        "julswingslice transmitter latency against an ideal source",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuits/tx_slice.sp",
        "",
        "* SUPPLY",
        f"vsup {deck.SUPPLY} 0 pwl(0 0 {deck.SUPPLY_RAMP:.1e} {{vdd}})",
        "",
        "* TX CLOCKS AS IN THE LANE",
    ]
    for k, phase in enumerate((0, 90, 180, 270)):
        delay = deck.FIRST_CLOCK + k * UI
        width = deck.WORD_PERIOD / 2 - deck.CLOCK_EDGE
        lines.append(f"vck{phase} ck{phase}_src 0 pulse(0 {{vdd}} {delay:.4e} {deck.CLOCK_EDGE:.1e} "
                     f"{deck.CLOCK_EDGE:.1e} {width:.4e} {deck.WORD_PERIOD:.4e})")
        lines.append(f"rck{phase} ck{phase}_src ck{phase}_in {deck.CLOCK_SOURCE_OHM}")
    lines += ["", "* SERIALISER INPUTS AS IN THE LANE"]
    for rail_name, rail in (("up", up), ("dn", dn)):
        for k in range(4):
            words = deck.pwl(deck.rail_levels(rail[k::4]), deck.SYMBOL0, deck.WORD_PERIOD, deck.DATA_EDGE)
            lines.append(f"vd_{rail_name}{k} d_{rail_name}{k}_src 0 pwl({words})")
            lines.append(f"rd_{rail_name}{k} d_{rail_name}{k}_src d_{rail_name}{k} {deck.DATA_SOURCE_OHM}")
    lines += [
        "",
        "* TRANSMITTER AT THE LANE'S SWING CODE AND THE CORNER'S ZQ CODES",
        "xtx " + " ".join(tx_ports(zq_pu, zq_pd)) + " tx_slice",
        "",
        "* LINE AS THE DRIVER SEES IT UNTIL THE ECHO RETURNS",
        f"rball pad line {BALL_OHM}",
        f"rline line mid {LINE_OHM}",
        "vmid mid 0 {vdd/2}",
        "",
        "* IDEAL SOURCE INTO THE SAME LOAD, RAMPS FROM THE START OF EACH SLOT",
        f"videal ideal_src 0 pwl({deck.pwl(deck.symbol_levels(symbols), deck.SYMBOL0, UI, IDEAL_EDGE)})",
        f"rideal ideal_src ideal_pad {SOURCE_OHM}",
        f"xpad_ideal ideal_pad {deck.SUPPLY} 0 pad",
        f"rball_ideal ideal_pad ideal_line {BALL_OHM}",
        f"rline_ideal ideal_line mid {LINE_OHM}",
        "",
        "* Trapezoidal integration fails at ff on the clock inputs (100 ohm into a gate), so gear at",
        "* 5 ps steps, which puts each phase 1 to 2 ps later than gear at 1 ps.",
        ".options klu method=gear",
        ".save v(pad) v(ideal_pad)",
        f".tran {5e-12 * scale:.3e} {tx_stop():.4e} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata tx.data v(pad) v(ideal_pad)",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pad_tau(cspread):
    """Time constant of the pad behind the source and the line: 26.67 ohm against 73.33 ohm."""
    load = BALL_OHM + LINE_OHM
    return SOURCE_OHM * load / (SOURCE_OHM + load) * PAD_CAP * cspread


def ramp_time(fraction, edge, tau):
    """Time from the start of a linear ramp of length edge until its first-order low-pass response
    (time constant tau) has covered the given fraction of the step."""
    if not 0 < fraction < 1 or edge < 0 or tau <= 0:
        raise ParamError("ramp_time needs a fraction in (0, 1), edge >= 0 and tau > 0")

    def covered(t):
        if edge == 0:
            return -math.expm1(-t / tau)
        if t <= edge:
            return (t + tau * math.expm1(-t / tau)) / edge
        return 1 - tau / edge * math.expm1(edge / tau) * math.exp(-t / tau)

    low, high = 0.0, edge + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if covered(middle) < fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def edge_for_rise(rise, tau, fractions=(0.2, 0.8)):
    """Ramp length whose response behind tau rises from the first to the second fraction in `rise`."""
    def rise_of(edge):
        return ramp_time(fractions[1], edge, tau) - ramp_time(fractions[0], edge, tau)

    low, high = 0.0, 200e-12
    if not rise_of(low) <= rise <= rise_of(high):
        raise ParamError(f"an edge of {rise * 1e12:.2f} ps is outside what a ramp behind "
                         f"{tau * 1e12:.2f} ps can give")
    for _ in range(100):
        middle = (low + high) / 2
        if rise_of(middle) < rise:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossing(time, volts, level, start, stop):
    """The one crossing of a level between start and stop, linearly interpolated."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], volts[inside] - level
    change = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    if len(change) != 1:
        raise ParamError(f"{len(change)} crossings of {level:.4f} V between {start * 1e12:.1f} and "
                         f"{stop * 1e12:.1f} ps, expected one")
    i = change[0]
    return float(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def symbol_lag(time, volts, symbols, first, skip=0, longest=TX_LONGEST, step=1e-12):
    """Lag after the start of each symbol's slot at which its plateau is centred.

    The waveform, sampled once a symbol, is fitted to a set of three levels for every trial lag;
    the answer is the middle of the run of lags that fit within twice the best residual (at least
    2 mV). The first `skip` symbols are left out.
    """
    symbols = np.asarray(symbols, dtype=float)
    index = np.arange(skip, len(symbols))
    index = index[first + (index + 0.5) * UI + longest <= time[-1]]
    if len(index) < 12:
        raise ParamError("the waveform is too short to hold the symbol pattern")
    basis = np.column_stack([np.ones(len(index)), symbols[index], symbols[index] ** 2])
    lags = np.arange(0.0, longest, step)
    residual = np.empty(len(lags))
    for i, lag in enumerate(lags):
        v = np.interp(first + (index + 0.5) * UI + lag, time, volts)
        fit, *_ = np.linalg.lstsq(basis, v, rcond=None)
        residual[i] = np.sqrt(np.mean((basis @ fit - v) ** 2))
    best = int(np.argmin(residual))
    good = residual <= max(2 * residual[best], 2e-3)
    low = best
    while low > 0 and good[low - 1]:
        low -= 1
    high = best
    while high < len(lags) - 1 and good[high + 1]:
        high += 1
    return float(lags[(low + high) // 2]) + 0.5 * UI


def transitions(time, volts, symbols, first, fractions=(0.5,), skip=0):
    """Every level change of a PAM3 waveform after the first `skip` symbols.

    Returns (index, phase, from, to, times) with the times at which each change covers the given
    fractions of its step, counted from the start of the new symbol's slot, and the three levels.
    """
    lag = symbol_lag(time, volts, symbols, first, skip)
    centres = first + np.arange(len(symbols)) * UI + lag
    if centres[-1] > time[-1]:
        raise ParamError("the waveform ends before the last symbol")
    samples = np.interp(centres, time, volts)[skip:]
    kept = np.asarray(symbols[skip:])
    if not all(np.any(kept == s) for s in (-1, 0, 1)):
        raise ParamError("the pattern lacks one of the three levels")
    levels = {s: float(np.median(samples[kept == s])) for s in (-1, 0, 1)}
    if not levels[-1] < levels[0] < levels[1]:
        raise ParamError(f"PAM3 levels out of order: {levels}")
    found = []
    for n in range(max(skip, 1), len(symbols)):
        a, b = symbols[n - 1], symbols[n]
        if a == b:
            continue
        times = [crossing(time, volts, levels[a] + f * (levels[b] - levels[a]), centres[n - 1], centres[n])
                 - (first + n * UI) for f in fractions]
        found.append((n, n % 4, a, b, times))
    return found, levels


def tx_figures(w, cspread):
    """Latency of each phase against the ideal source, and the ideal source's edge.

    The edge is the ramp whose response behind the pad's time constant rises from 20% to 80% in
    the mean time of the transmitter's own transitions. Each phase's latency is its mean crossing
    minus the delay of that ramp to its 50% point, both from the start of the slot.
    """
    symbols = tx_symbols()
    found, levels = transitions(w.time, w["v(pad)"], symbols, deck.SYMBOL0, (0.5, 0.2, 0.8), TX_SETTLE)
    ideal, _ = transitions(w.time, w["v(ideal_pad)"], symbols, deck.SYMBOL0, (0.5,), TX_SETTLE)
    if len(found) != 24 or len(ideal) != 24:
        raise ParamError(f"{len(found)} transmitter and {len(ideal)} ideal transitions, expected 24")
    tau = pad_tau(cspread)
    check = ramp_time(0.5, IDEAL_EDGE, tau)
    ideal_delay = np.array([t[4][0] for t in ideal])
    if np.max(np.abs(ideal_delay - check)) > 0.3e-12:
        raise ParamError(f"the ideal copy crosses {np.mean(ideal_delay) * 1e12:.2f} ps after its ramp starts, "
                         f"the pad's time constant says {check * 1e12:.2f} ps")
    rise = float(np.mean([t[4][2] - t[4][1] for t in found]))
    edge = edge_for_rise(rise, tau)
    delay = ramp_time(0.5, edge, tau)
    phase = np.array([t[1] for t in found])
    crossing_time = np.array([t[4][0] for t in found])
    latency = [float(np.mean(crossing_time[phase == k])) - delay for k in range(4)]
    spread = max(float(np.ptp(crossing_time[phase == k])) for k in range(4))
    return {"latency": latency, "edge": edge, "rise": rise, "spread": spread, "levels": levels,
            "ideal_error": float(np.mean(ideal_delay) - check)}


# PULSE RESPONSES
PULSE_START = 100e-12
PULSE_LENGTH = {"pulse": 3.0e-9, "fext1": 1.5e-9, "fext2": 1.5e-9}
PULSE_STEP = {"pulse": 1e-12, "fext1": 2e-12, "fext2": 2e-12}
PULSE_DT = 1e-12
CURSOR_LIMIT = 0.01             # largest share of VDD by which the victim's cursors may miss VDD


def pulse_stop(kind):
    return PULSE_START + PULSE_LENGTH[kind]


def pulse_deck(header, netlist, kind, edge, rx_load, scale=1.0):
    """A one-UI full-swing pulse on the victim (pulse) or on one aggressor (fext1, fext2).

    Every line is driven by its own 26.67 ohm source, and every pad of the lane is present. The
    victim's receiver is its pad, the CDM resistor and the slicers' lumped input load.
    """
    driven = {"pulse": "v", "fext1": "a1", "fext2": "a2"}[kind]
    ramp = deck.AGGRESSOR_EDGE if kind != "pulse" else edge
    stop = pulse_stop(kind)
    step = PULSE_STEP[kind] * scale
    lines = [
        f"julswingslice channel response, one UI on {driven}",
        f".include {header}",
        f".include {netlist}",
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
        "",
        "* SOURCES",
    ]
    for line in ("a1", "v", "a2"):
        if line == driven:
            points = [(0.0, 0.0), (PULSE_START, 0.0), (PULSE_START + ramp, 1.0), (PULSE_START + UI, 1.0),
                      (PULSE_START + UI + ramp, 0.0)]
            text = " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in points)
            lines.append(f"vs_{line} src_{line} 0 pwl({text})")
            lines.append(f"rs_{line} src_{line} tx_{line} {SOURCE_OHM}")
        else:
            lines.append(f"rs_{line} tx_{line} 0 {SOURCE_OHM}")
    lines += [
        f"rs_wt tx_wt 0 {SOURCE_OHM}",
        f"rs_wc tx_wc 0 {SOURCE_OHM}",
        "",
        "* CHANNEL AND PADS AS IN THE SLICE",
        "xch tx_a1 tx_v tx_a2 tx_wt tx_wc rx_a1 rx_v rx_a2 rx_wt rx_wc channel",
    ]
    for node in ("tx_a1", "tx_v", "tx_a2", "rx_a1", "rx_v", "rx_a2", "rx_wt", "rx_wc"):
        lines.append(f"xpad_{node} {node} {deck.SUPPLY} 0 pad")
    lines += [
        "",
        "* RECEIVER INPUT",
        f"rcdm rx_v rx_in {{{CDM_OHM}*rspread}}",
        f"cslicers rx_in 0 {rx_load:.4e}",
        "cw_rx_in rx_in 0 {cwire*cspread}",
        "",
        ".options klu",
        ".save v(rx_in)",
        f".tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        ".control",
        "run",
        f"linearize v(rx_in)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata {kind}.data v(rx_in)",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_samples(w):
    """The response from the start of the source's ramp, on a uniform 1 ps grid."""
    times = np.arange(PULSE_START, w.time[-1] + 1e-15, PULSE_DT)
    n = len(times) - 1
    return w.at("v(rx_in)", times[:n]) if n > 0 else np.array([])


def cursor_sum(samples, dt=PULSE_DT):
    """Sum of the cursors at the main cursor's phase, with the precursors."""
    step = int(round(UI / dt))
    peak = int(np.argmax(samples))
    return float(np.sum(samples[peak % step::step]))


# STROBE
# The fine code steps through 0 to 7 at coarse code 0, three strobe periods each, and each is read
# on its second: the first follows a load that was connected only a few tens of picoseconds
# earlier, and the third's falling half can meet the next change. Every tap is probed, so one run
# gives every tap at every fine code.
#
# The first level of the tap tree loads the even taps while the coarse code's lowest bit is 0 and
# the odd ones while it is 1, which moves the later taps by up to 3 ps at ss; the rest of the
# selection loads the tree, not the chain. So the run ends on code 8 (coarse 1), and odd coarse
# codes take their taps and the tree's delay from it and the fine shifts from coarse 0. A change of
# that bit moves every tap at once, so code 7 holds until its read edge has left tap 15.
SCHEDULE = tuple(f for f in range(8) for _ in range(3)) + (7,) * 4 + (8, 8)
READ = {**{f: 3 * f + 1 for f in range(8)}, 8: len(SCHEDULE) - 1}
CODE_CHANGE = 440e-12           # after the wck edge before the one that the new code is for
STROBE_PERIOD = 2 * UI
STROBE_TAIL = 1.2e-9            # run time after the last wck edge, in which its tap 15 falls at ss
STEADY_EDGES = 6                # last edges that give the receiver's steady delay
STROBE_STEP = 3e-12
STROBE_TOLERANCE = 0.8e-12      # the run's accuracy at code 127 against 1 ps gear steps


def wck_edges(count):
    """50% points of the bench strobe's rising edges."""
    return deck.STROBE_FIRST_EDGE + deck.STROBE_EDGE / 2 + np.arange(count) * STROBE_PERIOD


def strobe_stop(schedule=SCHEDULE):
    return float(wck_edges(len(schedule))[-1]) + STROBE_TAIL


def strobe_probes():
    return (["v(ck_rcv)", "v(ck)", "v(ckb)", "v(xdly.pick)", "v(xdly.late)", "v(xdly.recent)"]
            + [f"v(xdly.tap{j})" for j in range(16)])


def strobe_deck(header, netlist, clock_load, schedule=SCHEDULE, max_step=None):
    lines = [
        "julswingslice strobe path with the delay code stepped",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY",
        f"vsup {deck.SUPPLY} 0 pwl(0 0 {deck.SUPPLY_RAMP:.1e} {{vdd}})",
        "",
        "* FORWARDED STROBE AS IN THE LANE",
    ]
    width = UI - deck.STROBE_EDGE
    lines += [
        f"vwck_t wck_t_src 0 pulse(0 {{vdd}} {deck.STROBE_FIRST_EDGE:.4e} {deck.STROBE_EDGE:.1e} "
        f"{deck.STROBE_EDGE:.1e} {width:.4e} {STROBE_PERIOD:.4e})",
        f"vwck_c wck_c_src 0 pulse({{vdd}} 0 {deck.STROBE_FIRST_EDGE:.4e} {deck.STROBE_EDGE:.1e} "
        f"{deck.STROBE_EDGE:.1e} {width:.4e} {STROBE_PERIOD:.4e})",
        f"rwck_t wck_t_src wck_t_tx {deck.LINE_SOURCE_OHM}",
        f"rwck_c wck_c_src wck_c_tx {deck.LINE_SOURCE_OHM}",
        "",
        "* STROBE LINES OF THE CHANNEL AND THE RECEIVER'S PADS",
        "xwt wck_t_tx wck_t channel_line",
        "xwc wck_c_tx wck_c channel_line",
        f"xpad_wt wck_t {deck.SUPPLY} 0 pad",
        f"xpad_wc wck_c {deck.SUPPLY} 0 pad",
        "cw_wck_t wck_t 0 {cwire*cspread}",
        "cw_wck_c wck_c 0 {cwire*cspread}",
        "",
        "* DELAY CODE FROM THE LOGIC'S FLOPS, CHANGED IN CK_RCV'S LOW PHASE",
    ]
    changes = wck_edges(len(schedule))[:-1] + CODE_CHANGE
    for bit in range(7):
        level = (schedule[0] >> bit) & 1
        points = [(0.0, level)]
        for t, code in zip(changes, schedule[1:]):
            new = (code >> bit) & 1
            if new != level:
                points += [(t, level), (t + deck.DATA_EDGE, new)]
                level = new
        text = " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in points)
        lines.append(f"vdly{bit} dly{bit}_src 0 pwl({text})")
        lines.append(f"rdly{bit} dly{bit}_src dly{bit} {deck.DATA_SOURCE_OHM}")
    lines += [
        "",
        "* RECEIVER AND DELAY LINE",
        f"xrcv wck_t wck_c ck_rcv {deck.SUPPLY} 0 strobe_receiver",
        f"xdly ck_rcv {' '.join(f'dly{b}' for b in range(7))} ck ckb {deck.SUPPLY} 0 strobe_delay_line",
        "cw_ck_rcv ck_rcv 0 {cwire*cspread}",
        "cw_ck ck 0 {cwire*cspread}",
        "cw_ckb ckb 0 {cwire*cspread}",
        "",
    ]
    lines += ["* TWO SLICER CLOCK PINS AND THE DIVIDER ON EACH PHASE, AS CHARGE PER EDGE AT THE CORNER",
              f"cl_ck ck 0 {clock_load[0]:.4e}",
              f"cl_ckb ckb 0 {clock_load[1]:.4e}"]
    probes = strobe_probes()
    lines += [
        "",
        "* Trapezoidal steps of at most 3 ps stay within 0.8 ps of a 1 ps gear run at code 127 (about",
        "* 0.05 ps a stage), 4 ps within 1.7 ps; gear at 3 ps is 3.7 ps off there.",
        ".options klu",
        ".save " + " ".join(probes),
        f".tran {max_step or STROBE_STEP:.3e} {strobe_stop(schedule):.4e} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata strobe.data " + " ".join(probes),
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def strobe_edges(w, vdd, edges):
    """Crossing times for each wck edge n: ck_rcv, every tap, ck and ckb, as far as the run goes.

    Each edge is followed down the chain: a tap's edge is its first crossing after the same edge of
    the tap before it, and ck and ckb follow the same edges of the selected tap, so edges in flight
    on the line are never mixed up. A crossing that should lie inside the run and is missing is an
    error.
    """
    half = vdd / 2
    wck = wck_edges(edges)
    end = w.time[-1]
    found = {}

    def after(name, t, rising, within):
        if t is None:
            return None
        key = (name, rising)
        if key not in found:
            found[key] = w.crossings(name, half, rising)
        later = found[key][(found[key] > t) & (found[key] <= t + within)]
        if len(later):
            return float(later[0])
        if t + within < end:
            raise ParamError(f"no {'rising' if rising else 'falling'} edge of {name} within "
                             f"{within * 1e12:.0f} ps after {t * 1e12:.1f} ps")
        return None

    table = []
    for n in range(edges):
        row = {"rcv_rise": after("v(ck_rcv)", wck[n] + 0.1e-9, True, STROBE_PERIOD)}
        if row["rcv_rise"] is None:
            raise ParamError(f"the run ends before strobe edge {n} reaches the receiver")
        row["rcv_fall"] = after("v(ck_rcv)", row["rcv_rise"], False, STROBE_PERIOD)
        rise, fall = row["rcv_rise"], row["rcv_fall"]
        for j in range(16):
            rise = after(f"v(xdly.tap{j})", rise, True, 0.1e-9)
            fall = after(f"v(xdly.tap{j})", fall, False, 0.1e-9)
            if rise is not None:
                row[f"tap{j}_rise"] = rise
            if fall is not None:
                row[f"tap{j}_fall"] = fall
        table.append(row)
    return wck, table


def strobe_table(w, vdd):
    """Delay of ck and ckb from the wck source for all 128 codes, composed from one run.

    t_ck(code) = receiver delay + (tap rise - ck_rcv rise) + (ck rise - selected tap rise), with the
    taps of the coarse code's parity at fine code 0 plus the fine code's shift at coarse 0, and the
    tree's delay of that parity (of the fine code itself at coarse 0). t_ckb alike with the falling
    taps and ckb, plus ck_rcv's high time.
    """
    wck, table = strobe_edges(w, vdd, len(SCHEDULE))
    last = range(len(table) - STEADY_EDGES, len(table))
    receiver = float(np.mean([table[n]["rcv_rise"] - wck[n] for n in last]))
    high = float(np.mean([table[n]["rcv_fall"] - table[n]["rcv_rise"] for n in last]))
    delays, through, edges = {}, {}, []
    for code, n in READ.items():
        row = table[n]
        selected = f"tap{code >> 3}"
        for kind, reference, out in (("rise", "rcv_rise", "v(ck)"), ("fall", "rcv_fall", "v(ckb)")):
            if any(f"tap{j}_{kind}" not in row for j in range(16)):
                raise ParamError(f"the run ends before code {code} reaches tap 15")
            for j in range(16):
                delays[(code, j, kind)] = row[f"tap{j}_{kind}"] - row[reference]
            tap = row[f"{selected}_{kind}"]
            found = w.crossings(out, vdd / 2, True)
            later = found[(found > tap) & (found < tap + STROBE_PERIOD)]
            if len(later) == 0:
                raise ParamError(f"no {out} rising edge after the selected tap for code {code}")
            through[(code, kind)] = float(later[0]) - tap
        lower = w.crossings("v(ck)", 0.2 * vdd, True)
        upper = w.crossings("v(ck)", 0.8 * vdd, True)
        start = row[f"{selected}_rise"]
        lower, upper = lower[lower > start], upper[upper > start]
        if len(lower) == 0 or len(upper) == 0 or upper[0] < lower[0]:
            raise ParamError(f"no whole ck rising edge after the selected tap for code {code}")
        edges.append(upper[0] - lower[0])

    # Tap 0 is the fine stage's own output, so its edge, and the tree's delay after it, change with
    # the fine code; from tap 1 on the chain has restored the edge.
    def delay(code, kind):
        coarse, fine = divmod(code, 8)
        parity = 8 * (coarse & 1)
        taps = delays[(parity, coarse, kind)] + delays[(fine, coarse, kind)] - delays[(0, coarse, kind)]
        tree = through[(fine, kind)] if coarse == 0 else through[(parity, kind)]
        return taps + tree

    t_ck = np.array([receiver + delay(c, "rise") for c in range(128)])
    t_ckb = np.array([receiver + high + delay(c, "fall") for c in range(128)])
    # At ff a coarse boundary moves ck by under 2 ps, so t_ck may fall by as much as the run's
    # accuracy. ckb follows the taps' falling edges, which the fine loads move about twice as far as
    # the rising ones, so its steps at the coarse boundaries go back by up to 11 ps at ss; they are
    # counted, not refused.
    monotonic(t_ck, True, "t_ck over the delay codes", STROBE_TOLERANCE)
    return {"ck_reversals": int(np.count_nonzero(np.diff(t_ck) <= 0)),
            "ckb_reversals": int(np.count_nonzero(np.diff(t_ckb) <= 0)),
            "t_ck": t_ck, "t_ckb": t_ckb, "receiver": receiver, "high": high, "through": through,
            "table": table, "wck": wck, "ck_rise": float(np.mean(edges))}


def switch_overlap(w, vdd, table):
    """Least overlap of the old and new taps' low phases for a clean coarse move.

    The output gate blocks ck from the selected tap's fall until `late` rises; a tap that rose
    within the `recent` window before that is still let through. So a new tap must not rise
    earlier than (late rise - recent window) after the old tap falls.
    """
    half = vdd / 2
    late_rise = w.crossings("v(xdly.late)", half, True)
    recent_fall = w.crossings("v(xdly.recent)", half, False)
    pick_rise = w.crossings("v(xdly.pick)", half, True)
    pick_fall = w.crossings("v(xdly.pick)", half, False)
    windows = []
    for code, n in READ.items():
        fall = next((t for t in pick_fall if t > table[n]["rcv_rise"]), None)
        rise = next((t for t in pick_rise if t > table[n]["rcv_rise"] - 5e-12), None)
        if fall is None or rise is None:
            raise ParamError(f"no pick edges for code {code}")
        late = next((t for t in late_rise if t > fall), None)
        recent = next((t for t in recent_fall if t > rise), None)
        if late is None or recent is None or late - fall > STROBE_PERIOD or recent - rise > STROBE_PERIOD:
            raise ParamError(f"no late or recent edge for code {code}")
        windows.append((late - fall) - (recent - rise))
    return max(windows)


# SLICERS
# Threshold codes 61 and 70 put the references where the lane's ladders sit at every corner.
REF_CODE = {"upper": 61, "lower": 70}
REF_BASE = {"upper": 0.5, "lower": 0.1}
SLICER_CELL = {"upper": "slicer_upper", "lower": "slicer_lower"}
SLICER_PERIOD = 2 * UI
SLICER_FIRST = 20e-12           # first clock rising 50% point


def reference_level(kind, vdd):
    return (REF_BASE[kind] + 0.4 * REF_CODE[kind] / 128) * vdd


def clock_pwl(vdd, edge, cycles, first=SLICER_FIRST):
    points = [(0.0, 0.0)]
    for n in range(cycles):
        t = first + n * SLICER_PERIOD
        points += [(t - edge / 2, 0.0), (t + edge / 2, vdd), (t + UI - edge / 2, vdd), (t + UI + edge / 2, 0.0)]
    return pwl_text(points)


# Gear steps of at most 4 ps keep the thresholds within 1 mV (3 mV at code 63 of the lower slicer)
# and the resolve times within 1 ps of trapezoidal steps of 2.8 ps. At 5 ps the time step collapses
# at ff after a regeneration that a longer step has taken too coarsely.
SLICER_STEP = 4e-12


def slicer_deck(header, netlist, instances, clock, stop, data, max_step=None):
    """Slicers side by side, each on its own copy of the lane's reference and input networks.

    instances: dicts with kind, trim, source (PWL text of the input in volts), network ("lane":
    behind the line, the pad and the CDM resistor; "gate": straight onto the gate), and latch (the
    share of VDD at which the SR latch on the outputs starts, 0 unless given).
    """
    lines = [
        "julswingslice slicers",
        f".include {header}",
        f".include {netlist}",
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
        f"vck ck 0 pwl({clock})",
        "",
    ]
    probes = []
    for k, inst in enumerate(instances):
        kind = inst["kind"]
        trim = " ".join(deck.tie(b) for b in codes.bits(inst["trim"], 6))
        lines.append(f"* INSTANCE {k}")
        lines.append(f"vref{k} ref{k}_src 0 {{{reference_level(kind, 1.0):.6f}*vdd}}")
        lines.append(f"rref{k} ref{k}_src ref{k} {{{LADDER_OHM}*rspread}}")
        lines.append(f"cref{k} ref{k} 0 {{{LADDER_CAP}*cspread + cwire*cspread}}")
        if inst.get("network", "lane") == "lane":
            lines.append(f"vin{k} in{k}_src 0 pwl({inst['source']})")
            lines.append(f"rline{k} in{k}_src pad{k} {LINE_OHM}")
            lines.append(f"xpad{k} pad{k} {deck.SUPPLY} 0 pad")
            lines.append(f"rcdm{k} pad{k} in{k} {{{CDM_OHM}*rspread}}")
            lines.append(f"cw_in{k} in{k} 0 {{cwire*cspread}}")
        else:
            lines.append(f"vin{k} in{k} 0 pwl({inst['source']})")
        lines.append(f"xs{k} in{k} ref{k} ck {trim} 0 op{k} on{k} {deck.SUPPLY} 0 {SLICER_CELL[kind]}")
        probes += [f"v(xs{k}.ap)", f"v(xs{k}.an)", f"v(op{k})", f"v(on{k})", f"v(q{k})"]
        # every slicer drives its SR latch, as in the receiver; a latch holding at DC needs a start
        lines.append(f"xl{k} op{k} on{k} q{k} {deck.SUPPLY} 0 sr_latch")
        lines.append(f".ic v(q{k})={{{inst.get('latch', 0)}*vdd}}")
        for net in (f"op{k}", f"on{k}", f"q{k}"):
            lines.append(f"cw_{net} {net} 0 {{cwire*cspread}}")
    probes.append("v(ck)")
    lines += [
        "",
        "* Nodes behind the off trim switches float at DC, and the operating point needs a shunt;",
        "* 1 Gohm moves a held node by well under a millivolt over a run. Gmin stepping takes over",
        "* 700 iterations on 36 slicers, source stepping alone under 70. Trapezoidal integration",
        "* collapses the time step at ff in the latches' regeneration. A relative tolerance of 0.2%",
        "* moves no threshold by a microvolt and saves a tenth of the time.",
        ".options klu rshunt=1e9 noopiter gminsteps=0 method=gear reltol=2e-3",
        ".save " + " ".join(probes),
        f".tran {max_step or SLICER_STEP:.3e} {stop:.4e} 0 {max_step or SLICER_STEP:.3e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata {data} " + " ".join(probes),
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SLICER TIMING
# Trim 0, straight onto the gate, one decision from the operating point (no trim unit conducts, so
# the first decision is the periodic one). The input steps from -A to +A around the reference at
# times around the clock's 50% point; the latch's differential voltage, read while every instance
# is still in its linear range, weighs the input over time, and its cumulative weight W(t) gives
# the sampling instant (W = 0.5) and the aperture (twice the 25% to 75% time, the width of a
# uniform window with the same quartiles).
STEP_MV = 2.0
RESOLVE_MV = 10.0
STEP_OFFSETS = tuple(x * 1e-12 for x in (-5, 0, 5, 10, 16, 23, 32))
TIMING_STOP = 100e-12           # after the clock's 50% point
LINEAR_V = 0.1                  # largest latch swing read as linear


def timing_instances(kind, vdd):
    ref = reference_level(kind, vdd)
    low, high = ref - STEP_MV * 1e-3, ref + STEP_MV * 1e-3
    instances = [
        {"kind": kind, "trim": 0, "network": "gate", "source": pwl_text([(0, low)]), "role": "low"},
        {"kind": kind, "trim": 0, "network": "gate", "source": pwl_text([(0, high)]), "role": "high"},
        {"kind": kind, "trim": 0, "network": "gate", "source": pwl_text([(0, ref)]), "role": "middle"},
    ]
    for offset in STEP_OFFSETS:
        t = SLICER_FIRST + offset
        instances.append({"kind": kind, "trim": 0, "network": "gate", "role": "step", "offset": offset,
                          "source": pwl_text([(0, low), (t - 0.5e-12, low), (t + 0.5e-12, high)])})
    for sign, start in ((1, 0), (-1, 1)):
        instances.append({"kind": kind, "trim": 0, "network": "gate", "role": "resolve", "sign": sign,
                          "latch": start, "source": pwl_text([(0, ref + sign * RESOLVE_MV * 1e-3)])})
    return instances


def latch_difference(w, k):
    return w[f"v(xs{k}.ap)"] - w[f"v(xs{k}.an)"]


def weight_curve(time, low, high, steps, limit=LINEAR_V):
    """Cumulative weight of the input at each step time, read at the latest time at which every
    instance's latch difference is still within the linear limit.

    low, high: latch differences of the constant inputs; steps: {offset: latch difference}.
    """
    curves = [low, high] + list(steps.values())
    inside = np.all(np.abs(np.vstack(curves)) < limit, axis=0)
    separated = np.abs(high - low) > 0.2 * limit
    usable = np.nonzero(inside & separated)[0]
    if len(usable) == 0:
        raise ParamError("the slicer's latch never separates the two inputs within its linear range")
    i = usable[-1]
    span = low[i] - high[i]
    offsets = np.array(sorted(steps))
    weights = np.array([(steps[o][i] - high[i]) / span for o in offsets])
    return offsets, weights, float(time[i])


def quantile_time(offsets, weights, q):
    """Offset at which the cumulative weight first reaches q, linearly interpolated."""
    above = np.nonzero(weights >= q)[0]
    if len(above) == 0 or above[0] == 0:
        raise ParamError(f"the step times do not bracket {q:.0%} of the slicer's weight")
    j = above[0]
    return float(offsets[j - 1] + (q - weights[j - 1]) * (offsets[j] - offsets[j - 1]) / (weights[j] - weights[j - 1]))


def slicer_timing(w, instances, kind, vdd):
    index = {i: inst for i, inst in enumerate(instances) if inst["kind"] == kind and "role" in inst}
    by_role = {}
    for k, inst in index.items():
        by_role.setdefault(inst["role"], []).append(k)
    low = latch_difference(w, by_role["low"][0])
    high = latch_difference(w, by_role["high"][0])
    middle = latch_difference(w, by_role["middle"][0])
    steps = {instances[k]["offset"]: latch_difference(w, k) for k in by_role["step"]}
    offsets, weights, read = weight_curve(w.time, low, high, steps)
    i = int(np.searchsorted(w.time, read))
    if abs(middle[i] - (low[i] + high[i]) / 2) > 0.1 * abs(low[i] - high[i]) / 2:
        raise ParamError(f"the {kind} slicer is not linear over +-{STEP_MV} mV where it is read")
    q25, q50, q75 = (quantile_time(offsets, weights, q) for q in (0.25, 0.5, 0.75))
    resolve = []
    clock = w.crossings("v(ck)", vdd / 2, True)
    if len(clock) != 1:
        raise ParamError("the slicers' clock must rise once")
    for k in by_role["resolve"]:
        rising = instances[k]["sign"] > 0
        out = w.crossings(f"v(q{k})", vdd / 2, rising)
        out = out[out > clock[0]]
        if len(out) == 0:
            raise ParamError(f"the {kind} slicer's latch did not {'set' if rising else 'reset'} at "
                             f"{RESOLVE_MV} mV")
        resolve.append(float(out[0] - clock[0]))
    return {"sample": q50, "aperture": 2 * (q75 - q25), "resolve": max(resolve), "resolve_each": resolve,
            "read": read - clock[0], "weights": (offsets, weights)}


# FILES
def decimal(value, places):
    if not math.isfinite(value):
        raise ParamError(f"non-finite value {value}")
    return f"{value:.{places}f}"


def write_table(path, rows, places):
    """Rows of numbers, whitespace separated; the first column is an integer code."""
    lines = []
    for row in rows:
        code, *values = row
        lines.append(" ".join([str(int(code))] + [decimal(v, places) for v in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def write_wave(path, samples, dt=PULSE_DT):
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 100:
        raise ParamError(f"{Path(path).name} would hold only {len(samples)} samples")
    lines = [f"{decimal(dt * 1e12, 3)} {len(samples)}"] + [decimal(v, 9) for v in samples]
    Path(path).write_text("\n".join(lines) + "\n")


def write_model(path, values):
    Path(path).write_text("".join(f"{key} {decimal(value, 4)}\n" for key, value in values.items()))


# SLICER TRIM
# Each threshold is the one of a slicer at rest: the first decision after the operating point, as
# in the slicer block bench. Clocked on, the trim's unit gates drift with the kickback of every
# decision (against their 1-fin switches) for more than eight periods, and the threshold with them:
# by 16 mV at code 31 of the upper slicer at ss, and further near the end of a sign's range.
#
# The trim adds unit devices at the reference on one side of the pair. On one sign they sit on the
# reference's side and the threshold grows and flattens with the unit count; on the other they sit
# on the input's side, the threshold grows ever faster, and past some count the input can no longer
# balance them and the decision is fixed (written as a threshold of +-1000 mV). The bits do not add,
# and a bit's weight is not its unit count either (the upper slicer's lowest bit weighs 0.3 to 0.4
# of the next one), so each sign is read at its single-bit codes and at 31 units, and the rest is
# interpolated.
#
# A threshold is read from pairs of slicers at two levels: the first pair sits around the expected
# threshold and moves outwards while both decide alike, and once a pair's decisions differ the
# bracket shrinks by three a round to 2 mV; the latch's difference of the last pair, read while
# both are still in its linear range, places the threshold inside it.
TRIM_COUNTS = (1, 2, 4, 8, 16, 31)
FIXED_MV = 1000.0               # written for a code whose decision no longer depends on the input
FINE_MV = 2.0                   # width of the last pair
TRIM_ROUNDS = 8
TRIM_READ = 100e-12             # decision read this long after the clock's 50% point

# Thresholds from the zero code's, read at ss; they only place the first pair. None: the decision
# was fixed there, and the pair goes to the end of the input range.
EXPECTED_MV = {
    "upper": {1: 4, 2: 12, 4: 27, 8: 50, 16: 83, 31: 115, 33: -4, 34: -15, 36: -40, 40: None, 48: None, 63: None},
    "lower": {1: 8, 2: 17, 4: 35, 8: 79, 16: None, 31: None, 33: -8, 34: -15, 36: -28, 40: -51, 48: -89,
              63: -143},
}


def trim_codes():
    return [0] + list(TRIM_COUNTS) + [32 + m for m in TRIM_COUNTS]


def input_reach(kind, vdd, side):
    """Farthest threshold (mV from the reference) that the input range can show on one side."""
    ref = reference_level(kind, vdd)
    return 1e3 * ((vdd - ref) if side > 0 else ref) - 10.0


def first_pair(kind, code, vdd):
    if code == 0:
        return (-FINE_MV, FINE_MV)
    expected = EXPECTED_MV[kind][code]
    if expected is None:
        side = 1 if code < 32 else -1
        reach = input_reach(kind, vdd, side)
        return tuple(sorted((side * reach / 2, side * reach)))
    width = 0.15 * abs(expected) + 2.0
    return (expected - width, expected + width)


def outer_pair(kind, pair, side, vdd):
    """The pair beyond the one read, on the side where the threshold lies, twice as wide and stopping
    at the end of the input range; None when the pair read already reaches that end."""
    low, high = pair
    span = 2 * (high - low)
    if side > 0:
        reach = input_reach(kind, vdd, 1)
        return None if high >= reach - 0.5 else (high, min(high + span, reach))
    reach = -input_reach(kind, vdd, -1)
    return None if low <= reach + 0.5 else (max(low - span, reach), low)


def trim_round(targets, vdd, edge, extra=()):
    """Two slicers at rest per target, one decision each, and any extra slicers after them."""
    instances = []
    for kind, code, pair in targets:
        ref = reference_level(kind, vdd)
        for level in pair:
            instances.append({"kind": kind, "trim": code, "source": pwl_text([(0, ref + level * 1e-3)])})
    instances += list(extra)
    clock = clock_pwl(vdd, edge, 1)
    stop = SLICER_FIRST + max(TRIM_READ + 5e-12, TIMING_STOP if extra else 0.0)
    return instances, clock, stop


def pair_threshold(w, low, high, pair, limit=LINEAR_V):
    """Threshold between the levels of a pair of slicers (mV from the reference), or the side on
    which it lies outside them (-1 below, +1 above)."""
    t = SLICER_FIRST + TRIM_READ
    decisions = [1 if float(w.at(f"v(op{k})", [t])[0] - w.at(f"v(on{k})", [t])[0]) > 0 else 0 for k in (low, high)]
    if decisions == [1, 1]:
        return None, -1
    if decisions == [0, 0]:
        return None, 1
    if decisions != [0, 1]:
        raise ParamError(f"slicers {low} and {high}: the lower level decides high and the higher low")
    a = w[f"v(xs{low}.ap)"] - w[f"v(xs{low}.an)"]
    b = w[f"v(xs{high}.ap)"] - w[f"v(xs{high}.an)"]
    final = np.sign(b[w.time <= t][-1])
    # read where both are linear and already on the sides that they end on
    inside = np.nonzero((np.abs(a) < limit) & (np.abs(b) < limit) & (np.abs(a - b) > 0.02 * limit)
                        & (np.sign(b) == final) & (np.sign(a) == -final) & (w.time > SLICER_FIRST))[0]
    if len(inside) == 0:
        return float((pair[0] + pair[1]) / 2), 0
    i = inside[-1]
    return float(pair[0] + (pair[1] - pair[0]) * a[i] / (a[i] - b[i])), 0


def read_trims(runner, header, netlist, vdd, edge, extra=()):
    """Thresholds (mV from the reference) of the trim codes read, {kind: {code: value or None}},
    and the first round's instances and waveforms (the extra slicers ride along in it).

    Until a pair's decisions differ, a missed pair moves outwards; after that the bracket shrinks
    to the third that holds the threshold, once a round, until it is FINE_MV wide.
    """
    pending = {(kind, code): first_pair(kind, code, vdd) for kind in ("upper", "lower") for code in trim_codes()}
    bracket = {}
    found = {}
    for round_ in range(TRIM_ROUNDS):
        if not pending:
            break
        targets = [(kind, code, pair) for (kind, code), pair in pending.items()]
        instances, clock, stop = trim_round(targets, vdd, edge, extra if round_ == 0 else ())
        name = f"trim{round_}"
        runner.submit(name, lambda scale, i=instances, c=clock, t=stop, n=name:
                      slicer_deck(header, netlist, i, c, t, f"{n}.data", SLICER_STEP * scale))
        runner.wait(name)
        w = read_run(runner.run_dir / f"{name}.data", [], stop)
        if round_ == 0:
            first = (instances, w)
        pending = {}
        for n, (kind, code, pair) in enumerate(targets):
            key = (kind, code)
            value, side = pair_threshold(w, 2 * n, 2 * n + 1, pair)
            if key in bracket:
                low, high = bracket[key]
                if value is not None:
                    low, high = pair
                elif side < 0:
                    high = pair[0]
                else:
                    low = pair[1]
                bracket[key] = (low, high)
            elif value is not None:
                bracket[key] = pair
            else:
                pair = outer_pair(kind, pair, side, vdd)
                if pair is None:
                    found[key] = None
                else:
                    pending[key] = pair
                continue
            low, high = bracket[key]
            if high - low <= FINE_MV + 1e-9:
                found[key] = value if value is not None and low <= value <= high else (low + high) / 2
            else:
                pending[key] = (low + (high - low) / 3, low + 2 * (high - low) / 3)
    if pending:
        raise ParamError(f"no threshold for trim codes {sorted(pending)} after {TRIM_ROUNDS} rounds")
    return {kind: {code: found[(kind, code)] for code in trim_codes()} for kind in ("upper", "lower")}, first


def side_table(zero, points, direction, reach):
    """Thresholds at unit counts 0 to 31 of one trim sign from the counts read.

    points: {count: threshold in mV, or None where the decision is fixed}; the counts read are the
    single bits and 31. On a sign whose threshold flattens, a rational curve F(x) = a*x/(1 + b*x)
    through them gives each bit an effective count u = F^-1(its threshold), a code sits at
    F(sum of its bits' u), and a monotone cubic in x through the residual at 31 makes the all-ones
    code exact. On a sign whose threshold runs away (b < 0) a monotone cubic in the count through the
    finite points, and past the last of them the last step's slope, up to the reach of the input
    (mV on this side) and the first fixed count, beyond which the decision is fixed.
    """
    from scipy.interpolate import PchipInterpolator

    finite = sorted(m for m, v in points.items() if v is not None)
    fixed = [m for m, v in points.items() if v is None]
    first_fixed = min(fixed) if fixed else 32
    if any(m > first_fixed for m in finite):
        raise ParamError(f"a threshold exists at {max(finite)} units but not at {first_fixed}")
    if len(finite) < 2:
        raise ParamError(f"only {len(finite)} finite thresholds on one trim sign")
    m = np.array(finite, dtype=float)
    y = np.array([points[c] - zero for c in finite])
    if np.any(y * direction <= 0):
        raise ParamError("a trim threshold lies on the wrong side of the zero code's")
    slope, intercept = np.polyfit(m, m / y, 1)
    a, b = 1 / intercept, slope / intercept
    table = {0: zero}
    if b >= 0 and not fixed and all(1 << bit in points for bit in range(5)):
        unit = [points[1 << bit] - zero for bit in range(5)]
        count = [u / (a - b * u) for u in unit]
        whole = sum(count)
        top = points[31] - zero - a * whole / (1 + b * whole)
        knots = sorted(set([0.0] + count + [whole]))
        residual = PchipInterpolator(knots, [top if k == whole else 0.0 for k in knots])
        for code in range(1, 32):
            x = sum(count[bit] for bit in range(5) if (code >> bit) & 1)
            table[code] = zero + a * x / (1 + b * x) + float(residual(x))
    else:
        spline = PchipInterpolator(np.concatenate([[0.0], m]), np.concatenate([[0.0], y]))
        last_slope = (y[-1] - y[-2]) / (m[-1] - m[-2])
        for code in range(1, 32):
            value = float(spline(code)) if code <= m[-1] else y[-1] + last_slope * (code - m[-1])
            if code >= first_fixed or abs(zero + value) > reach:
                table[code] = direction * FIXED_MV
            else:
                table[code] = zero + value
    values = [table[c] for c in range(32) if abs(table[c]) < FIXED_MV]
    monotonic(values, direction > 0, "a trim sign's thresholds")
    if any(abs(table[c]) >= FIXED_MV and abs(table[c + 1]) < FIXED_MV for c in range(31)):
        raise ParamError("a trim sign's fixed decisions do not form its end")
    return table


def trim_table(results, kind, vdd):
    """64 thresholds (mV) of one slicer type from {code: threshold or None}: 0 to 31, then 32 to 63.

    Code 32 (negative sign, no unit) is taken as code 0: no unit conducts in either.
    """
    zero = results[0]
    if zero is None:
        raise ParamError(f"the {kind} slicer's zero trim code has no threshold")
    table = {}
    for base, direction in ((0, 1), (32, -1)):
        points = {m: results[base + m] for m in TRIM_COUNTS}
        side = side_table(zero, points, direction, input_reach(kind, vdd, direction))
        for count, value in side.items():
            table[base + count] = value
    return table


# BENCH
def corner_params(header):
    """The corner's .param values from the header: vdd, rspread, cspread and cwire must be there."""
    text = Path(header).read_text()
    values = {}
    for match in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.M | re.I):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise ParamError(f"{header}: .param {match.group(1)} is not a number") from None
    missing = [n for n in ("vdd", "rspread", "cspread", "cwire") if n not in values]
    if missing:
        raise ParamError(f"{header} sets no {', '.join(missing)}")
    return values


def measure(env, folder):
    """Measures the blocks at the corner and writes the model's parameter folder; returns the summary."""
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    runner = None
    try:
        vdd = float(env["SIGNOFF_VDD"])
        corner = corner_params(header)
        if abs(corner["vdd"] - vdd) > 1e-6:
            raise ParamError(f"the header sets vdd = {corner['vdd']}, SIGNOFF_VDD is {vdd}")
        root = Path(__file__).resolve().parent.parent
        runner = spice.Runner(Path(env["SIGNOFF_DIR"]) / "model_decks", slots=1)
        return run_decks(runner, header, netlist, root, vdd, corner, Path(folder))
    except (spice.SpiceError, waves.WaveError, OSError, ValueError) as err:
        raise ParamError(str(err)) from None
    finally:
        if runner:
            runner.stop()


def run_decks(runner, header, netlist, root, vdd, corner, folder):
    started = time.monotonic()
    run_dir = runner.run_dir

    # DC DECKS AND LOADS FIRST, THEN THE TWO LONG TRANSIENTS
    runner.submit("legs", legs_deck(header, netlist))
    runner.submit("loads", lambda scale: load_deck(header, netlist, vdd, scale))
    runner.submit("ladder", ladder_deck(header, netlist))
    currents = printed_values(runner.wait("legs"), [f"i(v{side}{c})" for c in LEG_CODES for side in ("pu", "pd")])
    legs = leg_table(currents, vdd)
    zq_pu, zq_pd = zq_from_legs(legs)
    runner.submit("tx", lambda scale: tx_deck(header, netlist, root, zq_pu, zq_pd, scale))
    runner.wait("loads")
    loads = load_table(read_run(run_dir / "loads.data", ["i(vck)", "i(vckb)", "i(vin)"], LOAD_STOP), vdd)
    clock_load = (loads["ck_f"], loads["ckb_f"])
    runner.submit("strobe", lambda scale: strobe_deck(header, netlist, clock_load, max_step=STROBE_STEP * scale))
    refs = printed_values(runner.wait("ladder"), [f"v({side}{c})" for c in LADDER_CODES for side in ("h", "l")])
    ladder = ladder_table(refs)

    # TRANSMITTER, THEN THE PULSES WITH ITS EDGE
    runner.wait("tx")
    tx = tx_figures(read_run(run_dir / "tx.data", ["v(pad)", "v(ideal_pad)"], tx_stop()), corner["cspread"])
    for kind in PULSE_LENGTH:
        runner.submit(kind, lambda scale, k=kind: pulse_deck(header, netlist, k, tx["edge"], loads["rx_in_f"], scale))

    # STROBE, THEN THE SLICERS ON ITS CLOCK EDGE
    runner.wait("strobe")
    w = read_run(run_dir / "strobe.data", strobe_probes(), strobe_stop())
    strobe = strobe_table(w, vdd)
    overlap = switch_overlap(w, vdd, strobe["table"])
    clock_edge = strobe["ck_rise"] / 0.6
    timing = timing_instances("upper", vdd) + timing_instances("lower", vdd)
    trims, (first, w_first) = read_trims(runner, header, netlist, vdd, clock_edge, timing)
    slicers = {kind: slicer_timing(w_first, first, kind, vdd) for kind in ("upper", "lower")}
    trim = {kind: trim_table(trims[kind], kind, vdd) for kind in ("upper", "lower")}

    pulses = {}
    for kind in PULSE_LENGTH:
        runner.wait(kind)
        samples = pulse_samples(read_run(run_dir / f"{kind}.data", ["v(rx_in)"], pulse_stop(kind)))
        if not np.all(np.isfinite(samples)) or len(samples) < 100:
            raise ParamError(f"the {kind} response is short or not finite")
        pulses[kind] = samples
    cursor_error = cursor_sum(pulses["pulse"]) / vdd - 1
    if abs(cursor_error) > CURSOR_LIMIT:
        raise ParamError(f"the victim's cursors sum to {cursor_sum(pulses['pulse']):.4f} V at VDD = {vdd} V")
    for kind in ("fext1", "fext2"):
        if np.max(np.abs(pulses[kind])) > 0.1 * np.max(pulses["pulse"]):
            raise ParamError(f"the {kind} response is over a tenth of the victim's pulse")

    # FILES
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / "legs.txt", [(c, *legs[c]) for c in range(128)], 4)
    write_table(folder / "ladder.txt", [(c, *ladder[c]) for c in LADDER_CODES], 6)
    write_table(folder / "strobe.txt", [(c, strobe["t_ck"][c] * 1e12, strobe["t_ckb"][c] * 1e12) for c in range(128)], 4)
    for kind in ("upper", "lower"):
        write_table(folder / f"trim_{kind}.txt", [(c, trim[kind][c]) for c in range(64)], 4)
    for kind, samples in pulses.items():
        write_wave(folder / f"{kind}.txt", samples)
    model = {"vdd_v": vdd}
    for k in range(4):
        model[f"tx_latency{k}_ps"] = tx["latency"][k] * 1e12
    model.update({
        "tx_edge_ps": tx["edge"] * 1e12,
        "agg_edge_ps": deck.AGGRESSOR_EDGE * 1e12,
        "pulse_source_ohm": SOURCE_OHM,
        "rzq_ohm": RZQ_OHM,
        "zq_offset_mv": ZQ_OFFSET_MV,
        "upper_sample_ps": slicers["upper"]["sample"] * 1e12,
        "lower_sample_ps": slicers["lower"]["sample"] * 1e12,
        "upper_aperture_ps": slicers["upper"]["aperture"] * 1e12,
        "lower_aperture_ps": slicers["lower"]["aperture"] * 1e12,
        "upper_resolve_ps": slicers["upper"]["resolve"] * 1e12,
        "lower_resolve_ps": slicers["lower"]["resolve"] * 1e12,
        "switch_overlap_ps": overlap * 1e12,
    })
    write_model(folder / "model.txt", model)

    # SUMMARY
    figures = dict(model)
    figures.update({
        "zq_pu_code": zq_pu,
        "zq_pd_code": zq_pd,
        "r_pu_zq_ohm": legs[zq_pu][0],
        "r_pd_zq_ohm": legs[zq_pd][1],
        "tx_rise_2080_ps": tx["rise"] * 1e12,
        "tx_type_spread_ps": tx["spread"] * 1e12,
        "tx_ideal_check_ps": tx["ideal_error"] * 1e12,
        "pulse_peak_v": float(np.max(pulses["pulse"])),
        "pulse_cursor_error_pct": 100 * cursor_error,
        "fext1_peak_mv": 1e3 * float(np.max(np.abs(pulses["fext1"]))),
        "fext2_peak_mv": 1e3 * float(np.max(np.abs(pulses["fext2"]))),
        "rx_load_ff": loads["rx_in_f"] * 1e15,
        "ck_load_ff": loads["ck_f"] * 1e15,
        "ckb_load_ff": loads["ckb_f"] * 1e15,
        "strobe_receiver_ps": strobe["receiver"] * 1e12,
        "t_ck_code0_ps": strobe["t_ck"][0] * 1e12,
        "t_ck_code64_ps": strobe["t_ck"][64] * 1e12,
        "t_ck_code127_ps": strobe["t_ck"][127] * 1e12,
        "t_ckb_code0_ps": strobe["t_ckb"][0] * 1e12,
        "t_ckb_code127_ps": strobe["t_ckb"][127] * 1e12,
        "t_ck_reversals": strobe["ck_reversals"],
        "t_ckb_reversals": strobe["ckb_reversals"],
        "ck_rise_2080_ps": strobe["ck_rise"] * 1e12,
        "vrefh_code0_v": ladder[0][0],
        "vrefh_code127_v": ladder[127][0],
        "vrefl_code0_v": ladder[0][1],
        "vrefl_code127_v": ladder[127][1],
        "upper_trim0_mv": trim["upper"][0],
        "lower_trim0_mv": trim["lower"][0],
        "upper_trim31_mv": trim["upper"][31],
        "lower_trim63_mv": trim["lower"][63],
    })
    for name, seconds in sorted(runner.cpu.items()):
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_decks_s"] = sum(runner.cpu.values())
    figures["wall_s"] = time.monotonic() - started
    return figures
