import fcntl
import hashlib
import json
import math
import os
import re
import shutil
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
RZQ_OHM = zq.RZQ_OHM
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


def zq_from_calibration(table, offset_mv, reference_mv, vdd, run_dir):
    """ZQ codes that the logic's calibration reaches on the replica model with these legs and comparator."""
    legs = {"pu": {c: table[c][0] for c in range(128)}, "pd": {c: table[c][1] for c in range(128)}}
    result = zq.calibrate_on_model(legs, offset_mv, reference_mv, vdd, run_dir)
    return result["zq_pu"], result["zq_pd"]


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
        ties = " ".join(["0"] * (codes.TRIM_LINES + 1))
        lines.append(f"xs_{name} rx_in {ref} {clock} {ties} s_{name} r_{name} {deck.SUPPLY} 0 {SLICER_CELL[kind]}")
        lines.append(f"xl_{name} s_{name} r_{name} l_{name} {deck.SUPPLY} 0 sr_latch")
        lines.append(f".ic v(l_{name})=0")
        for net in (f"s_{name}", f"r_{name}", f"l_{name}"):
            lines.append(f"cw_{net} {net} 0 {{cwire*cspread}}")
    lines.append(f"xdiv ck ckb 0 ck2_i ck2_ib ck2_q ck2_qb {deck.SUPPLY} 0 clock_divider")
    for net in ("ck2_i", "ck2_ib", "ck2_q", "ck2_qb"):
        lines.append(f"cw_{net} {net} 0 {{cwire*cspread}}")
    lines += [
        "",
        "* As in the slicer decks: a shunt for the floating trim nodes and a starting state for each SR",
        "* latch, whose hold state has no unique operating point. Gmin stepping comes before source",
        "* stepping here, because source stepping alone found no operating point at ff with the four",
        "* slicers' 40-fin tails and the divider in one deck.",
        ".options klu rshunt=1e9 noopiter",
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
# Half A of the driver follows the up rail and half B the dn rail, and the tap halves follow
# up_post and dn_post, the same rails one symbol later from serialisers of their own. A rail's
# edge time is kept per phase, direction and the rail's bits two and three symbols back, where a
# serialiser with dynamic nodes showed its history (the static one moves by under 1 ps). The model
# takes that table from the serialisers alone, which cost a tenth of the whole transmitter to
# simulate, and adds the predriver's delay per half and direction from a short run of the whole
# transmitter.
# A 6 ps step cut the tx deck's CPU by a third but moved the predriver delays by about 1 ps and
# the rail crossings by 0.5 ps at ss, so both transmitter decks keep the lane's step.
TX_STEP = 3e-12                 # the lane's maximum step, with gear integration as there
TX_SETTLE = 6                   # symbols left out: the first word leaves the latches from rest
TX_LONGEST = 4 * UI             # longest latency looked for
HALVES = ("a", "b")
TAP_HALVES = ("tap_a", "tap_b")
SEGMENT_SLICES = (1, 2, 4, 8)   # TX_400, TX_200, TX_100 and TX_50 of each half
TAP_SLICES = (1, 2)             # FFE_400 and FFE_200 of each tap half
TERMINATION_SLICES = (1, 2, 4, 8)
GATE_EDGE = (0.2, 0.8)

# The tap half whose stage pattern each main half shares: both pull up on a rising rail, or both
# on a falling one.
PATTERN_TWIN = {"a": "tap_b", "b": "tap_a"}


def group_slices(group):
    return TAP_SLICES if group in TAP_HALVES else SEGMENT_SLICES


def group_gates(group):
    return [f"{kind}_{group}{segment}" for kind in ("pu", "pd") for segment in range(len(group_slices(group)))]


def gate_parts(gate):
    """Kind (pu or pd), group and segment of a gate name such as pd_tap_b1."""
    return gate[:2], gate[3:-1], int(gate[-1])


GATES = tuple(gate for group in HALVES + TAP_HALVES for gate in group_gates(group))
MAIN_GATES = tuple(gate for half in HALVES for gate in group_gates(half))

# Each rail edge key (phase, direction, rail bits two and three symbols back) occurs at least twice
# on the four rails after the settling symbols.
SERIALISER_PATTERN = (0, 0, 0, 0, -1, 1, -1, 1, -1, 1, 0, -1, 1, 1, -1, 1, 1, -1, 1, 1, -1, 1, 1, -1, 1, 1,
                      1, -1, -1, -1, 1, 1, 1, -1, -1, -1, 1, 0)

# The post-cursor serialisers are the same cell on the same clocks as the main ones, and the tap
# rail load gives their rails the gate load of up (dn has two PMOS fins fewer), so their edges go
# into the same table. The post rails carry the stream one symbol later, at the next phase, which
# lets the pattern be about half as long as with the main rails alone. The table came out 0.2 to
# 0.3 ps later on average than from the main rails alone (ss and tt).
SERIALISER_RAILS = ("up", "dn", "up_post", "dn_post")

# After a word at the middle level each half switches up and down at least three times, alone and
# together with the other half.
TX_PATTERN = (0, 0, 0, 0, 1, 0, -1, 1, -1, 0, 1, -1, 0, -1, 1, 0)


def pulls(symbols):
    """Pull-up state of each half per symbol: half A pulls up while up = 1, half B while dn = 0,
    tap half A while up_post = 0 and tap half B while dn_post = 1."""
    up, dn = pam3.rails(symbols)
    up_post, dn_post = pam3.rails(deck.post_symbols(symbols))
    return {"a": up.astype(int), "b": 1 - dn.astype(int), "tap_a": 1 - up_post.astype(int),
            "tap_b": dn_post.astype(int)}


def group_rails(symbols):
    """The rail that each group follows, by its probe name in the tx run."""
    up, dn = pam3.rails(symbols)
    up_post, dn_post = pam3.rails(deck.post_symbols(symbols))
    return {"a": ("v(xtx.up)", up), "b": ("v(xtx.dn)", dn), "tap_a": ("v(xtx.up_post)", up_post),
            "tap_b": ("v(xtx.dn_post)", dn_post)}


def rail_key(rail, n):
    """Table code of a change of a rail at symbol n: phase, direction and the bits two and three back."""
    return 8 * (n % 4) + 4 * int(rail[n]) + 2 * int(rail[n - 2]) + int(rail[n - 3])


def bench_lines(symbols):
    """Supply, transmit clocks and serialiser inputs as in the lane."""
    lines = ["* SUPPLY", f"vsup {deck.SUPPLY} 0 pwl(0 0 {deck.SUPPLY_RAMP:.1e} {{vdd}})", ""]
    return lines + deck.transmit_sources(symbols)


def control_lines(probes, data, before_run=()):
    """Runs the analysis and writes the probes to the data file."""
    return [
        ".control",
        *before_run,
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata {data} " + " ".join(probes),
        "echo deck done",
        ".endc",
        ".end",
    ]


def transient_lines(probes, stop, data, scale=1.0):
    return [
        "",
        "* Gear integration, as in the runs that set the step. A stop at ff named ck0_in, the first node",
        "* that no source holds, after the solution diverged on a lightly loaded predriver output.",
        ".options klu method=gear",
        ".save " + " ".join(probes),
        f".tran {TX_STEP * scale:.3e} {stop:.4e} uic",
    ] + control_lines(probes, data)


# predriver output ports in their order
PREDRIVER_OUTPUTS = ([f"{kind}_{half}{segment}" for half in HALVES for kind in ("pu", "pd") for segment in range(4)]
                     + [f"{kind}_{half}{segment}" for half in TAP_HALVES for kind in ("pu", "pd") for segment in range(2)])


def serialiser_stop():
    return deck.SYMBOL0 + len(SERIALISER_PATTERN) * UI + TX_LONGEST


def serialiser_deck(header, netlist, scale=1.0):
    """Clock buffer, the four serialisers and the predriver that loads them, without the driver slices."""
    main, tap, _ = codes.swing_enables(codes.SWING_CODE, codes.TAP)
    enables = " ".join(deck.tie(b) for b in main + tap)
    outputs = " ".join(PREDRIVER_OUTPUTS)
    lines = [
        "julswingslice serialiser edges against the rail history",
        f".include {header}",
        f".include {netlist}",
        "",
    ]
    lines += bench_lines(list(SERIALISER_PATTERN))
    lines += [
        "",
        "* SERIALISERS AND PREDRIVER AS IN TX_SLICE",
        f"xclk ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 {deck.SUPPLY} 0 tx_clock_buffer",
        f"xser_up d_up0 d_up1 d_up2 d_up3 ck0 ck90 ck180 ck270 up {deck.SUPPLY} 0 serialiser",
        f"xser_dn d_dn0 d_dn1 d_dn2 d_dn3 ck0 ck90 ck180 ck270 dn {deck.SUPPLY} 0 serialiser",
        f"xser_up_post d_up_post0 d_up_post1 d_up_post2 d_up_post3 ck0 ck90 ck180 ck270 up_post {deck.SUPPLY} 0 serialiser",
        f"xser_dn_post d_dn_post0 d_dn_post1 d_dn_post2 d_dn_post3 ck0 ck90 ck180 ck270 dn_post {deck.SUPPLY} 0 serialiser",
        f"xpre up dn up_post dn_post {enables} {outputs} {deck.SUPPLY} 0 predriver",
    ]
    for net in ("ck0", "ck90", "ck180", "ck270", "up", "dn", "up_post", "dn_post") + GATES:
        lines.append(f"cw_{net} {net} 0 {{cwire*cspread}}")
    lines += transient_lines([f"v({rail})" for rail in SERIALISER_RAILS], serialiser_stop(), "serialiser.data", scale)
    return "\n".join(lines) + "\n"


def rail_edges(w, name, rail, vdd, first=TX_SETTLE):
    """{n: time} of the VDD/2 crossing of every change of a rail from symbol `first` on.

    The lag that lines the crossings up with the changes is found first; each change then takes
    the one crossing of its direction within half a UI of its slot plus that lag.
    """
    rail = np.asarray(rail)
    changes = [n for n in range(max(first, 1), len(rail)) if rail[n] != rail[n - 1]]
    if len(changes) < 4:
        raise ParamError(f"{name} changes fewer than four times in the pattern")
    found = {True: w.crossings(name, vdd / 2, True), False: w.crossings(name, vdd / 2, False)}
    slots = deck.SYMBOL0 + np.array(changes) * UI
    rising = [bool(rail[n]) for n in changes]

    def misfit(lag):
        total = 0.0
        for slot, direction in zip(slots, rising):
            near = found[direction]
            total += min(np.min(np.abs(near - slot - lag)), UI / 2) if len(near) else UI / 2
        return total

    lags = np.arange(0.0, TX_LONGEST, 1e-12)
    lag = lags[int(np.argmin([misfit(x) for x in lags]))]
    edges = {}
    for n, slot, direction in zip(changes, slots, rising):
        near = found[direction]
        inside = near[(near > slot + lag - UI / 2) & (near <= slot + lag + UI / 2)]
        if len(inside) != 1:
            raise ParamError(f"{len(inside)} crossings of {name} for its change at symbol {n}, expected one")
        edges[n] = float(inside[0])
    return edges


def serialiser_table(w, vdd, symbols=SERIALISER_PATTERN):
    """Mean time from the slot start to the rail's VDD/2 crossing per table code, all four rails alike."""
    up, dn = pam3.rails(symbols)
    up_post, dn_post = pam3.rails(deck.post_symbols(symbols))
    found = {}
    for name, rail in (("v(up)", up), ("v(dn)", dn), ("v(up_post)", up_post), ("v(dn_post)", dn_post)):
        for n, t in rail_edges(w, name, rail, vdd).items():
            found.setdefault(rail_key(rail, n), []).append(t - deck.SYMBOL0 - n * UI)
    missing = [code for code in range(32) if code not in found]
    if missing:
        raise ParamError(f"the serialiser pattern leaves table codes {missing} without an edge")
    return {code: float(np.mean(found[code])) for code in range(32)}


def tx_symbols():
    return list(TX_PATTERN) + [TX_PATTERN[-1]]


def tx_stop():
    return deck.SYMBOL0 + len(TX_PATTERN) * UI + TX_LONGEST


def tx_ports(zq_pu, zq_pd):
    """Every main and tap segment enabled, so that each gate switches, and the termination off.

    No swing code enables them all, but the gates' timing does not depend on the pad's levels."""
    return (deck.serialiser_inputs() + [f"ck{p}_in" for p in (0, 90, 180, 270)]
            + [deck.SUPPLY] * 6 + ["0"] * 4 + [deck.SUPPLY] * 4
            + [deck.tie(1 - b) for b in codes.bits(zq_pu, 7)] + [deck.tie(b) for b in codes.bits(zq_pd, 7)]
            + ["pad", deck.SUPPLY, "0"])


def tx_probes():
    return (["v(pad)"] + [f"v(xtx.{rail})" for rail in ("up", "dn", "up_post", "dn_post")]
            + [f"v(xtx.{gate})" for gate in GATES])


def tx_deck(header, netlist, root, zq_pu, zq_pd, scale=1.0):
    """The whole transmitter, every segment switching, into the line as it looks until the echo returns."""
    lines = [
        "julswingslice transmitter: predriver delay and gate edges",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuits/tx_slice.sp",
        "",
    ]
    lines += bench_lines(tx_symbols())
    lines += [
        "",
        "* TRANSMITTER WITH EVERY SEGMENT ENABLED AT THE CORNER'S ZQ CODES",
        "xtx " + " ".join(tx_ports(zq_pu, zq_pd)) + " tx_slice",
        "",
        "* LINE AS THE DRIVER SEES IT UNTIL THE ECHO RETURNS",
        f"rball pad line {BALL_OHM}",
        f"rline line mid {LINE_OHM}",
        "vmid mid 0 {vdd/2}",
    ]
    lines += transient_lines(tx_probes(), tx_stop(), "tx.data", scale)
    return "\n".join(lines) + "\n"


def gate_crossing(w, gate, level, rising, after, within=UI):
    found = w.crossings(f"v(xtx.{gate})", level, rising)
    later = found[(found > after) & (found <= after + within)]
    if len(later) == 0:
        raise ParamError(f"no {'rising' if rising else 'falling'} edge of {gate} within "
                         f"{within * 1e12:.0f} ps after {after * 1e12:.1f} ps")
    return float(later[0])


def tx_figures(w, vdd, symbols=None):
    """Predriver delay per group and direction, gate offsets and the gate edge, from the tx run.

    Every change of a group (main or tap half) takes its rail's crossing and then, on each of its
    gates (both legs of every segment), the first crossing after it; both gates fall while the group
    pulls up. The delay is the mean gate crossing less the rail's, the offsets each gate's crossing
    less that mean, the rail the rail's crossing after the slot start, and the edge the mean 20% to
    80% time of all gate edges.
    """
    symbols = tx_symbols() if symbols is None else symbols
    rails = group_rails(symbols)
    pull = pulls(symbols)
    delay, offsets, edges, serial, keyed = {}, {}, [], {}, {}
    low, high = (f * vdd for f in GATE_EDGE)
    for group in HALVES + TAP_HALVES:
        name, rail = rails[group]
        for n, t_rail in rail_edges(w, name, rail, vdd).items():
            direction = "up" if pull[group][n] else "down"
            cross = {g: gate_crossing(w, g, vdd / 2, direction == "down", t_rail) for g in group_gates(group)}
            middle = float(np.mean(list(cross.values())))
            delay.setdefault((group, direction), []).append(middle - t_rail)
            serial.setdefault(group, []).append(t_rail - deck.SYMBOL0 - n * UI)
            keyed.setdefault(group, []).append((rail_key(rail, n), t_rail - deck.SYMBOL0 - n * UI))
            for g, t in cross.items():
                kind, _, segment = gate_parts(g)
                offsets.setdefault((group, kind, segment, direction), []).append(t - middle)
                first, last = (low, high) if direction == "down" else (high, low)
                start = gate_crossing(w, g, first, direction == "down", t - UI / 2)
                stop = gate_crossing(w, g, last, direction == "down", t)
                edges.append(stop - start)
    expected = [(g, d) for g in HALVES + TAP_HALVES for d in ("up", "down")]
    if any(key not in delay for key in expected):
        raise ParamError(f"the tx pattern lacks a change of {[k for k in expected if k not in delay]}")
    return {
        "delay": {k: float(np.mean(v)) for k, v in delay.items()},
        "delay_spread": max(float(np.ptp(v)) for v in delay.values()),
        "offsets": {k: float(np.mean(v)) for k, v in offsets.items()},
        "edge": float(np.mean(edges)),
        "worst_edge": float(np.max(edges)),
        "rail": {g: float(np.mean(v)) for g, v in serial.items()},
        "rail_keyed": keyed,
    }


def segment_times(tx):
    """Time of each segment from the slot start, {(group, segment, direction): s}: the rail, the
    group's delay and the mean offset of the segment's two gates."""
    times = {}
    for (group, kind, segment, direction), offset in tx["offsets"].items():
        base = tx["rail"][group] + tx["delay"][(group, direction)]
        times.setdefault((group, segment, direction), []).append(base + offset)
    return {key: float(np.mean(v)) for key, v in times.items()}


def tx_skews(tx):
    """Transmitter skews (s) from the tx figures, each the worst over both directions, with its sign.

    segment: spread of the main segments within a half; halves: mean of half A less that of half B;
    tap: mean of the tap segments less that of the main segments; twin: a tap half less the main
    half whose stage pattern it shares.
    """
    times = segment_times(tx)

    def mean(groups, direction):
        return float(np.mean([t for (g, _, d), t in times.items() if g in groups and d == direction]))

    found = {"segment": [], "halves": [], "tap": [], "twin": []}
    for direction in ("up", "down"):
        for half in HALVES:
            found["segment"].append(float(np.ptp([t for (g, _, d), t in times.items() if g == half and d == direction])))
            found["twin"].append(mean([PATTERN_TWIN[half]], direction) - mean([half], direction))
        found["halves"].append(mean(["a"], direction) - mean(["b"], direction))
        found["tap"].append(mean(TAP_HALVES, direction) - mean(HALVES, direction))
    return {name: max(values, key=abs) for name, values in found.items()}


RAIL_MATE = {"tap_a": "a", "tap_b": "b"}     # the main half on the same rail one symbol earlier


def rail_residual(serialiser, tx, group):
    """Mean of a group's rail crossings in the tx run less the serialiser table's time for their codes."""
    return float(np.mean([t - serialiser[code] for code, t in tx["rail_keyed"][group]]))


def tap_rail_lag(serialiser, tx, tap):
    """How much later a post-cursor rail crosses than its main rail at the same table code; its
    serialiser drives only the tap segments' predriver."""
    return rail_residual(serialiser, tx, tap) - rail_residual(serialiser, tx, RAIL_MATE[tap])


def tap_against_main(serialiser, tx):
    """Worst time (s) by which a tap half's edge differs from that of the main half on the same rail
    at the same table code; the edge table gives the tap halves their own columns for it."""
    table = edge_table(serialiser, tx)
    return max((row[2 + k] - row[k] for row in table.values() for k in (0, 1)), key=abs)


def edge_table(serialiser, tx):
    """Time from the slot start to each group's edge (mean gate crossing) per table code: half A,
    half B, tap half A and tap half B.

    Half A pulls up when its rail (up) rises and half B when its rail (dn) falls; tap half A pulls
    up when up_post falls and tap half B when dn_post rises. A tap half's rail comes from a
    serialiser of its own, whose lag behind the main rail is added.
    """
    lag = {tap: tap_rail_lag(serialiser, tx, tap) for tap in TAP_HALVES}
    table = {}
    for code in range(32):
        rising = bool(code & 4)
        table[code] = (serialiser[code] + tx["delay"][("a", "up" if rising else "down")],
                       serialiser[code] + tx["delay"][("b", "down" if rising else "up")],
                       serialiser[code] + lag["tap_a"] + tx["delay"][("tap_a", "down" if rising else "up")],
                       serialiser[code] + lag["tap_b"] + tx["delay"][("tap_b", "up" if rising else "down")])
    return table


# OUTPUT STAGE
# The driver slices of the lane's swing code, both halves and every termination slice (enabled or
# not, since each loads the pad), as tx_slice connects them. A half switching adds a short current
# edge (its Norton current with the pad held) to an output network that is linear while the gates
# stand still: the legs' conductance, the pad-side capacitance and, behind the legs' resistors, the
# fingers' drain capacitance. The network is fitted to the stage's admittance in the middle state,
# and the current edges are taken with the pad held half way between the two levels that the half
# moves between, because the edge comes up to 2 ps earlier near the rail that it pulls to.
STAGE_EDGES = {("b", "up"): 100e-12, ("b", "down"): 350e-12, ("a", "down"): 800e-12, ("a", "up"): 1050e-12}
STAGE_HOLD_CHANGE = (600e-12, 650e-12)
STAGE_STOP = 1300e-12
SHAPE_SPAN = (-50e-12, 200e-12)    # of a current edge around its time
AC_POINTS = "dec 10 1e8 4e10"
AC_LIMIT = 0.05                 # largest relative misfit of the admittance


def stage_gates(swing_code):
    """Gates that switch in the output-stage decks: the main segments of the swing code without a tap."""
    main, _, _ = codes.swing_enables(swing_code, 0)
    return tuple(g for g in MAIN_GATES if main[gate_parts(g)[2]])


def stage_lines(zq_pu, zq_pd, swing_code, gates, out="out"):
    """Driver slices as tx_slice wires them at the swing code without a tap; gates maps each of
    stage_gates() to a node or a rail, and the segments left off (tap segments among them) are tied off."""
    zq = " ".join([deck.tie(1 - b) for b in codes.bits(zq_pu, 7)] + [deck.tie(b) for b in codes.bits(zq_pd, 7)])
    _, _, termination = codes.swing_enables(swing_code, 0)
    switching = stage_gates(swing_code)
    lines = []
    for group in HALVES + TAP_HALVES:
        for segment, slices in enumerate(group_slices(group)):
            pu, pd = f"pu_{group}{segment}", f"pd_{group}{segment}"
            on = pu in switching
            lines.append(f"x{group}{segment} {gates[pu] if on else deck.SUPPLY} {gates[pd] if on else '0'} {zq} {out} "
                         f"{deck.SUPPLY} 0 driver_slice slices={slices}")
    for segment, slices in enumerate(TERMINATION_SLICES):
        on = termination[segment]
        lines.append(f"xt{segment} {deck.tie(1 - on)} {deck.tie(on)} {zq} {out} {deck.SUPPLY} 0 driver_slice slices={slices}")
    return lines


def middle_gates(swing_code):
    """Gates of the middle level: half A pulling up (both gates low), half B pulling down (both high)."""
    return {g: ("0" if gate_parts(g)[1] == "a" else deck.SUPPLY) for g in stage_gates(swing_code)}


def admittance_deck(header, netlist, zq_pu, zq_pd, swing_code=codes.SWING_CODE):
    lines = [
        "julswingslice output stage admittance at the middle level",
        f".include {header}",
        f".include {netlist}",
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
    ]
    lines += stage_lines(zq_pu, zq_pd, swing_code, middle_gates(swing_code))
    lines += [
        "iac 0 out dc 0 ac 1",
        "* As in the legs deck: the direct operating point of a full output stage fails at ss, and",
        "* source stepping alone finds it.",
        ".options klu noopiter gminsteps=0",
        ".save v(out)",
        ".control",
        f"ac {AC_POINTS}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata admittance.data real(v(out)) imag(v(out))",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_admittance(path):
    """Frequencies and the complex admittance from the AC run (impedance of a 1 A source)."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise ParamError(f"cannot read {Path(path).name}: {err}") from None
    if rows.shape[0] < 10 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ParamError(f"{Path(path).name} is short or garbled")
    impedance = rows[:, 1] + 1j * rows[:, 2]
    if np.any(np.abs(impedance) == 0):
        raise ParamError(f"{Path(path).name} holds a zero impedance")
    return rows[:, 0], 1 / impedance


def network_admittance(freq, network):
    s = 2j * np.pi * np.asarray(freq)
    g0, c0, r1, c1 = network
    return g0 + s * c0 + s * c1 / (1 + s * r1 * c1)


def fit_network(freq, admittance):
    """Conductance g0 with a capacitance c0 and a series r1, c1 branch in parallel, fitted to the
    admittance in relative terms; returns (g0, c0, r1, c1) in siemens, farads and ohms."""
    from scipy.optimize import least_squares

    freq, admittance = np.asarray(freq), np.asarray(admittance)
    g = float(np.real(admittance[0]))
    if g <= 0:
        raise ParamError("the output stage has no conductance at low frequency")
    scale = np.array([g, 1e-13, 1 / g, 1e-13])

    def misfit(x):
        error = (network_admittance(freq, x * scale) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(misfit, [1.0, 1.0, 0.5, 2.0], bounds=(0, np.inf))
    network = tuple(float(v) for v in fit.x * scale)
    error = float(np.max(np.abs(network_admittance(freq, network) - admittance) / np.abs(admittance)))
    if error > AC_LIMIT:
        raise ParamError(f"the output network misses the stage's admittance by {100 * error:.1f}%")
    return network, error


def stage_levels(legs, zq_pu, zq_pd, vdd, swing_code=codes.SWING_CODE):
    """Open-circuit levels -1, 0 and +1 from the leg equations."""
    main, _, termination = codes.decode(swing_code, 0)
    g_up, g_down = 1 / legs[zq_pu][0], 1 / legs[zq_pd][1]
    levels = {}
    for symbol, halves in ((-1, 0), (0, 1), (1, 2)):
        up = main * halves + termination
        down = main * (2 - halves) + termination
        levels[symbol] = vdd * up * g_up / (up * g_up + down * g_down)
    return levels


def norton_deck(header, netlist, zq_pu, zq_pd, ramp, offsets, holds, swing_code=codes.SWING_CODE, scale=1.0):
    """Half B switches up and down with the pad held at holds['b'], then half A down and up at
    holds['a'], from the middle level, with ideal gate ramps at the predriver's edge and offsets."""
    lines = [
        "julswingslice output stage current edges with the pad held",
        f".include {header}",
        f".include {netlist}",
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
        "",
        "* GATES",
    ]
    gates = stage_gates(swing_code)
    for gate in gates:
        kind, half, segment = gate_parts(gate)
        up_time = STAGE_EDGES[(half, "up")] + offsets[(half, kind, segment, "up")]
        down_time = STAGE_EDGES[(half, "down")] + offsets[(half, kind, segment, "down")]
        # both gates are high while the half pulls down
        first, second = sorted([(up_time, "0"), (down_time, "{vdd}")])
        start = "0" if first[1] == "{vdd}" else "{vdd}"
        points = [(0.0, start)]
        level = start
        for t, new in (first, second):
            points += [(t - ramp / 2, level), (t + ramp / 2, new)]
            level = new
        lines.append(f"v_{gate} {gate} 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")")
    lines += ["", "* OUTPUT STAGE"]
    lines += stage_lines(zq_pu, zq_pd, swing_code, {g: g for g in gates})
    a, b = STAGE_HOLD_CHANGE
    lines += [
        "",
        "* PAD HELD BETWEEN THE LEVELS OF THE SWITCHING HALF",
        f"vhold out 0 pwl(0 {holds['b']:.6f} {a:.4e} {holds['b']:.6f} {b:.4e} {holds['a']:.6f})",
        "",
        ".options klu method=gear noopiter gminsteps=0",
        ".save i(vhold)",
        f".tran {1e-12:.3e} {STAGE_STOP:.4e} 0 {TX_STEP * scale:.3e}",
        ".control",
        "run",
        "linearize i(vhold)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata norton.data i(vhold)",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def current_shapes(w, dt=1e-12):
    """Each half's current edge in each direction, 0 before and 1 after, on a grid over SHAPE_SPAN
    around its time. The stage's output current flows into the holding source's + node."""
    grid = np.arange(SHAPE_SPAN[0], SHAPE_SPAN[1], dt)
    shapes = {}
    for (half, direction), at in STAGE_EDGES.items():
        before = float(np.mean(w.at("i(vhold)", np.linspace(at - 80e-12, at - 40e-12, 9))))
        after = float(np.mean(w.at("i(vhold)", np.linspace(at + 150e-12, at + 200e-12, 11))))
        shape = (w.at("i(vhold)", at + grid) - before) / (after - before)
        step = after - before
        if (step > 0) != (direction == "up") or abs(step) < 1e-4:
            raise ParamError(f"half {half} changes the output current by {1e3 * step:.3f} mA when it pulls {direction}")
        if np.max(np.abs(shape[:5])) > 0.02 or np.max(np.abs(shape[-20:] - 1)) > 0.02:
            raise ParamError(f"the current edge of half {half} pulling {direction} does not settle within its window")
        shapes[(half, direction)] = shape
    return grid, shapes


# RESPONSES
# The victim's responses start from one run: a current step into the output network at the pad,
# through the package, board, pads and receiver input network to the slicer input. Each half's step
# response is that convolved with the half's current edge. The aggressors' responses come from a
# one-UI pulse of a bench source, with the victim's end held by the output network. Every response
# deck integrates as the lane deck does (gear, at most 3 ps a step), so that the model and the lane
# compare like with like; at 1 ps steps the slicer eye of the same lane run grows by about 5 mV at tt.
RESPONSE_START = 100e-12
RESPONSE_STEP = 3e-12
RESPONSE_LENGTH = {"channel": 3.3e-9, "fext1": 1.5e-9, "fext2": 1.5e-9}
PULSE_DT = 1e-12
STEP_CURRENT = 1e-3
STEP_NAMES = (("a", "up"), ("a", "down"), ("b", "up"), ("b", "down"))
CURSOR_LIMIT = 0.01             # largest share of VDD by which the victim's cursors may miss VDD
SETTLE_LIMIT = 0.002            # largest share of its step by which a response may move over its last 100 ps


def response_stop(kind):
    return RESPONSE_START + RESPONSE_LENGTH[kind]


def network_lines(node, network):
    g0, c0, r1, c1 = network
    return [
        f"rnet_{node} {node} 0 {1 / g0:.6g}",
        f"cnet_{node} {node} 0 {c0:.6g}",
        f"rnet1_{node} {node} net1_{node} {r1:.6g}",
        f"cnet1_{node} net1_{node} 0 {c1:.6g}",
    ]


def response_deck(header, netlist, kind, network, rx_load, scale=1.0):
    """channel: a current step into the victim's output network; fext1, fext2: a one-UI full-swing
    pulse from that aggressor's bench source. Every pad of the lane is present."""
    stop = response_stop(kind)
    lines = [
        f"julswingslice channel response, {'current step on the victim' if kind == 'channel' else 'one UI on ' + kind}",
        f".include {header}",
        f".include {netlist}",
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
        "",
        "* SOURCES",
    ]
    if kind == "channel":
        lines.append(f"iin 0 tx_v pwl(0 0 {RESPONSE_START:.6e} 0 {RESPONSE_START + PULSE_DT:.6e} {STEP_CURRENT:.3e})")
    lines += network_lines("tx_v", network)
    for line in ("a1", "a2"):
        if kind == f"fext{line[1]}":
            edge = deck.AGGRESSOR_EDGE
            points = [(0.0, 0), (RESPONSE_START, 0), (RESPONSE_START + edge, 1), (RESPONSE_START + UI, 1),
                      (RESPONSE_START + UI + edge, 0)]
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
        ".options klu method=gear",
        ".save v(rx_in)",
        f".tran {PULSE_DT:.3e} {stop:.4e} 0 {RESPONSE_STEP * scale:.3e}",
        ".control",
        "run",
        "linearize v(rx_in)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {kind}.data v(rx_in)",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def response_samples(w):
    """The response from the start of its source's step or ramp, on a uniform 1 ps grid."""
    times = np.arange(RESPONSE_START, w.time[-1] + 1e-15, PULSE_DT)
    n = len(times) - 1
    return w.at("v(rx_in)", times[:n]) if n > 0 else np.array([])


def settled(samples, what):
    final = float(np.mean(samples[-100:]))
    if final == 0 or not np.all(np.isfinite(samples)):
        raise ParamError(f"the {what} has no final value")
    if abs(samples[-1] - samples[-100]) > SETTLE_LIMIT * abs(final):
        raise ParamError(f"the {what} still moves at its end")
    return final


def victim_steps(channel, grid, shapes, vdd, dt=PULSE_DT):
    """Slicer-input response to each half switching, from the channel's current step response and
    the half's current edge; each rises from 0 to VDD, with t = 0 at the edge's time.

    channel: response to a current step at t = 0; grid, shapes: the current edges (0 to 1) on a
    grid of spacing dt that starts at or before 0.
    """
    channel = np.asarray(channel, dtype=float)
    unit = channel / settled(channel, "victim's current step response")
    lead = int(round(-grid[0] / dt))
    if lead < 0 or abs(grid[0] + lead * dt) > 1e-3 * dt:
        raise ParamError("the current edges must start on the response grid at or before their time")
    steps = {}
    for key in STEP_NAMES:
        change = np.diff(np.concatenate([[0.0], shapes[key]]))
        response = np.convolve(change, unit)[:len(unit)]
        if np.max(np.abs(response[:lead])) > 1e-3:
            raise ParamError(f"the step of half {key[0]} pulling {key[1]} reaches the slicers before its edge")
        response = response[lead:]
        steps[key] = vdd * response / settled(response, f"step of half {key[0]} pulling {key[1]}")
    return steps


def symmetric_pulse(steps, dt=PULSE_DT):
    """One-UI pulse of the four steps' mean: the response to a symbol with every edge alike."""
    mean = np.mean([steps[key] for key in STEP_NAMES], axis=0)
    shift = int(round(UI / dt))
    return mean - np.concatenate([np.zeros(shift), mean[:-shift]])


def cursor_sum(samples, dt=PULSE_DT):
    """Sum of the cursors at the main cursor's phase, with the precursors."""
    step = int(round(UI / dt))
    peak = int(np.argmax(samples))
    return float(np.sum(samples[peak % step::step]))


# STROBE
# The fine code steps through 0 to 7 at coarse code 0, four strobe periods each, and each is read
# on its third: at ss with doubled wire loads the slave of the fine code may take two windows to
# turn the weights over, and the fourth's falling half can meet the next change. Every tap is
# probed, so one run gives every tap at every fine code.
#
# The first level of the tap tree loads the even taps while the coarse code's lowest bit is 0 and
# the odd ones while it is 1, which moves the later taps by up to 3 ps at ss; the rest of the
# selection loads the tree, not the chain. So the run starts on code 8 (coarse 1), and odd coarse
# codes take their taps and the tree's delay from it and the fine shifts from coarse 0. Code 8 is
# loaded by the divider reset from rest and read on its eighth edge, well after the reset, which
# must agree with the one before at every tap and through the tree. Code 0 follows, and the line
# steps its coarse tap down within five periods, so code 0 is read on its seventh edge. The fine
# code then only rises: a change from fine code 7 to 0 outside reset shortens a low phase by the
# fine range, which at ss with doubled wire loads the chain can lose.
SCHEDULE = (8,) * 8 + (0,) * 7 + tuple(f for f in range(1, 8) for _ in range(4))
READ = {8: 7, 0: 14, **{f: 4 * f + 13 for f in range(1, 8)}}
CODE_CHANGE = 440e-12           # after the wck edge before the one that the new code is for
STROBE_PERIOD = 2 * UI
STROBE_TAIL = 2.0e-9            # run time after the last wck edge, in which its tap 15 falls at ss with doubled wire loads
STEADY_EDGES = 6                # last edges that give the receiver's steady delay
STROBE_STEP = 3e-12
STROBE_TOLERANCE = 0.8e-12      # the run's accuracy at code 127 against 1 ps gear steps
STROBE_STEADY = 0.5e-12         # largest change from one edge to the next of a code that is read
STROBE_LEAST_PULSE = 50e-12     # shortest ck pulse after a coarse move, the delay bench's runt limit


def wck_edges(count):
    """50% points of the bench strobe's rising edges."""
    return deck.STROBE_FIRST_EDGE + deck.STROBE_EDGE / 2 + np.arange(count) * STROBE_PERIOD


def strobe_stop(schedule=SCHEDULE):
    return float(wck_edges(len(schedule))[-1]) + STROBE_TAIL


def strobe_probes():
    return (["v(ck_rcv)", "v(ck)", "v(ckb)", "v(xdly.pick)", "v(xdly.late)"]
            + [f"v(xdly.tap{j})" for j in range(16)])


def delay_code_sources(delay_codes, changes):
    """Sources of the seven delay line pins behind the logic's flop resistance: delay_codes[0] from
    the start, and delay_codes[k] from changes[k - 1] on, with the coarse bits in Gray code."""
    lines, pins = [], [codes.line_code(code) for code in delay_codes]
    for bit in range(7):
        level = (pins[0] >> bit) & 1
        points = [(0.0, level)]
        for t, code in zip(changes, pins[1:]):
            new = (code >> bit) & 1
            if new != level:
                points += [(t, level), (t + deck.DATA_EDGE, new)]
                level = new
        text = " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in points)
        lines.append(f"vdly{bit} dly{bit}_src 0 pwl({text})")
        lines.append(f"rdly{bit} dly{bit}_src dly{bit} {deck.DATA_SOURCE_OHM}")
    return lines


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
    lines += delay_code_sources(schedule, wck_edges(len(schedule))[:-1] + CODE_CHANGE)
    lines += [
        "",
        "* RECEIVER AND DELAY LINE, WITH THE DIVIDER RESET FROM THE SEQUENCER",
        f"vreset reset_src 0 pwl(0 {{vdd}} {deck.RESET_END:.4e} {{vdd}} {deck.RESET_END + deck.DATA_EDGE:.4e} 0)",
        f"rreset reset_src reset {deck.DATA_SOURCE_OHM}",
        f"xrcv wck_t wck_c ck_rcv {deck.SUPPLY} 0 strobe_receiver",
        f"xdly ck_rcv {' '.join(f'dly{b}' for b in range(7))} reset ck ckb {deck.SUPPLY} 0 strobe_delay_line",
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
        f".tran {max_step or STROBE_STEP:.3e} {np.ceil(strobe_stop(schedule) * 1e15) * 1e-15:.7e} uic",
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
            # tap 0 follows the interpolating fine stage, about 200 ps after ck_rcv at ss
            within = 0.4e-9 if j == 0 else 0.1e-9
            rise = after(f"v(xdly.tap{j})", rise, True, within)
            fall = after(f"v(xdly.tap{j})", fall, False, within)
            if rise is not None:
                row[f"tap{j}_rise"] = rise
            if fall is not None:
                row[f"tap{j}_fall"] = fall
        table.append(row)
    return wck, table


def steady(table, n, through, w, vdd):
    """Edge n of the run must agree with edge n - 1 within STROBE_STEADY at every tap and through the
    tree to ck, or the coarse code was read before the line had passed it on."""
    before = table[n - 1]
    for j in range(16):
        for kind in ("rise", "fall"):
            key = f"tap{j}_{kind}"
            if key not in before or abs(table[n][key] - before[key] - STROBE_PERIOD) > STROBE_STEADY:
                raise ParamError(f"code 8 is not steady at tap {j} on strobe edge {n}")
    tap = before["tap1_rise"]
    found = w.crossings("v(ck)", vdd / 2, True)
    later = found[(found > tap) & (found < tap + STROBE_PERIOD)]
    if len(later) == 0 or abs(later[0] - tap - through[(8, "rise")]) > STROBE_STEADY:
        raise ParamError(f"code 8 is not steady through the tree on strobe edge {n}")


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
        if code == 8:
            steady(table, n, through, w, vdd)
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

    The output gate holds ck low from the selected tap's fall until `late` rises and then passes
    whatever the tree shows. A new tap one step earlier is high by then for a while, and what is
    left of its pulse must last STROBE_LEAST_PULSE, so the two low phases must overlap by the late
    window and that pulse less the high time.
    """
    half = vdd / 2
    late_rise = w.crossings("v(xdly.late)", half, True)
    pick_rise = w.crossings("v(xdly.pick)", half, True)
    pick_fall = w.crossings("v(xdly.pick)", half, False)
    windows = []
    for code, n in READ.items():
        rise = next((t for t in pick_rise if t > table[n]["rcv_rise"] - 5e-12), None)
        fall = next((t for t in pick_fall if rise is not None and t > rise), None)
        if fall is None or fall - rise > STROBE_PERIOD:
            raise ParamError(f"no pick pulse for code {code}")
        late = next((t for t in late_rise if t > fall), None)
        if late is None or late - fall > STROBE_PERIOD:
            raise ParamError(f"no late edge for code {code}")
        windows.append((late - fall) + STROBE_LEAST_PULSE - (fall - rise))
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
        trim = " ".join(deck.tie(b) for b in codes.trim_lines(inst["trim"]))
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
    ]
    lines += control_lines(probes, data)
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


def write_steps(path, columns, dt=PULSE_DT):
    """`dt_ps n`, then n lines of one value per column."""
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] < 100:
        raise ParamError(f"{Path(path).name} would hold only {columns.shape[-1]} samples")
    lines = [f"{decimal(dt * 1e12, 3)} {columns.shape[1]}"]
    lines += [" ".join(decimal(v, 9) for v in row) for row in columns.T]
    Path(path).write_text("\n".join(lines) + "\n")


def write_model(path, values):
    Path(path).write_text("".join(f"{key} {decimal(value, 4)}\n" for key, value in values.items()))


# SLICER TRIM
# Each threshold is read on the second decision with the input held, as in the slicer block bench,
# because the unit drains and gates carry charge from one decision to the next. The first decision
# after the operating point reads the units 10 to 60% smaller.
#
# The trim has a coarse and a fine bank of equal units on each sign. Each sign is read with no
# unit, one and all fine units, one, half and all coarse units, and all units of both banks, which
# is as many codes as the binary trim took. The coarse readings make a curve of the threshold
# against the number of coarse units, the fine bank counts as a share of a coarse unit found
# where that curve passes its reading with every fine unit, and each code sits on the curve at its
# coarse count plus that share of its fine count.
#
# A threshold is read from pairs of slicers at two levels: the first pair sits around the expected
# threshold and moves outwards while both decide alike. Once a pair's decisions differ, the latch's
# difference of both, read while both are still in its linear range, places the threshold between
# them. A pair wider than FINE_MV is followed by a pair FINE_MV wide around that estimate, because
# the estimate of a pair 7 to 34 mV wide was up to 8 mV off.
FIXED_MV = 1000.0               # written for a code whose decision no longer depends on the input
FINE_MV = 4.0
BRACKET_MV = 0.5                # a bracket this narrow gives its middle
TRIM_ROUNDS = 8
TRIM_DECISION = 2
TRIM_READ = 100e-12             # decision read this long after the clock's 50% point
TRIM_POINTS = ((0, 1), (0, codes.FINE_UNITS), (1, 0), (codes.COARSE_UNITS // 2, 0), (codes.COARSE_UNITS, 0),
               (codes.COARSE_UNITS, codes.FINE_UNITS))     # (coarse, fine) on each sign


def trim_rows():
    """(negative, coarse, fine) of each row of the model's trim table, in the table's order."""
    return [(negative, coarse, fine) for negative in (False, True) for coarse in range(codes.COARSE_UNITS + 1)
            for fine in range(codes.FINE_UNITS + 1)]


def row_code(negative, coarse, fine):
    return 0 if not (coarse or fine) else codes.trim_code(negative, coarse, fine)


def trim_codes():
    return [0] + [codes.trim_code(negative, c, f) for negative in (False, True) for c, f in TRIM_POINTS]


# Thresholds (mV from the reference) as read here at each corner's supply, by (coarse, fine) on the
# positive sign and (1, coarse, fine) on the negative one. They only place the first pair, and a
# pair that misses moves out. None: the decision was fixed there, and the pair goes to the end of
# the input range.
EXPECTED_MV = {
    0.665: {  # ss
        "upper": {(0, 1): 3.9, (0, 8): 25.9, (1, 0): 15.2, (6, 0): 65.7, (13, 0): 114.4, (13, 8): 126.6,
                  (1, 0, 1): -2.9, (1, 0, 8): -22.5, (1, 1, 0): -14.0,
                  (1, 6, 0): -57.9, (1, 13, 0): -84.6, (1, 13, 8): -92.0},
        "lower": {(0, 1): 2.5, (0, 8): 22.2, (1, 0): 15.6, (6, 0): 66.5, (13, 0): 105.1, (13, 8): 114.0,
                  (1, 0, 1): -3.3, (1, 0, 8): -24.1, (1, 1, 0): -16.8,
                  (1, 6, 0): -75.2, (1, 13, 0): -122.2, (1, 13, 8): -127.4},
    },
    0.7: {  # tt
        "upper": {(0, 1): 4.1, (0, 8): 25.1, (1, 0): 14.2, (6, 0): 59.8, (13, 0): 104.8, (13, 8): 116.8,
                  (1, 0, 1): -2.5, (1, 0, 8): -23.9, (1, 1, 0): -12.5,
                  (1, 6, 0): -53.9, (1, 13, 0): -79.7, (1, 13, 8): -85.1},
        "lower": {(0, 1): 1.1, (0, 8): 16.6, (1, 0): 11.3, (6, 0): 52.4, (13, 0): 81.3, (13, 8): 88.4,
                  (1, 0, 1): -2.6, (1, 0, 8): -19.8, (1, 1, 0): -13.4,
                  (1, 6, 0): -62.9, (1, 13, 0): -108.1, (1, 13, 8): -116.5},
    },
    0.735: {  # ff
        "upper": {(0, 1): 4.3, (0, 8): 26.8, (1, 0): 14.1, (6, 0): 61.9, (13, 0): 110.0, (13, 8): 121.9,
                  (1, 0, 1): -2.0, (1, 0, 8): -23.7, (1, 1, 0): -11.5,
                  (1, 6, 0): -50.6, (1, 13, 0): -78.5, (1, 13, 8): -84.2},
        "lower": {(0, 1): 0.0, (0, 8): 14.9, (1, 0): 9.8, (6, 0): 50.5, (13, 0): 80.2, (13, 8): 83.5,
                  (1, 0, 1): -2.6, (1, 0, 8): -19.5, (1, 1, 0): -13.1,
                  (1, 6, 0): -62.6, (1, 13, 0): -109.0, (1, 13, 8): -115.6},
    },
}


def input_reach(kind, vdd, side):
    """Farthest threshold (mV from the reference) that the input range can show on one side."""
    ref = reference_level(kind, vdd)
    return 1e3 * ((vdd - ref) if side > 0 else ref) - 10.0


def first_pair(kind, code, vdd):
    if code == 0:
        return (-FINE_MV / 2, FINE_MV / 2)
    negative, coarse, fine = codes.trim_parts(code)
    supply = min(EXPECTED_MV, key=lambda v: abs(v - vdd))
    expected = EXPECTED_MV[supply][kind][(1, coarse, fine) if negative else (coarse, fine)]
    if expected is None:
        side = -1 if negative else 1
        reach = input_reach(kind, vdd, side)
        return tuple(sorted((side * reach / 2, side * reach)))
    return (expected - FINE_MV / 2, expected + FINE_MV / 2)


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


# the clock's 50% point of the decision that is read
TRIM_CLOCK = SLICER_FIRST + (TRIM_DECISION - 1) * SLICER_PERIOD


def trim_round(targets, vdd, edge):
    """Two slicers per target, each with its input held at one level of the target's pair."""
    instances = []
    for kind, code, pair in targets:
        ref = reference_level(kind, vdd)
        for level in pair:
            instances.append({"kind": kind, "trim": code, "source": pwl_text([(0, ref + level * 1e-3)])})
    clock = clock_pwl(vdd, edge, TRIM_DECISION)
    return instances, clock, TRIM_CLOCK + TRIM_READ + 5e-12


def pair_threshold(w, low, high, pair, limit=LINEAR_V, clock=TRIM_CLOCK):
    """Threshold between the levels of a pair of slicers (mV from the reference), or the side on
    which it lies outside them (-1 below, +1 above), from the decision whose clock rises at
    `clock`."""
    t = clock + TRIM_READ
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
                        & (np.sign(b) == final) & (np.sign(a) == -final) & (w.time > clock) & (w.time <= t))[0]
    if len(inside) == 0:
        return float((pair[0] + pair[1]) / 2), 0
    i = inside[-1]
    return float(pair[0] + (pair[1] - pair[0]) * a[i] / (a[i] - b[i])), 0


def next_pair(kind, pair, value, side, bracket, vdd):
    """What follows a pair's reading: ("found", threshold or None), or ("pair", next pair, bracket).

    Before any pair of a code has straddled its threshold, a missed pair moves outwards. A straddling
    pair at most FINE_MV wide gives the threshold. Otherwise the bracket, the narrowest span known to
    hold the threshold, shrinks with every reading, and the next pair sits FINE_MV wide inside it
    around the estimate, or around its middle after a miss; a bracket no wider than that is read as
    the next pair itself.
    """
    if value is not None:
        if pair[1] - pair[0] <= FINE_MV + 1e-9:
            return "found", value
        bracket, estimate = pair, value
    elif bracket is None:
        outer = outer_pair(kind, pair, side, vdd)
        return ("found", None) if outer is None else ("pair", outer, None)
    else:
        bracket = (pair[1], bracket[1]) if side > 0 else (bracket[0], pair[0])
        estimate = (bracket[0] + bracket[1]) / 2
    low, high = bracket
    if high - low < BRACKET_MV:
        return "found", estimate
    if high - low <= FINE_MV + 1e-9:
        return "pair", bracket, bracket
    estimate = min(max(estimate, low + FINE_MV / 2), high - FINE_MV / 2)
    return "pair", (estimate - FINE_MV / 2, estimate + FINE_MV / 2), bracket


def read_trims(runner, header, netlist, vdd, edge):
    """Thresholds (mV from the reference) of the trim codes read, {kind: {code: value or None}}, in
    rounds of pairs (next_pair)."""
    pending = {(kind, code): (first_pair(kind, code, vdd), None) for kind in ("upper", "lower")
               for code in trim_codes()}
    found = {}
    for round_ in range(TRIM_ROUNDS):
        if not pending:
            break
        targets = [(kind, code, pair, bracket) for (kind, code), (pair, bracket) in pending.items()]
        instances, clock, stop = trim_round([t[:3] for t in targets], vdd, edge)
        name = f"trim{round_}"
        runner.submit(name, lambda scale, i=instances, c=clock, t=stop, n=name:
                      slicer_deck(header, netlist, i, c, t, f"{n}.data", SLICER_STEP * scale))
        runner.wait(name)
        w = read_run(runner.run_dir / f"{name}.data", [], stop)
        pending = {}
        for n, (kind, code, pair, bracket) in enumerate(targets):
            value, side = pair_threshold(w, 2 * n, 2 * n + 1, pair)
            result = next_pair(kind, pair, value, side, bracket, vdd)
            if result[0] == "found":
                found[(kind, code)] = result[1]
            else:
                pending[(kind, code)] = result[1:]
    if pending:
        raise ParamError(f"no threshold for trim codes {sorted(pending)} after {TRIM_ROUNDS} rounds")
    return {kind: {code: found[(kind, code)] for code in trim_codes()} for kind in ("upper", "lower")}


def submit_timing(runner, header, netlist, vdd, edge):
    """The slicers that give the sampling instant, aperture and resolve time, one decision from the
    operating point at trim 0; returns their instances and the deck's stop time."""
    instances = timing_instances("upper", vdd) + timing_instances("lower", vdd)
    clock = clock_pwl(vdd, edge, 1)
    stop = SLICER_FIRST + TIMING_STOP
    runner.submit("slicer_timing", lambda scale: slicer_deck(header, netlist, instances, clock, stop,
                                                             "slicer_timing.data", SLICER_STEP * scale))
    return instances, stop


def inverse(curve, x_end, value):
    """The count at which a monotone rising curve on 0..x_end reaches a value, None past its end."""
    x = np.linspace(0.0, x_end, 4001)
    y = curve(x)
    if value < y[0] or value > y[-1]:
        return None
    return float(np.interp(value, y, x))


def side_table(zero, points, direction, reach):
    """Thresholds of one sign at every (coarse, fine) from the readings of TRIM_POINTS.

    points: {(coarse, fine): threshold in mV, or None where the decision is fixed}. The coarse
    readings and the origin make a monotone curve G of the threshold against the coarse count; the
    fine bank counts as r coarse units a fine unit, with G(r * FINE_UNITS) at its reading with every
    fine unit; the fine readings and the reading of both banks then join the curve at r, r *
    FINE_UNITS and COARSE_UNITS + r * FINE_UNITS, and a code sits at G(coarse + r * fine). Codes at
    or past the first fixed reading are fixed, as are codes whose threshold lies beyond the input's
    reach (mV on this side).
    """
    from scipy.interpolate import PchipInterpolator

    top = codes.COARSE_UNITS
    coarse_points = [(c, v) for (c, f), v in points.items() if f == 0]
    if any(v is None for _, v in coarse_points) or len(coarse_points) < 3:
        raise ParamError("a trim sign has no threshold at one of its coarse readings")
    xs = np.array([0.0] + [float(c) for c, _ in sorted(coarse_points)])
    ys = np.array([0.0] + [direction * (v - zero) for _, v in sorted(coarse_points)])
    if np.any(np.diff(ys) <= 0):
        raise ParamError("a trim sign's coarse thresholds are not monotonic")
    coarse_curve = PchipInterpolator(xs, ys)
    fine_all = points[(0, codes.FINE_UNITS)]
    if fine_all is None:
        raise ParamError("a trim sign has no threshold with every fine unit")
    span = inverse(coarse_curve, top, direction * (fine_all - zero))
    if span is None or span <= 0:
        raise ParamError("a trim sign's fine bank reads outside its coarse curve")
    share = span / codes.FINE_UNITS
    knots = {float(c): y for c, y in zip(xs, ys)}
    fixed_from = None
    for (coarse, fine), value in points.items():
        if fine == 0:
            continue
        x = coarse + share * fine
        if value is None:
            fixed_from = x if fixed_from is None else min(fixed_from, x)
        else:
            knots[x] = direction * (value - zero)
    x = np.array(sorted(knots))
    y = np.array([knots[k] for k in x])
    if fixed_from is not None:
        keep = x < fixed_from
        x, y = x[keep], y[keep]
    if np.any(np.diff(y) <= 0):
        raise ParamError("a trim sign's thresholds are not monotonic in its units")
    curve = PchipInterpolator(x, y)
    table = {}
    for coarse in range(top + 1):
        for fine in range(codes.FINE_UNITS + 1):
            units = coarse + share * fine
            value = zero + direction * float(curve(min(units, x[-1])))
            if (fixed_from is not None and units >= fixed_from) or abs(value) > reach:
                value = direction * FIXED_MV
            table[(coarse, fine)] = value
    if any(abs(table[(c, f)]) >= FIXED_MV and abs(table[(c2, f2)]) < FIXED_MV
           for (c, f) in table for (c2, f2) in table if c2 + share * f2 > c + share * f):
        raise ParamError("a trim sign's fixed decisions do not form its end")
    return table


def trim_table(results, kind, vdd):
    """Thresholds (mV) of one slicer type for every row of the model's trim table, from
    {register code: threshold or None}. The negative sign's row with no unit takes the zero code."""
    zero = results[0]
    if zero is None:
        raise ParamError(f"the {kind} slicer's zero trim code has no threshold")
    sides = {}
    for negative, direction in ((False, 1), (True, -1)):
        points = {(c, f): results[codes.trim_code(negative, c, f)] for c, f in TRIM_POINTS}
        sides[negative] = side_table(zero, points, direction, input_reach(kind, vdd, direction))
    return [zero if not (coarse or fine) else sides[negative][(coarse, fine)]
            for negative, coarse, fine in trim_rows()]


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


# SHARED MEASUREMENT
# The lane and model benches of one sign-off run measure the same blocks at the same corner. The
# first bench to get there measures them into a folder beside the benches' own folders, keyed by
# everything that the decks read, and a bench that comes later copies that folder instead.
SHARED = "params_shared"
ROOT = Path(__file__).resolve().parent.parent
KEY_SOURCES = (("circuits/tx_slice.sp", "circuits/rx_slice.sp", "circuits/slice.sp")
               + tuple(f"lane/{module}.py" for module in ("params", "codes", "deck", "pam3", "spice", "waves", "zq")))


def shared_key(env):
    """Hash of the header, the netlist without its comment lines, the circuits that the decks include,
    the modules that measure and the ZQ calibration's sources."""
    digest = hashlib.sha256()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    texts = [Path(env["SIGNOFF_HEADER"]).read_text(), env["SIGNOFF_VDD"], spice.PDK_ROOT,
             "\n".join(line for line in netlist.splitlines() if not line.lstrip().startswith("*"))]
    texts += [(ROOT / name).read_text() for name in KEY_SOURCES]
    texts += [Path(path).read_text() for path in zq.SOURCES]
    for text in texts:
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:20]


def shared_folder(env):
    return Path(env["SIGNOFF_DIR"]).resolve().parent.parent / SHARED / shared_key(env)


def measure(env, folder):
    """Measures the blocks at the corner and writes the model's parameter folder; returns the summary.

    A measurement that another bench of the same run has made at the same key is copied, and its
    summary then lacks the CPU figures and holds params_shared = 1.
    """
    folder = Path(folder)
    try:
        check_corner(env)
        shared = shared_folder(env)
        shared.parent.mkdir(parents=True, exist_ok=True)
        with open(shared.parent / f"{shared.name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            summary = shared / "summary.json"
            if summary.is_file():
                figures = json.loads(summary.read_text())
                shutil.copytree(shared / "params", folder, dirs_exist_ok=True)
                figures = {name: value for name, value in figures.items()
                           if not name.startswith("cpu_") and name != "wall_s"}
                figures["params_shared"] = 1
                return figures
            figures = measure_blocks(env, folder)
            figures["params_shared"] = 0
            partial = shared.parent / f"{shared.name}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            shutil.copytree(folder, partial / "params")
            (partial / "summary.json").write_text(json.dumps(figures, default=lambda value: value.item()))
            shutil.rmtree(shared, ignore_errors=True)
            os.replace(partial, shared)
            return figures
    except (OSError, ValueError) as err:
        raise ParamError(str(err)) from None


def check_corner(env):
    vdd = float(env["SIGNOFF_VDD"])
    corner = corner_params(env["SIGNOFF_HEADER"])
    if abs(corner["vdd"] - vdd) > 1e-6:
        raise ParamError(f"the header sets vdd = {corner['vdd']}, SIGNOFF_VDD is {vdd}")
    return vdd, corner


def measure_blocks(env, folder):
    """The block measurements themselves, in this bench's own folder."""
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    runner = None
    try:
        vdd, corner = check_corner(env)
        runner = spice.Runner(Path(env["SIGNOFF_DIR"]) / "model_decks", slots=1)
        return run_decks(runner, header, netlist, ROOT, vdd, corner, Path(folder))
    except (spice.SpiceError, waves.WaveError, OSError, ValueError) as err:
        raise ParamError(str(err)) from None
    finally:
        if runner:
            runner.stop()


def run_decks(runner, header, netlist, root, vdd, corner, folder):
    started = time.monotonic()
    run_dir = runner.run_dir

    # DC DECKS, LOADS AND SERIALISERS FIRST, THEN THE TRANSMITTER AND ITS OUTPUT STAGE
    runner.submit("legs", legs_deck(header, netlist))
    runner.submit("loads", lambda scale: load_deck(header, netlist, vdd, scale))
    runner.submit("ladder", ladder_deck(header, netlist))
    runner.submit("serialiser", lambda scale: serialiser_deck(header, netlist, scale))
    currents = printed_values(runner.wait("legs"), [f"i(v{side}{c})" for c in LEG_CODES for side in ("pu", "pd")])
    legs = leg_table(currents, vdd)
    zq_offset_mv, zq_reference_mv, zq_resolve = zq.measure_offset(runner, header, netlist, vdd)
    zq_pu, zq_pd = zq_from_calibration(legs, zq_offset_mv, zq_reference_mv, vdd, run_dir / "zq")
    runner.submit("tx", lambda scale: tx_deck(header, netlist, root, zq_pu, zq_pd, scale))
    runner.submit("admittance", admittance_deck(header, netlist, zq_pu, zq_pd))
    runner.wait("loads")
    loads = load_table(read_run(run_dir / "loads.data", ["i(vck)", "i(vckb)", "i(vin)"], LOAD_STOP), vdd)
    clock_load = (loads["ck_f"], loads["ckb_f"])
    runner.submit("strobe", lambda scale: strobe_deck(header, netlist, clock_load, max_step=STROBE_STEP * scale))
    refs = printed_values(runner.wait("ladder"), [f"v({side}{c})" for c in LADDER_CODES for side in ("h", "l")])
    ladder = ladder_table(refs)

    # EDGE TIMES, THEN THE CURRENT EDGES AND THE CHANNEL RESPONSES
    runner.wait("serialiser")
    serialiser = serialiser_table(read_run(run_dir / "serialiser.data", [f"v({rail})" for rail in SERIALISER_RAILS],
                                           serialiser_stop()), vdd)
    runner.wait("tx")
    tx = tx_figures(read_run(run_dir / "tx.data", tx_probes(), tx_stop()), vdd)
    skews = tx_skews(tx)
    edge_times = edge_table(serialiser, tx)
    ramp = tx["edge"] / (GATE_EDGE[1] - GATE_EDGE[0])
    levels = stage_levels(legs, zq_pu, zq_pd, vdd)
    holds = {"a": (levels[-1] + levels[0]) / 2, "b": (levels[0] + levels[1]) / 2}
    runner.submit("norton", lambda scale: norton_deck(header, netlist, zq_pu, zq_pd, ramp, tx["offsets"], holds,
                                                      scale=scale))
    runner.wait("admittance")
    network, network_error = fit_network(*read_admittance(run_dir / "admittance.data"))
    for kind in RESPONSE_LENGTH:
        runner.submit(kind, lambda scale, k=kind: response_deck(header, netlist, k, network, loads["rx_in_f"], scale))

    # STROBE, THEN THE SLICERS ON ITS CLOCK EDGE
    runner.wait("strobe")
    w = read_run(run_dir / "strobe.data", strobe_probes(), strobe_stop())
    strobe = strobe_table(w, vdd)
    overlap = switch_overlap(w, vdd, strobe["table"])
    clock_edge = strobe["ck_rise"] / 0.6
    first, timing_stop = submit_timing(runner, header, netlist, vdd, clock_edge)
    trims = read_trims(runner, header, netlist, vdd, clock_edge)
    runner.wait("slicer_timing")
    w_first = read_run(run_dir / "slicer_timing.data", [], timing_stop)
    slicers = {kind: slicer_timing(w_first, first, kind, vdd) for kind in ("upper", "lower")}
    trim = {kind: trim_table(trims[kind], kind, vdd) for kind in ("upper", "lower")}

    runner.wait("norton")
    grid, shapes = current_shapes(read_run(run_dir / "norton.data", ["i(vhold)"], STAGE_STOP))
    responses = {}
    for kind in RESPONSE_LENGTH:
        runner.wait(kind)
        samples = response_samples(read_run(run_dir / f"{kind}.data", ["v(rx_in)"], response_stop(kind)))
        if not np.all(np.isfinite(samples)) or len(samples) < 100:
            raise ParamError(f"the {kind} response is short or not finite")
        responses[kind] = samples
    steps = victim_steps(responses["channel"], grid, shapes, vdd)
    pulse = symmetric_pulse(steps)
    cursor_error = cursor_sum(pulse) / vdd - 1
    if abs(cursor_error) > CURSOR_LIMIT:
        raise ParamError(f"the victim's cursors sum to {cursor_sum(pulse):.4f} V at VDD = {vdd} V")
    for kind in ("fext1", "fext2"):
        if np.max(np.abs(responses[kind])) > 0.1 * np.max(pulse):
            raise ParamError(f"the {kind} response is over a tenth of the victim's pulse")

    # FILES
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / "legs.txt", [(c, *legs[c]) for c in range(128)], 4)
    zq.write_reference(folder, zq_reference_mv)
    write_table(folder / "ladder.txt", [(c, *ladder[c]) for c in LADDER_CODES], 6)
    write_table(folder / "strobe.txt", [(c, strobe["t_ck"][c] * 1e12, strobe["t_ckb"][c] * 1e12) for c in range(128)], 4)
    for kind in ("upper", "lower"):
        write_table(folder / f"trim_{kind}.txt", list(enumerate(trim[kind])), 4)
    write_wave(folder / "pulse.txt", pulse)
    for kind in ("fext1", "fext2"):
        write_wave(folder / f"{kind}.txt", responses[kind])
    write_steps(folder / "steps.txt", [steps[key] for key in STEP_NAMES])
    write_table(folder / "tx_timing.txt", [(c, *(t * 1e12 for t in edge_times[c])) for c in range(32)], 4)
    model = {"vdd_v": vdd}
    for k in range(4):
        model[f"tx_latency{k}_ps"] = 1e12 * float(np.mean([edge_times[c][:2] for c in range(8 * k, 8 * k + 8)]))
    model.update({
        "tx_edge_ps": ramp * 1e12,
        "agg_edge_ps": deck.AGGRESSOR_EDGE * 1e12,
        "pulse_source_ohm": 1 / network[0],
        "rzq_ohm": RZQ_OHM,
        "zq_offset_mv": zq_offset_mv,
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
        "zq_reference_error_mv": zq_reference_mv,
        "zq_resolve_ps": zq_resolve * 1e12,
        "tx_gate_edge_2080_ps": tx["edge"] * 1e12,
        "tx_gate_edge_worst_ps": tx["worst_edge"] * 1e12,
        "tx_segment_skew_ps": skews["segment"] * 1e12,
        "tx_gate_half_skew_ps": skews["halves"] * 1e12,
        "tx_tap_skew_ps": skews["tap"] * 1e12,
        "tx_tap_twin_skew_ps": skews["twin"] * 1e12,
        "tx_tap_rail_lag_a_ps": tap_rail_lag(serialiser, tx, "tap_a") * 1e12,
        "tx_tap_rail_lag_b_ps": tap_rail_lag(serialiser, tx, "tap_b") * 1e12,
        "tx_tap_against_main_ps": tap_against_main(serialiser, tx) * 1e12,
        "tx_predriver_spread_ps": tx["delay_spread"] * 1e12,
        "tx_serialiser_spread_ps": 1e12 * max(float(np.ptp([serialiser[c] for c in range(8 * k, 8 * k + 8)
                                                            if (c >> 2) & 1 == r])) for k in range(4) for r in (0, 1)),
        "tx_half_skew_ps": 1e12 * float(np.mean([edge_times[c][1] - edge_times[c][0] for c in range(32)])),
        "stage_ohm": 1 / network[0],
        "stage_c0_ff": network[1] * 1e15,
        "stage_r1_ohm": network[2],
        "stage_c1_ff": network[3] * 1e15,
        "stage_fit_error_pct": 100 * network_error,
        "pulse_peak_v": float(np.max(pulse)),
        "pulse_cursor_error_pct": 100 * cursor_error,
        "step_rise_2080_ps": 1e12 * PULSE_DT * float(np.mean([np.argmax(steps[k] >= 0.8 * vdd)
                                                            - np.argmax(steps[k] >= 0.2 * vdd) for k in STEP_NAMES])),
        "fext1_peak_mv": 1e3 * float(np.max(np.abs(responses["fext1"]))),
        "fext2_peak_mv": 1e3 * float(np.max(np.abs(responses["fext2"]))),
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
        "upper_trim_positive_end_mv": trim["upper"][len(trim_rows()) // 2 - 1],
        "lower_trim_negative_end_mv": trim["lower"][-1],
    })
    for name, seconds in sorted(runner.cpu.items()):
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_decks_s"] = sum(runner.cpu.values())
    figures["wall_s"] = time.monotonic() - started
    return figures
