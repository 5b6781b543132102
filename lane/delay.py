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
# Periods at each code. The first edge after a move can still be on its way through the tree (at
# ss after moves up too), so every code is read on an edge at least two periods after its move.
STAIR_HOLD = 3
MAX_STEP = 3e-12
PROBES = ("v(ck_rcv)", "v(ck)", "v(ckb)")
FINE_CODES = 8
COARSE_TAPS = 16
CODES = FINE_CODES * COARSE_TAPS

# A code is steady once two ck edges in a row agree within this, and a code of the jump runs has
# reached its delay once it lies this close to the staircase's value.
STEADY_PS = 1.0
MATCH_PS = 1.5
START_PS = 5.0                  # the first edge from rest against the first code's steady delay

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


@dataclass(frozen=True)
class Step:
    code: int
    periods: int


# SCHEDULES
def slow_bound(code):
    """A bound on the line's delay at the slow corner, for holds planned before any measurement."""
    return 300e-12 + 5.3e-12 * code


def hold(old, new, delay=slow_bound):
    """Periods to hold a new code. A new fine code first waits up to a period and a half for its
    window and the next wck edge, then passes the whole line, and one more edge must follow."""
    periods = STAIR_HOLD
    if old % FINE_CODES != new % FINE_CODES:
        periods = max(periods, math.ceil(delay(new) / PERIOD + 1.5) + 1)
    return periods


def moves(codes, delay=slow_bound):
    return [Step(codes[0], FIRST_HOLD)] + [Step(new, hold(old, new, delay)) for old, new in zip(codes, codes[1:])]


def staircase(fines):
    """Coarse taps up at even fine codes and down at odd ones, so every coarse move is one tap."""
    codes = []
    for fine in fines:
        taps = range(COARSE_TAPS) if fine % 2 == 0 else range(COARSE_TAPS - 1, -1, -1)
        codes += [8 * tap + fine for tap in taps]
    steps = moves(codes)
    steps[-1] = Step(steps[-1].code, FIRST_HOLD)
    return steps


def boundary_codes(taps):
    """Across each coarse boundary up and back, one tap up at fine code 7 between boundaries."""
    codes = []
    for tap in taps:
        codes += [8 * tap - 1, 8 * tap, 8 * tap - 1]
    return codes


def change_times(steps):
    """Times at which each step's code is applied: the strobe edge that ends the step before it,
    plus the logic's code change time."""
    times, periods = [0.0], 0
    for step in steps[:-1]:
        periods += step.periods
        times.append(float(params.wck_edges(periods)[-1]) + params.CODE_CHANGE)
    return np.array(times)


def stop_time(steps):
    return float(params.wck_edges(sum(s.periods for s in steps) + 1)[-1]) + PERIOD / 4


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
def run_waves(path, steps):
    try:
        return params.read_run(path, PROBES, stop_time(steps))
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
    times = change_times(steps)
    return list(zip(times, list(times[1:]) + [stop]))


def staircase_delays(rises, steps, stop):
    """Steady delay of ck at every code of a staircase run, from the last ck edge before each change.

    The line starts from rest, so its first ck edge belongs to the first wck edge, and that edge
    fixes the whole periods of the first code's delay. Later codes follow by continuity, because no
    step of the staircase moves the delay by half a period. A step held for more than the
    staircase's periods must show its last two edges within STEADY_PS.
    """
    delays = {}
    first = rises[rises > wck_reference()]
    if len(first) == 0:
        raise DelayError("no ck edge after the first wck edge")
    guess = first[0] - wck_reference()
    for n, (step, (start, end)) in enumerate(zip(steps, windows(steps, stop))):
        inside = rises[(rises > start) & (rises < end)]
        if len(inside) == 0:
            raise DelayError(f"no ck edge while code {step.code} is held")
        value = delay_of(inside[-1], guess)
        if n == 0 and abs(value - guess) > START_PS * 1e-12:
            raise DelayError(f"the first ck edge lies {(guess - value) * 1e12:.1f} ps from the first code's "
                             "steady delay, so it is not the first wck edge's")
        if step.periods > STAIR_HOLD:
            if len(inside) < 2:
                raise DelayError(f"code {step.code} gives one ck edge in {step.periods} strobe periods")
            before = delay_of(inside[-2], value)
            if abs(value - before) > STEADY_PS * 1e-12:
                raise DelayError(f"code {step.code} is not steady: its last two edges differ by "
                                 f"{(value - before) * 1e12:.2f} ps")
        if step.code in delays:
            raise DelayError(f"code {step.code} is held twice in one staircase")
        delays[step.code] = value
        guess = value
    return delays


def staircase_figures(t_ck):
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


# BENCH
STAIRS = {"stairs_low": (0, 1, 2, 3), "stairs_high": (4, 5, 6, 7)}


# The half-period jump and the end-to-end jumps are moves the sequencer never makes. They run on
# their own, and their share of the runts, lost edges and misses is also given apart.
FAR_CODES = (120, 56, 120, 127, 0, 127)


def jump_decks(delay=slow_bound):
    """The boundary crossings in two runs of about equal length, then the far jumps."""
    half = COARSE_TAPS // 2
    return {
        "jumps_low": moves(boundary_codes(range(1, half)), delay),
        "jumps_high": moves(boundary_codes(range(half, COARSE_TAPS)), delay),
        "jumps_far": moves(FAR_CODES, delay),
    }


def table_text(t_ck, t_ckb):
    rows = ["code t_ck_ps t_ckb_ps"]
    rows += [f"{c} {t_ck[c] * 1e12:.3f} {t_ckb[c] * 1e12:.3f}" for c in range(CODES)]
    return "\n".join(rows) + "\n"


def measure_stairs(run_dir, vdd, decks):
    """Delay tables of ck and ckb over the 128 codes and their figures, from the staircase runs."""
    t_ck, t_ckb, skew = {}, {}, []
    for name in STAIRS:
        steps = decks[name]
        w = run_waves(run_dir / f"{name}.data", steps)
        stop = stop_time(steps)
        rises = w.crossings("v(ck)", vdd / 2, True)
        delays = staircase_delays(rises, steps, stop)
        ck_falls = w.crossings("v(ck)", vdd / 2, False)
        ckb_rises = w.crossings("v(ckb)", vdd / 2, True)
        ckb_falls = w.crossings("v(ckb)", vdd / 2, False)
        for step, (start, end) in zip(steps, windows(steps, stop)):
            inside = rises[(rises > start) & (rises < end)]
            # the run can end inside the last edge's high phase, so that code is read on the edge before
            whole = [t for t in inside if np.any(ck_falls > t)]
            if not whole or whole[-1] < inside[-1] - PERIOD - STEADY_PS * 1e-12:
                raise DelayError(f"no whole ck pulse while code {step.code} is held")
            rise = whole[-1]
            fall = ck_falls[ck_falls > rise][0]
            skew.append(abs(falling_near(ckb_falls, rise) - rise))
            ckb_rise = ckb_rises[np.abs(ckb_rises - fall) < PERIOD / 4]
            if len(ckb_rise) != 1:
                raise DelayError(f"no single ckb rise at the ck fall of code {step.code}")
            skew.append(abs(ckb_rise[0] - fall))
            t_ck[step.code] = delays[step.code]
            t_ckb[step.code] = delays[step.code] + (ckb_rise[0] - rise)
    missing = sorted(set(range(CODES)) - set(t_ck))
    if missing:
        raise DelayError(f"codes {missing[:4]} are not in the staircase")
    t_ck = np.array([t_ck[c] for c in range(CODES)])
    t_ckb = np.array([t_ckb[c] for c in range(CODES)])
    figures = staircase_figures(t_ck)
    ckb = staircase_figures(t_ckb)
    figures.update({"ckb_max_step_ps": ckb["max_step_ps"], "ckb_nonmonotonic_steps": ckb["nonmonotonic_steps"],
                    "ckb_skew_ps": max(skew) * 1e12, "code0_ps": t_ck[0] * 1e12, "code127_ps": t_ck[-1] * 1e12})
    return figures, t_ck, t_ckb


def measure_moves(run_dir, vdd, decks, t_ck):
    """Runts, lost edges and moves that miss their delay, over every run."""
    lost, unsettled, runt_count, count = 0, 0, 0, 0
    for name, steps in decks.items():
        stop = stop_time(steps)
        w = run_waves(run_dir / f"{name}.data", steps)
        rises = w.crossings("v(ck)", vdd / 2, True)
        spans = windows(steps, stop)
        for n in range(1, len(steps)):
            count += 1
            unsettled += not reaches(rises, spans[n][0], spans[n][1], t_ck[steps[n].code])
        settled = spans[0][0] + (steps[0].periods - 1) * PERIOD
        lost += lost_edges(rises, settled, stop)
        for probe in ("v(ck)", "v(ckb)"):
            runt_count += runts(w.time, w[probe], vdd, settled, stop)
    return {"moves": count, "runts": runt_count, "lost_edges": lost, "unsettled_moves": unsettled}


def bench():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        print(f"delay: not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    run_dir = Path(os.environ["SIGNOFF_DIR"]) / "delay_decks"
    runner = spice.Runner(run_dir, slots=2)

    def run(decks):
        for name, steps in decks.items():
            runner.submit(name, lambda scale, steps=steps, name=name: delay_deck(header, netlist, steps, name, scale))
        for name in decks:
            runner.wait(name)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        stairs = {name: staircase(fines) for name, fines in STAIRS.items()}
        run(stairs)
        figures, t_ck, t_ckb = measure_stairs(run_dir, vdd, stairs)
        (run_dir / "delay.txt").write_text(table_text(t_ck, t_ckb))
        # the jumps hold each code only as long as this corner's line needs
        jumps = jump_decks(lambda code: t_ck[code])
        run(jumps)
        figures.update(measure_moves(run_dir, vdd, {**stairs, **jumps}, t_ck))
        far = measure_moves(run_dir, vdd, {"jumps_far": jumps["jumps_far"]}, t_ck)
        figures.update({f"{name}_far": value for name, value in far.items()})
    except (DelayError, spice.SpiceError, waves.WaveError, ValueError, OSError) as err:
        print(f"delay: {err}", file=sys.stderr)
        return 1
    finally:
        runner.stop()
    figures["cpu_s"] = sum(runner.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
