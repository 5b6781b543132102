from pathlib import Path

import numpy as np
import pytest

from lane import delay, waves

CASES = Path(__file__).resolve().parent / "cases" / "delay"
PS = 1e-12
P = delay.PERIOD
VDD = 0.7


# TABLE FIGURES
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
    assert figures["fine_range_min_ps"] == pytest.approx(5 * 7 - 7)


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


def ckb_table():
    """6 ps steps with 8.5 ps at the boundary 7 to 8, and two steps back."""
    steps = np.full(127, 6.0)
    steps[7] = 8.5
    steps[20] = -1.0
    steps[90] = -0.5
    return 300 * PS + np.concatenate([[0.0], np.cumsum(steps)]) * PS


@pytest.mark.parametrize("swap", [False, True])
def test_the_row_figures_are_the_worse_of_ck_and_ckb_in_either_order(swap):
    first, second = (ckb_table(), known_table()) if swap else (known_table(), ckb_table())
    figures = delay.both_figures(first, second)
    assert figures["max_step_ps"] == pytest.approx(9.0)
    assert figures["nonmonotonic_steps"] == 2
    assert figures["range_ps"] == pytest.approx(5 * 125 + 9 - 2)
    ck, ckb = ("ckb", "ck") if swap else ("ck", "ckb")
    assert figures[f"{ck}_max_step_ps"] == pytest.approx(9.0)
    assert figures[f"{ckb}_max_step_ps"] == pytest.approx(8.5)
    assert figures[f"{ckb}_nonmonotonic_steps"] == 2


def test_a_ckb_step_alone_sets_the_row():
    ck = 100 * PS + np.arange(128) * 5 * PS
    ckb = ck.copy()
    ckb[64:] += 4 * PS
    assert delay.both_figures(ck, ckb)["max_step_ps"] == pytest.approx(9.0)
    assert delay.both_figures(ckb, ck)["max_step_ps"] == pytest.approx(9.0)


# A LINE OF KNOWN DELAYS
RECEIVER = 60 * PS
FINE = np.array([0, 6, 11, 15, 18.5, 21.5, 24, 26]) * PS      # shift of every tap from fine code 0
STAGE = 30 * PS
ODD = 0.2 * PS                  # each tap j moves j * ODD later while an odd tap is selected
TREE = 110 * PS
TREE_STEP = 0.5 * PS            # the tree's delay grows by this much a tap
FALL_EXTRA = 2 * PS             # taps fall this much later than they rise
CKB_EXTRA = 1 * PS              # ckb rises this much later after a tap's fall than ck after its rise
PICK = 80 * PS                  # pick follows the selected tap this much later
LAG = 60 * PS                   # tick rises this long after ck falls


def tap_delay(tap, fine, kind="rise", coarse=0):
    """Delay from wck to a tap of the known line, while the given coarse tap is selected."""
    extra = FALL_EXTRA + P / 2 if kind == "fall" else 0.0
    return RECEIVER + 100 * PS + FINE[fine] + tap * STAGE + extra + (tap * ODD if coarse % 2 else 0.0)


def tree_delay(tap, kind="rise"):
    return TREE + tap * TREE_STEP + (CKB_EXTRA if kind == "fall" else 0.0)


def known_line(codes, stop, parity=0, pick=PICK):
    """Waves of the known line in which wck edge n carries codes[n]: ck_rcv, every tap, ck, ckb,
    pick, the selects, tick and phase. Ticks of edges n with n % 2 == parity step."""
    time = np.arange(0, stop, 0.5 * PS)
    count = len(codes)

    def ramp(t):
        return np.clip((time - t) / (10 * PS) + 0.5, 0, 1)

    def square(pairs):
        volts = np.zeros_like(time)
        for n, (up, down) in enumerate(pairs):
            volts += VDD * (ramp(delay.wck(n) + up) - ramp(delay.wck(n) + down))
        return volts

    columns = {"v(ck_rcv)": square([(RECEIVER, RECEIVER + P / 2)] * count)}
    for j in range(16):
        columns[f"v(xdly.tap{j})"] = square([(tap_delay(j, c % 8, "rise", c // 8), tap_delay(j, c % 8, "fall", c // 8))
                                             for c in codes])
    ck = [(tap_delay(c // 8, c % 8, "rise", c // 8) + tree_delay(c // 8),
           tap_delay(c // 8, c % 8, "fall", c // 8) + tree_delay(c // 8, "fall") - CKB_EXTRA) for c in codes]
    columns["v(ck)"] = square(ck)
    columns["v(ckb)"] = VDD - square([(up + CKB_EXTRA, down + CKB_EXTRA) for up, down in ck])
    columns["v(xdly.pick)"] = square([(up - tree_delay(0) + pick, down - tree_delay(0, "fall") + pick) for up, down in ck])
    # the selects move just after ck falls, the tick a lag later, and phase toggles at each tick
    chosen = np.full(time.shape, codes[0] // 8)
    tick = np.zeros_like(time)
    phase = np.zeros_like(time)
    for n, (code, (_, down)) in enumerate(zip(codes, ck)):
        fall = delay.wck(n) + down
        if n + 1 < count:
            chosen[time >= fall + 10 * PS] = codes[n + 1] // 8
        tick += VDD * (ramp(fall + LAG) - ramp(fall + LAG + P / 2))
        phase = np.where(time >= fall + LAG + 20 * PS, VDD * (1 - (n + 1 - parity) % 2), phase)
    for b in range(4):
        columns[f"v(xdly.sel{b + 3})"] = VDD * ((chosen >> b) & 1)
    columns["v(xdly.tick)"] = tick
    columns["v(xdly.phase)"] = phase
    return waves.Waves(time, columns)


def tap_codes(steps, lag=1):
    """The code each wck edge of a tap run carries: a step's code from lag edges after its first."""
    count = sum(s.periods for s in steps) + 4
    codes = [steps[0].code] * count
    for step, start in zip(steps[1:], delay.step_starts(steps)[1:]):
        for n in range(start + lag, count):
            codes[n] = step.code
    return codes


@pytest.fixture(scope="module")
def tap_run():
    steps = delay.tap_steps()
    return steps, known_line(tap_codes(steps), delay.tap_stop(steps))


def test_the_tap_run_reads_every_tap_at_every_fine_code(tap_run):
    steps, w = tap_run
    taps = delay.tap_table(w, VDD, steps)
    for fine in range(8):
        for j in (0, 7, 15):
            assert taps[(fine, "rise", 0)][j] == pytest.approx(tap_delay(j, fine), abs=0.05 * PS)
            assert taps[(fine, "fall", 0)][j] == pytest.approx(tap_delay(j, fine, "fall"), abs=0.05 * PS)


def test_each_fine_code_is_read_on_its_third_edge_a_period_before_the_next_change():
    steps = delay.tap_steps()
    starts, reads = delay.step_starts(steps), delay.tap_reads(steps)
    assert reads[0] == starts[0] + steps[0].periods
    for step, start, read in zip(steps[1:], starts[1:], reads[1:]):
        assert read == start + 3 and start + step.periods >= read + 1
    assert reads[-1] + 3 < starts[-1] + steps[-1].periods


def test_a_fine_code_that_waits_two_periods_fails():
    steps = delay.tap_steps()
    stop = delay.tap_stop(steps)
    delay.tap_table(known_line(tap_codes(steps, lag=2), stop), VDD, steps)
    with pytest.raises(delay.DelayError):
        delay.tap_table(known_line(tap_codes(steps, lag=3), stop), VDD, steps)


def test_the_tree_of_tap_0_at_every_fine_code(tap_run):
    steps, w = tap_run
    taps = delay.tap_table(w, VDD, steps)
    tree = delay.tap0_tree(w, VDD, steps, taps)
    for fine in (0, 3, 7):
        assert tree[(fine, "rise")] == pytest.approx(tree_delay(0), abs=0.05 * PS)
        assert tree[(fine, "fall")] == pytest.approx(tree_delay(0, "fall"), abs=0.05 * PS)


@pytest.mark.parametrize("parity", [0, 1])
def test_the_line_timing_gives_the_lag_and_the_stepping_parity(tap_run, parity):
    steps, _ = tap_run
    w = known_line(tap_codes(steps), delay.tap_stop(steps), parity=parity)
    taps = delay.tap_table(w, VDD, steps)
    line = delay.line_timing(w, VDD, steps, taps, delay.tap0_tree(w, VDD, steps, taps))
    assert line.tick_lag == pytest.approx(LAG, abs=0.1 * PS)
    assert line.step_parity == parity
    assert line.fall[8 * 5 + 3] == pytest.approx(tap_delay(5, 3, "fall") + tree_delay(0, "fall"), abs=0.1 * PS)


def test_a_line_that_never_steps_fails(tap_run):
    steps, w = tap_run
    broken = waves.Waves(w.time, {**w.columns, "v(xdly.phase)": np.zeros_like(w.time)})
    taps = delay.tap_table(broken, VDD, steps)
    with pytest.raises(delay.DelayError):
        delay.line_timing(broken, VDD, steps, taps, delay.tap0_tree(broken, VDD, steps, taps))


def test_an_unsteady_fine_code_fails():
    steps = delay.tap_steps()
    w = known_line(tap_codes(steps), delay.tap_stop(steps))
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


# TREE DELAYS AND THE TABLE
def walk_codes():
    """Code 0 for eight edges, then one tap up every third edge to tap 15 at fine code 7, and
    four edges there."""
    codes = [0] * 8
    for tap in range(16):
        codes += [8 * tap + 7] * 3
    return codes + [127] * 4


def test_tree_delays_come_from_edges_whose_tap_was_selected_the_cycle_before():
    codes = walk_codes()
    w = known_line(codes, delay.wck(len(codes)))
    reads = delay.tree_reads(w, VDD)
    for tap in (1, 8, 15):
        assert len(reads[(tap, "rise")]) >= 1
        assert reads[(tap, "rise")] == pytest.approx([tree_delay(tap)] * len(reads[(tap, "rise")]), abs=0.05 * PS)
        assert reads[(tap, "fall")] == pytest.approx([tree_delay(tap, "fall")] * len(reads[(tap, "fall")]), abs=0.05 * PS)
    tree, spread = delay.tree_table(reads, {})
    assert tree[(9, "rise")] == pytest.approx(tree_delay(9), abs=0.05 * PS)
    assert spread < 0.1 * PS


def test_a_tap_that_is_never_held_fails():
    reads = {(tap, kind): [TREE, TREE] for tap in range(16) for kind in ("rise", "fall")}
    reads[(6, "fall")] = [TREE]
    with pytest.raises(delay.DelayError):
        delay.tree_table(reads, {})


def known_taps():
    taps = {(fine, kind, 0): np.array([tap_delay(j, fine, kind) for j in range(16)])
            for fine in range(8) for kind in ("rise", "fall")}
    taps.update({(7, kind, 1): np.array([tap_delay(j, 7, kind, coarse=1) for j in range(16)]) for kind in ("rise", "fall")})
    return taps


def test_the_table_adds_the_tree_to_each_tap_at_its_own_parity():
    tree0 = {(fine, kind): tree_delay(0, kind) for fine in range(8) for kind in ("rise", "fall")}
    tree = {(tap, kind): tree_delay(tap, kind) for tap in range(1, 16) for kind in ("rise", "fall")}
    t_ck, t_ckb = delay.compose(known_taps(), tree0, tree)
    for code in (0, 7, 8 * 5 + 2, 8 * 6 + 2, 127):
        coarse, fine = divmod(code, 8)
        assert t_ck[code] == pytest.approx(tap_delay(coarse, fine, "rise", coarse) + tree_delay(coarse), abs=1e-3 * PS)
        assert t_ckb[code] == pytest.approx(tap_delay(coarse, fine, "fall", coarse) + tree_delay(coarse, "fall"),
                                            abs=1e-3 * PS)
    assert t_ck[8 * 5 + 2] - t_ck[8 * 4 + 2] == pytest.approx(STAGE + TREE_STEP + 5 * ODD)


def test_odd_taps_come_from_the_last_hold():
    codes = walk_codes()
    w = known_line(codes, delay.wck(len(codes)))
    taps = delay.odd_taps(w, VDD, delay.wck(len(codes)))
    assert taps[(7, "rise", 1)][12] == pytest.approx(tap_delay(12, 7, "rise", 15), abs=0.05 * PS)
    assert taps[(7, "fall", 1)][3] == pytest.approx(tap_delay(3, 7, "fall", 15), abs=0.05 * PS)


# DIRECT READS
def test_a_hold_is_read_on_its_last_edge_and_a_move_that_has_not_settled_is_a_miss():
    codes = walk_codes()
    stop = delay.wck(len(codes))
    w = known_line(codes, stop)
    t_ck = np.array([tap_delay(c // 8, c % 8, "rise", c // 8) + tree_delay(c // 8) for c in range(128)])
    times = [delay.wck(8) + 100 * PS]
    found, misses = delay.direct_reads(w, VDD, [0, 127], times, [True, True], stop, t_ck)
    assert found[0] == [pytest.approx(t_ck[0], abs=0.05 * PS)]
    assert found[127] == [pytest.approx(t_ck[127], abs=0.05 * PS)]
    assert misses == 0
    # read in the middle of the walk, the hold ends on a tap that is still moving
    _, misses = delay.direct_reads(w, VDD, [0, 71], [delay.wck(8) + 100 * PS, delay.wck(30)], [False, True],
                                   stop, t_ck)
    assert misses == 1


# RUNTS, LOST AND ADDED EDGES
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


def edges(cycles, first=300 * PS):
    return first + np.concatenate([[0.0], np.cumsum(cycles)]) * PS


@pytest.mark.parametrize("cycles, lost, added", [
    ([250, 250, 209, 250, 250], 0, 0),       # one tap down at ss
    ([250, 250, 424, 250], 0, 0),            # just inside 1.7 periods
    ([250, 250, 426, 250], 1, 0),
    ([250, 541, 250], 1, 0),                 # one tap up that waits a period
    ([250, 700, 250], 2, 0),
    ([250, 126, 250], 0, 0),                 # just over half a period
    ([250, 124, 126, 250], 0, 1),            # an edge added in the middle of a cycle
    ([250, 60, 190, 60, 190, 250], 0, 2),
])
def test_lost_and_added_edges_of_known_cycles(cycles, lost, added):
    assert delay.cycle_counts(edges(cycles), 0, 1) == (lost, added)


def test_cycles_count_only_inside_the_window():
    rises = edges([250, 600, 250, 250])
    assert delay.cycle_counts(rises, rises[1] + 1 * PS, 1) == (0, 0)
    assert delay.cycle_counts(rises, 0, rises[-1]) == (1, 0)
    with pytest.raises(delay.DelayError):
        delay.cycle_counts(rises, rises[-1] + 1 * PS, 1)


def test_edges_are_counted_on_ck_and_on_ckb_apart():
    time, ck = square(clean_pulses(12), 3.5e-9)
    _, ckb = square([(t + P / 2, P / 2) for t, _ in clean_pulses(12)], 3.5e-9)
    # ckb stays low for a whole period and shows a 30 ps pulse
    ckb[(time > 100 * PS + 4.5 * P) & (time < 100 * PS + 5.5 * P + 20 * PS)] = 0.0
    ckb[(time > 100 * PS + 8.25 * P) & (time < 100 * PS + 8.25 * P + 30 * PS)] = VDD
    w = waves.Waves(time, {"v(ck)": ck, "v(ckb)": ckb})
    counts = delay.edge_counts(w, VDD, 0, 3.4e-9)
    assert counts["lost_edges_ck"] == 0 and counts["added_edges_ck"] == 0 and counts["runts_ck"] == 0
    assert (counts["lost_edges_ckb"], counts["added_edges_ckb"], counts["runts_ckb"]) == (1, 1, 2)
    assert (counts["lost_edges"], counts["added_edges"], counts["runts"]) == (2, 1, 2)


# SCHEDULE AND PLAN
def test_moves_cross_every_boundary_both_ways_and_step_every_tap_both_ways():
    writes = delay.move_schedule()
    codes = [0] + [write.code for write in writes]
    moves = set(zip(codes, codes[1:]))
    for tap in range(1, 16):
        assert (8 * tap - 1, 8 * tap) in moves and (8 * tap, 8 * tap - 1) in moves
        assert (8 * tap - 8, 8 * tap) in moves
    assert all(abs(a // 8 - b // 8) <= 1 for a, b, write in zip(codes, codes[1:], writes) if write.kind != "far")


def test_far_jumps_come_at_four_phases_of_the_stepping_cycle():
    writes = delay.move_schedule()
    far = [write for write in writes if write.kind == "far"]
    assert [(w.code, w.read) for w in far] == [(56, True), (72, False), (104, False), (127, True)]
    phases = sorted(write.lead % (2 * P) for write in far)
    assert len(phases) == 4 and min(np.diff(phases)) >= 0.4 * P


def test_late_writes_cross_the_boundary_63_64_and_move_one_tap():
    writes = delay.move_schedule()
    codes = [0] + [write.code for write in writes]
    late = [(codes[n], codes[n + 1]) for n, write in enumerate(writes) if write.kind == "late"]
    assert late == [(64, 63), (63, 71), (71, 63), (63, 64)]


def flat_line(parity=0):
    return delay.Line(fall=np.array([300 * PS + 2.5 * PS * c for c in range(128)]), tick_lag=LAG,
                      step_parity=parity)


@pytest.mark.parametrize("parity", [0, 1])
def test_writes_land_their_lead_before_a_step_tick(parity):
    writes = [delay.Write(8), delay.Write(7), delay.Write(56, 0.58 * P, True, "far"),
              delay.Write(63, 0.3, kind="late")]
    line = flat_line(parity)
    times, ticks, reads, stop = delay.plan(writes, line)
    assert all(n % 2 == parity for n in ticks)
    codes = [0, 8, 7, 56]
    for t, n, write, old in zip(times, ticks, writes, codes):
        lead = write.lead * LAG if write.kind == "late" else write.lead
        assert delay.tick_time(line, n, old) - (t + delay.deck.DATA_EDGE / 2) == pytest.approx(lead)
    # one tap a cycle, then seven taps down and a read
    assert ticks[1] - ticks[0] == 2
    assert ticks[3] - ticks[2] >= 2 * 7 + 2 * delay.READ_CYCLES
    assert reads == [True, False, False, True, False]
    assert stop > times[-1] + 4 * P


def test_a_late_write_waits_until_the_line_shows_the_code_before_it():
    # a one-tap move shows from the second step tick after its own, a late write from the third
    line = flat_line()
    writes = [delay.Write(8), delay.Write(7, 0.1, kind="late"), delay.Write(15, 0.3, kind="late"), delay.Write(16)]
    times, ticks, _, stop = delay.plan(writes, line)
    assert np.diff(ticks).tolist() == [4, 6, 2]
    assert stop > times[-1] + 4 * P


@pytest.mark.parametrize("leads, good", [([17 * PS, 27 * PS], True), ([21 * PS, 23 * PS], True),
                                         ([23 * PS, 21 * PS], False), ([11 * PS, 25 * PS], False),
                                         ([17 * PS], False), ([], False)])
def test_leads_must_keep_to_the_plan(leads, good):
    planned = [17 * PS, 25 * PS]
    if good:
        delay.lead_check(leads, planned)
    else:
        with pytest.raises(delay.DelayError):
            delay.lead_check(leads, planned)


@pytest.mark.parametrize("code, wait", [(8, 4), (7, 6)])
def test_a_far_write_waits_for_a_new_fine_code_to_reach_the_tree(code, wait):
    # ck falls 3.8 periods after its wck edge, so a fine code written for one step tick goes with
    # the edges of the next but one
    line = delay.Line(fall=np.full(128, 950 * PS), tick_lag=LAG, step_parity=0)
    _, ticks, _, _ = delay.plan([delay.Write(code), delay.Write(56, 0.08 * P, True, "far")], line)
    assert ticks[1] - ticks[0] == wait


@pytest.mark.parametrize("lead, more", [(0.58 * P, 0), (0.08 * P, 2)])
def test_a_read_is_held_a_step_cycle_after_the_line_shows_the_code(lead, more):
    # seven taps down take seven step cycles, and a write within a quarter period of its step tick
    # may be taken a step cycle later
    line = flat_line()
    _, ticks, _, stop = delay.plan([delay.Write(56, lead, True, "far")], line)
    assert stop == pytest.approx(delay.tick_time(line, ticks[0] + 2 * 7 + 2 + more + 2, 56) + P / 4)


def test_late_leads_run_to_the_nearest_tick_that_steps():
    codes = [0] * 20
    w = known_line(codes, delay.wck(len(codes)), parity=0)
    rises, stepped = delay.step_ticks(w, VDD)
    steps = rises[stepped]
    before = steps[3] - 4 * PS - delay.deck.DATA_EDGE / 2
    after = steps[3] + 3 * PS - delay.deck.DATA_EDGE / 2
    leads = delay.leads_to_steps(w, VDD, [before, after], nearest=True)
    assert leads == [pytest.approx(4 * PS, abs=0.5 * PS), pytest.approx(-3 * PS, abs=0.5 * PS)]
    assert delay.leads_to_steps(w, VDD, [after])[0] == pytest.approx(2 * P - 3 * PS, abs=1 * PS)


def test_leads_run_to_the_next_tick_that_steps():
    codes = [0] * 20
    w = known_line(codes, delay.wck(len(codes)), parity=1)
    rises, stepped = delay.step_ticks(w, VDD)
    steps = rises[stepped]
    assert np.all(np.abs(np.diff(steps) - 2 * P) < 1 * PS)
    t = steps[3] - 30 * PS - delay.deck.DATA_EDGE / 2
    assert delay.leads_to_steps(w, VDD, [t]) == [pytest.approx(30 * PS, abs=0.5 * PS)]
    t = steps[3] + 10 * PS - delay.deck.DATA_EDGE / 2
    assert delay.leads_to_steps(w, VDD, [t]) == [pytest.approx(2 * P - 10 * PS, abs=1 * PS)]


# DECKS
def test_the_deck_resets_the_line_and_changes_the_code_at_the_given_times():
    text = delay.delay_deck("h.spice", "n.spice", [63, 64], [2.5e-9], 5e-9, "test", probes=delay.MOVE_PROBES)
    line = next(row for row in text.splitlines() if row.startswith("xdly "))
    assert line.split()[9:12] == ["reset", "ck", "ckb"]
    assert any(row.startswith("vreset ") for row in text.splitlines())
    rows = {row.split()[0]: row for row in text.splitlines() if row.startswith("vdly")}
    moving = [bit for bit in range(7) if len(rows[f"vdly{bit}"].split("pwl(")[1].split()) > 2]
    assert moving == [0, 1, 2, 6]
    assert "2.500000e-09" in rows["vdly6"]
    save = next(row for row in text.splitlines() if row.startswith(".save"))
    assert "v(xdly.sel3)" in save and "v(xdly.tap15)" in save and "v(xdly.phase)" in save
    assert "echo deck done" in text


@pytest.mark.parametrize("stop", [46203.1e-12, 45860.5e-12])
def test_the_deck_runs_at_least_to_the_stop_it_is_given(stop):
    text = delay.delay_deck("h.spice", "n.spice", [0], [], stop, "test")
    tran = next(row for row in text.splitlines() if row.startswith(".tran"))
    assert float(tran.split()[2]) >= stop


def test_the_tap_run_probes_every_tap():
    text = delay.tap_deck("h.spice", "n.spice", delay.tap_steps())
    save = next(row for row in text.splitlines() if row.startswith(".save"))
    assert "v(xdly.tap0)" in save and "v(xdly.tap15)" in save and "v(xdly.tick)" in save


# NGSPICE OUTPUT
@pytest.mark.parametrize("name", ["garbled.data", "short.data", "no_ck.data", "missing.data"])
def test_missing_or_garbled_output_fails(name):
    with pytest.raises(delay.DelayError):
        delay.run_waves(CASES / name, delay.wck(6), delay.PROBES)


# HELD CODES
def held_table(back_at=None, back_by=0.5):
    """ck's delay at every code: 3 ps a code and 4 ps across each coarse boundary, with the
    boundary into code back_at stepping back by back_by picoseconds."""
    steps = np.full(127, 3.0)
    steps[delay.FINE_CODES - 1::delay.FINE_CODES] = 4.0
    if back_at is not None:
        steps[back_at - 1] = -back_by
    return 150 * PS + np.concatenate([[0.0], np.cumsum(steps)]) * PS


def held_of(table):
    return {code: table[code] for code in delay.HELD_CODES}


def test_the_held_codes_are_both_sides_of_every_coarse_boundary():
    assert len(delay.HELD_CODES) == 30
    assert delay.HELD_CODES[:4] == (7, 8, 15, 16)
    assert delay.HELD_CODES[-2:] == (119, 120)


def test_the_held_plan_loads_each_code_with_the_divider_reset_around_it():
    times, resets, stop = delay.held_plan()
    assert len(times) == len(delay.HELD_CODES) - 1
    assert np.allclose(np.diff(times), delay.HELD_PERIODS * P)
    assert times[0] == pytest.approx(delay.wck(delay.FIRST_HOLD + delay.HELD_PERIODS) + delay.CHANGE_AT)
    for t, (rise, fall) in zip(times, resets):
        assert t - rise == pytest.approx(P)
        assert fall - t == pytest.approx(3 * P)
    assert stop - times[-1] == pytest.approx(delay.HELD_PERIODS * P)


def test_the_reset_source_rises_over_each_pulse():
    text = delay.reset_source([(10e-9, 11e-9), (20e-9, 21e-9)])
    points = text.split("pwl(")[1].rstrip(")").split()
    values = dict(zip((float(t) for t in points[::2]), points[1::2]))
    assert values[10e-9] == "0" and values[11e-9] == "{vdd}"
    assert values[20e-9 + delay.deck.DATA_EDGE] == "{vdd}"
    assert values[21e-9 + delay.deck.DATA_EDGE] == "0"


def test_reset_pulses_that_overlap_fail():
    with pytest.raises(delay.DelayError):
        delay.reset_source([(10e-9, 12e-9), (11e-9, 13e-9)])


def test_the_held_deck_writes_the_held_codes_and_pulses_the_reset():
    text = delay.held_deck("h.spice", "n.spice")
    reset = next(row for row in text.splitlines() if row.startswith("vreset "))
    assert len(reset.split("pwl(")[1].split()) == 2 * (3 + 4 * (len(delay.HELD_CODES) - 1))
    assert "held" in text.splitlines()[0]


def test_held_boundary_steps_of_a_known_table():
    steps = delay.held_boundary(held_of(held_table(back_at=32, back_by=0.6)))
    assert len(steps) == delay.COARSE_TAPS - 1
    assert steps[3] == pytest.approx(-0.6 * PS)
    assert np.delete(steps, 3) == pytest.approx(np.full(14, 4.0 * PS))


def test_a_held_code_that_was_not_read_fails():
    held = held_of(held_table())
    del held[64]
    with pytest.raises(delay.DelayError):
        delay.held_boundary(held)


@pytest.mark.parametrize("swap", [False, True])
def test_a_step_back_of_either_output_sets_the_held_figures(swap):
    good, bad = held_table(), held_table(back_at=96, back_by=0.4)
    ck, ckb = (bad, good) if swap else (good, bad)
    figures = delay.held_figures(held_of(ck), held_of(ckb), good, good)
    assert figures["held_boundary_step_min_ps"] == pytest.approx(-0.4)
    assert figures["held_boundary_step_max_ps"] == pytest.approx(4.0)
    assert figures["held_nonmonotonic_steps"] == 1
    assert figures["held_error_ps"] == pytest.approx(4.4)


def test_held_steps_stand_in_for_the_composed_boundary_steps():
    composed = held_table()
    figures = delay.both_figures(composed, composed, held_of(composed), held_of(held_table(back_at=32, back_by=0.6)))
    assert figures["nonmonotonic_steps"] == 1
    assert figures["ckb_boundary_step_min_ps"] == pytest.approx(-0.6)
    assert figures["ck_boundary_step_min_ps"] == pytest.approx(4.0)
    assert delay.both_figures(composed, composed)["nonmonotonic_steps"] == 0


def test_held_boundary_steps_of_the_wrong_count_fail():
    with pytest.raises(delay.DelayError):
        delay.table_figures(held_table(), np.full(14, 4 * PS))


def held_code_at(t):
    """The code that the held plan has written by time t."""
    times, _, _ = delay.held_plan()
    return delay.HELD_CODES[int(np.searchsorted(times, t, side="right"))]


def held_pulses(delay_of_edge, stop):
    """A wave high for half a period from delay_of_edge(n, code) after each wck edge n of the held
    plan, its edges 10 ps long and centred there."""
    pulses, n = [], 0
    while delay.wck(n) < stop:
        pulses.append((delay.wck(n) + delay_of_edge(n, held_code_at(delay.wck(n))) - 5 * PS, P / 2))
        n += 1
    return square(pulses, stop + P, dt=0.5 * PS)


def held_waves(ck_table, ckb_table, unsteady=None, wobble=0.0):
    """ck and ckb of a line that holds each code of the held plan, each rising its own delay after
    each wck edge and high for half a period, and wobble later after odd edges, as the divider's
    load moves them. unsteady names a code whose edges drift 0.1 ps later each period."""
    _, _, stop = delay.held_plan()

    def wave(table):
        def at(n, code):
            return table[code] + wobble * (n % 2) + (0.1 * PS * n if unsteady == code else 0.0)
        return held_pulses(at, stop)

    time, ck = wave(ck_table)
    return waves.Waves(time, {"v(ck)": ck, "v(ckb)": wave(ckb_table)[1]})


@pytest.fixture(scope="module")
def held_run():
    ck, ckb = held_table(), held_table(back_at=32, back_by=0.6) + 5 * PS
    return ck, ckb, held_waves(ck, ckb)


def test_held_reads_give_each_output_its_own_delay(held_run):
    ck, ckb, w = held_run
    times, _, stop = delay.held_plan()
    held_ck, held_ckb, spread = delay.held_reads(w, VDD, delay.HELD_CODES, times, stop, {"ck": ck, "ckb": ckb})
    for code in delay.HELD_CODES:
        assert held_ck[code] == pytest.approx(ck[code], abs=0.05 * PS)
        assert held_ckb[code] == pytest.approx(ckb[code], abs=0.05 * PS)
    assert delay.held_boundary(held_ckb)[3] == pytest.approx(-0.6 * PS, abs=0.05 * PS)
    assert spread < 0.05 * PS


def test_a_code_that_is_not_steady_at_the_end_of_its_hold_fails():
    ck = held_table()
    w = held_waves(ck, ck, unsteady=64)
    times, _, stop = delay.held_plan()
    with pytest.raises(delay.DelayError):
        delay.held_reads(w, VDD, delay.HELD_CODES, times, stop, {"ck": ck, "ckb": ck})


def test_a_held_run_without_ckb_fails(held_run):
    ck, ckb, w = held_run
    times, _, stop = delay.held_plan()
    lone = waves.Waves(w.time, {"v(ck)": w["v(ck)"]})
    with pytest.raises(waves.WaveError):
        delay.held_reads(lone, VDD, delay.HELD_CODES, times, stop, {"ck": ck, "ckb": ckb})


def test_a_held_run_that_stops_early_fails(held_run):
    ck, ckb, w = held_run
    times, _, stop = delay.held_plan()
    short = waves.Waves(w.time[w.time < times[10]], {k: w[k][w.time < times[10]] for k in ("v(ck)", "v(ckb)")})
    with pytest.raises(delay.DelayError):
        delay.held_reads(short, VDD, delay.HELD_CODES, times, stop, {"ck": ck, "ckb": ckb})


def test_a_read_compares_rises_of_the_same_divider_phase():
    ck = held_table()
    w = held_waves(ck, ck, wobble=0.4 * PS)
    times, _, stop = delay.held_plan()
    held_ck, _, spread = delay.held_reads(w, VDD, delay.HELD_CODES, times, stop, {"ck": ck, "ckb": ck})
    assert spread == pytest.approx(0.4 * PS, abs=0.05 * PS)
    steps = delay.held_boundary(held_ck)
    assert steps == pytest.approx(np.full(15, 4.0 * PS), abs=0.05 * PS)


def test_the_held_run_takes_a_finer_time_step():
    held = next(row for row in delay.held_deck("h.spice", "n.spice").splitlines() if row.startswith(".tran"))
    moves = next(row for row in delay.delay_deck("h.spice", "n.spice", [0], [], 5e-9, "t").splitlines()
                 if row.startswith(".tran"))
    assert float(held.split()[1]) == pytest.approx(1e-12)
    assert float(moves.split()[1]) == pytest.approx(3e-12)


# READS FROM THE LINE INPUT
def rcv_phases(shift_from=None, shift=0.0, base=60 * PS):
    """ck_rcv's phase per held code: base, and base + shift from code shift_from on."""
    return {c: base + (shift if shift_from is not None and c >= shift_from else 0.0) for c in delay.HELD_CODES}


@pytest.mark.parametrize("output", ["ck", "ckb"])
def test_a_receiver_that_moves_with_the_code_sets_the_line_reading(output):
    good = held_of(held_table())
    moved = rcv_phases(32, 4.5 * PS)
    line = (moved, rcv_phases()) if output == "ck" else (rcv_phases(), moved)
    figures = delay.held_figures(good, good, held_table(), held_table(), line)
    assert figures["held_source_step_min_ps"] == pytest.approx(4.0)
    assert figures["held_line_step_min_ps"] == pytest.approx(-0.5)
    assert figures["held_boundary_step_min_ps"] == pytest.approx(-0.5)
    assert figures["held_nonmonotonic_steps"] == 1


def test_a_step_back_at_the_source_counts_when_the_line_reading_is_clean():
    back = held_of(held_table(back_at=64, back_by=0.2))
    figures = delay.held_figures(back, back, held_table(), held_table(), (rcv_phases(), rcv_phases()))
    assert figures["held_line_step_min_ps"] == pytest.approx(-0.2)
    assert figures["held_source_step_min_ps"] == pytest.approx(-0.2)
    figures = delay.held_figures(back, back, held_table(), held_table(), (rcv_phases(64, 1.0 * PS), rcv_phases(64, 1.0 * PS)))
    assert figures["held_line_step_min_ps"] == pytest.approx(-1.2)
    assert figures["held_source_step_min_ps"] == pytest.approx(-0.2)
    assert figures["held_boundary_step_min_ps"] == pytest.approx(-1.2)


def rcv_waves(phase_of, stop, lag=3):
    """ck_rcv rising phase_of(code) after each wck edge of the held plan, high half a period, where
    code is the one written lag edges before, so a new code shows a few periods late."""
    time, volts = held_pulses(lambda n, code: phase_of(held_code_at(delay.wck(max(n - lag, 0)))), stop)
    return waves.Waves(time, {"v(ck_rcv)": volts})


def test_line_phases_of_a_known_receiver_unwrapped_across_the_period():
    times, _, stop = delay.held_plan()
    # the first code's rise sits 0.5 ps before a wck edge, and later codes 1 ps later, across it
    w = rcv_waves(lambda code: -0.5 * PS if code < 64 else 0.5 * PS, stop)
    rise, fall = delay.line_phases(w, VDD, delay.HELD_CODES, times, stop)
    assert rise[64] - rise[63] == pytest.approx(1.0 * PS, abs=0.05 * PS)
    assert rise[63] - rise[7] == pytest.approx(0.0, abs=0.05 * PS)
    assert fall[64] - fall[63] == pytest.approx(1.0 * PS, abs=0.05 * PS)
    assert (fall[7] - rise[7]) % P == pytest.approx(P / 2, abs=0.05 * PS)


def test_line_phases_without_ck_rcv_fail(held_run):
    _, _, w = held_run
    times, _, stop = delay.held_plan()
    with pytest.raises(waves.WaveError):
        delay.line_phases(w, VDD, delay.HELD_CODES, times, stop)
