"""Logic bench: bring-up of the RTL on the slice model over synthetic slices, and the reset test."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.logic import cases                       # noqa: E402
from lane import bringup                              # noqa: E402

RESET_IMAGE = ROOT / "build" / "sim" / "reset" / "reset_tb.vvp"
BRING_UP_LIMIT_US = 500.0
FIFO_DEPTH = 8
CENTRE_TOLERANCE = 0.25         # loaded code from the middle of its open run, over the run's length
RECORD_SLACK_CODES = 4          # delay codes
MISMATCH_LIMIT = 0.02
# Four slicers with offsets of their own on compressed trim tables; each must end within one fine
# unit of its table at the start of the range, where the units are largest.
SLICER_OFFSETS_MV = {"uck": 41.3, "lck": -57.8, "ucb": -23.6, "lcb": 12.9}
USER_WORDS = 300
SIMULATIONS = 2                 # at a time
TAP_ZERO = ("+ffe_tap=0", "+ffe_tap_retry=0")
MAP_DELAY_STEP = 4              # 16 points a UI
MAP_THRESHOLD_STEP = 4
MAP_WORDS_PER_POINT = 300       # testbench limit; a point takes about 170


class BenchError(Exception):
    pass


# RUNS
# One simulation each. Unless a run is about the tap, the start thresholds or the error map, it runs
# at tap 0 on a channel with little ISI, where the ideal thresholds that the delay sweep starts from
# sit at the eye centres. The map runs on the lossy line, whose eyes close inside both the delay and
# the ladder range.
@dataclass
class Run:
    name: str
    slice: cases.Slice
    plusargs: tuple = ()
    rzq_ohm: float = None           # knobs, for the expectation
    zq_offset_mv: float = None
    slicer_offsets_mv: dict = None
    ffe_tap: int = 3
    ffe_tap_retry: int = 2
    map_steps: tuple = None         # delay and threshold step of the error map

    # filled in by the bench
    calibration: cases.Calibration = None
    selection: cases.Selection = None
    figures: dict = None
    timed_out: str = None
    cpu_s: float = 0.0
    output: str = None
    error_map: cases.MapResult = None


def clean(main=0.985):
    return cases.Slice(cases.staircase(main))


def tap_zero(name, slice_, *plusargs, **knobs):
    return Run(name, slice_, TAP_ZERO + plusargs, ffe_tap=0, ffe_tap_retry=0, **knobs)


def mapped(name, slice_, delay_step, threshold_step):
    limit = MAP_WORDS_PER_POINT * len(cases.map_order(delay_step, threshold_step))
    return Run(name, slice_, (f"+map_delay_step={delay_step}", f"+map_threshold_step={threshold_step}",
                              f"+map_limit_words={limit}"), map_steps=(delay_step, threshold_step))


def runs():
    return [
        Run("normal", cases.Slice(cases.lossy_line(fast_ps=45, tail=0.2, slow_ps=600))),
        mapped("map", cases.Slice(cases.lossy_line(fast_ps=45, tail=0.2, slow_ps=600)), MAP_DELAY_STEP,
               MAP_THRESHOLD_STEP),
        tap_zero("zq_low", clean(), "+rzq_ohm=60", rzq_ohm=60),
        tap_zero("zq_high", clean(), "+rzq_ohm=900", rzq_ohm=900),
        tap_zero("half_period", clean()),
        tap_zero("user", clean(), f"+user_words={USER_WORDS}"),
        tap_zero("zq_offset_plus", clean(), "+zq_offset_mv=40", zq_offset_mv=40),
        tap_zero("zq_offset_minus", clean(), "+zq_offset_mv=-40", zq_offset_mv=-40),
        tap_zero("boundary_above", clean(0.9474)),
        tap_zero("boundary_below", clean(0.9406)),
        tap_zero("slip", clean(), "+slip_on_delay", f"+user_words={USER_WORDS}"),
        tap_zero("start_wide", clean()),
        tap_zero("start_narrow", cases.Slice(cases.staircase(0.985, edge_ps=105.0))),
        Run("second_pass", cases.Slice(cases.tailed(-0.09, 0.05, slow_ps=400.0))),
        tap_zero("inner", cases.Slice(cases.flat_tail(0.665, 13))),
        tap_zero("trim_mismatch", replace(clean(), trim_reach_mv=110.0),
                 *(f"+slicer_offset_mv_{name}={mv}" for name, mv in SLICER_OFFSETS_MV.items()),
                 slicer_offsets_mv=SLICER_OFFSETS_MV),
    ]


# Strobe tables are shifted so that an eye centre falls on a given delay code: half a strobe
# period (64 codes) from code 127 where every delay sweep leaves the line, or on code 0.
PLACED = {"half_period": 63, "start_wide": 0, "start_narrow": 0}


def prepare(run, folder):
    run.calibration = cases.calibrate(run.slice, run.rzq_ohm, run.zq_offset_mv, run.slicer_offsets_mv)
    run.selection = cases.select(run.calibration.eyes, run.ffe_tap, run.ffe_tap_retry)
    if run.name in PLACED:
        run.slice = cases.placed(run.slice, run.selection.code, run.selection.tap, PLACED[run.name],
                                 run.calibration)
        run.calibration = cases.calibrate(run.slice, run.rzq_ohm, run.zq_offset_mv, run.slicer_offsets_mv)
        run.selection = cases.select(run.calibration.eyes, run.ffe_tap, run.ffe_tap_retry)
    run.slice.write(folder)


def simulate(run, folder, run_dir):
    try:
        text, run.cpu_s = bringup.simulate(folder, run_dir, run.plusargs)
    except bringup.BringupTimeout as timeout:
        run.timed_out = str(timeout)
        return
    run.output = text
    run.figures = bringup.parse(text)


# CHECKS
# Each returns the problems found; a case passes when there are none.
def steps(mv):
    return round(mv / cases.LADDER_STEP_MV)


def finished(run):
    """What every run must show: done within the limit, no assertion, the calibration that the
    slice calls for, and the delay line on the loaded code."""
    if run.timed_out:
        return [run.timed_out]
    f = run.figures
    impedance = run.calibration.impedance
    problems = []
    if f["assertion_failures"]:
        problems.append(f"{f['assertion_failures']} assertion failures")
    if f["bring_up_us"] > BRING_UP_LIMIT_US:
        problems.append(f"bring-up took {f['bring_up_us']} us")
    if (f["zq_pu"], f["zq_pd"]) != (impedance.pull_up, impedance.pull_down):
        problems.append(f"ZQ codes {f['zq_pu']}/{f['zq_pd']}, expected {impedance.pull_up}/{impedance.pull_down}")
    if (f["status_zq_pull_up"], f["status_zq_pull_down"]) != (impedance.pull_up_failed, impedance.pull_down_failed):
        problems.append("ZQ failure bits differ from the search's outcome")
    trims = {name: f[f"trim_{name}"] for name in ("uck", "lck", "ucb", "lcb")}
    if trims != run.calibration.trims:
        problems.append(f"trims {trims}, expected {run.calibration.trims}")
    if f["delay_line_code"] != f["delay_code"]:
        problems.append(f"delay line on code {f['delay_line_code']} with {f['delay_code']} loaded")
    return problems


def selected(run):
    """The lowest code that clears the rule on the synthetic eyes, loaded near its eye centre."""
    problems = finished(run)
    if run.timed_out:
        return problems
    f = run.figures
    want = run.selection
    got = (f["swing_code"], f["ffe_tap"], f["second_pass"], f["cleared"])
    if got != (want.code, want.tap, int(want.second_pass), int(want.cleared)):
        problems.append(f"selected code {got[0]} tap {got[1]} (second pass {got[2]}, cleared {got[3]}), "
                        f"expected code {want.code} tap {want.tap} (second pass {int(want.second_pass)})")
        return problems
    bits = [bit for bit in bringup.FAILURE_BITS if f[f"status_{bit}"]]
    if bits:
        problems.append(f"failure bits {', '.join(bits)}")

    eyes = run.calibration.eyes
    centring = cases.centring(eyes, want.code, want.tap, f["delay_code"], f["code_h"], f["code_l"])
    error = centring.worst(f["delay_code"], f["code_h"], f["code_l"])
    if not centring.inside or error > CENTRE_TOLERANCE:
        problems.append(f"loaded delay {f['delay_code']} and thresholds {f['code_h']}/{f['code_l']} lie "
                        f"{error:.2f} of their runs from the eye centre (runs {centring.delay_run}, "
                        f"{centring.upper_run}, {centring.lower_run})")
    return problems


def plausible_records(run):
    """Eye records of every scanned code against the synthetic eyes: never higher or wider than the
    eye itself, give or take the alignment that the checker may find at an eye's edge."""
    problems = []
    if run.timed_out:
        return problems
    eyes = run.calibration.eyes
    slack = RECORD_SLACK_CODES * eyes.slice.strobe_slope_ps / cases.UI_PS
    for code, record in sorted(bringup.scanned_codes(run.figures).items()):
        truth = cases.bounds(eyes, code, record["tap"])
        widths = (record["width_upper_ui"], record["width_lower_ui"])
        if max(widths) > 1 or widths[0] > truth.width_upper + slack or widths[1] > truth.width_lower + slack:
            problems.append(f"{run.name}: code {code} widths {widths[0]:.3f}/{widths[1]:.3f} UI, "
                            f"the eye {truth.width_upper:.3f}/{truth.width_lower:.3f}")
        if "height_upper_mv" in record:
            heights = (steps(record["height_upper_mv"]), steps(record["height_lower_mv"]))
            if heights[0] > truth.height_upper + 1 or heights[1] > truth.height_lower + 1:
                problems.append(f"{run.name}: code {code} heights {heights[0]}/{heights[1]} steps, "
                                f"the eye {truth.height_upper}/{truth.height_lower}")
    return problems


def check_normal(run, runs_by_name):
    return selected(run)


def check_zq_range(run, runs_by_name):
    problems = []
    for name, end in (("zq_low", cases.ZQ_HIGH), ("zq_high", cases.ZQ_LOW)):
        case = runs_by_name[name]
        problems += [f"{name}: {p}" for p in finished(case)]
        if not case.timed_out and (not case.figures["status_zq_pull_up"] or case.figures["zq_pu"] != end):
            problems.append(f"{name}: pull-up at {case.figures['zq_pu']} without its failure bit")
    return problems


def check_half_period(run, runs_by_name):
    problems = selected(run)
    if not run.timed_out:
        jump_ps = (127 - run.figures["delay_code"]) * run.slice.strobe_slope_ps
        if abs(jump_ps - cases.UI_PS) > 4 * run.slice.strobe_slope_ps:
            problems.append(f"the move from code 127 to the loaded code spans {jump_ps:.1f} ps, not half a period")
    return problems


def check_user_words(run, runs_by_name):
    problems = selected(run)
    if not run.timed_out:
        f = run.figures
        if f.get("user_words_sent") != USER_WORDS or f["user_words_received"] < USER_WORDS or \
                f["user_word_errors"] or f["user_code_errors"]:
            problems.append(f"user words: {f.get('user_words_sent')} sent, {f.get('user_words_received')} received, "
                            f"{f.get('user_word_errors')} wrong, {f.get('user_code_errors')} code errors")
    return problems


def check_fifo(run, runs_by_name):
    problems = finished(run)
    if not run.timed_out:
        f = run.figures
        if f["fifo_occupancy_max"] > FIFO_DEPTH or f["status_fifo_fault"]:
            problems.append(f"FIFO occupancy up to {f['fifo_occupancy_max']}, fault bit {f['status_fifo_fault']}")
        if f["delay_moves"] < 100:
            problems.append(f"only {f['delay_moves']} delay changes in the scan")
    return problems


def check_zq_offset(run, runs_by_name):
    problems = []
    legs = run.slice.legs()
    for name in ("zq_offset_plus", "zq_offset_minus"):
        offset = runs_by_name[name]
        problems += [f"{name}: {p}" for p in selected(offset)]
        if offset.timed_out:
            continue
        loaded = cases.Impedance(offset.figures["zq_pu"], offset.figures["zq_pd"], False, False, ())
        if abs(loaded.mismatch(legs)) > MISMATCH_LIMIT:
            problems.append(f"{name}: pull-up to pull-down mismatch {100 * loaded.mismatch(legs):.2f}%")
    return problems


def check_boundary(run, runs_by_name):
    problems = []
    for name, heights, chosen in (("boundary_above", 35, 2), ("boundary_below", 34, 3)):
        case = runs_by_name[name]
        problems += [f"{name}: {p}" for p in selected(case)]
        if case.timed_out:
            continue
        record = bringup.scanned_codes(case.figures).get(2, {})
        got = (steps(record.get("height_upper_mv", -1)), steps(record.get("height_lower_mv", -1)))
        if got != (heights, heights) or case.figures["swing_code"] != chosen:
            problems.append(f"{name}: code 2 measured {got} steps, code {case.figures['swing_code']} selected")
    return problems


def check_slip(run, runs_by_name):
    return check_user_words(run, runs_by_name)


def check_start_inside(run, runs_by_name):
    problems = []
    for name in ("start_wide", "start_narrow"):
        case = runs_by_name[name]
        problems += [f"{name}: {p}" for p in selected(case)]
    return problems


def check_trim_mismatch(run, runs_by_name):
    """Each slicer's residual after trim, from the trims that the logic reports, against the fine
    unit of its table at zero code."""
    problems = finished(run)
    if run.timed_out:
        return problems
    f = run.figures
    bits = [f"trim_{name}" for name in SLICER_OFFSETS_MV if f[f"status_trim_{name}"]]
    if bits:
        problems.append(f"failure bits {', '.join(bits)}")
    upper, lower = run.slice.trim_tables()
    for name, table in (("uck", upper), ("lck", lower), ("ucb", upper), ("lcb", lower)):
        fine_unit = abs(cases.trim_offset(table, 1) - cases.trim_offset(table, 0))
        try:
            residual = cases.trim_offset(table, f[f"trim_{name}"]) + run.slicer_offsets_mv[name]
        except (cases.lane_codes.CodeError, IndexError):
            problems.append(f"{name}: the logic reports trim code {f[f'trim_{name}']}")
            continue
        if abs(residual) > fine_unit:
            problems.append(f"{name}: {residual:.2f} mV after trim, more than the {fine_unit:.2f} mV fine unit")
    return problems


# ERROR MAP
MAP_LINE = re.compile(r"map point eye (\d+) delay (\d+) threshold (\d+) errors (\d+)")
MAP_FIGURES = ("map_points", "map_words", "map_done", "map_busy", "map_failures", "map_delay_code", "map_code_h",
               "map_code_l")
EYE_NAMES = ("upper", "lower")


def map_points(text):
    """Map points in the order popped; a garbled or out-of-range point line is an error."""
    points = []
    for line in text.splitlines():
        if line.split()[:1] != ["map"]:
            continue
        match = MAP_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled map line: {line!r}")
        eye, delay, threshold, errors = map(int, match.groups())
        if eye > 1 or delay >= cases.CODES or threshold >= cases.CODES or errors > 0xFFF:
            raise BenchError(f"map line out of range: {line!r}")
        points.append(cases.MapPoint(eye, delay, threshold, errors))
    return points


def describe(verdict):
    point = verdict.point
    where = f"{EYE_NAMES[point.eye]} eye at delay {point.delay} threshold {point.threshold}"
    if verdict.claim == cases.INSIDE:
        return f"{where}, {verdict.depth} codes inside the margin, has {point.errors} errors"
    return f"{where}, {verdict.depth} codes outside the margin, has no error"


def map_problems(result):
    problems = []
    if result.missing:
        problems.append(f"{len(result.missing)} map points asked for and not read, the first {result.missing[0]}")
    if result.extra:
        problems.append(f"{len(result.extra)} map points read that were not asked for or read twice, "
                        f"the first {result.extra[0]}")
    if result.disagreements:
        problems.append(f"{len(result.disagreements)} map points disagree with the eye, the worst: "
                        f"{describe(result.worst)}")
    for eye, name in enumerate(EYE_NAMES):
        along_threshold, along_delay = result.crossings(eye)
        if not along_threshold:
            problems.append(f"no delay of the map crosses both edges of the {name} eye")
        if not along_delay:
            problems.append(f"no threshold of the map crosses both edges of the {name} eye")
    return problems


def check_error_map(run, runs_by_name):
    """The map at the selected code, read through the registers after bring-up, against the
    synthetic eyes: every point asked for read once, clean inside the eye and in error outside."""
    problems = selected(run)
    if run.timed_out:
        return problems
    f = run.figures
    missing = [name for name in MAP_FIGURES if name not in f]
    if missing:
        return problems + [f"the run printed no {', '.join(missing)}"]
    if (f["map_done"], f["map_busy"], f["map_failures"]) != (1, 0, 0):
        problems.append(f"after the map done {f['map_done']}, map_busy {f['map_busy']}, "
                        f"{f['map_failures']} failure bits")
    before = (f["delay_code"], f["code_h"], f["code_l"])
    after = (f["map_delay_code"], f["map_code_h"], f["map_code_l"])
    if after != before:
        problems.append(f"the map left delay, code_h and code_l at {after}, not at {before}")
    try:
        points = map_points(run.output)
    except BenchError as error:
        return problems + [str(error)]
    if len(points) != f["map_points"]:
        problems.append(f"{len(points)} map lines for {f['map_points']} points popped")
    run.error_map = cases.judge_map(points, run.calibration.eyes, run.selection.code, run.selection.tap,
                                    *run.map_steps)
    return problems + map_problems(run.error_map)


def map_summary(result):
    inside, outside = result.count(cases.INSIDE), result.count(cases.OUTSIDE)
    return (f"{len(result.verdicts)} points, {result.count(cases.INSIDE, False)} of {inside} inside clean, "
            f"{result.count(cases.OUTSIDE, True)} of {outside} outside in error, {result.count(cases.EDGE)} at "
            f"an edge")


def check_records(run, runs_by_name):
    return [problem for case in runs_by_name.values() for problem in plausible_records(case)]


def check_second_pass(run, runs_by_name):
    problems = selected(run)
    if run.selection.code != 6 or not run.selection.second_pass:
        problems.append("the synthetic channel does not need the second pass")
    return problems


def check_inner(run, runs_by_name):
    """The lowest code that clears has its eyes inside the nominal thresholds, like every code
    below it, so the logic reaches it only through the repeat at the inner thresholds."""
    problems = selected(run)
    want = run.selection
    eyes = run.calibration.eyes
    if not want.cleared:
        problems.append("no code clears on the synthetic channel")
    for code in range(1, want.code + 1):
        if cases.joint_runs(eyes, code, want.tap, cases.nominal_h(code, want.tap)):
            problems.append(f"code {code} opens at its nominal thresholds on the synthetic channel")
    if not cases.joint_runs(eyes, want.code, want.tap, cases.inner_h(want.code, want.tap)):
        problems.append(f"code {want.code} stays closed at its inner thresholds on the synthetic channel")
    return problems


# case name: the run it reads and its check
CASES = {
    "normal": ("normal", check_normal),
    "zq_range": ("zq_low", check_zq_range),
    "delay_one_tap": ("half_period", check_half_period),
    "user_alignment": ("user", check_user_words),
    "fifo_reset": ("user", check_fifo),
    "zq_geometric_mean": ("zq_offset_plus", check_zq_offset),
    "selection_boundary": ("boundary_above", check_boundary),
    "slip_on_delay": ("slip", check_slip),
    "start_inside_eye": ("start_wide", check_start_inside),
    "second_pass": ("second_pass", check_second_pass),
    "inner_thresholds": ("inner", check_inner),
    "trim_mismatch": ("trim_mismatch", check_trim_mismatch),
    "error_map": ("map", check_error_map),
    "eye_records": ("normal", check_records),
}


# RESET TEST
def reset_test(run_dir):
    if not RESET_IMAGE.is_file():
        raise BenchError(f"no reset testbench at {RESET_IMAGE}; run make sim")
    result = subprocess.run(["vvp", "-n", str(RESET_IMAGE)], cwd=run_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (Path(run_dir) / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"reset testbench exited with {result.returncode}")
    return reset_figure(result.stdout)


def reset_figure(text):
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    points = re.findall(r"^reset_check_points = (\d+)$", text, re.M)
    if len(found) != 1 or len(points) != 1 or int(points[0]) == 0:
        raise BenchError("reset testbench printed no count of unknown outputs")
    return int(found[0])


# BENCH
def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    if not bringup.BINARY.is_file():
        raise BenchError(f"no bring-up testbench at {bringup.BINARY}; run make sim")

    planned = runs()
    for run in planned:
        prepare(run, work / run.name / "params")
    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        list(pool.map(lambda run: simulate(run, work / run.name / "params", work / run.name), planned))
    by_name = {run.name: run for run in planned}

    failures = 0
    results = {}
    for case, (name, check) in CASES.items():
        problems = check(by_name[name], by_name)
        results[case] = not problems
        failures += bool(problems)
        for problem in problems:
            print(f"logic bench: case {case}: {problem}", file=sys.stderr)
    for run in planned:
        f = run.figures or {}
        want = cases.eye(run.calibration.eyes, run.selection.code, run.selection.tap)
        print(f"logic bench: run {run.name}: {run.cpu_s:.1f} CPU s, bring-up {f.get('bring_up_us', 'unfinished')} us, "
              f"code {f.get('swing_code')} tap {f.get('ffe_tap')} delay {f.get('delay_code')}; expected code "
              f"{run.selection.code} tap {run.selection.tap}, eye {want.height_upper}/{want.height_lower} steps "
              f"{want.width_upper:.2f}/{want.width_lower:.2f} UI", file=sys.stderr)
        if run.error_map:
            print(f"logic bench: run {run.name}: map of {map_summary(run.error_map)}", file=sys.stderr)

    unknown = reset_test(work)
    failures += unknown > 0
    reported = all(not by_name[name].timed_out and by_name[name].figures["status_zq_pull_up"]
                   for name in ("zq_low", "zq_high"))

    print(f"failures = {failures}")
    print(f"zq_range_fault_reported = {int(reported)}")
    print(f"reset_unknown_outputs = {unknown}")
    for case, passed in results.items():
        print(f"case_{case} = {int(passed)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bringup.BringupError, cases.CaseError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
