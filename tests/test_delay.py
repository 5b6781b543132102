from pathlib import Path

import numpy as np
import pytest

from lane import delay, waves

CASES = Path(__file__).resolve().parent / "cases" / "delay"
PS = 1e-12
P = delay.PERIOD
VDD = 0.7


# STAIRCASE FIGURES
def known_table():
    """5 ps fine steps, 9 ps at the boundary 63 to 64 and 2 ps back from code 10 to 11."""
    steps = np.full(127, 5.0)
    steps[63] = 9.0
    steps[10] = -2.0
    return 100 * PS + np.concatenate([[0.0], np.cumsum(steps)]) * PS


def test_table_figures_of_a_known_table():
    figures = delay.table_figures(known_table())
    assert figures["range_ps"] == pytest.approx(5 * 125 + 9 - 2)
    assert figures["max_step_ps"] == pytest.approx(9.0)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["boundary_step_max_ps"] == pytest.approx(9.0)
    assert figures["boundary_step_min_ps"] == pytest.approx(5.0)
    assert figures["fine_step_max_ps"] == pytest.approx(5.0)


def test_a_falling_table_counts_every_step():
    figures = delay.table_figures(known_table()[::-1])
    assert figures["nonmonotonic_steps"] == 126
    assert figures["range_ps"] < 0


def test_a_large_step_back_is_the_largest_step():
    table = known_table()
    table[40:] -= 20 * PS
    figures = delay.table_figures(table)
    assert figures["max_step_ps"] == pytest.approx(15.0)
    assert figures["nonmonotonic_steps"] == 2


@pytest.mark.parametrize("table", [np.zeros(64), np.append(np.zeros(127), np.nan)])
def test_a_short_or_broken_table_fails(table):
    with pytest.raises(delay.DelayError):
        delay.table_figures(table)


# A LINE OF KNOWN DELAYS
RECEIVER = 60 * PS
FINE = np.array([0, 6, 11, 15, 18.5, 21.5, 24, 26]) * PS      # shift of every tap from fine code 0
STAGE = 30 * PS
TREE = 110 * PS
PICK = 80 * PS                                                  # pick follows tap 0 this much later
FALL_EXTRA = 2 * PS                                             # taps fall this much later than they rise


def tap_delay(tap, fine, kind="rise"):
    """Delay from wck to a tap of the known line."""
    return RECEIVER + 100 * PS + FINE[fine] + tap * STAGE + (FALL_EXTRA if kind == "fall" else 0.0)


def known_line(steps, lag=1, stop=None, pick=PICK):
    """Waves of ck_rcv and every tap of the known line, with ck following tap 0, for a tap run.

    The fine code of each step is carried from the wck edge lag after the step's first edge.
    """
    stop = stop or delay.stop_time(steps)
    starts = delay.step_starts(steps)
    count = int(round(stop / P)) + 2
    fine_of = np.zeros(count, dtype=int)
    for step, start in zip(steps, starts):
        fine_of[start + (lag if start else 0):] = step.code % 8
    time = np.arange(0, stop, 0.5 * PS)
    columns = {}

    def square(delays):
        volts = np.zeros_like(time)
        for n, (rise, fall) in enumerate(delays):
            up = delay.wck(n) + rise
            down = delay.wck(n) + P / 2 + fall
            volts += VDD * (np.clip((time - up) / (10 * PS) + 0.5, 0, 1) - np.clip((time - down) / (10 * PS) + 0.5, 0, 1))
        return volts

    columns["v(ck_rcv)"] = square([(RECEIVER, RECEIVER)] * count)
    for j in range(16):
        columns[f"v(xdly.tap{j})"] = square([(tap_delay(j, fine_of[n]), tap_delay(j, fine_of[n], "fall"))
                                             for n in range(count)])
    columns["v(ck)"] = square([(tap_delay(0, fine_of[n]) + TREE, tap_delay(0, fine_of[n], "fall") + TREE)
                               for n in range(count)])
    columns["v(ckb)"] = VDD - columns["v(ck)"]
    columns["v(xdly.pick)"] = square([(tap_delay(0, fine_of[n]) + pick, tap_delay(0, fine_of[n], "fall") + pick)
                                      for n in range(count)])
    return waves.Waves(time, columns)


@pytest.fixture(scope="module")
def tap_run():
    steps = delay.tap_steps()
    return steps, known_line(steps)


def test_the_tap_run_reads_every_tap_at_every_fine_code(tap_run):
    steps, w = tap_run
    taps, receiver = delay.tap_table(w, VDD, steps)
    assert receiver == pytest.approx(RECEIVER, abs=0.05 * PS)
    for fine in range(8):
        for j in (0, 7, 15):
            assert taps[(fine, "rise")][j] == pytest.approx(tap_delay(j, fine), abs=0.05 * PS)
            assert taps[(fine, "fall")][j] == pytest.approx(tap_delay(j, fine, "fall") + P / 2, abs=0.05 * PS)


def test_a_fine_code_that_waits_two_periods_fails():
    steps = delay.tap_steps()
    delay.tap_table(known_line(steps, lag=2), VDD, steps)
    with pytest.raises(delay.DelayError):
        delay.tap_table(known_line(steps, lag=3), VDD, steps)


def test_the_estimate_adds_the_tree_of_tap_0(tap_run):
    steps, w = tap_run
    taps, _ = delay.tap_table(w, VDD, steps)
    guess = delay.estimate(w, VDD, steps, taps)
    assert guess[0] == pytest.approx(tap_delay(0, 0) + TREE, abs=0.1 * PS)
    assert guess[127] == pytest.approx(tap_delay(15, 7) + TREE, abs=0.1 * PS)
    assert guess[64 + 3] == pytest.approx(tap_delay(8, 3) + TREE, abs=0.1 * PS)


def test_pick_falls_add_the_trees_fall_to_every_taps_fall(tap_run):
    steps, w = tap_run
    taps, _ = delay.tap_table(w, VDD, steps)
    falls, lag = delay.pick_falls(w, VDD, steps, taps)
    for code in (0, 63, 64 + 3, 127):
        expected = tap_delay(code // 8, code % 8, "fall") + P / 2 + PICK
        assert falls[code] == pytest.approx(expected, abs=0.1 * PS)
    assert lag == pytest.approx(TREE - PICK, abs=0.1 * PS)


def test_a_pick_that_does_not_fall_just_ahead_of_ck_fails():
    steps = delay.tap_steps()
    w = known_line(steps, pick=PICK - P / 2)      # pick falls on the tap's rise
    taps, _ = delay.tap_table(w, VDD, steps)
    with pytest.raises(delay.DelayError):
        delay.pick_falls(w, VDD, steps, taps)


def test_an_unsteady_fine_code_fails():
    steps = delay.tap_steps()
    w = known_line(steps)
    read = delay.tap_reads(steps)[3]
    t = delay.wck(read) + tap_delay(9, steps[3].code)
    volts = w["v(xdly.tap9)"]
    shift = (w.time > t - 20 * PS) & (w.time < t + 20 * PS)
    volts[shift] = np.interp(w.time[shift] - 2 * PS, w.time, volts)
    with pytest.raises(delay.DelayError):
        delay.tap_table(w, VDD, steps)


def test_a_tap_edge_missing_inside_the_run_fails(tap_run):
    steps, w = tap_run
    volts = w["v(xdly.tap5)"].copy()
    t = delay.wck(10) + tap_delay(5, 2)
    volts[(w.time > t - 40 * PS) & (w.time < t + P / 2)] = 0.0
    broken = waves.Waves(w.time, {**w.columns, "v(xdly.tap5)": volts})
    with pytest.raises(delay.DelayError):
        delay.chain_edges(broken, VDD, 20, "rise")


# TABLE
def test_the_table_adds_each_taps_fine_shift_to_its_direct_read():
    taps = {(fine, kind): np.array([tap_delay(j, fine, kind) for j in range(16)])
            for fine in range(8) for kind in ("rise", "fall")}
    direct = {8 * tap + 7: (tap_delay(tap, 7) + TREE + tap * 0.5 * PS, 120 * PS) for tap in range(16)}
    t_ck, t_ckb = delay.compose(direct, taps)
    assert t_ck[8 * 5 + 2] == pytest.approx(tap_delay(5, 2) + TREE + 2.5 * PS)
    assert t_ck[0] == pytest.approx(tap_delay(0, 0) + TREE)
    assert t_ckb[8 * 5 + 2] == pytest.approx(t_ck[8 * 5 + 2] + 120 * PS)
    del direct[8 * 9 + 7]
    with pytest.raises(delay.DelayError):
        delay.compose(direct, taps)


# STEADY READS
def test_a_delay_counts_from_the_wck_edge_it_points_to():
    assert delay.delay_of(delay.wck(7) + 310 * PS, 300 * PS) == pytest.approx(310 * PS)
    assert delay.delay_of(delay.wck(7) + 290 * PS, 40 * PS) == pytest.approx(290 * PS - P)


# RUNTS
def square(pulses, stop, dt=1 * PS, edge=10 * PS, low=0.0, high=VDD):
    """A wave that is low except for the given (start, width) high pulses, with linear edges."""
    time = np.arange(0, stop, dt)
    volts = np.full(time.shape, low)
    for start, width in pulses:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        volts += (high - low) * (up - down)
    return time, volts


def clean_pulses(count=8):
    return [(100 * PS + n * P, P / 2) for n in range(count)]


def test_a_clean_clock_has_no_runt():
    time, volts = square(clean_pulses(), 2.2e-9)
    assert delay.runts(time, volts, VDD, 0, 2.2e-9) == 0


def test_short_high_and_low_pulses_are_runts():
    pulses = clean_pulses()
    pulses[3] = (pulses[3][0], 40 * PS)                  # high for 40 ps
    pulses[6] = (pulses[5][0] + P / 2 + 40 * PS, P / 2)  # low for 40 ps after pulse 5
    time, volts = square(pulses, 2.2e-9)
    assert delay.runts(time, volts, VDD, 0, 2.2e-9) == 2


def test_the_threshold_is_forty_percent_of_the_half_period():
    assert delay.RUNT_SHARE * P / 2 == pytest.approx(50 * PS)
    for width, count in ((45 * PS, 1), (55 * PS, 0)):
        pulses = clean_pulses()
        pulses[2] = (pulses[2][0], width)
        time, volts = square(pulses, 2.2e-9)
        assert delay.runts(time, volts, VDD, 0, 2.2e-9) == count


def test_a_pulse_short_of_its_rail_and_a_glitch_are_runts():
    time, volts = square(clean_pulses(), 2.2e-9)
    dip = (time > 100 * PS + 2 * P + 40 * PS) & (time < 100 * PS + 2 * P + 60 * PS)
    volts[dip] = 0.45                                    # a glitch inside a high pulse
    inside = (time > 100 * PS + 4 * P) & (time < 100 * PS + 4 * P + P / 2 + 20 * PS)
    volts[inside] = np.minimum(volts[inside], 0.55)      # a high pulse that stops at 0.55 V
    assert delay.runts(time, volts, VDD, 0, 2.2e-9) == 2


# MOVES
def edges(cycles, first=300 * PS):
    return first + np.concatenate([[0.0], np.cumsum(cycles)]) * PS


def test_the_longest_runt_free_stretch_is_seven_tenths_of_a_period():
    assert delay.STRETCH_SHORT == pytest.approx(0.3)
    assert delay.lost_edges(edges([250, 250, 424, 250]), 0, 1) == 0
    assert delay.lost_edges(edges([250, 250, 426, 250]), 0, 1) == 1


@pytest.mark.parametrize("cycles, lost", [
    ([250, 250, 209, 250, 250], 0),          # one tap down at ss
    ([250, 250, 459, 250, 250], 1),          # the same move with its first edge swallowed
    ([250, 291, 250, 250], 0),               # one tap up
    ([250, 541, 250], 1),                    # one tap up that waits a period
    ([250, 405, 250, 250], 0),               # end to end upwards at ss, one stretched cycle
    ([250, 184, 197, 222, 243, 250], 0),     # end to end downwards, spread over four cycles
    ([250, 700, 250], 2),
])
def test_lost_edges_of_known_moves(cycles, lost):
    assert delay.lost_edges(edges(cycles), 0, 1) == lost


def test_lost_edges_count_only_inside_the_window():
    rises = edges([250, 600, 250, 250])
    assert delay.lost_edges(rises, rises[1] + 1 * PS, 1) == 0
    assert delay.lost_edges(rises, 0, rises[-1]) == 1


def test_a_hold_reaches_its_delay_only_on_its_last_edge():
    start = delay.wck_reference() + 10 * P
    rises = delay.wck_reference() + np.arange(14) * P + 300 * PS
    assert delay.reaches(rises, start, start + 3 * P, 300 * PS)
    assert delay.reaches(rises, start, start + 3 * P, 300 * PS + P)
    assert not delay.reaches(rises, start, start + 3 * P, 341 * PS)
    late = rises.copy()
    late[-1] += 4 * PS
    assert not delay.reaches(late, start, late[-1] + 1 * PS, 300 * PS)
    assert not delay.reaches(rises, rises[-1] + 1 * PS, rises[-1] + P / 2, 300 * PS)


# SCHEDULES AND DECKS
def test_moves_cross_every_boundary_both_ways_and_step_down_every_tap():
    codes = delay.move_codes()
    moves = {(a, b) for a, b in zip(codes, codes[1:])}
    for tap in range(1, 16):
        assert (8 * tap - 1, 8 * tap) in moves and (8 * tap, 8 * tap - 1) in moves
        assert (8 * tap + 7, 8 * tap - 1) in moves
    assert {(127, 0), (0, 127), (120, 56), (56, 120)} <= moves
    assert sorted({c % 8 for c in codes}) == [0, 7]
    assert {c for c in codes if c % 8 == 7} == set(range(7, 128, 8))
    assert len(moves) == len(codes) - 1 - 3 == 2 + 45 + 2 + 1


def test_late_writes_move_one_tap_each_way_and_cross_a_boundary_both_ways():
    codes, late = delay.move_schedule()
    assert codes == delay.move_codes()
    assert [(codes[n - 1], codes[n]) for n in late] == [(63, 71), (71, 63), (63, 64), (64, 63)]
    assert all(0.5 <= share <= 1 for share in late.values())
    assert not set(late) & set(delay.far_moves(codes))


def test_far_moves_are_the_jumps_of_more_than_a_tap():
    codes = delay.move_codes()
    far = {(codes[n - 1], codes[n]) for n in delay.far_moves(codes)}
    assert far == {(127, 0), (0, 127), (120, 56), (56, 120)}
    assert delay.far_moves([7, 15, 23, 31, 0]) == [4]


def flat(base=300 * PS, step=40 * PS):
    return np.array([base + step * (c // 8) + 5 * PS * (c % 8) for c in range(128)])


RCV = 60 * PS


def test_a_one_tap_move_is_read_on_the_new_taps_second_edge():
    steps = delay.plan([7, 15], flat(), RCV)
    # code 7 rises 335 ps after wck: the change comes 10 ps before that, the Gray register takes it
    # at the end of that pulse and the tree a period later, tap 1's first edge after that is
    # wck(6)'s, and wck(7)'s is read
    assert [s.periods for s in steps] == [5, 4]
    assert steps[1].at == pytest.approx(75 * PS)
    assert delay.change_times(steps)[1] == pytest.approx(delay.wck(5) + 75 * PS)


def test_a_fine_move_is_read_when_the_next_wck_edge_reaches_ck():
    steps = delay.plan([127, 120], flat(), RCV)
    assert steps[1].at == pytest.approx(RCV + delay.FINE_AT[1])
    # read on wck(7) + 900 ps, the second edge of fine code 0, and the run ends on the first wck
    # edge with a quarter period after it
    assert [s.periods for s in steps] == [5, 6]
    short = delay.plan([0, 7], flat(base=150 * PS), RCV)
    assert short[1].periods < steps[1].periods


def test_a_move_down_the_line_is_read_on_the_new_taps_second_edge():
    guess = flat()
    up, down = delay.plan([7, 127], guess, RCV), delay.plan([127, 7], guess, RCV)
    # 7 to 127: tap 15's first edge after the switch is wck(3)'s at 935 ps, the read wck(4)'s
    assert up[1].at == pytest.approx(75 * PS)
    assert delay.change_times(up)[1] == pytest.approx(delay.wck(5) + 75 * PS)
    # 127 to 7: the change is at wck(5) + 175 ps, the Gray register takes it at wck(2)'s fall
    # (1060 ps) and the tree at wck(3)'s, and tap 0's first edge after that is wck(7)'s, so the read
    # is wck(8)'s at 335 ps
    assert down[1].at == pytest.approx(175 * PS)
    assert [s.periods for s in down] == [5, 5]


def test_a_fine_change_keeps_clear_of_the_old_codes_fall():
    guess = flat()
    guess[7] = 300 * PS                 # its ck falls 175 ps after each wck edge
    steps = delay.plan([7, 0], guess, RCV)
    assert steps[1].at == pytest.approx(75 * PS)
    assert not delay.LATE_WRITE[0] <= (guess[7] + P / 2 - steps[1].at) % P <= delay.LATE_WRITE[1]


LEAD = 17 * PS


def late_plan(codes, falls, lead=LEAD):
    return delay.plan(codes, flat(), RCV, late={1: lead}, pick_falls=falls)


def test_a_late_write_lands_just_before_the_old_codes_pick_falls():
    falls = flat() + P / 2 - 20 * PS
    # code 63's pick falls 720 ps after a wck edge, so the code's midpoint comes at 703 ps and its
    # change 10 ps before that, 193 ps after the first wck edge that leaves the hold, wck(5)
    for codes in ([63, 71], [71, 63], [63, 64]):
        steps = late_plan(codes, falls)
        midpoint = delay.change_times(steps)[1] + delay.deck.DATA_EDGE / 2
        lead = (falls[codes[0]] - (midpoint - delay.wck_reference())) % P
        assert lead == pytest.approx(LEAD)
    steps = late_plan([63, 71], falls)
    assert steps[1].at == pytest.approx(193 * PS)
    assert delay.change_times(steps)[1] == pytest.approx(delay.wck(5) + 193 * PS)


def test_a_late_write_follows_the_pick_falls_not_the_ck_delays():
    falls = flat() + P / 2 - 20 * PS
    moved = falls.copy()
    moved[63] += 30 * PS
    assert late_plan([63, 71], moved)[1].at == pytest.approx(223 * PS)
    assert late_plan([63, 71], falls, lead=27 * PS)[1].at == pytest.approx(183 * PS)
    assert late_plan([63, 71], falls)[1].at != pytest.approx(delay.plan([63, 71], flat(), RCV)[1].at)


def test_a_late_write_is_held_a_period_longer():
    falls = flat() + P / 2 - 20 * PS
    late, plain = late_plan([63, 71], falls), delay.plan([63, 71], flat(), RCV)
    assert delay.stop_time(late) - delay.change_times(late)[1] >= delay.stop_time(plain) - delay.change_times(plain)[1] + P / 2


def test_late_writes_without_pick_falls_fail():
    with pytest.raises(delay.DelayError):
        delay.plan([63, 71], flat(), RCV, late={1: LEAD})


@pytest.mark.parametrize("leads, good", [([17 * PS, 27 * PS], True), ([21 * PS, 23 * PS], True),
                                         ([23 * PS, 21 * PS], False), ([11 * PS, 25 * PS], False),
                                         ([17 * PS], False), ([], False)])
def test_late_leads_must_keep_to_the_plan(leads, good):
    planned = [17 * PS, 25 * PS]
    if good:
        delay.check_leads(leads, planned)
    else:
        with pytest.raises(delay.DelayError):
            delay.check_leads(leads, planned)


def pick_wave(falls, stop):
    """pick high for 100 ps before each of the given falls."""
    time = np.arange(0, stop, 0.5 * PS)
    volts = np.zeros_like(time)
    for fall in falls:
        volts[(time >= fall - 100 * PS) & (time < fall)] = VDD
    return waves.Waves(time, {"v(xdly.pick)": volts})


def test_late_leads_run_to_the_next_pick_fall():
    steps = [delay.Step(63, 8), delay.Step(71, 6, 193 * PS)]
    midpoint = delay.change_times(steps)[1] + delay.deck.DATA_EDGE / 2
    # pick rises 5 ps after the code's midpoint and falls 105 ps after it; the fall before lies 150 ps back
    w = pick_wave([midpoint - 145 * PS, midpoint + 105 * PS, midpoint + 355 * PS], delay.stop_time(steps))
    assert delay.late_leads(w, VDD, steps, [1]) == [pytest.approx(105 * PS, abs=0.5 * PS)]
    w = pick_wave([midpoint - 3 * PS, midpoint + 247 * PS], delay.stop_time(steps))
    assert delay.late_leads(w, VDD, steps, [1]) == [pytest.approx(247 * PS, abs=0.5 * PS)]


def test_deck_changes_the_code_after_the_strobe_edge():
    steps = [delay.Step(0, 6), delay.Step(9, 2)]
    text = delay.delay_deck("h.spice", "n.spice", steps, "test")
    change = delay.change_times(steps)[1]
    assert change == pytest.approx(delay.wck_reference() + 5 * P + 440 * PS)
    line = next(row for row in text.splitlines() if row.startswith("vdly3 "))
    assert f"{change:.6e} 0 {change + 20 * PS:.6e} {{vdd}}" in line
    assert next(row for row in text.splitlines() if row.startswith("vdly1 ")).endswith("pwl(0.000000e+00 0)")
    assert "strobe_delay_line" in text and "clock_divider" in text and "echo deck done" in text


def test_a_move_across_the_middle_boundary_drives_one_coarse_pin():
    steps = [delay.Step(63, 6), delay.Step(64, 2)]
    text = delay.delay_deck("h.spice", "n.spice", steps, "test")
    rows = {row.split()[0]: row for row in text.splitlines() if row.startswith("vdly")}
    moving = [bit for bit in range(7) if len(rows[f"vdly{bit}"].split("pwl(")[1].split()) > 2]
    assert moving == [0, 1, 2, 6]


def test_the_tap_run_probes_every_tap():
    text = delay.delay_deck("h.spice", "n.spice", delay.tap_steps(), "taps", probes=delay.TAP_PROBES)
    save = next(row for row in text.splitlines() if row.startswith(".save"))
    assert "v(xdly.tap0)" in save and "v(xdly.tap15)" in save and "v(ck)" in save
    assert "v(xdly.pick)" in save and "v(xdly.pick)" in delay.MOVE_PROBES


# NGSPICE OUTPUT
@pytest.mark.parametrize("name", ["garbled.data", "short.data", "no_ck.data", "missing.data"])
def test_missing_or_garbled_output_fails(name):
    with pytest.raises(delay.DelayError):
        delay.run_waves(CASES / name, [delay.Step(0, 6)])
