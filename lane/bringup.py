"""The logic's bring-up on the slice model: one run of the compiled bring-up testbench and its figures."""

import os
import re
import subprocess
from pathlib import Path

from . import codes as lane_codes

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "sim" / "bringup" / "bringup_tb"
TIMEOUT_MARK = "bringup_tb: time-out"
LOG = "bringup.log"

FAILURE_BITS = ("zq_pull_up", "zq_pull_down", "trim_uck", "trim_lck", "trim_ucb", "trim_lcb", "zq_timeout",
                "offset_timeout", "delay_timeout", "threshold_timeout", "receive_timeout", "lock_failure",
                "no_code_clears", "map_timeout", "fifo_fault")

# every run prints these once; the per-code and user-word figures come on top
REQUIRED = ("bring_up_us", "bring_up_words", "bring_up_failures", *(f"status_{bit}" for bit in FAILURE_BITS),
            "second_pass", "cleared", "swing_code", "ffe_tap", "zq_pu", "zq_pd", "delay_code", "code_h", "code_l",
            "trim_uck", "trim_lck", "trim_ucb", "trim_lcb", "delay_moves", "fifo_occupancy_max", "delay_line_code",
            "monitor_failures")
USER = ("user_words_sent", "user_words_received", "user_word_errors", "user_code_errors")
CODE_FIGURE = re.compile(r"code([1-8])_(tap|cleared|height_upper_mv|height_lower_mv|width_upper_ui|width_lower_ui)")
FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
NUMBER = re.compile(r"-?\d+(\.\d+)?")


class BringupError(Exception):
    pass


class BringupTimeout(BringupError):
    """done was not asserted within the testbench's limit of words."""


def simulate(params_dir, run_dir, plusargs=(), binary=BINARY):
    """Runs the bring-up testbench; returns its output and the CPU seconds that it used."""
    binary = Path(binary)
    if not binary.is_file():
        raise BringupError(f"no bring-up testbench at {binary}; run make sim")
    for arg in plusargs:
        if not str(arg).startswith("+") or str(arg).startswith("+params="):
            raise BringupError(f"{arg!r} is not a plusarg the testbench takes")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / LOG
    with open(log, "w") as out:
        process = subprocess.Popen([str(binary), f"+params={Path(params_dir).resolve()}", *map(str, plusargs)],
                                   cwd=run_dir, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which RUSAGE_CHILDREN cannot split between parallel runs
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    if TIMEOUT_MARK in text:
        raise BringupTimeout(next(line for line in text.splitlines() if TIMEOUT_MARK in line))
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BringupError(f"bring-up testbench exited with {code}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def parse(text):
    """Figures of a bring-up run; a missing, repeated or garbled figure is an error.

    assertion_failures counts the logic's ASSERTION lines and every failed monitor of the testbench,
    which prints only its first few.
    """
    figures = {}
    logic_assertions = bench_lines = 0
    for line in text.splitlines():
        if "ASSERTION" in line:
            if "bringup_tb:" in line:
                bench_lines += 1
            else:
                logic_assertions += 1
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            if re.match(r"\s*[A-Za-z_]\w* =", line):
                raise BringupError(f"garbled figure line: {line!r}")
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise BringupError(f"{name} = {value} is not a number")
        if name in figures:
            raise BringupError(f"{name} printed twice")
        figures[name] = float(value) if "." in value else int(value)

    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise BringupError(f"bring-up output lacks {', '.join(missing)}")
    user = [name for name in USER if name in figures]
    if user and len(user) != len(USER):
        raise BringupError(f"bring-up output gives only some user-word figures: {', '.join(user)}")
    for name in figures:
        if name.startswith("code") and name not in ("code_h", "code_l") and not CODE_FIGURE.fullmatch(name):
            raise BringupError(f"unknown figure {name}")
    for code in range(1, 9):
        given = {m.group(2) for name in figures if (m := CODE_FIGURE.fullmatch(name)) and int(m.group(1)) == code}
        if given and not {"tap", "cleared", "width_upper_ui", "width_lower_ui"} <= given:
            raise BringupError(f"the record of swing code {code} is incomplete")
        if ("height_upper_mv" in given) != ("height_lower_mv" in given):
            raise BringupError(f"swing code {code} gives one eye height")
    if figures["monitor_failures"] < bench_lines:
        raise BringupError("the testbench printed more monitor failures than it counted")
    figures["assertion_failures"] = logic_assertions + figures["monitor_failures"]
    return figures


def run(params_dir, run_dir, plusargs=(), binary=BINARY):
    """Bring-up on a parameter folder: the figures, or an error for a failed or unfinished run."""
    text, _ = simulate(params_dir, run_dir, plusargs, binary)
    figures = parse(text)
    if figures["assertion_failures"]:
        raise BringupError(f"{figures['assertion_failures']} assertion failures in bring-up; "
                           f"see {Path(run_dir) / LOG}")
    return figures


def codes(figures):
    """The codes that bring-up loaded, for the transistor lane."""
    values = {}
    for name, field in lane_codes.REPORT_NAMES.items():
        value = figures[name]
        if not isinstance(value, int):
            raise lane_codes.CodeError(f"bring-up figure {name} = {value} is not an integer")
        values[field] = value
    return lane_codes.Codes(**values)


def scanned_codes(figures):
    """Swing codes that have a record, with their eye heights (mV, absent where the thresholds were
    not swept) and widths (UI)."""
    records = {}
    for name, value in figures.items():
        match = CODE_FIGURE.fullmatch(name)
        if match:
            records.setdefault(int(match.group(1)), {})[match.group(2)] = value
    return records


# SCAN TRACE
TRACE_FIELDS = ("word", "sweep", "code", "tap", "delay", "code_h", "code_l", "upper", "lower", "locked", "slip")
TRACE = re.compile(r"trace " + " ".join(f"{name} (\\d+)" for name in TRACE_FIELDS))
SWEEPS = ("first", "upper", "lower", "centred")
DWELL_WORDS = 128


def trace(text):
    """Scan points of a run with +trace, in the order measured; a garbled or out-of-order line is an error."""
    points = []
    for line in text.splitlines():
        if not line.startswith("trace"):
            continue
        match = TRACE.fullmatch(line.strip())
        if not match:
            raise BringupError(f"garbled trace line: {line!r}")
        point = dict(zip(TRACE_FIELDS, map(int, match.groups())))
        if point["sweep"] >= len(SWEEPS) or not 1 <= point["code"] <= 8:
            raise BringupError(f"trace line out of range: {line!r}")
        if points and point["word"] <= points[-1]["word"]:
            raise BringupError(f"trace line out of order: {line!r}")
        points.append(point)
    if not points:
        raise BringupError("the output holds no trace lines; run the testbench with +trace")
    return points


def scan(points, code, tap):
    """Points of each sweep of the last scan of a swing code at a tap, keyed by the names in SWEEPS.

    Alignment points have no dwell and finish within a few tens of words, so a point that ends fewer
    than DWELL_WORDS words after the one before it is left out. When the first delay sweep was
    repeated at the inner thresholds, only the repeat is kept, because it stands in for the first.
    """
    ends = [index for index, point in enumerate(points) if (point["code"], point["tap"]) == (code, tap)]
    if not ends:
        raise BringupError(f"the trace holds no scan of swing code {code} at tap {tap}")
    last = first = ends[-1]
    while first > 0 and (points[first - 1]["code"], points[first - 1]["tap"]) == (code, tap):
        first -= 1

    sweeps = {name: [] for name in SWEEPS}
    for index in range(first, last + 1):
        before = points[index - 1]["word"] if index > 0 else 0
        if points[index]["word"] - before >= DWELL_WORDS:
            sweeps[SWEEPS[points[index]["sweep"]]].append(points[index])
    if sweeps["first"]:
        start = (sweeps["first"][-1]["code_h"], sweeps["first"][-1]["code_l"])
        sweeps["first"] = [p for p in sweeps["first"] if (p["code_h"], p["code_l"]) == start]
    return sweeps
