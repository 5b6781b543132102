"""The impedance bench: small-signal output impedance of the whole output stage at every swing code,
level and tap, at the ZQ codes that the logic's calibration finds at the corner."""

import math
import sys
import time
from pathlib import Path

from . import codes, deck, spice, zq

BALL_OHM = 23.33                # off chip at the die end of the package, no spread
STEP = 1e-4                     # A, about 5 mV at the pad
LEVELS = {"high": 1, "mid": 0, "low": -1}
DEFAULT_TAP = 3

# Segments of the output stage in slices: main and tap segments per half, then termination.
MAIN_SEGMENTS = (("tx400", 1), ("tx200", 2), ("tx100", 4), ("tx50", 8))
TAP_SEGMENTS = (("ffe400", 1), ("ffe200", 2))
TERMINATION_SEGMENTS = (("pt800", 1), ("pt400", 2), ("pt200", 4), ("pt100", 8))

# Gate ties of a slice (pu_g, pd_g): the pull-up is on with its gate low, the pull-down with its gate high.
STATES = {"up": ("0", "0"), "down": (deck.SUPPLY, deck.SUPPLY), "both": ("0", deck.SUPPLY),
          "off": (deck.SUPPLY, "0")}


class ImpedanceError(ValueError):
    pass


def points():
    """Every (swing code, tap) pair that the swing decoder gives, each with its three levels."""
    pairs = []
    for swing in range(1, 9):
        for tap in range(4):
            if codes.decode(swing, tap)[1] == tap:
                pairs.append((swing, tap))
    return [(swing, tap, level) for swing, tap in pairs for level in LEVELS]


def segment_states(swing, tap, level):
    """(segment name, slices, state) of every segment of the stage at a static level.

    Half A pulls up at +1 and 0, half B at +1 only. A level held from the symbol before makes each
    tap slice follow its half inverted. Segments that the decoder leaves off have both legs off.
    """
    main, taps, termination = codes.decode(swing, tap)
    symbol = LEVELS[level]
    up = {"a": symbol >= 0, "b": symbol > 0}
    states = []
    for half in ("a", "b"):
        for bit, (name, slices) in enumerate(MAIN_SEGMENTS):
            on = (main >> bit) & 1
            states.append((f"{name}_{half}", slices, ("up" if up[half] else "down") if on else "off"))
        for bit, (name, slices) in enumerate(TAP_SEGMENTS):
            on = (taps >> bit) & 1
            states.append((f"{name}_{half}", slices, ("down" if up[half] else "up") if on else "off"))
    for bit, (name, slices) in enumerate(TERMINATION_SEGMENTS):
        states.append((name, slices, "both" if (termination >> bit) & 1 else "off"))
    if sum(slices for _, slices, _ in states) != 51:
        raise ImpedanceError("the output stage does not hold 51 slices")
    return states


def point_name(swing, tap, level):
    return f"k{swing}t{tap}{level}"


def stage_deck(header, netlist, zq_pu, zq_pd, selected):
    """One output stage per point with its pad, the ball resistor and a current into the far side.

    Segments in the same state are one instance whose slice count is their sum, which is exactly
    those slices in parallel (every element of the slice scales with its count) at a third of the
    devices. A DC sweep of the current over -STEP, 0 and +STEP gives each level at 0 and the slope
    about it; the two outer points cost a few iterations each after the first operating point.
    """
    supply = deck.SUPPLY
    ties = zq.code_ties(zq_pu, zq_pd)
    lines = [
        "julswingslice output stage impedance through the ball resistor",
        f".include {header}",
        f".include {netlist}",
        f"vsup {supply} 0 {{vdd}}",
        "vcurrent drive 0 dc 0",
    ]
    names = []
    for swing, tap, level in selected:
        name = point_name(swing, tap, level)
        lines.append(f"* SWING CODE {swing}, TAP {tap}, LEVEL {level.upper()}")
        counts = {}
        for _, slices, state in segment_states(swing, tap, level):
            counts[state] = counts.get(state, 0) + slices
        for state, slices in sorted(counts.items()):
            pu_g, pd_g = STATES[state]
            lines.append(f"x{state}_{name} {pu_g} {pd_g} {ties} pad_{name} {supply} 0 driver_slice slices={slices}")
        lines += [
            f"xpad_{name} pad_{name} {supply} 0 pad",
            f"cw_pad_{name} pad_{name} 0 {{51*cwire*cspread}} $ one wire load per slice on the pad",
            f"rball_{name} pad_{name} line_{name} {BALL_OHM}",
            f"g_{name} 0 line_{name} drive 0 1",
        ]
        names.append(name)
    lines += [
        "",
        "* Source stepping only, as in the leg decks of the slice.",
        ".options klu noopiter gminsteps=0",
        ".control",
        f"dc vcurrent {-STEP:g} {STEP:g} {STEP:g}",
        "option numdgt=9",
    ]
    for name in names:
        lines += [
            f"let level_{name} = v(pad_{name})[1]",
            f"let minus_{name} = v(line_{name})[0]",
            f"let plus_{name} = v(line_{name})[2]",
            f'echo "level_{name} = $&level_{name}"',
            f'echo "minus_{name} = $&minus_{name}"',
            f'echo "plus_{name} = $&plus_{name}"',
        ]
    lines += ["echo deck done", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def impedance(minus_volts, plus_volts, step=None):
    """Impedance (ohm) from the far side's voltage at currents of -step and +step into it."""
    step = STEP if step is None else step
    if step <= 0:
        raise ImpedanceError("the current step must be positive")
    ohms = (plus_volts - minus_volts) / (2 * step)
    if not math.isfinite(ohms) or ohms <= 0:
        raise ImpedanceError(f"impedance {ohms:g} ohm is not a positive resistance")
    return ohms


def read_points(log_text, names, vdd):
    """Impedance and pad level of each point that the deck's log gives. A point with a value missing or
    not finite (a sweep that did not converge there) is left out, so it lowers impedance.points; a
    garbled or doubled value fails."""
    kinds = ("level", "minus", "plus")
    values = zq.printed(log_text, [f"{kind}_{name}" for name in names for kind in kinds], required=False)
    result = {}
    for name in names:
        if any(f"{kind}_{name}" not in values for kind in kinds):
            continue
        level = values[f"level_{name}"]
        if not 0 <= level <= vdd:
            raise ImpedanceError(f"the pad of {name} sits at {level:g} V")
        result[name] = (impedance(values[f"minus_{name}"], values[f"plus_{name}"]), level)
    return result


def check_levels(result, selected, vdd):
    """Each code's three pad levels must fall from high to low, with the middle near VDD/2."""
    for swing, tap in sorted({(s, t) for s, t, _ in selected}):
        names = [point_name(swing, tap, level) for level in LEVELS]
        if any(name not in result for name in names):
            continue                # an unmeasured point already lowers impedance.points
        high, mid, low = (result[name][1] for name in names)
        if not high > mid > low:
            raise ImpedanceError(f"code {swing} tap {tap}: pad levels {high:.3f}, {mid:.3f}, {low:.3f} V out of order")
        if abs(mid - vdd / 2) > 0.05 * vdd:
            raise ImpedanceError(f"code {swing} tap {tap}: middle level {mid:.3f} V is far from VDD/2")


def extremes(values):
    """Smallest and largest value with their keys; unequal values in either order give the same answer."""
    if not values:
        raise ImpedanceError("no impedance to compare")
    low = min(values, key=lambda key: (values[key], key))
    high = max(values, key=lambda key: (values[key], key))
    return (low, values[low]), (high, values[high])


def at_tap(result, tap):
    """Impedance of every measured code and level at a tap setting, clipped by the decoder as the logic
    would be."""
    return {(swing, level): result[name][0] for swing in range(1, 9) for level in LEVELS
            if (name := point_name(swing, codes.decode(swing, tap)[1], level)) in result}


def figures_of(result):
    figures = {}
    default = at_tap(result, DEFAULT_TAP)
    (_, low), (_, high) = extremes(default)
    figures["zout_min_ohm"] = low
    figures["zout_max_ohm"] = high
    figures["points"] = len(default)
    for tap in range(DEFAULT_TAP):
        (_, low), (_, high) = extremes(at_tap(result, tap))
        figures[f"zout_min_tap{tap}_ohm"] = low
        figures[f"zout_max_tap{tap}_ohm"] = high
    for (swing, level), value in default.items():
        figures[f"zout_code{swing}_{level}_ohm"] = value
    return figures


def measure(env):
    header, netlist, run_dir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()
    runner = spice.Runner(run_dir / "impedance_decks", slots=1)
    try:
        zq_pu, zq_pd, figures, _ = zq.calibrated_codes(header, netlist, run_dir, vdd, runner)
        selected = points()
        text, names = stage_deck(header, netlist, zq_pu, zq_pd, selected)
        runner.submit("stage", text)
        result = read_points(runner.wait("stage"), names, vdd)
        check_levels(result, selected, vdd)
        cpu = sum(runner.cpu.values())
    finally:
        runner.stop()
    figures.update(figures_of(result))
    figures["cpu_decks_s"] = cpu
    figures["wall_s"] = time.monotonic() - started
    return figures


def bench():
    from .__main__ import LaneError, environment

    try:
        figures = measure(environment())
    except (LaneError, ImpedanceError, zq.ZqError, spice.SpiceError, codes.CodeError, OSError, ValueError) as err:
        print(f"impedance: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
