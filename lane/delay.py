"""The delay bench: the strobe receiver and delay line as transistors at one corner."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck, params, spice, waves

PERIOD = 2 * deck.UI
PAD_OHM = 50.0                  # source resistance of each strobe half, as the lane's line presents it
PAD_CAP = 200e-15
SLICER_CLOCK_CAP = 6e-15        # two StrongARM clock inputs of 3 fF on each phase
FINE_CODES = 8
COARSE_TAPS = 16
CODES = FINE_CODES * COARSE_TAPS
MAX_STEP = 3e-12
HELD_STEP = 1e-12                # the held run reads steps of a picosecond and less

# RESET
# The decks hold the line's reset, which is the divider's, until deck.RESET_END. Edges are counted
# from a period after its release, by which time the line must sit on its written code.
COUNT_FROM = deck.RESET_END + PERIOD

# PROBES
PROBES = ("v(ck_rcv)", "v(ck)", "v(ckb)")
LINE_PROBES = ("v(xdly.pick)", "v(xdly.tick)", "v(xdly.phase)")
TAPS = tuple(f"v(xdly.tap{j})" for j in range(COARSE_TAPS))
SELECTS = tuple(f"v(xdly.sel{b})" for b in range(3, 7))
TAP_PROBES = PROBES + LINE_PROBES + TAPS
MOVE_PROBES = TAP_PROBES + SELECTS

# TAP RUN
# Code 0 from rest, then fine codes 1 to 7 at tap 0, four periods each, with every tap probed. The
# fine code changes 100 ps after a wck edge, while ck_in is high at every corner (it rises 35 to 65
# ps after wck), so the next wck edge carries it. A new fine code can make its first edge late (8.7
# ps at ss when all three fine bits change), so each is read on its third edge and must agree with
# its second. The fourth keeps the read edge clear of the next change, which moved the fall of a
# third edge at tap 15 by 1.07 ps at ss and 0 C. Code 7 is held until its read edge has left tap 15
# at ss.
FIRST_HOLD = 6
FINE_HOLD = 4
FINE_READ = 3
TAP_TAIL = 7
TAP_AT = 100e-12
STEADY_PS = 1.0

# HOLDS OF THE MOVE RUN
# Every write is placed before a tick that steps (a step tick), by its lead. The Gray register
# takes it there, and the coarse register moves one tap on each later step tick until it reaches
# the target. The tree follows at the next fall of pick, a period after the fall that the tick
# follows, so the line shows the coarse tap from the step tick after its last step on. A write
# that lands within LATE_SPAN of its step tick may be taken a step cycle later. A new fine code
# goes with the wck edges whose ck_in pulse comes a period after the write, and the first of them
# can be late, so it shows from the second of those edges' ticks on. A code that is read is held
# READ_CYCLES step cycles after the line shows it, and read on the last ck edge before the next
# write or the end of the run.
STEP_LEAD = 0.5 * PERIOD
LATE_SPAN = 0.25 * PERIOD
READ_CYCLES = 1
MATCH_PS = 1.5

# FAR JUMPS
# Far jumps are written at four phases of the line's stepping cycle of two periods: just before a
# step tick, and half, one and one and a half periods before one. They are the half-period jump of
# case R1 (120 to 56, half a strobe period at ff), then two, four and three taps up to code 127,
# whose hold gives the odd taps at fine code 7. A far write is placed once the line shows the code
# before it.
FAR_LEADS = (0.08 * PERIOD, 0.58 * PERIOD, 1.08 * PERIOD, 1.58 * PERIOD)
FAR_JUMPS = (56, 72, 104, CODES - 1)
FAR_READS = (True, False, False, True)
FAR_TOLERANCE = 0.1 * PERIOD    # the plan takes the tree's delay at tap 0 for every tap

# LATE WRITES
# Four writes land just before a step tick, where the Gray register's masters close: across the
# boundary 63/64 down and up, where one coarse pin moves, and one tap up and down at fine code 7.
# Their leads are shares of the time from ck's fall to the tick, which scales with the corner like
# the register's write time, and the run must show each within LATE_TOLERANCE of the plan, on
# either side of the nearest step tick. A late write is placed once the line shows the code
# before it, and the register may take it a step cycle late, so the next one waits for that too.
LATE_TAP = 8
LATE_MOVES = ((63, 0.1), (71, 0.3), (63, 0.3), (64, 0.1))
LATE_TOLERANCE = 5e-12

# HELD CODES
# Both codes of every coarse boundary, 8t - 1 and 8t, each loaded as the sequencer loads a delay
# point: the divider reset rises a period before the write and falls RESET_HOLD periods after it,
# and the line takes the code while it is held. Each code is held HELD_PERIODS from its write, long
# enough at ss for a new fine code to pass tap 15, and ck and ckb are read on their last rises a
# quarter period before the next reset pulse, while the divider still runs: under the reset ckb's
# rise moves by up to 0.4 ps at ff. The rises also move by up to 0.4 ps from one period to the next
# as the divider toggles, so a read must agree within HELD_STEADY_PS with the rise HELD_SAME_PHASE
# periods before it, and every code is read at the same phase of the divider.
HELD_CODES = tuple(code for tap in range(1, COARSE_TAPS) for code in (FINE_CODES * tap - 1, FINE_CODES * tap))
HELD_PERIODS = 14
HELD_SAME_PHASE = 4
RESET_LEAD = 1
RESET_HOLD = 3
HELD_STEADY_PS = 0.3

# TREE READS
GATE_SPREAD = 3e-12

# RUNTS, LOST AND ADDED EDGES
# A high or low pulse shorter than RUNT_SHARE of the half period is a runt, and so is a phase that
# stays further than RAIL_SHARE of VDD from its rail. A cycle longer than LOST_SHARE of a period has
# lost an edge, one shorter than ADDED_SHARE has gained one.
RUNT_SHARE = 0.4
RAIL_SHARE = 0.1
LOST_SHARE = 1.7
ADDED_SHARE = 0.5


class DelayError(Exception):
    pass


CHANGE_AT = params.CODE_CHANGE - PERIOD    # the logic's code change, after the wck edge that starts a step


@dataclass(frozen=True)
class Step:
    code: int
    periods: int
    at: float = CHANGE_AT


def wck(index):
    return float(params.wck_edges(index + 1)[-1])


def wck_reference():
    return float(params.wck_edges(1)[0])


# TAP RUN SCHEDULE
def tap_steps():
    steps = [Step(0, FIRST_HOLD)] + [Step(fine, FINE_HOLD, TAP_AT) for fine in range(1, FINE_CODES)]
    steps[-1] = Step(FINE_CODES - 1, TAP_TAIL, TAP_AT)
    return steps


def step_starts(steps):
    """Index of the first wck edge of each step."""
    return np.concatenate([[0], np.cumsum([s.periods for s in steps[:-1]])]).astype(int)


def change_times(steps):
    """Times at which each step's code is applied: its first wck edge plus its change time."""
    starts = step_starts(steps)
    return np.array([0.0] + [wck(int(start)) + step.at for step, start in zip(steps[1:], starts[1:])])


def tap_reads(steps):
    """The wck edge on which each step of the tap run is read: the last one that carries code 0, and
    the third that carries each fine code after it."""
    starts = step_starts(steps)
    return [int(starts[0]) + steps[0].periods] + [int(start) + FINE_READ for start in starts[1:]]


def tap_stop(steps):
    return wck(sum(s.periods for s in steps)) + PERIOD / 4


# MOVE RUN SCHEDULE
@dataclass(frozen=True)
class Write:
    code: int
    lead: float = STEP_LEAD     # before its step tick
    read: bool = False          # held and read once the line shows it
    kind: str = "move"          # move, far or late


def move_schedule():
    """From code 0 at rest up the taps, the late writes at 63/64 on the way, then the far jumps
    from code 120, the last of them to code 127.

    Each tap t is reached one tap up at fine code 0, and the boundary below it is crossed down and
    back (8t, 8t - 1, 8t), so every move is one tap and every boundary is crossed both ways. At the
    boundary 63/64 the late writes cross it instead.
    """
    writes = []
    for tap in range(1, COARSE_TAPS):
        writes.append(Write(FINE_CODES * tap))
        if tap == LATE_TAP:
            writes += [Write(code, share, kind="late") for code, share in LATE_MOVES]
        else:
            writes += [Write(FINE_CODES * tap - 1), Write(FINE_CODES * tap)]
    return writes + [Write(code, lead, read, "far") for code, lead, read in zip(FAR_JUMPS, FAR_LEADS, FAR_READS)]


@dataclass(frozen=True)
class Line:
    """What the plan needs of the line: ck's fall and the tick after it, per code, and which wck
    edges give step ticks."""
    fall: np.ndarray            # ck fall after its wck edge, per code
    tick_lag: float             # from ck's fall to tick's rise
    step_parity: int            # wck edges n with n % 2 == step_parity give step ticks


def tick_time(line, n, code):
    return wck(n) + line.fall[code] + line.tick_lag


def plan(writes, line, start_code=0, first=FIRST_HOLD):
    """Write times of the move run, from the line's registers followed step tick by step tick.

    Returns each write's time at its source, the wck edge of its step tick, whether each code
    (the start code first) is read, and the stop time.
    """
    tree = start_code           # code last written
    n = first + (first - line.step_parity) % 2
    shown = n                   # first step tick at which the line shows the whole of it
    free = 0.0                  # end of the last read
    times, ticks, reads = [], [], [True]
    for write in writes:
        lead = write.lead * line.tick_lag if write.kind == "late" else write.lead
        if write.kind in ("late", "far"):
            n = max(n, shown)
        at = tick_time(line, n, tree) - lead
        while (times and at < times[-1] + deck.DATA_EDGE) or at < tick_time(line, n - 2, tree) or at < free:
            n += 2
            at = tick_time(line, n, tree) - lead
        taps = max(abs(write.code // FINE_CODES - tree // FINE_CODES), 1)
        if write.code % FINE_CODES != tree % FINE_CODES:
            fine = int(np.ceil((at - wck(0)) / PERIOD)) + 2
            shown = max(shown, fine + (fine - line.step_parity) % 2)
        tree = write.code
        times.append(at - deck.DATA_EDGE / 2)
        ticks.append(n)
        n += 2 * taps
        shown = max(shown, n + (4 if lead < LATE_SPAN else 2))
        if write.read:
            free = tick_time(line, shown + 2 * READ_CYCLES, tree)
        reads.append(write.read)
    return np.array(times), ticks, reads, max(free, tick_time(line, max(n, shown), tree)) + PERIOD / 4


# DECK
def code_sources(codes, times):
    return params.delay_code_sources(list(codes), list(times))


def reset_source(pulses=()):
    """The divider reset from the sequencer: high from rest until deck.RESET_END, and then high
    over each (rise, fall) of pulses."""
    points = [(0.0, 1), (deck.RESET_END, 1), (deck.RESET_END + deck.DATA_EDGE, 0)]
    for rise, fall in pulses:
        if rise < points[-1][0] or fall < rise + deck.DATA_EDGE:
            raise DelayError(f"reset pulse from {rise * 1e12:.1f} to {fall * 1e12:.1f} ps overlaps the one before")
        points += [(rise, 0), (rise + deck.DATA_EDGE, 1), (fall, 1), (fall + deck.DATA_EDGE, 0)]
    text = " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in points)
    return f"vreset reset_src 0 pwl({text})"


def delay_deck(header, netlist, codes, times, stop, name, scale=1.0, probes=PROBES, resets=(), step=MAX_STEP):
    """The receiver, line and divider from rest, with codes[0] from the start and codes[k] from
    times[k - 1], and the divider reset held over each pulse of resets as well as from rest, at a
    largest time step of step."""
    width = deck.UI - deck.STROBE_EDGE
    lines = [
        f"julswingslice strobe receiver and delay line, {name}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY",
        f"vsup {deck.SUPPLY} 0 pwl(0 0 {deck.SUPPLY_RAMP:.1e} {{vdd}})",
        "",
        "* FORWARDED STROBE BEHIND 50 OHM INTO THE PADS",
        f"vwck_t wck_t_src 0 pulse(0 {{vdd}} {deck.STROBE_FIRST_EDGE:.4e} {deck.STROBE_EDGE:.1e} "
        f"{deck.STROBE_EDGE:.1e} {width:.4e} {PERIOD:.4e})",
        f"vwck_c wck_c_src 0 pulse({{vdd}} 0 {deck.STROBE_FIRST_EDGE:.4e} {deck.STROBE_EDGE:.1e} "
        f"{deck.STROBE_EDGE:.1e} {width:.4e} {PERIOD:.4e})",
        f"rwck_t wck_t_src wck_t {PAD_OHM}",
        f"rwck_c wck_c_src wck_c {PAD_OHM}",
        f"cpad_t wck_t 0 {{{PAD_CAP:.3e}*cspread}}",
        f"cpad_c wck_c 0 {{{PAD_CAP:.3e}*cspread}}",
        "",
        "* DELAY CODE FROM THE LOGIC'S FLOPS",
    ]
    lines += code_sources(codes, times)
    lines += [
        "",
        "* RECEIVER, DELAY LINE AND DIVIDER, WITH THE DIVIDER RESET FROM THE SEQUENCER",
        reset_source(resets),
        f"rreset reset_src reset {deck.DATA_SOURCE_OHM}",
        f"xrcv wck_t wck_c ck_rcv {deck.SUPPLY} 0 strobe_receiver",
        f"xdly ck_rcv {' '.join(f'dly{b}' for b in range(7))} reset ck ckb {deck.SUPPLY} 0 strobe_delay_line",
        f"xdiv ck ckb reset ck2_i ck2_ib ck2_q ck2_qb {deck.SUPPLY} 0 clock_divider",
        f"cl_ck ck 0 {SLICER_CLOCK_CAP:.3e}",
        f"cl_ckb ckb 0 {SLICER_CLOCK_CAP:.3e}",
    ]
    lines += [f"cw_{net} {net} 0 {{cwire*cspread}}"
              for net in ("wck_t", "wck_c", "ck_rcv", "ck", "ckb", "ck2_i", "ck2_ib", "ck2_q", "ck2_qb")]
    lines += [
        "",
        ".options klu",
        ".save " + " ".join(probes),
        f".tran {step * scale:.3e} {stop:.7e} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata {name}.data " + " ".join(probes),
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tap_deck(header, netlist, steps, scale=1.0):
    return delay_deck(header, netlist, [s.code for s in steps], change_times(steps)[1:], tap_stop(steps),
                      "taps", scale, TAP_PROBES)


def run_waves(path, stop, probes):
    try:
        return params.read_run(path, probes, stop)
    except params.ParamError as err:
        raise DelayError(str(err)) from None


# HELD RUN SCHEDULE
def held_plan(codes=HELD_CODES):
    """Write times of the held run (codes[0] from rest, each later code HELD_PERIODS after the one
    before), the divider reset around each write, and the stop time."""
    first = FIRST_HOLD + HELD_PERIODS
    times = np.array([wck(first + k * HELD_PERIODS) + CHANGE_AT for k in range(len(codes) - 1)])
    resets = [(t - RESET_LEAD * PERIOD, t + RESET_HOLD * PERIOD) for t in times]
    stop = wck(first + (len(codes) - 1) * HELD_PERIODS) + CHANGE_AT
    return times, resets, stop


def held_deck(header, netlist, scale=1.0):
    times, resets, stop = held_plan()
    return delay_deck(header, netlist, HELD_CODES, times, stop, "held", scale, PROBES, resets, HELD_STEP)


# EDGES OF THE CHAIN
def chain_edges(w, vdd, count, kind):
    """Rising (or falling) edge times of ck_rcv and of every tap for wck edges 0 to count - 1.

    Each edge is followed down the chain: its edge at a tap is the first crossing after its edge at
    the tap before, so edges in flight on the line are never mixed up. An edge that cannot be
    followed while the run lasts is NaN; one that is missing inside the run is an error.
    """
    rising = kind == "rise"
    end = w.time[-1]
    names = ["v(ck_rcv)"] + list(TAPS)
    crossings = [w.crossings(name, vdd / 2, rising) for name in names]
    table = np.full((count, len(names)), np.nan)
    for n in range(count):
        t = wck(n) + (0.0 if rising else PERIOD / 2)
        for j, found in enumerate(crossings):
            within = PERIOD if j < 2 else PERIOD / 2
            later = found[(found > t) & (found <= t + within)]
            if len(later) == 0:
                if t + within < end:
                    raise DelayError(f"no {kind} of {names[j]} within {within * 1e12:.0f} ps after "
                                     f"{t * 1e12:.1f} ps")
                break
            t = table[n, j] = later[0]
    return table


def steady_read(edges, read, what):
    """Delays of every tap on wck edge read, which must agree with the edge before within STEADY_PS."""
    now, before = edges[read, 1:], edges[read - 1, 1:]
    if not np.all(np.isfinite(now)):
        raise DelayError(f"{what} does not reach tap 15 before the tap run ends")
    spread = np.max(np.abs(now - before))
    if spread > STEADY_PS * 1e-12:
        raise DelayError(f"{what} is not steady: its last two edges differ by {spread * 1e12:.2f} ps at a tap")
    return now


def tap_table(w, vdd, steps):
    """Delays from wck to every tap, rising and falling, at each fine code: taps[(fine, kind, 0)]
    holds 16 delays at even parity."""
    count = sum(s.periods for s in steps)
    taps = {}
    for kind in ("rise", "fall"):
        edges = chain_edges(w, vdd, count, kind) - np.array([wck(n) for n in range(count)])[:, None]
        for step, read in zip(steps, tap_reads(steps)):
            taps[(step.code % FINE_CODES, kind, 0)] = steady_read(edges, read, f"fine code {step.code}")
    return taps


def odd_taps(w, vdd, end):
    """Every tap at odd parity and fine code 7, taps[(7, kind, 1)], from the move run's last hold,
    code 127, read on the last wck edge that leaves tap 15 a quarter period before the end."""
    count = int((end - wck(0)) / PERIOD)
    taps = {}
    for kind in ("rise", "fall"):
        edges = chain_edges(w, vdd, count, kind)
        inside = [n for n in range(1, count) if np.isfinite(edges[n, -1]) and edges[n, -1] < end - PERIOD / 4]
        if not inside:
            raise DelayError("no edge of code 127 reaches tap 15 inside its hold")
        relative = edges - np.array([wck(n) for n in range(count)])[:, None]
        taps[(FINE_CODES - 1, kind, 1)] = steady_read(relative, inside[-1], "code 127 in the move run")
    return taps


def first_after(times, t, within=PERIOD):
    later = times[(times > t) & (times < t + within)]
    if len(later) == 0:
        raise DelayError(f"no edge within {within * 1e12:.0f} ps after {t * 1e12:.1f} ps")
    return float(later[0])


def tap0_tree(w, vdd, steps, taps):
    """The tree's delay from tap 0 to ck rising and to ckb rising at each fine code, read on the
    tap run's read edges, where tap 0 is selected."""
    ck_rises = w.crossings("v(ck)", vdd / 2, True)
    ckb_rises = w.crossings("v(ckb)", vdd / 2, True)
    tree = {}
    for step, read in zip(steps, tap_reads(steps)):
        fine = step.code % FINE_CODES
        rise = wck(read) + taps[(fine, "rise", 0)][0]
        fall = wck(read) + taps[(fine, "fall", 0)][0]
        tree[(fine, "rise")] = first_after(ck_rises, rise) - rise
        tree[(fine, "fall")] = first_after(ckb_rises, fall) - fall
    return tree


def step_ticks(w, vdd):
    """Rising edges of tick, and whether phase was high just before each, so that it stepped."""
    rises = w.crossings("v(xdly.tick)", vdd / 2, True)
    before = np.interp(rises - 5e-12, w.time, w["v(xdly.phase)"]) > vdd / 2
    return rises, before


def line_timing(w, vdd, steps, taps, tree):
    """ck's fall per code for the plan, the lag from ck's fall to tick, and the parity of the wck
    edges whose ticks step, from the tap run's last hold. The move run starts as the tap run does,
    and every wck edge gives one tick, so the parity holds there too."""
    # tap 0's edge, and the tree's delay after it, change with the fine code; from tap 1 on the chain
    # has restored the edge, and the tree's delay is about that after tap 0 at fine code 7
    top = FINE_CODES - 1
    fall = np.array([taps[(c % FINE_CODES, "fall", 0)][c // FINE_CODES]
                     + tree[(c % FINE_CODES if c < FINE_CODES else top, "fall")] for c in range(CODES)])
    code = steps[-1].code
    ck_falls = w.crossings("v(ck)", vdd / 2, False)
    rises, stepped = step_ticks(w, vdd)
    start = change_times(steps)[-1] + 2 * PERIOD
    lags, parities = [], set()
    for t, step in zip(rises, stepped):
        if t < start:
            continue
        before = ck_falls[(ck_falls < t) & (ck_falls > t - PERIOD / 2)]
        if len(before) != 1:
            raise DelayError(f"no single ck fall in the half period before the tick at {t * 1e12:.1f} ps")
        lags.append(t - before[0])
        parities.add((round((before[0] - wck(0) - fall[code]) / PERIOD) + (0 if step else 1)) % 2)
    if len(lags) < 3 or len(parities) != 1:
        raise DelayError("the last hold of the tap run shows no steady stepping phase")
    return Line(fall=fall, tick_lag=float(np.mean(lags)), step_parity=parities.pop())


# TREE DELAYS OF THE MOVE RUN
def selected(w, vdd, t):
    """The coarse tap that the code register selects at time t."""
    return int(sum((np.interp(t, w.time, w[name]) > vdd / 2) << k for k, name in enumerate(SELECTS)))


def tree_reads(w, vdd):
    """Delay from the selected tap's edge to ck rising (rise) and to ckb rising (fall), per tap, from
    every ck pulse whose tap was selected at the ck rise before. The tree switches only after the
    selected tap falls, so the tap selected at a ck rise gave that whole pulse.

    A ck rise that lags pick's rise by more than GATE_SPREAD over the usual lag was held back by
    the block window, after a low phase that a new fine code had shortened, and gives no rise read.
    """
    reads = {(tap, kind): [] for tap in range(COARSE_TAPS) for kind in ("rise", "fall")}
    ck_rises = w.crossings("v(ck)", vdd / 2, True)
    ckb_rises = w.crossings("v(ckb)", vdd / 2, True)
    pick_rises = w.crossings("v(xdly.pick)", vdd / 2, True)
    tap_rises = [w.crossings(name, vdd / 2, True) for name in TAPS]
    tap_falls = [w.crossings(name, vdd / 2, False) for name in TAPS]
    ck_rises = ck_rises[ck_rises > COUNT_FROM]
    rises = []
    for before, rise in zip(ck_rises[:-1], ck_rises[1:]):
        tap = selected(w, vdd, rise)
        if selected(w, vdd, before) != tap:
            continue
        source = tap_rises[tap][(tap_rises[tap] < rise) & (tap_rises[tap] > rise - PERIOD)]
        fall = ckb_rises[(ckb_rises > rise) & (ckb_rises < rise + PERIOD)]
        pick = pick_rises[(pick_rises <= rise) & (pick_rises > rise - PERIOD / 2)]
        if len(source) != 1 or len(fall) == 0 or len(pick) == 0:
            continue
        drop = tap_falls[tap][(tap_falls[tap] < fall[0]) & (tap_falls[tap] > fall[0] - PERIOD)]
        if len(drop) != 1:
            continue
        rises.append((tap, rise - source[0], rise - pick[-1]))
        reads[(tap, "fall")].append(fall[0] - drop[0])
    if rises:
        usual = np.median([lag for _, _, lag in rises])
        for tap, value, lag in rises:
            if lag <= usual + GATE_SPREAD:
                reads[(tap, "rise")].append(value)
    return reads


def tree_table(reads, tree0):
    """The tree's delay per tap and edge: tap 0 from the tap run at each fine code, the others the
    mean of their reads in the move run. Also the largest spread of the reads of one tap."""
    spread, table = 0.0, {}
    for tap in range(1, COARSE_TAPS):
        for kind in ("rise", "fall"):
            values = reads[(tap, kind)]
            if len(values) < 2:
                raise DelayError(f"tap {tap} has {len(values)} steady edges in the move run")
            spread = max(spread, max(values) - min(values))
            table[(tap, kind)] = float(np.mean(values))
    return table, spread


# TABLE
def compose(taps, tree0, tree):
    """Delay tables of ck and ckb over the 128 codes.

    A code's delay is its tap's delay at its fine code from the tap run, shifted to odd parity for
    an odd tap by the shift read at fine code 7, plus the tree's delay at its tap.
    """
    t_ck, t_ckb = np.zeros(CODES), np.zeros(CODES)
    top = FINE_CODES - 1
    for code in range(CODES):
        coarse, fine = divmod(code, FINE_CODES)
        for kind, table in (("rise", t_ck), ("fall", t_ckb)):
            tap = taps[(fine, kind, 0)][coarse]
            if coarse % 2:
                tap += taps[(top, kind, 1)][coarse] - taps[(top, kind, 0)][coarse]
            table[code] = tap + (tree0[(fine, kind)] if coarse == 0 else tree[(coarse, kind)])
    return t_ck, t_ckb


def table_figures(t_ck, boundary=None):
    """Range, steps and reversals of a delay table in code order (seconds in, picoseconds out).
    boundary, where given, holds the 15 steps across the coarse boundaries read at held codes,
    which stand in for the table's own."""
    t_ck = np.asarray(t_ck, dtype=float)
    if t_ck.shape != (CODES,) or not np.all(np.isfinite(t_ck)):
        raise DelayError(f"a delay table needs {CODES} finite values")
    steps = np.diff(t_ck) * 1e12
    if boundary is not None:
        boundary = np.asarray(boundary, dtype=float)
        if boundary.shape != (COARSE_TAPS - 1,) or not np.all(np.isfinite(boundary)):
            raise DelayError(f"held boundary steps need {COARSE_TAPS - 1} finite values")
        steps[FINE_CODES - 1::FINE_CODES] = boundary * 1e12
    boundary = steps[FINE_CODES - 1::FINE_CODES]
    fine = np.delete(steps, np.arange(FINE_CODES - 1, CODES - 1, FINE_CODES))
    return {
        "range_ps": (t_ck[-1] - t_ck[0]) * 1e12,
        "max_step_ps": float(np.max(np.abs(steps))),
        "nonmonotonic_steps": int(np.count_nonzero(steps <= 0)),
        "fine_step_max_ps": float(np.max(np.abs(fine))),
        "boundary_step_max_ps": float(np.max(boundary)),
        "boundary_step_min_ps": float(np.min(boundary)),
        "fine_range_min_ps": float(np.min(t_ck[FINE_CODES - 1::FINE_CODES] - t_ck[::FINE_CODES])) * 1e12,
    }


def both_figures(t_ck, t_ckb, held_ck=None, held_ckb=None):
    """Figures of ck and of ckb, and the worse of the two for the step and the reversals. With held
    reads (code to delay, both codes of every boundary), the boundary steps are the held ones."""
    ck = table_figures(t_ck, None if held_ck is None else held_boundary(held_ck))
    ckb = table_figures(t_ckb, None if held_ckb is None else held_boundary(held_ckb))
    figures = {"range_ps": min(ck["range_ps"], ckb["range_ps"]),
               "max_step_ps": max(ck["max_step_ps"], ckb["max_step_ps"]),
               "nonmonotonic_steps": max(ck["nonmonotonic_steps"], ckb["nonmonotonic_steps"])}
    for name, values in (("ck", ck), ("ckb", ckb)):
        figures.update({f"{name}_{key}": value for key, value in values.items()})
    return figures


def held_boundary(held):
    """Steps across the 15 coarse boundaries from reads at held codes (code to delay)."""
    try:
        return np.array([held[FINE_CODES * tap] - held[FINE_CODES * tap - 1] for tap in range(1, COARSE_TAPS)])
    except KeyError as err:
        raise DelayError(f"no held read of code {err.args[0]}") from None


def held_figures(held_ck, held_ckb, t_ck, t_ckb, line=None):
    """Boundary figures of the held reads of ck and ckb, and their largest distance from the
    composed tables. line, where given, holds ck_rcv's rise and fall phase per held code (from
    line_phases); the steps are then also read from the line input, ck from ck_rcv's rise and ckb
    from its fall, and the smallest step and the count of steps back cover both readings."""
    source = np.concatenate([held_boundary(held_ck), held_boundary(held_ckb)]) * 1e12
    errors = [abs(held[code] - table[code]) for held, table in ((held_ck, t_ck), (held_ckb, t_ckb))
              for code in held]
    figures = {"held_source_step_min_ps": float(np.min(source))}
    steps = [source]
    if line is not None:
        rise, fall = line
        on_line = np.concatenate([held_boundary({c: held_ck[c] - rise[c] for c in held_ck}),
                                  held_boundary({c: held_ckb[c] - fall[c] for c in held_ckb})]) * 1e12
        figures["held_line_step_min_ps"] = float(np.min(on_line))
        steps.append(on_line)
    figures.update({"held_boundary_step_min_ps": float(min(np.min(x) for x in steps)),
                    "held_boundary_step_max_ps": float(max(np.max(x) for x in steps)),
                    "held_nonmonotonic_steps": max(int(np.count_nonzero(x <= 0)) for x in steps),
                    "held_error_ps": max(errors) * 1e12})
    return figures


def table_text(t_ck, t_ckb):
    rows = ["code t_ck_ps t_ckb_ps"]
    rows += [f"{c} {t_ck[c] * 1e12:.3f} {t_ckb[c] * 1e12:.3f}" for c in range(CODES)]
    return "\n".join(rows) + "\n"


def held_text(held_ck, held_ckb, rcv):
    rise, fall = rcv
    rows = ["code t_ck_ps t_ckb_ps ck_rcv_rise_ps ck_rcv_fall_ps"]
    rows += [f"{c} {held_ck[c] * 1e12:.3f} {held_ckb[c] * 1e12:.3f} {rise[c] * 1e12:.3f} {fall[c] * 1e12:.3f}"
             for c in sorted(held_ck)]
    return "\n".join(rows) + "\n"


# RUNTS, LOST AND ADDED EDGES
def runts(time, volts, vdd, start, stop, threshold=RUNT_SHARE * PERIOD / 2):
    """High and low pulses between start and stop that are shorter than the threshold, that stay
    short of their rail, or that hold a glitch; pulses cut by start or stop are left out."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    inside = (time >= start) & (time <= stop)
    time, volts = time[inside], volts[inside]
    if len(time) < 3:
        raise DelayError("too few points to look for runts")
    above = volts >= vdd / 2
    cuts = np.nonzero(above[1:] != above[:-1])[0] + 1
    count = 0
    for first, last in zip(cuts[:-1], cuts[1:]):
        high = above[first]
        part = volts[first:last]
        width = time[last] - time[first]
        rail = part.max() >= (1 - RAIL_SHARE) * vdd if high else part.min() <= RAIL_SHARE * vdd
        # a dip that leaves the rail band and comes back inside the pulse
        band = part >= (1 - RAIL_SHARE) * vdd if high else part <= RAIL_SHARE * vdd
        glitch = False
        if rail:
            reached = np.nonzero(band)[0]
            between = part[reached[0]:reached[-1] + 1]
            glitch = between.min() < 0.75 * vdd if high else between.max() > 0.25 * vdd
        if width < threshold or not rail or glitch:
            count += 1
    return count


def cycle_counts(rises, start, stop):
    """Lost and added edges between start and stop: a cycle longer than LOST_SHARE periods loses
    one edge for that and for every further period, and one shorter than ADDED_SHARE adds one."""
    inside = np.asarray(rises, dtype=float)
    inside = inside[(inside >= start) & (inside <= stop)]
    if len(inside) < 2:
        raise DelayError("too few edges to count cycles")
    cycles = np.diff(inside) / PERIOD
    lost = np.floor(cycles - LOST_SHARE + 1).clip(min=0)
    return int(np.sum(lost)), int(np.count_nonzero(cycles < ADDED_SHARE))


def edge_counts(w, vdd, start, stop):
    """Runts, lost and added edges of ck and of ckb between start and stop."""
    counts = {}
    for name in ("ck", "ckb"):
        probe = f"v({name})"
        lost, added = cycle_counts(w.crossings(probe, vdd / 2, True), start, stop)
        counts[f"runts_{name}"] = runts(w.time, w[probe], vdd, start, stop)
        counts[f"lost_edges_{name}"] = lost
        counts[f"added_edges_{name}"] = added
    counts["runts"] = counts["runts_ck"] + counts["runts_ckb"]
    counts["added_edges"] = counts["added_edges_ck"] + counts["added_edges_ckb"]
    counts["lost_edges"] = counts["lost_edges_ck"] + counts["lost_edges_ckb"] + counts["added_edges"]
    return counts


# READS
def delay_of(t, guess):
    """Delay of a ck edge from the wck edge that the guessed delay points to."""
    n = round((t - guess - wck_reference()) / PERIOD)
    return t - wck_reference() - n * PERIOD


def phase_error(t, delay):
    """How far an edge lies from the nearest edge of a line that holds this delay, within a period."""
    error = (t - wck_reference() - delay) % PERIOD
    return min(error, PERIOD - error)


def direct_reads(w, vdd, codes, times, reads, stop, t_ck):
    """ck's delay on the last edge before the end of each read hold, with the misses: holds whose
    last two edges are not a period apart within MATCH_PS or lie further than that from the table.
    codes[k] holds until times[k], the last until stop."""
    rises = w.crossings("v(ck)", vdd / 2, True)
    ends = list(times) + [stop]
    found, misses = {}, 0
    for code, read, end in zip(codes, reads, ends):
        if not read:
            continue
        last = rises[rises < end - PERIOD / 4]
        if len(last) < 2:
            raise DelayError(f"no ck edges in the hold of code {code}")
        value = delay_of(last[-1], t_ck[code])
        steady = abs(last[-1] - last[-2] - PERIOD) <= MATCH_PS * 1e-12
        misses += not steady or phase_error(last[-1], t_ck[code]) > MATCH_PS * 1e-12
        found.setdefault(code, []).append(value)
    return found, misses


def held_windows(edges, codes, times, stop):
    """The edges inside each held code's read window, from its write (or from COUNT_FROM for the
    first) to a quarter period before the reset pulse that ends its hold, per code in order."""
    ends = list(times) + [stop]
    begins = [COUNT_FROM] + list(times)
    return [(code, edges[(edges > begin) & (edges < end - (RESET_LEAD + 0.25) * PERIOD)])
            for code, begin, end in zip(codes, begins, ends)]


def held_reads(w, vdd, codes, times, stop, guess):
    """ck's and ckb's delays at each held code, from their last rises in the read window, each
    HELD_SAME_PHASE periods after the rise that far before it within HELD_STEADY_PS. guess gives a
    delay per code for each output (the composed tables), which only picks the wck edge. Returns
    code to delay for ck and for ckb, and the largest spread of the last HELD_SAME_PHASE rises of a
    code about their periods."""
    held, spread = {}, 0.0
    for name in ("ck", "ckb"):
        held[name] = {}
        for code, last in held_windows(w.crossings(f"v({name})", vdd / 2, True), codes, times, stop):
            if len(last) <= HELD_SAME_PHASE:
                raise DelayError(f"fewer than {HELD_SAME_PHASE + 1} {name} rises in the hold of code {code}")
            drift = last[-1] - last[-1 - HELD_SAME_PHASE] - HELD_SAME_PHASE * PERIOD
            if abs(drift) > HELD_STEADY_PS * 1e-12:
                raise DelayError(f"{name} is not steady at held code {code}: its last rise is "
                                 f"{drift * 1e12:+.2f} ps from the one {HELD_SAME_PHASE} periods before")
            phases = last[-HELD_SAME_PHASE:] - np.arange(HELD_SAME_PHASE) * PERIOD
            spread = max(spread, float(np.ptp(phases)))
            held[name][code] = delay_of(last[-1], guess[name][code])
    return held["ck"], held["ckb"], spread


def line_phases(w, vdd, codes, times, stop):
    """Phase of ck_rcv's last rise and last fall in the read window of each held code, against the
    wck edges, each unwrapped to within half a period of the first code's. The receiver's delay
    moves with the code's load on ck_rcv, and these phases take it out of the held reads."""
    phases = []
    for rising in (True, False):
        found = {}
        for code, last in held_windows(w.crossings("v(ck_rcv)", vdd / 2, rising), codes, times, stop):
            if len(last) == 0:
                raise DelayError(f"no ck_rcv edge in the hold of code {code}")
            found[code] = (last[-1] - wck_reference()) % PERIOD
        first = found[codes[0]]
        phases.append({code: first + (value - first + PERIOD / 2) % PERIOD - PERIOD / 2
                       for code, value in found.items()})
    return phases[0], phases[1]


def lead_check(leads, planned, tolerance=LATE_TOLERANCE):
    if not leads or len(leads) != len(planned) or np.any(np.abs(np.subtract(leads, planned)) > tolerance):
        raise DelayError("writes came " + ", ".join(f"{lead * 1e12:.1f}" for lead in leads)
                         + " ps before their step ticks, against a plan of "
                         + ", ".join(f"{lead * 1e12:.1f}" for lead in planned) + " ps")


def leads_to_steps(w, vdd, times, nearest=False):
    """Time from each write's midpoint at its source to the next tick that steps, or to the
    nearest one, which is negative for a write that lands after it."""
    rises, stepped = step_ticks(w, vdd)
    steps = rises[stepped]
    leads = []
    for t in times:
        middle = t + deck.DATA_EDGE / 2
        lead = first_after(steps, middle, 2.5 * PERIOD) - middle
        before = steps[(steps <= middle) & (steps > middle - PERIOD)]
        if nearest and len(before) and middle - before[-1] < lead:
            lead = before[-1] - middle
        leads.append(lead)
    return leads


# BENCH
def skew(w, vdd, start):
    """Largest time between a ck edge and the opposite ckb edge."""
    worst = 0.0
    for rising in (True, False):
        ck = w.crossings("v(ck)", vdd / 2, rising)
        ckb = w.crossings("v(ckb)", vdd / 2, not rising)
        for t in ck[ck > start]:
            near = ckb[np.abs(ckb - t) < PERIOD / 4]
            if len(near) == 1:
                worst = max(worst, abs(near[0] - t))
    return worst


def measure(w_taps, w, w_held, vdd, tap_run, taps, tree0, line, writes, times, reads, stop):
    """Figures of the bench from the tap run, the move run and the held run."""
    tree, tree_spread = tree_table(tree_reads(w, vdd), tree0)
    taps = {**taps, **odd_taps(w, vdd, stop)}
    t_ck, t_ckb = compose(taps, tree0, tree)

    # boundary steps from the held codes
    held_times, _, held_stop = held_plan()
    held_ck, held_ckb, held_spread = held_reads(w_held, vdd, HELD_CODES, held_times, held_stop,
                                                {"ck": t_ck, "ckb": t_ckb})
    figures = both_figures(t_ck, t_ckb, held_ck, held_ckb)
    rcv = line_phases(w_held, vdd, HELD_CODES, held_times, held_stop)
    figures.update(held_figures(held_ck, held_ckb, t_ck, t_ckb, rcv))
    figures["held_spread_ps"] = held_spread * 1e12
    held_counts = edge_counts(w_held, vdd, COUNT_FROM, held_stop)
    figures.update({"held_runts": held_counts["runts"], "held_lost_edges": held_counts["lost_edges"]})

    # composed codes against the codes held and read in the move run
    codes = [0] + [write.code for write in writes]
    found, misses = direct_reads(w, vdd, codes, times, reads, stop, t_ck)
    errors = [abs(t_ck[code] - value) for code, values in found.items() for value in values]
    figures.update({"composed_error_ps": max(errors) * 1e12, "tree_spread_ps": tree_spread * 1e12,
                    "unsettled_reads": misses, "ckb_skew_ps": skew(w, vdd, COUNT_FROM) * 1e12,
                    "code0_ps": t_ck[0] * 1e12, "code127_ps": t_ck[-1] * 1e12})

    counts = edge_counts(w, vdd, COUNT_FROM, stop)
    tap_counts = edge_counts(w_taps, vdd, COUNT_FROM, tap_stop(tap_run))
    figures.update({name: counts[name] + tap_counts[name] for name in counts})
    figures["moves"] = len(writes) + len(tap_run) - 1

    # a write that missed its place would step round the hazard it is there for
    for kind in ("far", "late"):
        leads = leads_to_steps(w, vdd, times, nearest=kind == "late")
        found = [lead for lead, write in zip(leads, writes) if write.kind == kind]
        planned = [write.lead * line.tick_lag if kind == "late" else write.lead
                   for write in writes if write.kind == kind]
        lead_check(found, planned, FAR_TOLERANCE if kind == "far" else LATE_TOLERANCE)
        figures[f"{kind}_lead_min_ps"] = min(found) * 1e12
        figures[f"{kind}_lead_max_ps"] = max(found) * 1e12
    return figures, t_ck, t_ckb, held_ck, held_ckb, rcv


def run_bench(runner, run_dir, header, netlist, vdd):
    tap_run = tap_steps()
    runner.submit("taps", lambda scale: tap_deck(header, netlist, tap_run, scale))
    runner.submit("held", lambda scale: held_deck(header, netlist, scale))
    runner.wait("taps")
    w_taps = run_waves(run_dir / "taps.data", tap_stop(tap_run), TAP_PROBES)
    taps = tap_table(w_taps, vdd, tap_run)
    tree0 = tap0_tree(w_taps, vdd, tap_run, taps)
    line = line_timing(w_taps, vdd, tap_run, taps, tree0)

    writes = move_schedule()
    times, _, reads, stop = plan(writes, line)
    codes = [0] + [write.code for write in writes]
    runner.submit("moves", lambda scale: delay_deck(header, netlist, codes, times, stop, "moves", scale,
                                                    MOVE_PROBES))
    runner.wait("held")
    w_held = run_waves(run_dir / "held.data", held_plan()[2], PROBES)
    runner.wait("moves")
    w = run_waves(run_dir / "moves.data", stop, MOVE_PROBES)
    figures, t_ck, t_ckb, held_ck, held_ckb, rcv = measure(w_taps, w, w_held, vdd, tap_run, taps, tree0, line,
                                                      writes, times, reads, stop)
    (run_dir / "delay.txt").write_text(table_text(t_ck, t_ckb))
    (run_dir / "held.txt").write_text(held_text(held_ck, held_ckb, rcv))
    return figures


def bench():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        print(f"delay: not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    run_dir = Path(os.environ["SIGNOFF_DIR"]) / "delay_decks"
    runner = spice.Runner(run_dir, slots=2)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = run_bench(runner, run_dir, header, netlist, vdd)
    except (DelayError, spice.SpiceError, waves.WaveError, ValueError, OSError) as err:
        print(f"delay: {err}", file=sys.stderr)
        return 1
    finally:
        runner.stop()
    figures["cpu_s"] = sum(runner.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
