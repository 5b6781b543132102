"""Synthetic slice folders for the logic bench, and what the logic must make of them."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lane import codes as lane_codes, pam3

UI_PS = 125.0
PERIOD = 254                    # PRBS7 symbols through 3b/2s
VDD_V = 0.665                   # the lowest supply, whose ladder step the selection rule counts
LADDER_STEP_MV = 0.4 * VDD_V * 1e3 / 128
CODES = 128

# bench timing: the first ck0 rising edge and the first wck rising edge
FIRST_SLOT_PS = 200.0 + 50.0
FIRST_STROBE_PS = 297.5

# selection rule and calibration of the logic
HEIGHT_MIN_STEPS = 35
WIDTH_NUMERATOR = 12
WIDTH_DENOMINATOR = 25
ZQ_START, ZQ_LOW, ZQ_HIGH = 64, 29, 127
COARSE_UNITS, FINE_UNITS = lane_codes.COARSE_UNITS, lane_codes.FINE_UNITS
TRIM_ROWS = 2 * (COARSE_UNITS + 1) * (FINE_UNITS + 1)


class CaseError(Exception):
    pass


# CHANNEL SHAPES
# Pulses are the response to a one-UI full-swing pulse on a 1 ps grid, made from a step response
# by subtracting the step one UI later; every shape ends at the full step, so the DC gain is one.
def ramp_step(t, edge_ps):
    return np.clip(t / edge_ps, 0.0, 1.0)


def pulse_from_step(step, length_ps):
    t = np.arange(length_ps, dtype=float)
    return step(t) - step(t - UI_PS)


def lossy_line(delay_ps=200.0, edge_ps=20.0, fast_ps=45.0, tail=0.12, slow_ps=400.0, length_ps=5000):
    """A fast pole for the line's loss and a weak slow one for its skin-effect tail, behind a flight delay."""
    def step(t):
        x = np.clip(t - delay_ps, 0.0, None)
        # the source ramp through both poles, taken as the mean of the step over the ramp
        result = np.zeros_like(x)
        for k in range(8):
            lag = np.clip(x - edge_ps * (k + 0.5) / 8, 0.0, None)
            result += 1 - (1 - tail) * np.exp(-lag / fast_ps) - tail * np.exp(-lag / slow_ps)
        return result / 8
    return pulse_from_step(step, length_ps)


def staircase(main, delay_ps=200.0, edge_ps=20.0, length_ps=1000):
    """A main cursor held flat over its UI and the rest of the step held flat over the next one."""
    def step(t):
        x = t - delay_ps
        return main * ramp_step(x, edge_ps) + (1 - main) * ramp_step(x - UI_PS, edge_ps)
    return pulse_from_step(step, length_ps)


def flat_tail(main, uis, delay_ps=200.0, edge_ps=20.0):
    """A main cursor held flat over its UI and the rest of the step in equal parts over the next uis
    UIs, so the eyes are flat across the UI and pulled towards the middle level."""
    def step(t):
        x = t - delay_ps
        rest = sum(ramp_step(x - UI_PS * j, edge_ps) for j in range(1, uis + 1)) / uis
        return main * ramp_step(x, edge_ps) + (1 - main) * rest
    return pulse_from_step(step, int(delay_ps + UI_PS * (uis + 3)))


def tailed(post, tail, slow_ps=400.0, delay_ps=200.0, edge_ps=20.0, length_ps=5000):
    """Fast edges, a flat first post-cursor post times the main one, and a slow tail of the given share."""
    def step(t):
        x = t - delay_ps
        near = (ramp_step(x, edge_ps) + post * ramp_step(x - UI_PS, edge_ps)) / (1 + post)
        far = 1 - np.exp(-np.clip(x - edge_ps / 2, 0.0, None) / slow_ps)
        return (1 - tail) * near + tail * far
    return pulse_from_step(step, length_ps)


# SYNTHETIC SLICE
@dataclass
class Slice:
    """A parameter folder of the slice model, made from equations."""
    pulse: np.ndarray                       # over VDD, 1 ps grid
    strobe_base_ps: float = 330.0           # wck edge to ck at delay code 0
    strobe_slope_ps: float = UI_PS / 64     # so a UI is 64 delay codes
    pull_up_scale: float = 0.997            # leg resistance over 800 ohm * 64 / code
    pull_down_scale: float = 0.999
    rzq_ohm: float = 200.0
    zq_offset_mv: float = 0.0
    tx_latency_ps: float = 150.0
    upper_sample_ps: float = 20.0
    lower_sample_ps: float = 30.0
    upper_aperture_ps: float = 4.0
    lower_aperture_ps: float = 6.0
    upper_resolve_ps: float = 40.0
    lower_resolve_ps: float = 50.0
    switch_overlap_ps: float = 60.0
    trim_reach_mv: float = None             # compressed trim tables that end near this offset

    # Each table is rounded as it is written, so the expectation sees the numbers the model reads.
    def legs(self):
        codes = np.arange(CODES)
        ideal = 800.0 * 64 / np.maximum(codes, 1)
        pull_up = np.round(np.where(codes > 0, ideal * self.pull_up_scale, 1e9), 4)
        pull_down = np.round(np.where(codes > 0, ideal * self.pull_down_scale, 1e9), 4)
        return pull_up, pull_down

    def ladder(self):
        codes = np.arange(CODES)
        return (np.round((0.5 + 0.4 * codes / 128) * VDD_V, 9),
                np.round((0.1 + 0.4 * codes / 128) * VDD_V, 9))

    def strobe(self):
        rise = np.round(self.strobe_base_ps + self.strobe_slope_ps * np.arange(CODES), 6)
        return rise, rise + UI_PS

    @staticmethod
    def trims():
        """Offsets per row of the trim table: 16 mV a coarse unit and 4 mV a fine one, so calibration
        leaves 0.1 mV on each type."""
        units = np.array([4 * coarse + fine for _, coarse, fine in trim_rows()], dtype=float)
        signed = np.where([negative for negative, _, _ in trim_rows()], -units, units)
        return np.round(4.0 * signed + 3.9, 3), np.round(4.0 * signed - 3.9, 3)

    def trim_tables(self):
        """The uniform tables, or with trim_reach_mv tables whose steps shrink towards the ends of
        the range like the transistors', steeper on the upper type's positive sign and the lower
        type's negative one, and each with a zero-code offset of its own."""
        if self.trim_reach_mv is None:
            return self.trims()
        units = np.array([4 * coarse + fine for _, coarse, fine in trim_rows()], dtype=float)
        negative = np.array([negative for negative, _, _ in trim_rows()])
        reach = np.where(negative, self.trim_reach_mv, 1.3 * self.trim_reach_mv)
        upper = np.where(negative, -1.0, 1.0) * reach * np.tanh(2.6 * units / reach) + 1.7
        reach = np.where(negative, 1.3 * self.trim_reach_mv, self.trim_reach_mv)
        lower = np.where(negative, -1.0, 1.0) * reach * np.tanh(2.6 * units / reach) - 2.3
        return np.round(upper, 3), np.round(lower, 3)

    def samples(self):
        return np.round(np.asarray(self.pulse, dtype=float) * VDD_V, 9)

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        model = {
            "vdd_v": VDD_V, **{f"tx_latency{k}_ps": self.tx_latency_ps for k in range(4)},
            "tx_edge_ps": 20.0, "agg_edge_ps": 40.0, "pulse_source_ohm": 26.67,
            "rzq_ohm": self.rzq_ohm, "zq_offset_mv": self.zq_offset_mv,
            "upper_sample_ps": self.upper_sample_ps, "lower_sample_ps": self.lower_sample_ps,
            "upper_aperture_ps": self.upper_aperture_ps, "lower_aperture_ps": self.lower_aperture_ps,
            "upper_resolve_ps": self.upper_resolve_ps, "lower_resolve_ps": self.lower_resolve_ps,
            "switch_overlap_ps": self.switch_overlap_ps,
        }
        (folder / "model.txt").write_text("".join(f"{key} {value:.6f}\n" for key, value in model.items()))
        table(folder / "legs.txt", *self.legs(), places=4)
        table(folder / "ladder.txt", *self.ladder(), places=9)
        table(folder / "strobe.txt", *self.strobe(), places=6)
        upper, lower = self.trim_tables()
        table(folder / "trim_upper.txt", upper, places=3)
        table(folder / "trim_lower.txt", lower, places=3)
        wave(folder / "pulse.txt", self.samples())
        # quiet aggressors, so that every eye here follows from the victim alone
        for name in ("fext1.txt", "fext2.txt"):
            wave(folder / name, np.zeros(400))
        return folder


def table(path, *columns, places):
    lines = [" ".join([str(code)] + [f"{column[code]:.{places}f}" for column in columns])
             for code in range(len(columns[0]))]
    Path(path).write_text("\n".join(lines) + "\n")


def wave(path, samples):
    Path(path).write_text("1.000 %d\n" % len(samples) + "".join(f"{v:.9f}\n" for v in samples))


# ZQ CALIBRATION
# The search of the logic against the replica: from code 64 one code at a time towards the
# comparator's change, once each way round, and the geometric mean of the two in half codes.
@dataclass
class Impedance:
    pull_up: int
    pull_down: int
    pull_up_failed: bool
    pull_down_failed: bool
    halves: tuple                           # half-code results: pull-up twice, pull-down twice

    def mismatch(self, legs):
        """Pull-up over pull-down conductance of the loaded codes, less one."""
        pull_up, pull_down = legs
        return pull_down[self.pull_down] / pull_up[self.pull_up] - 1


def replica_decision(step, swap, pull_up, pull_down, legs, rzq_ohm, offset_mv):
    """zq_cmp as the model computes it."""
    leg_up, leg_down = legs
    g_up = 4.0 / leg_up[pull_up]
    g_down = 4.0 / leg_down[pull_down] if step else 1.0 / rzq_ohm
    node = VDD_V * g_up / (g_up + g_down)
    plus, minus = (VDD_V / 2, node) if swap else (node, VDD_V / 2)
    return plus - minus + offset_mv * 1e-3 > 0


def zq_search(decide):
    """Half-code result of one search and whether it ran into an end."""
    code = ZQ_START
    raising = None
    while True:
        raise_code = decide(code)
        if raising is None:
            raising = raise_code
            code += 1 if raising else -1
        elif raise_code != raising:
            return (2 * (code - 1) + 1 if raising else 2 * code + 1), False
        elif code == (ZQ_HIGH if raising else ZQ_LOW):
            return 2 * code, True
        else:
            code += 1 if raising else -1


def geometric_code(first, second):
    return min(max((math.isqrt(first * second) + 1) // 2, ZQ_LOW), ZQ_HIGH)


def arithmetic_code(first, second):
    return min(max((first + second + 2) // 4, ZQ_LOW), ZQ_HIGH)


def zq_calibration(legs, rzq_ohm, offset_mv, mean=geometric_code):
    halves = []
    failed = []
    kept = []
    for step in (0, 1):
        results = []
        any_failed = False
        for swap in (0, 1):
            def decide(code, step=step, swap=swap):
                pull_up, pull_down = (code, ZQ_START) if step == 0 else (kept[0], code)
                cmp = replica_decision(step, swap, pull_up, pull_down, legs, rzq_ohm, offset_mv)
                return bool(cmp ^ swap ^ (1 - step))
            result, ran_out = zq_search(decide)
            results.append(result)
            any_failed |= ran_out
        halves += results
        failed.append(any_failed)
        kept.append(mean(*results))
    return Impedance(kept[0], kept[1], failed[0], failed[1], tuple(halves))


# OFFSET CALIBRATION
# The model's trim table has a row for each sign, coarse count and fine count, in that order.
def trim_rows():
    return [(negative, coarse, fine) for negative in (False, True) for coarse in range(COARSE_UNITS + 1)
            for fine in range(FINE_UNITS + 1)]


def trim_row(code):
    negative, coarse, fine = lane_codes.trim_parts(code)
    return ((COARSE_UNITS + 1 if negative else 0) + coarse) * (FINE_UNITS + 1) + fine


# The model decides alike on every cal cycle, so each count is all or nothing and the two trims
# around a change are always equally far from half; the logic then keeps the changed one. The
# coarse units step until the decision changes, and the fine units from one coarse unit below.
def trim_search(offsets_mv, added_mv=0.0):
    """The trim register code that the logic reaches and whether it ran out of range."""
    def high(negative, coarse, fine):
        if not negative or coarse or fine:
            code = lane_codes.trim_code(negative, coarse, fine)
        else:
            code = 0
        return offsets_mv[trim_row(code)] + added_mv < 0

    rising = high(False, 0, 0)
    negative = not rising
    coarse = 1
    while high(negative, coarse, 0) == rising and coarse < COARSE_UNITS:
        coarse += 1
    if high(negative, coarse, 0) != rising:
        coarse -= 1
    for fine in range(1, FINE_UNITS + 1):
        if high(negative, coarse, fine) != rising:
            return lane_codes.trim_code(negative, coarse, fine), False
    if coarse == COARSE_UNITS:
        return lane_codes.trim_code(negative, coarse, FINE_UNITS), True
    return lane_codes.trim_code(negative, coarse + 1, 0), False


def trim_offset(offsets_mv, code):
    return offsets_mv[trim_row(code)]


# DRIVER
def slices(code, tap):
    """Main, tap and termination slices of the swing decoder."""
    if code == 8:
        tap = min(tap, 3)
        return 14 - tap, tap, 0
    tap = min(tap, code // 2)
    return 2 * code - tap, tap, 15 - 2 * code


def symbol_weights(symbols, code, tap, pull_up, pull_down, legs):
    """V_n / VDD of every symbol, with the post-cursor rails from the symbol before."""
    main, taps, term = slices(code, tap)
    leg_up = 1.0 / legs[0][pull_up]
    leg_down = 1.0 / legs[1][pull_down]
    previous = np.roll(symbols, 1)
    up, dn = (symbols >= 0).astype(int), (symbols <= 0).astype(int)
    up_post, dn_post = (previous >= 0).astype(int), (previous <= 0).astype(int)
    ups = main * (up + 1 - dn) + taps * (1 - up_post + dn_post) + term
    downs = main * (1 - up + dn) + taps * (up_post + 1 - dn_post) + term
    g_up = ups * leg_up
    g_down = downs * leg_down
    return (VDD_V * g_up / (g_up + g_down)) / VDD_V


# SLICER INPUT
class Response:
    """A pulse as the model holds it: padded, averaged over an aperture and interpolated."""

    def __init__(self, samples, aperture_ps, widest_ps):
        pad = int(widest_ps / 2) + 2
        raw = np.concatenate([np.zeros(pad), samples, np.zeros(pad)])
        self.pad = pad
        self.size = len(raw)
        if aperture_ps > 0:
            area = np.concatenate([[0.0], np.cumsum((raw[:-1] + raw[1:]) / 2)])
            at = np.arange(self.size) - pad
            half = aperture_ps / 2
            self.grid = (self.integral(raw, area, at + half) - self.integral(raw, area, at - half)) / (2 * half)
        else:
            self.grid = raw

    def integral(self, raw, area, at_ps):
        x = at_ps + self.pad
        i = np.clip(np.floor(x).astype(int), 0, self.size - 2)
        f = x - i
        value = area[i] + f * (raw[i] + f * (raw[i + 1] - raw[i]) / 2)
        return np.where(x <= 0, 0.0, np.where(x >= self.size - 1, area[-1], value))

    def at(self, age_ps):
        x = np.asarray(age_ps, dtype=float) + self.pad
        i = np.clip(np.floor(x).astype(int), 0, self.size - 2)
        value = self.grid[i] + (x - i) * (self.grid[i + 1] - self.grid[i])
        return np.where((x <= 0) | (x >= self.size - 1), 0.0, value)


class Eyes:
    """The eyes that the logic measures on a synthetic slice, for a calibration result."""

    def __init__(self, slice_, pull_up, pull_down, upper_offset_mv, lower_offset_mv):
        self.slice = slice_
        self.legs = slice_.legs()
        self.pull_up, self.pull_down = pull_up, pull_down
        self.offset = (upper_offset_mv * 1e-3, lower_offset_mv * 1e-3)
        self.vrefh, self.vrefl = slice_.ladder()
        samples = slice_.samples()
        widest = max(slice_.upper_aperture_ps, slice_.lower_aperture_ps)
        self.views = (Response(samples, slice_.upper_aperture_ps, widest),
                      Response(samples, slice_.lower_aperture_ps, widest))
        self.symbols = pam3.prbs7_symbols(PERIOD).astype(int)
        self.reach = int(len(samples) / UI_PS) + 3
        self.offsets = np.arange(-3, self.reach + 1)
        rise, _ = slice_.strobe()
        # age of a sampled symbol at each delay code; the strobe edges come every two UI, and the
        # ckb edges half a strobe period after the ck edges take the symbols in between
        base = FIRST_STROBE_PS - FIRST_SLOT_PS - slice_.tx_latency_ps
        self.ages = (base + rise + slice_.upper_sample_ps, base + rise + slice_.lower_sample_ps)
        self.cache = {}

    def cursors(self, eye):
        """Cursors at every delay code: cursor j is the response to the symbol j UI before the
        decided one, and the decided symbol is the one whose response is largest."""
        view = self.views[eye]
        shifts = np.arange(-8, self.reach + 8)
        main = shifts[np.argmax(view.at(self.ages[0][:, None] + UI_PS * shifts[None, :]), axis=1)]
        own = self.ages[eye] + UI_PS * main
        return view.at(own[:, None] + UI_PS * self.offsets[None, :])

    def inputs(self, code, tap):
        """Slicer inputs of every symbol of the period at every delay code, upper and lower."""
        key = (code, tap)
        if key not in self.cache:
            weights = symbol_weights(self.symbols, code, tap, self.pull_up, self.pull_down, self.legs)
            rolled = np.stack([np.roll(weights, int(shift)) for shift in self.offsets])
            self.cache[key] = (self.cursors(0) @ rolled, self.cursors(1) @ rolled)
        return self.cache[key]

    # eye open at a threshold: every symbol's bit right with the slicer's decision v - vref > offset
    def upper_open(self, v, vref):
        high = self.symbols == 1
        return (np.all(v[..., high] - vref > self.offset[0], axis=-1) &
                np.all(v[..., ~high] - vref <= self.offset[0], axis=-1))

    def lower_open(self, v, vref):
        high = self.symbols >= 0
        return (np.all(v[..., high] - vref > self.offset[1], axis=-1) &
                np.all(v[..., ~high] - vref <= self.offset[1], axis=-1))


# EYE ANALYSIS
# Independent of the logic's procedure: the eyes at the sampling point that suits the rule best,
# counted as the selection rule counts them, with one code fewer than is open.
def runs(flags):
    """Open runs as (start, length), in order."""
    found, start = [], None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            found.append((start, index - start))
            start = None
    return found


def longest(flags, bounded=False):
    """The longest open run, optionally only among runs that neither touch code 0 nor code 127."""
    candidates = [(start, length) for start, length in runs(flags)
                  if not bounded or (start > 0 and start + length < len(flags))]
    return max(candidates, key=lambda run: run[1], default=(0, 0))


def steps(length):
    return max(length - 1, 0)


@dataclass
class Eye:
    height_upper: int               # ladder steps
    height_lower: int
    width_upper: float              # UI
    width_lower: float
    delay: int = 0                  # where the eye was taken

    @property
    def height(self):
        return min(self.height_upper, self.height_lower)

    @property
    def width(self):
        return min(self.width_upper, self.width_lower)

    @property
    def clears(self):
        return self.height >= HEIGHT_MIN_STEPS and self.width >= WIDTH_NUMERATOR / WIDTH_DENOMINATOR

    @property
    def margin(self):
        """Worse of the height margin in ladder steps and the width margin in 1/64 UI."""
        return min(self.height - HEIGHT_MIN_STEPS, (self.width - WIDTH_NUMERATOR / WIDTH_DENOMINATOR) * 64)


def grids(eyes, code, tap):
    """Open flags of both eyes over delay code (rows) and threshold code (columns)."""
    upper, lower = eyes.inputs(code, tap)
    return (eyes.upper_open(upper[:, None, :], eyes.vrefh[None, :, None]),
            eyes.lower_open(lower[:, None, :], eyes.vrefl[None, :, None]))


def eye(eyes, code, tap):
    """The eye at the sampling point that suits the rule best: at a delay code, each eye's height is
    its widest run of open thresholds, and its width the run of open delay codes through that delay
    at the middle of the height run."""
    period = UI_PS / eyes.slice.strobe_slope_ps
    best = None
    for delay in range(CODES):
        heights, widths = [], []
        for grid in grids_cached(eyes, code, tap):
            start, length = longest(grid[delay])
            heights.append(steps(length))
            run = containing(grid[:, start + (length - 1) // 2], delay, ends_are_edges=False) if length else (0, 0)
            widths.append(steps(run[1]) / period)
        candidate = Eye(heights[0], heights[1], widths[0], widths[1], delay)
        if best is None or candidate.margin > best.margin:
            best = candidate
    return best


def bounds(eyes, code, tap):
    """The largest height at any delay code and the largest width at any threshold, per eye."""
    period = UI_PS / eyes.slice.strobe_slope_ps
    both = grids_cached(eyes, code, tap)
    heights = [max(steps(longest(grid[delay])[1]) for delay in range(CODES)) for grid in both]
    widths = [max(steps(longest(grid[:, threshold], bounded=True)[1]) for threshold in range(CODES)) / period
              for grid in both]
    return Eye(heights[0], heights[1], widths[0], widths[1])


def joint_runs(eyes, code, tap, code_h):
    """Runs of delay codes where both eyes are open, at code_h and at the vrefl code as far below
    VDD/2 (vrefl's code 128 would be VDD/2)."""
    upper, lower = grids_cached(eyes, code, tap)
    return runs(upper[:, code_h] & lower[:, CODES - code_h])


def grids_cached(eyes, code, tap):
    key = ("grids", code, tap)
    if key not in eyes.cache:
        eyes.cache[key] = grids(eyes, code, tap)
    return eyes.cache[key]


def eye_centre(eyes, code, tap):
    """Delay code at the middle of the run where both eyes are open, at the sampling point of eye()
    with each threshold at the middle of its eye."""
    upper, lower = grids_cached(eyes, code, tap)
    delay = eye(eyes, code, tap).delay
    start_h, length_h = longest(upper[delay])
    start_l, length_l = longest(lower[delay])
    if not (length_h and length_l):
        raise CaseError(f"code {code} tap {tap} has no open eye")
    both = upper[:, start_h + (length_h - 1) // 2] & lower[:, start_l + (length_l - 1) // 2]
    start, length = containing(both, delay, ends_are_edges=False)
    if not length:
        raise CaseError(f"code {code} tap {tap} has no whole eye in the delay range")
    return start + (length - 1) / 2


@dataclass
class Centring:
    """Where the loaded codes sit in the eye of the loaded swing code."""
    inside: bool                    # both eyes open at the loaded delay and thresholds
    delay_run: tuple                # run of delay codes open in both eyes at the loaded thresholds
    upper_run: tuple                # runs of threshold codes open at the loaded delay
    lower_run: tuple

    @staticmethod
    def error(run, code):
        """Distance from the middle of its run, over the run's length; 1 when outside or cut by an end."""
        start, length = run
        if not length or not start <= code < start + length:
            return 1.0
        return abs(code - (start + (length - 1) / 2)) / length

    def worst(self, delay, code_h, code_l):
        return max(self.error(self.delay_run, delay), self.error(self.upper_run, code_h),
                   self.error(self.lower_run, code_l))


def containing(flags, code, ends_are_edges):
    for start, length in runs(flags):
        if start <= code < start + length:
            cut = start == 0 or start + length == len(flags)
            return (start, length) if ends_are_edges or not cut else (0, 0)
    return (0, 0)


def centring(eyes, code, tap, delay, code_h, code_l):
    upper, lower = grids_cached(eyes, code, tap)
    return Centring(bool(upper[delay, code_h] and lower[delay, code_l]),
                    containing(upper[:, code_h] & lower[:, code_l], delay, ends_are_edges=False),
                    containing(upper[delay], code_h, ends_are_edges=True),
                    containing(lower[delay], code_l, ends_are_edges=True))


def edge_margin_mv(eyes, code, tap, delay):
    """Least distance of any eye edge (offset included) from a ladder code at one delay code."""
    upper, lower = eyes.inputs(code, tap)
    symbols = eyes.symbols
    edges_h = [upper[delay][symbols == 1].min() - eyes.offset[0], upper[delay][symbols <= 0].max() - eyes.offset[0]]
    edges_l = [lower[delay][symbols >= 0].min() - eyes.offset[1], lower[delay][symbols < 0].max() - eyes.offset[1]]
    return 1e3 * min([np.abs(eyes.vrefh - edge).min() for edge in edges_h] +
                     [np.abs(eyes.vrefl - edge).min() for edge in edges_l])


# START THRESHOLDS
# vrefh ladder codes of the logic's first delay sweep: the ideal eye centre of each code at its
# clipped tap, and three quarters of that distance from VDD/2 for the repeat.
def nominal_h(code, tap):
    if code == 8:
        return (40 * (14 - min(tap, 3)) + 3) // 7
    return (16 * (2 * code - min(tap, code // 2)) + 1) // 3


def inner_h(code, tap):
    return (3 * nominal_h(code, tap) + 2) // 4


# CALIBRATION AND SELECTION
@dataclass
class Calibration:
    impedance: Impedance
    trims: dict
    eyes: Eyes
    residuals: dict = None                  # mV, each slicer's offset at its trim


def calibrate(slice_, rzq_ohm=None, zq_offset_mv=None, slicer_offsets_mv=None):
    """The ZQ codes and trims that calibration must reach, and the eyes that follow from them.

    slicer_offsets_mv: each slicer's own offset on top of its type's table, {name: mV}."""
    legs = slice_.legs()
    impedance = zq_calibration(legs, slice_.rzq_ohm if rzq_ohm is None else rzq_ohm,
                               slice_.zq_offset_mv if zq_offset_mv is None else zq_offset_mv)
    upper_table, lower_table = slice_.trim_tables()
    added = slicer_offsets_mv or {}
    trims, residuals = {}, {}
    for name, offsets in (("uck", upper_table), ("lck", lower_table), ("ucb", upper_table), ("lcb", lower_table)):
        trim, failed = trim_search(offsets, added.get(name, 0.0))
        if failed:
            raise CaseError(f"the trim table leaves slicer {name} at its end")
        trims[name] = trim
        residuals[name] = trim_offset(offsets, trim) + added.get(name, 0.0)
    eyes = Eyes(slice_, impedance.pull_up, impedance.pull_down, residuals["uck"], residuals["lck"])
    return Calibration(impedance, trims, eyes, residuals)


@dataclass
class Selection:
    code: int
    tap: int
    second_pass: bool
    cleared: bool


def select(eyes, ffe_tap=3, ffe_tap_retry=2):
    """The lowest code whose eyes clear the rule at ffe_tap, else codes 6 to 8 at ffe_tap_retry."""
    for code in range(1, 9):
        if eye(eyes, code, ffe_tap).clears:
            return Selection(code, ffe_tap, False, True)
    if ffe_tap_retry != ffe_tap:
        for code in range(6, 9):
            if eye(eyes, code, ffe_tap_retry).clears:
                return Selection(code, ffe_tap_retry, True, True)
    return Selection(8, ffe_tap_retry, ffe_tap_retry != ffe_tap, False)


def placed(slice_, code, tap, target, calibration):
    """The slice with its strobe table shifted so that the eye centre of a code falls on a delay code."""
    centre = eye_centre(calibration.eyes, code, tap)
    shift = (centre - target) * slice_.strobe_slope_ps
    moved = replace(slice_, strobe_base_ps=slice_.strobe_base_ps + shift)
    if moved.strobe_base_ps < 100:
        moved = replace(moved, strobe_base_ps=moved.strobe_base_ps + 2 * UI_PS)
    return moved


# ERROR MAP
# The logic's map visits every threshold of one eye at a delay, with the checker aligned on that
# eye. The model has no noise, and a dwell of 128 words holds every symbol of the PRBS7 period
# eight times, so a point one delay code and one ladder code inside the synthetic eye must be clean
# and one code outside must have errors.
MAP_MARGIN = 1                  # delay and ladder codes
INSIDE, OUTSIDE, EDGE = "inside", "outside", "edge"


@dataclass(frozen=True)
class MapPoint:
    eye: int                        # 0 upper, 1 lower
    delay: int
    threshold: int
    errors: int


def map_order(delay_step, threshold_step):
    """(eye, delay, threshold) of every point of the map, in the order that the logic visits them."""
    if not (1 <= delay_step < CODES and 1 <= threshold_step < CODES):
        raise CaseError(f"map steps {delay_step} and {threshold_step} are outside 1 to {CODES - 1}")
    return [(eye, delay, threshold) for delay in range(0, CODES, delay_step) for eye in (0, 1)
            for threshold in range(0, CODES, threshold_step)]


def depth(grid, delay, threshold, value):
    """Codes from a cell to the nearest cell of the other value, less one, in the larger of the
    delay and ladder distances: 0 at an edge, and -1 where the cell itself has the other value."""
    if bool(grid[delay, threshold]) != value:
        return -1
    rows, columns = np.nonzero(grid != value)
    if not len(rows):
        return CODES
    return int(np.min(np.maximum(np.abs(rows - delay), np.abs(columns - threshold)))) - 1


@dataclass
class MapVerdict:
    point: MapPoint
    claim: str                      # INSIDE, OUTSIDE or EDGE
    depth: int                      # codes past the margin's edge, where the claim is INSIDE or OUTSIDE

    @property
    def disagrees(self):
        return (self.claim == INSIDE and self.point.errors > 0) or (self.claim == OUTSIDE and self.point.errors == 0)


def judge_point(point, grids_):
    """What the synthetic eye of its own side says of one map point."""
    grid = grids_[point.eye]
    outside = depth(grid, point.delay, point.threshold, False)
    if outside >= MAP_MARGIN:
        return MapVerdict(point, OUTSIDE, outside)
    inside = depth(grid, point.delay, point.threshold, True)
    if inside < MAP_MARGIN:
        return MapVerdict(point, EDGE, 0)
    return MapVerdict(point, INSIDE, inside)


@dataclass
class MapResult:
    verdicts: list
    missing: list                   # (eye, delay, threshold) asked for and not read
    extra: list                     # read and not asked for, or read twice

    def count(self, claim, with_errors=None):
        return sum(v.claim == claim and (with_errors is None or (v.point.errors > 0) == with_errors)
                   for v in self.verdicts)

    @property
    def disagreements(self):
        return [v for v in self.verdicts if v.disagrees]

    @property
    def worst(self):
        """The disagreement deepest inside or outside its eye, the first in map order on a tie."""
        return min(self.disagreements, default=None,
                   key=lambda v: (-v.depth, v.point.delay, v.point.eye, v.point.threshold))

    def crossings(self, eye):
        """Whether the claims of one eye run outside, inside, outside along some delay and along
        some threshold, so the map crosses both edges of that eye both ways."""
        claims = {(v.point.delay, v.point.threshold): v.claim for v in self.verdicts if v.point.eye == eye}
        delays = sorted({delay for delay, _ in claims})
        thresholds = sorted({threshold for _, threshold in claims})

        def crossed(line):
            inside = [index for index, claim in enumerate(line) if claim == INSIDE]
            return bool(inside) and OUTSIDE in line[:inside[0]] and OUTSIDE in line[inside[-1] + 1:]

        along_threshold = any(crossed([claims.get((d, t)) for t in thresholds]) for d in delays)
        along_delay = any(crossed([claims.get((d, t)) for d in delays]) for t in thresholds)
        return along_threshold, along_delay


def judge_map(points, eyes, code, tap, delay_step, threshold_step):
    """Every point of a map read from the logic against the synthetic eyes of the loaded code, with
    the points asked for and not read, and those read that were not asked for or read twice."""
    asked = map_order(delay_step, threshold_step)
    wanted = set(asked)
    seen, extra, verdicts = set(), [], []
    grids_ = grids_cached(eyes, code, tap)
    for point in points:
        key = (point.eye, point.delay, point.threshold)
        if key not in wanted or key in seen:
            extra.append(key)
            continue
        seen.add(key)
        verdicts.append(judge_point(point, grids_))
    return MapResult(verdicts, [key for key in asked if key not in seen], extra)
