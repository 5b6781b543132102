from pathlib import Path

import numpy as np
import pytest

from lane import delay

CASES = Path(__file__).resolve().parent / "cases" / "delay"
PS = 1e-12
P = delay.PERIOD
VDD = 0.7


# STAIRCASE FIGURES
def known_staircase():
    """5 ps fine steps, 9 ps at the boundary 63 to 64 and 2 ps back from code 10 to 11."""
    steps = np.full(127, 5.0)
    steps[63] = 9.0
    steps[10] = -2.0
    return 100 * PS + np.concatenate([[0.0], np.cumsum(steps)]) * PS


def test_staircase_figures_of_a_known_table():
    figures = delay.staircase_figures(known_staircase())
    assert figures["range_ps"] == pytest.approx(5 * 125 + 9 - 2)
    assert figures["max_step_ps"] == pytest.approx(9.0)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["boundary_step_max_ps"] == pytest.approx(9.0)
    assert figures["boundary_step_min_ps"] == pytest.approx(5.0)
    assert figures["fine_step_max_ps"] == pytest.approx(5.0)


def test_a_falling_table_counts_every_step():
    figures = delay.staircase_figures(known_staircase()[::-1])
    assert figures["nonmonotonic_steps"] == 126
    assert figures["range_ps"] < 0


def test_a_large_step_back_is_the_largest_step():
    table = known_staircase()
    table[40:] -= 20 * PS
    figures = delay.staircase_figures(table)
    assert figures["max_step_ps"] == pytest.approx(15.0)
    assert figures["nonmonotonic_steps"] == 2


@pytest.mark.parametrize("table", [np.zeros(64), np.append(np.zeros(127), np.nan)])
def test_a_short_or_broken_table_fails(table):
    with pytest.raises(delay.DelayError):
        delay.staircase_figures(table)


# STEADY DELAYS
def rises_for(steps, delays):
    """ck rising edges of an ideal line that takes each new code from the first wck edge after it."""
    times = delay.change_times(steps)
    stop = delay.stop_time(steps)
    wck = delay.wck_reference() + np.arange(200) * P
    rises = []
    for n, edge in enumerate(wck):
        index = np.searchsorted(times, edge, side="right") - 1
        t = edge + delays[steps[index].code]
        if t < stop:
            rises.append(t)
    return np.array(sorted(rises)), stop


def test_staircase_delays_follow_the_line_past_a_period():
    steps = [delay.Step(0, 6), delay.Step(8, 2), delay.Step(16, 2), delay.Step(24, 4)]
    truth = {0: 180 * PS, 8: 221 * PS, 16: 262 * PS, 24: 303 * PS}
    rises, stop = rises_for(steps, truth)
    found = delay.staircase_delays(rises, steps, stop)
    for code, value in truth.items():
        assert found[code] == pytest.approx(value, abs=1e-15)


def test_a_delay_longer_than_a_period_is_counted_from_the_first_edge():
    steps = [delay.Step(0, 6), delay.Step(8, 3)]
    truth = {0: 283 * PS, 8: 324 * PS}
    rises, stop = rises_for(steps, truth)
    found = delay.staircase_delays(rises, steps, stop)
    assert found[0] == pytest.approx(283 * PS, abs=1e-15)
    assert found[8] == pytest.approx(324 * PS, abs=1e-15)


def test_a_stray_first_edge_fails():
    steps = [delay.Step(0, 6), delay.Step(8, 3)]
    rises, stop = rises_for(steps, {0: 283 * PS, 8: 324 * PS})
    stray = np.sort(np.append(rises, delay.wck_reference() + 20 * PS))
    with pytest.raises(delay.DelayError):
        delay.staircase_delays(stray, steps, stop)


def test_an_unsteady_long_hold_fails():
    steps = [delay.Step(0, 6), delay.Step(8, 4)]
    rises, stop = rises_for(steps, {0: 100 * PS, 8: 140 * PS})
    rises[-1] += 2 * PS
    with pytest.raises(delay.DelayError):
        delay.staircase_delays(rises, steps, stop)


def test_a_code_without_edges_fails():
    steps = [delay.Step(0, 6), delay.Step(8, 2)]
    rises, stop = rises_for(steps, {0: 100 * PS, 8: 140 * PS})
    start = delay.change_times(steps)[1]
    with pytest.raises(delay.DelayError):
        delay.staircase_delays(rises[rises < start], steps, stop)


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
def test_staircases_hold_every_code_once_and_move_one_tap():
    codes = []
    for fines in delay.STAIRS.values():
        steps = delay.staircase(fines)
        codes += [s.code for s in steps]
        for a, b in zip(steps, steps[1:]):
            assert abs(a.code // 8 - b.code // 8) + abs(a.code % 8 - b.code % 8) == 1
    assert sorted(codes) == list(range(128))


def test_jumps_cross_every_boundary_both_ways_and_end_to_end():
    moves = set()
    for steps in delay.jump_decks().values():
        moves |= {(a.code, b.code) for a, b in zip(steps, steps[1:])}
    for tap in range(1, 16):
        assert (8 * tap - 1, 8 * tap) in moves and (8 * tap, 8 * tap - 1) in moves
    assert {(0, 127), (127, 0), (120, 56), (56, 120)} <= moves


def test_far_jumps_run_apart_from_the_moves_the_sequencer_makes():
    decks = delay.jump_decks()
    far = decks.pop("jumps_far")
    assert {(a.code, b.code) for a, b in zip(far, far[1:])} == {(120, 56), (56, 120), (120, 127), (127, 0), (0, 127)}
    for steps in decks.values():
        for a, b in zip(steps, steps[1:]):
            assert abs(a.code // 8 - b.code // 8) <= 1


def test_deck_changes_the_code_after_the_strobe_edge():
    steps = [delay.Step(0, 6), delay.Step(9, 2)]
    text = delay.delay_deck("h.spice", "n.spice", steps, "test")
    change = delay.change_times(steps)[1]
    assert change == pytest.approx(delay.wck_reference() + 5 * P + 440 * PS)
    line = next(row for row in text.splitlines() if row.startswith("vdly3 "))
    assert f"{change:.6e} 0 {change + 20 * PS:.6e} {{vdd}}" in line
    assert next(row for row in text.splitlines() if row.startswith("vdly1 ")).endswith("pwl(0.000000e+00 0)")
    assert "strobe_delay_line" in text and "clock_divider" in text and "echo deck done" in text


# NGSPICE OUTPUT
@pytest.mark.parametrize("name", ["garbled.data", "short.data", "no_ck.data", "missing.data"])
def test_missing_or_garbled_output_fails(name):
    with pytest.raises(delay.DelayError):
        delay.run_waves(CASES / name, [delay.Step(0, 6)])
