"""The logic bench's synthetic slices, its expectations and its checks."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches.logic import cases, logic
from lane import bringup, codes

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "logic_bringup" / "report.txt").read_text()
RESET = (CASES / "logic_reset" / "reset.txt").read_text()


# ZQ SEARCH
def test_geometric_mean_of_a_known_offset():
    # Ideal legs put the node at VDD c / (c + 64) against 200 ohm. With +45 mV the comparator
    # changes between codes 48 and 49 one way round and between 84 and 85 the other.
    legs = cases.Slice(cases.staircase(1.0), pull_up_scale=1.0, pull_down_scale=1.0).legs()
    found = cases.zq_calibration(legs, 200.0, 45.0)
    assert found.halves[:2] == (97, 169)
    assert (found.pull_up, found.pull_down) == (64, 64)
    assert cases.zq_calibration(legs, 200.0, -45.0).halves[:2] == (169, 97)
    assert cases.zq_calibration(legs, 200.0, 45.0, mean=cases.arithmetic_code).pull_up == 67


@pytest.mark.parametrize("rzq, end", [(60.0, 127), (900.0, 29)])
def test_reference_outside_the_range_ends_in_a_failure(rzq, end):
    found = cases.zq_calibration(cases.Slice(cases.staircase(1.0)).legs(), rzq, 0.0)
    assert found.pull_up == end and found.pull_up_failed


def test_offset_case_tells_the_means_apart():
    legs = logic.clean().legs()
    for offset in (40.0, -40.0):
        assert abs(cases.zq_calibration(legs, 200.0, offset).mismatch(legs)) <= logic.MISMATCH_LIMIT
        assert abs(cases.zq_calibration(legs, 200.0, offset, mean=cases.arithmetic_code).mismatch(legs)) > \
            logic.MISMATCH_LIMIT


# TRIM SEARCH
def test_trim_search_keeps_the_trim_past_the_change():
    upper, lower = cases.Slice.trims()
    # +3.9 mV: one coarse unit (16 mV) passes the change, and from no coarse unit one fine unit does
    assert cases.trim_search(upper) == (codes.trim_code(True, 0, 1), False)
    assert cases.trim_search(lower) == (codes.trim_code(False, 0, 1), False)
    assert cases.trim_offset(upper, codes.trim_code(True, 0, 1)) == pytest.approx(-0.1)
    # 37.1 mV: the third coarse unit passes the change, and from two of them the second fine unit,
    # at -2.9 mV
    assert cases.trim_search(lower, 41.0) == (codes.trim_code(True, 2, 2), False)
    assert cases.trim_search(np.full(cases.TRIM_ROWS, 5.0)) == (codes.trim_code(True, 13, 8), True)
    assert cases.trim_search(np.full(cases.TRIM_ROWS, -5.0)) == (codes.trim_code(False, 13, 8), True)


def test_trim_search_keeps_the_coarse_code_when_the_fine_bank_falls_short():
    # coarse units of 40 mV and fine units of 3 mV: 24 mV of fine range cannot reach 27 mV past a
    # coarse unit, so the search ends one coarse unit up
    table = np.array([(-1 if negative else 1) * (40.0 * coarse + 3.0 * fine) for negative, coarse, fine in
                      cases.trim_rows()])
    assert cases.trim_search(table, -67.0) == (codes.trim_code(False, 2, 0), False)
    assert cases.trim_search(table, -44.0) == (codes.trim_code(False, 1, 2), False)


def test_residual_check_reads_the_reported_codes(trim_run):
    # four slicers, four codes, and each residual within the 2.6 mV fine unit at zero code
    assert len(set(trim_run.calibration.trims.values())) == 4
    assert all(abs(r) < 2.6 for r in trim_run.calibration.residuals.values())
    assert logic.check_trim_mismatch(trim_run, {}) == []
    trim_run.figures["trim_lck"] = codes.trim_code(False, 2, 3)
    problems = logic.check_trim_mismatch(trim_run, {})
    assert any(p.startswith("lck:") for p in problems)
    trim_run.figures["trim_lck"] = 128
    assert any("trim code 128" in p for p in logic.check_trim_mismatch(trim_run, {}))


# EYES
@pytest.fixture(scope="module")
def ideal():
    """A pulse with no ISI at tap 0."""
    return cases.calibrate(cases.Slice(cases.staircase(1.0)))


def open_codes(vref, low, high):
    return int(np.sum((vref < high) & (vref >= low)))


def test_eye_height_of_an_ideal_pulse(ideal):
    eyes = ideal.eyes
    g_up = 1 / eyes.legs[0][ideal.impedance.pull_up]
    g_down = 1 / eyes.legs[1][ideal.impedance.pull_down]
    # code 2: 4 main slices a half and 11 termination slices
    top = cases.VDD_V * 19 * g_up / (19 * g_up + 11 * g_down)
    middle = cases.VDD_V * g_up / (g_up + g_down)
    bottom = cases.VDD_V * 11 * g_up / (11 * g_up + 19 * g_down)
    upper = open_codes(eyes.vrefh, middle - eyes.offset[0], top - eyes.offset[0])
    lower = open_codes(eyes.vrefl, bottom - eyes.offset[1], middle - eyes.offset[1])
    found = cases.eye(eyes, 2, 0)
    assert (found.height_upper, found.height_lower) == (upper - 1, lower - 1)
    assert cases.eye(eyes, 4, 0).height_lower == pytest.approx(2 * found.height_lower, abs=2)


def test_eye_width_of_an_ideal_pulse(ideal):
    # At mid threshold the latest rising crossing is 3/4 into a 20 ps ramp and the earliest falling
    # one 1/4 into the next: 115 ps open.
    found = cases.eye(ideal.eyes, 2, 0)
    assert found.width_upper == pytest.approx(115 / 125, abs=2 / 64)
    assert found.width_lower == pytest.approx(115 / 125, abs=3 / 64)
    assert found.clears and not cases.eye(ideal.eyes, 1, 0).clears


def test_isi_closes_the_eye():
    clean = cases.eye(cases.calibrate(cases.Slice(cases.staircase(1.0))).eyes, 3, 0)
    smeared = cases.eye(cases.calibrate(cases.Slice(cases.staircase(0.8))).eyes, 3, 0)
    # the first post-cursor takes twice its share off each eye
    assert smeared.height == pytest.approx(clean.height * (0.8 - 2 * 0.2) / 1.0, abs=2)


@pytest.mark.parametrize("name, main, steps", [("above", 0.9474, 35), ("below", 0.9406, 34)])
def test_boundary_slices_sit_where_the_case_says(name, main, steps):
    eyes = cases.calibrate(logic.clean(main)).eyes
    found = cases.eye(eyes, 2, 0)
    assert (found.height_upper, found.height_lower) == (steps, steps)
    assert cases.edge_margin_mv(eyes, 2, 0, found.delay) > 0.3


def test_placed_slice_puts_the_eye_centre_on_the_code():
    slice_ = logic.clean()
    calibration = cases.calibrate(slice_)
    for target in (0, 63):
        moved = cases.placed(slice_, 2, 0, target, calibration)
        centre = cases.eye_centre(cases.calibrate(moved).eyes, 2, 0)
        distance = (centre - target) % 64
        assert min(distance, 64 - distance) <= 1


# START THRESHOLDS
def test_start_thresholds_follow_the_logic_table():
    assert [cases.nominal_h(code, 0) for code in range(1, 9)] == [11, 21, 32, 43, 53, 64, 75, 80]
    assert [cases.nominal_h(code, 3) for code in range(1, 9)] == [11, 16, 27, 32, 43, 48, 59, 63]
    assert cases.nominal_h(8, 1) == 74
    # three quarters of the distance, rounded to the nearer code and halves up
    assert [cases.inner_h(code, 0) for code in (4, 5, 8)] == [32, 40, 60]
    assert cases.inner_h(8, 1) == 56


def test_joint_runs_take_vrefl_below_vdd_half(ideal):
    runs = cases.joint_runs(ideal.eyes, 2, 0, cases.nominal_h(2, 0))
    assert max(length for start, length in runs if start > 0 and start + length < cases.CODES) >= 50
    assert cases.joint_runs(ideal.eyes, 2, 0, 60) == []


def test_flat_tail_holds_its_cursors():
    pulse = cases.flat_tail(0.665, 13)
    middle = 200 + 62
    assert pulse[middle] == pytest.approx(0.665)
    assert pulse[middle + 125] == pytest.approx(0.335 / 13)
    assert pulse[middle + 13 * 125] == pytest.approx(0.335 / 13)
    assert pulse[middle + 14 * 125] == pytest.approx(0.0)
    assert pulse.sum() / cases.UI_PS == pytest.approx(1.0, abs=1e-6)


def test_inner_channel_opens_only_at_the_inner_thresholds():
    run = next(run for run in logic.runs() if run.name == "inner")
    eyes = cases.calibrate(run.slice).eyes
    assert cases.select(eyes, 0, 0) == cases.Selection(6, 0, False, True)
    assert (cases.eye(eyes, 5, 0).height, cases.eye(eyes, 6, 0).height) == (31, 38)
    assert all(cases.joint_runs(eyes, code, 0, cases.nominal_h(code, 0)) == [] for code in range(1, 7))
    assert max(length for _, length in cases.joint_runs(eyes, 6, 0, cases.inner_h(6, 0))) >= 40


# SELECTION
def fake_eyes(monkeypatch, clearing):
    """eye() answers from a table of codes and taps that clear."""
    def eye(eyes, code, tap):
        good = (code, tap) in clearing
        return cases.Eye(40 if good else 30, 40, 0.6, 0.6)
    monkeypatch.setattr(cases, "eye", eye)


@pytest.mark.parametrize("clearing, expected", [
    ({(5, 3), (4, 3)}, cases.Selection(4, 3, False, True)),
    ({(4, 3), (5, 3)}, cases.Selection(4, 3, False, True)),
    ({(7, 2), (6, 2)}, cases.Selection(6, 2, True, True)),
    ({(5, 2)}, cases.Selection(8, 2, True, False)),
    (set(), cases.Selection(8, 2, True, False)),
])
def test_selection_rule(monkeypatch, clearing, expected):
    fake_eyes(monkeypatch, clearing)
    assert cases.select(None, 3, 2) == expected


def test_equal_taps_skip_the_second_pass(monkeypatch):
    fake_eyes(monkeypatch, {(6, 2)})
    assert cases.select(None, 2, 2) == cases.Selection(6, 2, False, True)
    fake_eyes(monkeypatch, {(6, 2)})
    assert cases.select(None, 3, 3) == cases.Selection(8, 3, False, False)


def test_eye_at_the_rule():
    assert cases.Eye(35, 36, 0.48, 0.5).clears
    assert not cases.Eye(34, 36, 0.6, 0.6).clears
    assert not cases.Eye(36, 34, 0.6, 0.6).clears
    assert not cases.Eye(40, 40, 0.47, 0.6).clears
    assert not cases.Eye(40, 40, 0.6, 0.47).clears


# CENTRING
def test_runs_and_centring_error():
    flags = [False, True, True, True, False, False, True, True, True, True, True, False]
    assert cases.runs(flags) == [(1, 3), (6, 5)]
    assert cases.longest(flags) == (6, 5)
    assert cases.Centring.error((6, 5), 8) == 0
    assert cases.Centring.error((6, 5), 6) == pytest.approx(0.4)
    assert cases.Centring.error((6, 5), 11) == 1.0
    assert cases.containing(flags + [True], 12, ends_are_edges=False) == (0, 0)


# CHECKS ON A KNOWN RUN
@pytest.fixture
def user_run(tmp_path):
    run = next(run for run in logic.runs() if run.name == "user")
    logic.prepare(run, tmp_path)
    run.figures = bringup.parse(REPORT)
    return run


@pytest.fixture
def trim_run(tmp_path):
    """The mismatch case with the figures of the known report and the trims that its search reaches."""
    run = next(run for run in logic.runs() if run.name == "trim_mismatch")
    logic.prepare(run, tmp_path)
    run.figures = bringup.parse(REPORT)
    run.figures.update({f"trim_{name}": code for name, code in run.calibration.trims.items()})
    return run


def test_known_run_passes_its_checks(user_run):
    assert logic.selected(user_run) == []
    assert logic.check_user_words(user_run, {}) == []
    assert logic.check_fifo(user_run, {}) == []
    assert logic.plausible_records(user_run) == []


@pytest.mark.parametrize("name, value", [
    ("swing_code", 3), ("zq_pu", 65), ("trim_uck", 1), ("delay_code", 40), ("code_h", 5),
    ("delay_line_code", 127), ("status_delay_timeout", 1), ("assertion_failures", 1), ("bring_up_us", 501.0),
])
def test_wrong_figure_fails_the_checks(user_run, name, value):
    user_run.figures[name] = value
    assert logic.selected(user_run) != []


def test_inner_case_fails_where_the_nominal_thresholds_open(user_run):
    problems = logic.check_inner(user_run, {})
    assert "code 2 opens at its nominal thresholds on the synthetic channel" in problems


def test_timed_out_run_fails(user_run):
    user_run.figures, user_run.timed_out = None, "bringup_tb: time-out, done not asserted within 300000 words"
    assert logic.selected(user_run) == [user_run.timed_out]
    assert logic.check_fifo(user_run, {}) != []


@pytest.mark.parametrize("name, value", [("user_word_errors", 3), ("user_words_received", 12)])
def test_user_words_lost_fail(user_run, name, value):
    user_run.figures[name] = value
    assert logic.check_user_words(user_run, {}) != []


def test_fifo_over_its_depth_fails(user_run):
    user_run.figures["fifo_occupancy_max"] = 9
    assert logic.check_fifo(user_run, {}) != []


def test_width_over_one_ui_fails(user_run):
    user_run.figures["code2_width_upper_ui"] = 7.8571
    assert logic.plausible_records(user_run) != []


# RESET TEST OUTPUT
def test_reset_count_is_read():
    assert logic.reset_figure(RESET) == 0
    assert logic.reset_figure(RESET.replace("reset_unknown_outputs = 0", "reset_unknown_outputs = 3")) == 3


@pytest.mark.parametrize("old, new", [("reset_unknown_outputs = 0\n", ""), ("reset_check_points = 52", "reset_check_points = 0"),
                                      ("reset_unknown_outputs = 0", "reset_unknown_outputs = x")])
def test_reset_output_missing_or_garbled_fails(old, new):
    with pytest.raises(logic.BenchError):
        logic.reset_figure(RESET.replace(old, new))


# ERROR MAP
MAP = (CASES / "logic_map" / "map.txt").read_text()
MAP_SLICE = next(run for run in logic.runs() if run.name == "map").slice


@pytest.fixture
def map_run(tmp_path):
    """The bench's map slice with the steps of the known map, 8 delay and 8 ladder codes."""
    run = logic.mapped("map", MAP_SLICE, 8, 8)
    logic.prepare(run, tmp_path)
    return run


def judged(run, text):
    run.output = text
    run.figures = bringup.parse(text)
    return logic.check_error_map(run, {})


def with_errors(text, eye, delay, threshold, errors):
    old = f"map point eye {eye} delay {delay} threshold {threshold} errors "
    start = text.index(old)
    end = text.index("\n", start)
    return text[:start] + old + str(errors) + text[end:]


def test_map_order_follows_the_steps():
    order = cases.map_order(4, 4)
    assert len(order) == 32 * 2 * 32
    assert order[:2] == [(0, 0, 0), (0, 0, 4)]
    assert order[32] == (1, 0, 0) and order[64] == (0, 4, 0)
    assert cases.map_order(127, 100) == [(0, 0, 0), (0, 0, 100), (1, 0, 0), (1, 0, 100),
                                         (0, 127, 0), (0, 127, 100), (1, 127, 0), (1, 127, 100)]
    for steps in ((0, 4), (4, 128)):
        with pytest.raises(cases.CaseError):
            cases.map_order(*steps)


def test_depth_counts_codes_to_the_other_side():
    grid = np.zeros((10, 10), dtype=bool)
    grid[2:7, 3:8] = True
    assert cases.depth(grid, 4, 5, True) == 2
    assert cases.depth(grid, 2, 5, True) == 0
    assert cases.depth(grid, 4, 5, False) == -1
    assert cases.depth(grid, 0, 0, False) == 2
    assert cases.depth(grid, 4, 9, False) == 1
    assert cases.depth(np.ones((4, 4), dtype=bool), 1, 1, True) == cases.CODES


def test_known_map_agrees(map_run):
    assert judged(map_run, MAP) == []
    result = map_run.error_map
    assert len(result.verdicts) == 512 and not result.missing and not result.extra
    assert result.count(cases.INSIDE, False) == result.count(cases.INSIDE) == 93
    assert result.count(cases.OUTSIDE, True) == result.count(cases.OUTSIDE) == 402


def test_errors_inside_the_eye_fail(map_run):
    judged(map_run, MAP)
    verdict = next(v for v in map_run.error_map.verdicts if v.point == cases.MapPoint(0, 24, 24, 0))
    assert (verdict.claim, verdict.depth) == (cases.INSIDE, 13)
    problems = judged(map_run, with_errors(MAP, 0, 24, 24, 1))
    assert problems == ["1 map points disagree with the eye, the worst: upper eye at delay 24 threshold 24, "
                        "13 codes inside the margin, has 1 errors"]


def test_errors_at_the_tip_of_an_eye_fail(map_run):
    # the other eye is closed at its loaded threshold here, and a wrong alignment puts about half the
    # symbols in error
    judged(map_run, MAP)
    verdict = next(v for v in map_run.error_map.verdicts if v.point == cases.MapPoint(0, 48, 24, 0))
    assert (verdict.claim, verdict.depth) == (cases.INSIDE, 1)
    problems = judged(map_run, with_errors(MAP, 0, 48, 24, 971))
    assert problems == ["1 map points disagree with the eye, the worst: upper eye at delay 48 threshold 24, "
                        "1 codes inside the margin, has 971 errors"]


def test_clean_point_outside_the_eye_fails(map_run):
    assert any("lower eye at delay 56 threshold 96" in p and "has no error" in p
               for p in judged(map_run, with_errors(MAP, 1, 56, 96, 0)))


def test_worst_disagreement_whatever_the_order(map_run):
    judged(map_run, MAP)
    text = with_errors(with_errors(MAP, 0, 32, 24, 7), 0, 24, 24, 3)
    points = logic.map_points(text)
    eyes, code, tap = map_run.calibration.eyes, map_run.selection.code, map_run.selection.tap
    for order in (points, points[::-1]):
        result = cases.judge_map(order, eyes, code, tap, 8, 8)
        assert len(result.disagreements) == 2
        assert (result.worst.point, result.worst.depth) == (cases.MapPoint(0, 24, 24, 3), 13)
    # on a tie the first in map order: delay 80 comes after delay 16 at the same depth
    text = with_errors(with_errors(MAP, 0, 80, 24, 2), 0, 16, 24, 5)
    points = logic.map_points(text)
    for order in (points, points[::-1]):
        worst = cases.judge_map(order, eyes, code, tap, 8, 8).worst
        assert (worst.point, worst.depth) == (cases.MapPoint(0, 16, 24, 5), 8)


def test_missing_or_extra_points_fail(map_run):
    line = "map point eye 1 delay 64 threshold 8 errors "
    start = MAP.index(line)
    whole = MAP[start:MAP.index("\n", start) + 1]
    missing = MAP.replace(whole, "").replace("map_points = 512", "map_points = 511")
    assert any("1 map points asked for and not read, the first (1, 64, 8)" in p for p in judged(map_run, missing))
    twice = MAP.replace(whole, whole + whole).replace("map_points = 512", "map_points = 513")
    assert any("1 map points read that were not asked for or read twice" in p for p in judged(map_run, twice))
    moved = MAP.replace(whole, whole.replace("threshold 8 ", "threshold 9 "))
    problems = judged(map_run, moved)
    assert any("asked for and not read" in p for p in problems)
    assert any("not asked for" in p for p in problems)
    assert any("map lines for" in p for p in judged(map_run, MAP.replace("map_points = 512", "map_points = 513")))


@pytest.mark.parametrize("old, new", [
    ("threshold 8 errors 0\n", "threshold 8 errors\n"),
    ("eye 1 delay 64 threshold 8", "eye 1 delay 64 threshold x"),
    ("eye 1 delay 64 threshold 8", "eye 2 delay 64 threshold 8"),
    ("eye 1 delay 64 threshold 8", "eye 1 delay 128 threshold 8"),
    ("map_code_h = 29\n", ""),
])
def test_garbled_map_output_fails(map_run, old, new):
    assert old in MAP
    problems = judged(map_run, MAP.replace(old, new, 1))
    assert problems and not map_run.error_map


def test_map_that_leaves_other_settings_fails(map_run):
    assert any("the map left" in p for p in judged(map_run, MAP.replace("map_code_l = 95", "map_code_l = 94")))
    assert any("failure bits" in p for p in judged(map_run, MAP.replace("map_failures = 0", "map_failures = 1")))


def test_bench_steps_cross_both_edges_of_both_eyes(map_run):
    steps = (logic.MAP_DELAY_STEP, logic.MAP_THRESHOLD_STEP)
    order = cases.map_order(*steps)
    assert len(order) <= 2048
    points = [cases.MapPoint(*key, 0) for key in order]
    result = cases.judge_map(points, map_run.calibration.eyes, map_run.selection.code, map_run.selection.tap,
                             *steps)
    assert result.crossings(0) == result.crossings(1) == (True, True)
    # a step of a whole UI lands near the tips of the eyes, where only the lower eye at delay 0 has a
    # point inside, so no threshold crosses an eye along the delay
    points = [cases.MapPoint(*key, 1) for key in cases.map_order(64, 4)]
    result = cases.judge_map(points, map_run.calibration.eyes, map_run.selection.code, map_run.selection.tap,
                             64, 4)
    assert result.crossings(0) == (False, False)
    assert result.crossings(1) == (True, False)
    problems = logic.map_problems(result)
    assert any("no delay of the map crosses both edges of the upper eye" in p for p in problems)
    assert any("no threshold of the map crosses both edges of the lower eye" in p for p in problems)
    assert not any("no delay of the map crosses both edges of the lower eye" in p for p in problems)


def test_map_output_follows_the_testbench():
    source = (Path(__file__).resolve().parents[1] / "benches" / "logic" / "bringup_tb.sv").read_text()
    shown = re.search(r'"(map point [^"]*)"', source).group(1)
    assert logic.MAP_LINE.fullmatch(shown.replace("%0d", "7"))
    assert all(f'"{name} = %0d"' in source for name in logic.MAP_FIGURES)
