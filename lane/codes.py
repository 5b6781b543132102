"""Codes of the transistor lane: what the bring-up hands over, and the interim codes used until it does."""

import re
from dataclasses import dataclass, fields

# INTERIM CODES
# Code 7 is the plan's expected selection at tt. Code 64 is mid range of the strobe delay, the
# starting point of the delay sweep. Zero trim because the lane has no mismatch. The ZQ codes come
# from a DC sweep of one driver slice at the corner (lane/zq.py) and the ladder codes from the eye
# centres of the channel's linear response (lane/linear.py), because the ISI of the open receiver
# pulls both centres about 30 mV towards the middle level at tt.
SWING_CODE = 7
TAP = 3                         # ffe_tap after reset
DELAY_CODE = 64
TRIM = 0
CAL = 0

SLICERS = ("uck", "lck", "ucb", "lcb")


class CodeError(ValueError):
    pass


@dataclass(frozen=True)
class Codes:
    swing_code: int             # 1..8
    tap: int                    # ffe_tap register, clipped by the swing decoder
    zq_pu: int                  # active high, the slice takes it inverted
    zq_pd: int
    delay_code: int
    code_h: int
    code_l: int
    trim_uck: int               # trim register code: sign, coarse count and fine count
    trim_lck: int
    trim_ucb: int
    trim_lcb: int

    def __post_init__(self):
        limits = {"swing_code": (1, 8), "tap": (0, 3), "zq_pu": (0, 127), "zq_pd": (0, 127),
                  "delay_code": (0, 127), "code_h": (0, 127), "code_l": (0, 127)}
        limits.update({f"trim_{name}": (0, 255) for name in SLICERS})
        for name, (low, high) in limits.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise CodeError(f"{name} must be an integer, not {value!r}")
            if not low <= value <= high:
                raise CodeError(f"{name} = {value} lies outside {low}..{high}")
        for name in SLICERS:
            trim_parts(getattr(self, f"trim_{name}"))

    @property
    def trims(self):
        return [getattr(self, f"trim_{name}") for name in SLICERS]


# BRING-UP REPORT
# The bring-up testbench prints its codes as "name = number" lines; ffe_tap is the tap.
REPORT_NAMES = {"swing_code": "swing_code", "ffe_tap": "tap", "zq_pu": "zq_pu", "zq_pd": "zq_pd",
                "delay_code": "delay_code", "code_h": "code_h", "code_l": "code_l",
                **{f"trim_{name}": f"trim_{name}" for name in SLICERS}}


def from_report(text):
    """Codes from the bring-up's printed lines; a code missing, repeated or not an integer is an error."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in REPORT_NAMES:
            continue
        name, value = match.groups()
        if name in found:
            raise CodeError(f"bring-up report gives {name} twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise CodeError(f"bring-up report: {name} = {value} is not an integer") from None
    missing = [name for name in REPORT_NAMES if name not in found]
    if missing:
        raise CodeError(f"bring-up report lacks {', '.join(missing)}")
    return Codes(**{REPORT_NAMES[name]: value for name, value in found.items()})


def as_report(codes):
    """The codes as the bring-up prints them."""
    names = {field: name for name, field in REPORT_NAMES.items()}
    return "".join(f"{names[f.name]} = {getattr(codes, f.name)}\n" for f in fields(codes))


# SWING DECODER
def decode(swing_code, tap):
    """Slices per half of the main and tap segments, and termination slices, for a swing code and tap.

    Codes 1 to 7 clip the tap to half the code; code 8 clips it to 3 and drops the termination.
    """
    if not 1 <= swing_code <= 8:
        raise CodeError("swing code runs from 1 to 8")
    if not 0 <= tap <= 3:
        raise CodeError("tap runs from 0 to 3")
    if swing_code == 8:
        return 14 - tap, tap, 0
    tap = min(tap, swing_code // 2)
    return 2 * swing_code - tap, tap, 15 - 2 * swing_code


def swing_enables(swing_code, tap=0):
    """Enables of the transistor slice: TX_400 to TX_50, FFE_400 and FFE_200, PT_800 to PT_100.

    Each list runs from the segment of fewest slices, as seg_en, tap_en and pt_en count them.
    """
    main, taps, termination = decode(swing_code, tap)
    return bits(main, 4), bits(taps, 2), bits(termination, 4)


def swing_fraction(swing_code):
    """Open-circuit swing at the receiver as a share of VDD, without a tap."""
    main, _, termination = decode(swing_code, 0)
    return main / (main + termination)


def tap_weight(swing_code, tap):
    """The post-cursor slices' share of the driving slices, the tap's c1 = -t/2k without its sign."""
    main, taps, _ = decode(swing_code, tap)
    return taps / (main + taps)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def line_code(delay_code):
    """Levels of the delay line's code pins: the fine bits as they are, the coarse bits in Gray code."""
    if not 0 <= delay_code <= 127:
        raise CodeError("the delay code runs from 0 to 127")
    coarse = delay_code >> 3
    return ((coarse ^ (coarse >> 1)) << 3) | (delay_code & 7)


# SLICER TRIM
# The trim register holds the sign (bit 7, set for a negative trim) and below it the coarse count
# times FINE_UNITS + 1 plus the fine count of each slicer, and the logic drives the slicer with its
# unit lines.
COARSE_UNITS = 13
FINE_UNITS = 8
TRIM_LINES = 1 + COARSE_UNITS + FINE_UNITS


def trim_code(negative, coarse, fine):
    if not 0 <= coarse <= COARSE_UNITS or not 0 <= fine <= FINE_UNITS:
        raise CodeError(f"trim {coarse}.{fine} lies outside {COARSE_UNITS} coarse and {FINE_UNITS} fine units")
    if negative and coarse == 0 and fine == 0:
        raise CodeError("a trim of no units is positive")
    return (128 if negative else 0) | coarse * (FINE_UNITS + 1) + fine


def trim_parts(code):
    """(negative, coarse count, fine count) of a trim register code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255:
        raise CodeError(f"trim code {code!r} is not eight bits")
    negative = bool(code & 128)
    coarse, fine = divmod(code & 127, FINE_UNITS + 1)
    trim_code(negative, coarse, fine)
    return negative, coarse, fine


def trim_lines(code):
    """Levels of a slicer's trim ports: the sign, then the coarse and the fine unit lines."""
    negative, coarse, fine = trim_parts(code)
    return ([int(negative)] + [int(k < coarse) for k in range(COARSE_UNITS)]
            + [int(k < fine) for k in range(FINE_UNITS)])
