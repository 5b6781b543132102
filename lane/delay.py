"""The delay bench: the strobe receiver and delay line as transistors at one corner."""

import math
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
FIRST_HOLD = 6                  # strobe periods at the first code, while the supply and line settle
# A new fine code can make its first edge late (8.7 ps at ss when all three fine bits change), so
# each fine code is read on its second and third edges.
FINE_HOLD = 3                   # periods of each fine code in the tap run
TAP_TAIL = 7                    # periods of the tap run's last code, so that its third edge reaches tap 15 at ss
# The tap run changes the fine code 100 ps after a wck edge, while ck_in is high at every corner
# (it rises 35 to 65 ps after wck), so the next wck edge carries it.
TAP_AT = 100e-12
MAX_STEP = 3e-12
PROBES = ("v(ck_rcv)", "v(ck)", "v(ckb)")
FINE_CODES = 8
COARSE_TAPS = 16
CODES = FINE_CODES * COARSE_TAPS
TAP_PROBES = PROBES + ("v(xdly.pick)",) + tuple(f"v(xdly.tap{j})" for j in range(COARSE_TAPS))
MOVE_PROBES = PROBES + ("v(xdly.pick)",)

# A code is steady once two reads of it agree within this, and a move has reached its code once its
# last ck edge lies this close to the table.
STEADY_PS = 1.0
MATCH_PS = 1.5

# Holds of the move run. A coarse code enters the line's Gray register at the first ck fall at least
# SWITCH_AFTER after the change and reaches the tree a period later, and the new tap's first edge is
# the first one SKIP_AFTER after that fall. A read
# edge must lie READ_MARGIN inside its hold.
SWITCH_AFTER = 70e-12
SKIP_AFTER = 60e-12
READ_MARGIN = 25e-12
LOOKAHEAD = 40e-12              # a step is read up to this long after the next change, well before it acts
# A new fine code is carried by the next wck edge if it changes between just after ck_in falls and
# this long after ck_in rises (at ss a change 55 ps after the rise waits a period).
FINE_AT = (-115e-12, 25e-12)
COARSE_AT = 10e-12              # a new coarse code changes this long before the old code's ck rises
# A code that reaches the register just before pick falls can be taken a cycle late, and a jump
# that changes several coarse pins then by some of them a cycle after the others (Strobe delay
# line: slow corner, section Late writes into the code register), so no change but the late writes
# below comes this long before the old code's ck fall.
LATE_WRITE = (25e-12, 95e-12)
# The late writes of the move run are placed so that the code source's midpoint comes before the
# old code's pick fall by a share of the time from pick's fall to ck's at tap 0, because the
# register's write time scales with the corner like that gate. The run must show each lead within
# LATE_TOLERANCE of the plan.
LATE_TOLERANCE = 5e-12

# A high or low pulse shorter than this share of the half period is a runt, and so is a phase that
# stays further than RAIL_SHARE of VDD from its rail.
RUNT_SHARE = 0.4
RAIL_SHARE = 0.1

# A runt-free switch between two taps stretches the cycle in which it happens by the delay change
# folded into [-STRETCH_SHORT, 1 - STRETCH_SHORT) periods, because a cycle shortened further would
# leave a low phase under the runt threshold after the old tap's high phase. So a cycle longer than
# 2 - STRETCH_SHORT periods has lost an edge.
STRETCH_SHORT = 0.5 - RUNT_SHARE / 2


class DelayError(Exception):
    pass


CHANGE_AT = params.CODE_CHANGE - PERIOD    # the logic's code change, after the wck edge that starts a step


@dataclass(frozen=True)
class Step:
    code: int
    periods: int
    at: float = CHANGE_AT


# SCHEDULES
def tap_steps():
    """Fine codes 0 to 7 at coarse tap 0, for the run that probes every tap."""
    steps = [Step(0, FIRST_HOLD)] + [Step(fine, FINE_HOLD, TAP_AT) for fine in range(1, FINE_CODES)]
    steps[-1] = Step(FINE_CODES - 1, TAP_TAIL, TAP_AT)
    return steps


# The far jumps are moves the sequencer never makes: end to end both ways and the half-period jump
# of case R1 (120 to 56 and back, half a strobe period at ff). Their share of the runts, lost edges
# and misses is also given apart.
END_TO_END = (0, 127)
HALF_PERIOD = (56, 120)


# The late writes come after the boundary 63/64, where a one-tap move changes all four coarse bits
# of the binary code and the top pin alone of the line's Gray code:
# one tap up and down at fine code 7 and across the boundary up and back, with the code and its
# lead as a share of the pick to ck delay. The two leads lie around those that split a code in
# earlier runs (17 ps before pick fell at tt, 21 and 32 ps at ss).
LATE_TAP = 8
LATE_MOVES = ((71, 0.65), (63, 0.65), (64, 0.85), (63, 0.85))


def move_schedule():
    """End to end and back from code 127, then down the taps across every boundary, with the
    half-period jump from code 120, and the moves written late (index and lead share).

    Going down, each tap is left one tap down at fine code 7, and the boundary above it is crossed
    up and back: 8t - 1, 8t, 8t - 1. The move up across a boundary switches the tree one tap up
    while the edges in flight still carry fine code 7.
    """
    codes, late = [CODES - 1] + list(END_TO_END), {}
    for tap in range(COARSE_TAPS - 1, 0, -1):
        codes += [FINE_CODES * tap - 1, FINE_CODES * tap]
        if FINE_CODES * tap == HALF_PERIOD[1]:
            codes += list(HALF_PERIOD)
        codes += [FINE_CODES * tap - 1]
        if tap == LATE_TAP:
            for code, share in LATE_MOVES:
                late[len(codes)] = share
                codes.append(code)
    return codes, late


def move_codes():
    return move_schedule()[0]


def far_moves(codes):
    """Indices of the moves of a code list that are far jumps."""
    return [n for n in range(1, len(codes))
            if abs(codes[n] // FINE_CODES - codes[n - 1] // FINE_CODES) > 1]


def change_times(steps):
    """Times at which each step's code is applied: its first wck edge plus its change time."""
    starts = step_starts(steps)
    return np.array([0.0] + [wck(int(start)) + step.at for step, start in zip(steps[1:], starts[1:])])


def step_starts(steps):
    """Index of the first wck edge of each step."""
    return np.concatenate([[0], np.cumsum([s.periods for s in steps[:-1]])]).astype(int)


def stop_time(steps):
    return float(params.wck_edges(sum(s.periods for s in steps) + 1)[-1]) + PERIOD / 4


def wck(index):
    return float(params.wck_edges(index + 1)[-1])


def plan(codes, estimate, receiver, late=None, pick_falls=None):
    """Steps that hold each code just until the line shows it, from estimated delays.

    A code change with a new fine code is placed so that the next wck edge carries it, and is read
    on the edge after that. One that only moves the coarse tap is placed just before the old code's
    ck rises, so the Gray register takes it when that pulse ends and the tree switches a period
    later, and is read on the new tap's second edge after the switch, because the first can be a
    few picoseconds off at ss.

    A late move (an index into codes, with its lead) changes that long before the old code's pick
    falls, from the estimated pick falls, and is held a period longer, because the register can take it a cycle late.
    """
    def first_edge(after, delay):
        return math.ceil((after - delay - wck(0)) / PERIOD)

    def fine_change(old, new, read):
        """The first change clear of a late write whose fine code reaches ck soonest, and its read."""
        fall = estimate[old] + PERIOD / 2
        best = None
        for at in np.arange(receiver + FINE_AT[1], receiver + FINE_AT[0] - 1e-12, -5e-12):
            if LATE_WRITE[0] <= (fall - at) % PERIOD <= LATE_WRITE[1]:
                continue
            # a change before ck_in rises in its period is still carried by the next wck edge
            edge = first_edge(read + READ_MARGIN - LOOKAHEAD, at % PERIOD)
            carried = edge + (1 if at % PERIOD <= receiver + FINE_AT[1] else 2)
            candidate = (wck(carried + 1) + estimate[new], edge, at % PERIOD)
            if best is None or candidate[0] < best[0]:
                best = candidate
        if best is None:
            raise DelayError(f"no time for the change from code {old} clear of a late write")
        return best

    def late_change(old, new, read, lead):
        at = (pick_falls[old] - lead - deck.DATA_EDGE / 2) % PERIOD
        edge = first_edge(read + READ_MARGIN - LOOKAHEAD, at)
        read = wck(edge) + at
        if old % FINE_CODES != new % FINE_CODES:
            carried = edge + (1 if at <= receiver + FINE_AT[1] else 2)
            read = wck(carried + 1) + estimate[new]
        return read, edge, at

    late = late or {}
    if late and pick_falls is None:
        raise DelayError("late moves need the pick falls")
    steps, edges, read = [], [0], wck(FIRST_HOLD - 1)
    for n, (old, new) in enumerate(zip(codes, codes[1:]), start=1):
        if n in late:
            read, edge, at = late_change(old, new, read, late[n])
            change = wck(edge) + at
        elif old % FINE_CODES != new % FINE_CODES:
            read, edge, at = fine_change(old, new, read)
            change = wck(edge) + at
        else:
            at = (estimate[old] - COARSE_AT) % PERIOD
            edge = first_edge(read + READ_MARGIN - LOOKAHEAD, at)
            change = read = wck(edge) + at
        if old // FINE_CODES != new // FINE_CODES:
            fall = wck(first_edge(change + SWITCH_AFTER, estimate[old] + PERIOD / 2)) + estimate[old] + PERIOD * 1.5
            first = wck(first_edge(fall + SKIP_AFTER, estimate[new])) + estimate[new]
            read = max(read, first + PERIOD)
        if n in late:
            read += PERIOD
        edges.append(edge)
        steps.append(at)
    edges.append(first_edge(read + READ_MARGIN, PERIOD / 4))
    periods = np.diff(edges)
    return [Step(codes[0], int(periods[0]))] + [Step(code, int(p), at) for code, p, at in zip(codes[1:], periods[1:], steps)]


# DECK
def code_lines(steps):
    return params.delay_code_sources([step.code for step in steps], change_times(steps)[1:])


def delay_deck(header, netlist, steps, name, scale=1.0, probes=PROBES):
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
    lines += code_lines(steps)
    lines += [
        "",
        "* RECEIVER, DELAY LINE AND DIVIDER",
        f"xrcv wck_t wck_c ck_rcv {deck.SUPPLY} 0 strobe_receiver",
        f"xdly ck_rcv {' '.join(f'dly{b}' for b in range(7))} ck ckb {deck.SUPPLY} 0 strobe_delay_line",
        f"xdiv ck ckb reset ck2_i ck2_ib ck2_q ck2_qb {deck.SUPPLY} 0 clock_divider",
        f"vreset reset_src 0 pwl(0 {{vdd}} {deck.RESET_END:.4e} {{vdd}} {deck.RESET_END + deck.DATA_EDGE:.4e} 0)",
        f"rreset reset_src reset {deck.DATA_SOURCE_OHM}",
        f"cl_ck ck 0 {SLICER_CLOCK_CAP:.3e}",
        f"cl_ckb ckb 0 {SLICER_CLOCK_CAP:.3e}",
    ]
    lines += [f"cw_{net} {net} 0 {{cwire*cspread}}"
              for net in ("wck_t", "wck_c", "ck_rcv", "ck", "ckb", "ck2_i", "ck2_ib", "ck2_q", "ck2_qb")]
    lines += [
        "",
        ".options klu",
        ".save " + " ".join(probes),
        f".tran {MAX_STEP * scale:.3e} {stop_time(steps):.4e} uic",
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


# EDGES AND DELAYS
def run_waves(path, steps, probes=PROBES):
    try:
        return params.read_run(path, probes, stop_time(steps))
    except params.ParamError as err:
        raise DelayError(str(err)) from None


def wck_reference():
    return float(params.wck_edges(1)[0])


def delay_of(t, guess):
    """Delay of a ck edge from the wck edge that the guessed delay points to."""
    n = round((t - guess - wck_reference()) / PERIOD)
    return t - wck_reference() - n * PERIOD


def phase_error(t, delay):
    """How far an edge lies from the nearest edge of a line that holds this delay, within a period."""
    error = (t - wck_reference() - delay) % PERIOD
    return min(error, PERIOD - error)


def windows(steps, stop):
    """The span in which each step's code is read: from its change to LOOKAHEAD after the next."""
    times = change_times(steps)
    return list(zip(times, list(times[1:] + LOOKAHEAD) + [stop]))


def chain_edges(w, vdd, count, kind):
    """Rising (or falling) edge times of ck_rcv and of every tap for wck edges 0 to count - 1.

    Each edge is followed down the chain: its edge at a tap is the first crossing after its edge at
    the tap before, so edges in flight on the line are never mixed up. An edge that cannot be
    followed while the run lasts is NaN; one that is missing inside the run is an error.
    """
    rising = kind == "rise"
    end = w.time[-1]
    names = ["v(ck_rcv)"] + [f"v(xdly.tap{j})" for j in range(COARSE_TAPS)]
    crossings = [w.crossings(name, vdd / 2, rising) for name in names]
    table = np.full((count, len(names)), np.nan)
    for n in range(count):
        # the receiver's edge follows its wck edge within a period; a falling edge half a period later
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


def tap_reads(steps):
    """The wck edge on which each step of the tap run is read: the last one that carries its fine
    code, or for the last step the one FINE_HOLD periods in."""
    starts = step_starts(steps)
    reads = [start + step.periods for step, start in zip(steps[:-1], starts[:-1])]
    return reads + [int(starts[-1]) + FINE_HOLD]


def tap_table(w, vdd, steps):
    """Delays from wck to every tap, rising and falling, at each fine code, from the tap run, and
    the receiver's delay.

    A fine code is read on the last edge of its step and must agree with the edge before it at
    every tap.
    """
    count = sum(s.periods for s in steps)
    taps, receiver = {}, []
    for kind in ("rise", "fall"):
        edges = chain_edges(w, vdd, count, kind) - np.array([wck(n) for n in range(count)])[:, None]
        for step, last in zip(steps, tap_reads(steps)):
            read, before = edges[last, 1:], edges[last - 1, 1:]
            if not np.all(np.isfinite(read)):
                raise DelayError(f"fine code {step.code} does not reach tap 15 before the tap run ends")
            spread = np.max(np.abs(read - before))
            if spread > STEADY_PS * 1e-12:
                raise DelayError(f"fine code {step.code} is not steady: its last two edges differ by "
                                 f"{spread * 1e12:.2f} ps at a tap")
            taps[(step.code % FINE_CODES, kind)] = read
            if kind == "rise":
                receiver.append(edges[last, 0])
    return taps, float(np.mean(receiver))


def ck_after(rises, t, within=PERIOD):
    later = rises[(rises > t) & (rises < t + within)]
    if len(later) == 0:
        raise DelayError(f"no ck edge within {within * 1e12:.0f} ps after {t * 1e12:.1f} ps")
    return float(later[0])


def estimate(w, vdd, steps, taps):
    """Every code's delay from the taps and the tree's delay at tap 0, good to a few picoseconds,
    for the holds of the move run."""
    rises = w.crossings("v(ck)", vdd / 2, True)
    last = tap_reads(steps)[-1]
    tap0 = float(chain_edges(w, vdd, last + 1, "rise")[last, 1])
    tree = ck_after(rises, tap0) - tap0
    return np.array([taps[(code % FINE_CODES, "rise")][code // FINE_CODES] + tree for code in range(CODES)])


def pick_falls(w, vdd, steps, taps):
    """Every code's pick fall after wck, from the taps' falls and the tree's fall delay at tap 0, and
    the delay from pick's fall to ck's."""
    last = tap_reads(steps)[-1]
    tap0 = float(chain_edges(w, vdd, last + 1, "fall")[last, 1])
    pick = ck_after(w.crossings("v(xdly.pick)", vdd / 2, False), tap0)
    ck = ck_after(w.crossings("v(ck)", vdd / 2, False), pick)
    if ck - pick > PERIOD / 4:
        raise DelayError(f"pick falls {(ck - pick) * 1e12:.1f} ps before ck, not just ahead of it")
    falls = [taps[(code % FINE_CODES, "fall")][code // FINE_CODES] + pick - tap0 for code in range(CODES)]
    return np.array(falls), ck - pick


def late_leads(w, vdd, steps, late):
    """Time from the midpoint of each late move's code change to the next fall of pick."""
    falls = w.crossings("v(xdly.pick)", vdd / 2, False)
    times = change_times(steps) + deck.DATA_EDGE / 2
    return [ck_after(falls, times[n]) - times[n] for n in late]


def check_leads(leads, planned):
    if not leads or len(leads) != len(planned) or np.any(np.abs(np.subtract(leads, planned)) > LATE_TOLERANCE):
        raise DelayError("late writes came " + ", ".join(f"{lead * 1e12:.1f}" for lead in leads)
                         + " ps before pick fell, against a plan of "
                         + ", ".join(f"{lead * 1e12:.1f}" for lead in planned) + " ps")


def table_figures(t_ck):
    """Range, steps and reversals of a delay table in code order (seconds in, picoseconds out)."""
    t_ck = np.asarray(t_ck, dtype=float)
    if t_ck.shape != (CODES,) or not np.all(np.isfinite(t_ck)):
        raise DelayError(f"a delay table needs {CODES} finite values")
    steps = np.diff(t_ck) * 1e12
    boundary = steps[FINE_CODES - 1::FINE_CODES]
    fine = np.delete(steps, np.arange(FINE_CODES - 1, CODES - 1, FINE_CODES))
    return {
        "range_ps": (t_ck[-1] - t_ck[0]) * 1e12,
        "max_step_ps": float(np.max(np.abs(steps))),
        "nonmonotonic_steps": int(np.count_nonzero(steps <= 0)),
        "fine_step_max_ps": float(np.max(np.abs(fine))),
        "boundary_step_max_ps": float(np.max(np.abs(boundary))),
        "boundary_step_min_ps": float(np.min(boundary)),
    }


def falling_near(falls, t, within=PERIOD / 4):
    near = falls[np.abs(falls - t) < within]
    if len(near) != 1:
        raise DelayError(f"{len(near)} falling edges near {t * 1e12:.1f} ps where one was expected")
    return float(near[0])


# RUNTS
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


# MOVES
def lost_edges(rises, start, stop):
    """Edges missing from ck between start and stop, one for each period by which a cycle exceeds
    the longest stretch of a runt-free switch."""
    inside = np.asarray(rises, dtype=float)
    inside = inside[(inside >= start) & (inside <= stop)]
    excess = (np.diff(inside) - (1 - STRETCH_SHORT) * PERIOD) / PERIOD
    return int(np.sum(np.floor(excess).clip(min=0)))


def reaches(rises, start, end, delay):
    """Whether the last ck edge before the end of a hold sits at the code's steady delay."""
    after = rises[(rises > start) & (rises < end)]
    return len(after) > 0 and phase_error(after[-1], delay) <= MATCH_PS * 1e-12


def move_counts(w, vdd, steps, t_ck, moves):
    """Runts, lost edges and misses over the given moves (indices into steps)."""
    stop = stop_time(steps)
    spans = windows(steps, stop)
    rises = w.crossings("v(ck)", vdd / 2, True)
    counts = {"moves": len(moves), "runts": 0, "lost_edges": 0, "unsettled_moves": 0}
    for n in moves:
        start, end = spans[n]
        counts["unsettled_moves"] += not reaches(rises, start, end, t_ck[steps[n].code])
        counts["lost_edges"] += lost_edges(rises, start - PERIOD, end)
        for probe in ("v(ck)", "v(ckb)"):
            counts["runts"] += runts(w.time, w[probe], vdd, start, end)
    return counts


def settled_counts(w, vdd, steps, t_ck):
    """Runts, lost edges and misses over a whole run after its first code has settled."""
    stop = stop_time(steps)
    spans = windows(steps, stop)
    rises = w.crossings("v(ck)", vdd / 2, True)
    settled = spans[0][0] + (steps[0].periods - 1) * PERIOD
    unsettled = sum(not reaches(rises, *spans[n], t_ck[steps[n].code]) for n in range(1, len(steps)))
    return {"moves": len(steps) - 1, "unsettled_moves": unsettled, "lost_edges": lost_edges(rises, settled, stop),
            "runts": sum(runts(w.time, w[p], vdd, settled, stop) for p in ("v(ck)", "v(ckb)"))}


# TABLE
def direct_reads(w, vdd, steps):
    """ck and ckb delay of every step's code on the last ck edge of its hold, with the ckb skew."""
    stop = stop_time(steps)
    rises = w.crossings("v(ck)", vdd / 2, True)
    falls = w.crossings("v(ck)", vdd / 2, False)
    ckb_rises = w.crossings("v(ckb)", vdd / 2, True)
    ckb_falls = w.crossings("v(ckb)", vdd / 2, False)
    reads = []
    for step, (start, end) in zip(steps, windows(steps, stop)):
        inside = rises[(rises > start) & (rises < end)]
        whole = [t for t in inside if np.any(falls > t)]
        if not whole:
            raise DelayError(f"no whole ck pulse while code {step.code} is held")
        rise = whole[-1]
        fall = falls[falls > rise][0]
        ckb_rise = ckb_rises[np.abs(ckb_rises - fall) < PERIOD / 4]
        if len(ckb_rise) != 1:
            raise DelayError(f"no single ckb rise at the ck fall of code {step.code}")
        skew = max(abs(falling_near(ckb_falls, rise) - rise), abs(ckb_rise[0] - fall))
        reads.append((step.code, rise, ckb_rise[0] - rise, skew))
    return reads


def compose(direct, taps):
    """Delay tables of ck and ckb over the 128 codes.

    Each coarse tap is read directly at fine code 7, and the other fine codes add the taps' own
    shift from fine code 7, read at coarse tap 0 where every tap is probed.
    """
    top = FINE_CODES - 1
    t_ck, t_ckb = np.zeros(CODES), np.zeros(CODES)
    for code in range(CODES):
        coarse, fine = divmod(code, FINE_CODES)
        base = FINE_CODES * coarse + top
        if base not in direct:
            raise DelayError(f"code {base} is not read directly")
        rise, ckb = direct[base]
        t_ck[code] = rise + taps[(fine, "rise")][coarse] - taps[(top, "rise")][coarse]
        t_ckb[code] = rise + ckb + taps[(fine, "fall")][coarse] - taps[(top, "fall")][coarse]
    return t_ck, t_ckb


def table_text(t_ck, t_ckb):
    rows = ["code t_ck_ps t_ckb_ps"]
    rows += [f"{c} {t_ck[c] * 1e12:.3f} {t_ckb[c] * 1e12:.3f}" for c in range(CODES)]
    return "\n".join(rows) + "\n"


def measure(run_dir, vdd, tap_run, move_run, late=None):
    """Figures of the bench from the tap run and the move run."""
    w_taps = run_waves(run_dir / "taps.data", tap_run, TAP_PROBES)
    taps, _ = tap_table(w_taps, vdd, tap_run)
    w = run_waves(run_dir / "moves.data", move_run, MOVE_PROBES)
    reads = direct_reads(w, vdd, move_run)
    guess = estimate(w_taps, vdd, tap_run, taps)
    direct, seen, skew = {}, {}, 0.0
    for code, rise, ckb, edge_skew in reads:
        value = delay_of(rise, guess[code])
        seen.setdefault(code, []).append(value)
        direct[code] = (value, ckb)
        skew = max(skew, edge_skew)
    t_ck, t_ckb = compose(direct, taps)

    # composed codes read directly, at fine code 0 in the move run and at tap 0 in the tap run
    checks = [abs(t_ck[code] - values[-1]) for code, values in seen.items() if code % FINE_CODES != FINE_CODES - 1]
    rises = w_taps.crossings("v(ck)", vdd / 2, True)
    for step, read in zip(tap_run, tap_reads(tap_run)):
        edge = ck_after(rises, wck(read) + guess[step.code] - PERIOD / 2)
        checks.append(abs(t_ck[step.code] - delay_of(edge, guess[step.code])))
    repeat = max(max(values) - min(values) for values in seen.values())

    figures = table_figures(t_ck)
    ckb_figures = table_figures(t_ckb)
    figures.update({"ckb_max_step_ps": ckb_figures["max_step_ps"],
                    "ckb_nonmonotonic_steps": ckb_figures["nonmonotonic_steps"],
                    "ckb_skew_ps": skew * 1e12, "code0_ps": t_ck[0] * 1e12, "code127_ps": t_ck[-1] * 1e12,
                    "composed_error_ps": max(checks) * 1e12, "repeat_spread_ps": repeat * 1e12})
    counts = settled_counts(w, vdd, move_run, t_ck)
    taps_counts = settled_counts(w_taps, vdd, tap_run, t_ck)
    for name in counts:
        figures[name] = counts[name] + taps_counts[name]
    far = move_counts(w, vdd, move_run, t_ck, far_moves([s.code for s in move_run]))
    figures.update({f"{name}_far": value for name, value in far.items()})

    # a late move that missed its window would step round the hazard it is there for
    if late:
        _, lag = pick_falls(w_taps, vdd, tap_run, taps)
        leads = late_leads(w, vdd, move_run, list(late))
        check_leads(leads, [share * lag for share in late.values()])
        counts = move_counts(w, vdd, move_run, t_ck, list(late))
        figures.update({f"{name}_late": value for name, value in counts.items()})
        figures.update({"late_lead_min_ps": min(leads) * 1e12, "late_lead_max_ps": max(leads) * 1e12})
    return figures, t_ck, t_ckb


def bench():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        print(f"delay: not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    run_dir = Path(os.environ["SIGNOFF_DIR"]) / "delay_decks"
    runner = spice.Runner(run_dir, slots=1)

    def run(name, steps, probes):
        runner.submit(name, lambda scale: delay_deck(header, netlist, steps, name, scale, probes))
        runner.wait(name)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        tap_run = tap_steps()
        run("taps", tap_run, TAP_PROBES)
        w_taps = run_waves(run_dir / "taps.data", tap_run, TAP_PROBES)
        taps, receiver = tap_table(w_taps, vdd, tap_run)
        codes, late = move_schedule()
        falls, lag = pick_falls(w_taps, vdd, tap_run, taps)
        leads = {n: share * lag for n, share in late.items()}
        move_run = plan(codes, estimate(w_taps, vdd, tap_run, taps), receiver, leads, falls)
        run("moves", move_run, MOVE_PROBES)
        figures, t_ck, t_ckb = measure(run_dir, vdd, tap_run, move_run, late)
        (run_dir / "delay.txt").write_text(table_text(t_ck, t_ckb))
    except (DelayError, spice.SpiceError, waves.WaveError, ValueError, OSError) as err:
        print(f"delay: {err}", file=sys.stderr)
        return 1
    finally:
        runner.stop()
    figures["cpu_s"] = sum(runner.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
