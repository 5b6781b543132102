import numpy as np
import pytest

from lane import decisions, eye, pam3, waves

UI = 125e-12
RISE = 50e-12


def pam3_wave(symbols, t0, ui, rise, levels=(0.0, 0.5, 1.0), late=None):
    """Piecewise-linear PAM3 waveform, ramps of length rise centred on the symbol boundaries.

    late maps a boundary index to an extra delay of that one transition.
    """
    late = late or {}
    points = [(0.0, levels[symbols[0] + 1])]
    for n in range(1, len(symbols)):
        edge = t0 + n * ui + late.get(n, 0.0)
        points.append((edge - rise / 2, levels[symbols[n - 1] + 1]))
        points.append((edge + rise / 2, levels[symbols[n] + 1]))
    points.append((t0 + (len(symbols) + 2) * ui, levels[symbols[-1] + 1]))
    t, v = zip(*points)
    time = np.arange(0, t[-1], 0.5e-12)
    return time, np.interp(time, t, v)


SYMBOLS = pam3.prbs7_symbols(104)


def measure(time, volts, thresholds=None):
    thresholds = thresholds or {"upper": 0.75, "lower": 0.25}
    return eye.measure(time, volts, SYMBOLS, 0.0, UI, (20, 104), (0.0, 2 * UI), 0.5e-12, thresholds)


# KNOWN EYE
def test_ideal_eye_height_and_width():
    time, volts = pam3_wave(SYMBOLS, 0.0, UI, RISE)
    result = measure(time, volts)
    for name in ("upper", "lower"):
        assert result[name]["height"] == pytest.approx(0.5, abs=1e-3)
        # a jump across both eyes crosses the threshold a quarter ramp off the boundary
        assert result[name]["width_ui"] == pytest.approx((UI - RISE / 2) / UI, abs=0.01)
        assert result[name]["delay"] % UI == pytest.approx(UI / 2, abs=RISE / 2)


def test_width_at_threshold_off_centre():
    time, volts = pam3_wave(SYMBOLS, 0.0, UI, RISE)
    # at 0.625 V a 0 -> +1 ramp crosses a quarter ramp early, a +1 -> -1 ramp 0.125 ramp early
    result = measure(time, volts, {"upper": 0.625, "lower": 0.25})
    assert result["upper"]["width_ui"] < (UI - RISE / 2) / UI + 0.01
    assert result["upper"]["height"] == pytest.approx(0.5, abs=1e-3)


def test_one_late_edge_narrows_width():
    # a full-swing transition sets the eye width, so delay one of those
    late_edge = next(n for n in range(60, 100) if abs(int(SYMBOLS[n]) - int(SYMBOLS[n - 1])) == 2)
    time, volts = pam3_wave(SYMBOLS, 0.0, UI, RISE, late={late_edge: 20e-12})
    result = measure(time, volts)
    clean = measure(*pam3_wave(SYMBOLS, 0.0, UI, RISE))
    narrower = [name for name in ("upper", "lower") if result[name]["width_ui"] < clean[name]["width_ui"] - 0.1]
    assert narrower, "a transition 20 ps late must close at least one eye by about 0.16 UI"


def test_halved_swing_halves_height():
    time, volts = pam3_wave(SYMBOLS, 0.0, UI, RISE, levels=(0.25, 0.5, 0.75))
    result = measure(time, volts, {"upper": 0.625, "lower": 0.375})
    assert result["upper"]["height"] == pytest.approx(0.25, abs=1e-3)
    assert result["lower"]["height"] == pytest.approx(0.25, abs=1e-3)


def test_inverted_waveform_is_closed():
    time, volts = pam3_wave(-SYMBOLS, 0.0, UI, RISE)
    result = measure(time, volts)
    assert result["upper"]["height"] < 0 or result["lower"]["height"] < 0


def test_worst_in_both_orders():
    assert eye.smaller(0.06, 0.08) == (0.06, 0)
    assert eye.smaller(0.08, 0.06) == (0.06, 1)


def test_window_outside_run_fails():
    time, volts = pam3_wave(SYMBOLS[:50], 0.0, UI, RISE)
    with pytest.raises(eye.EyeError):
        measure(time, volts)


# SYMBOL DECISIONS
def demux_waves(symbols, swap_edge=False, flip=None):
    """Synthetic demux outputs for a 4 GHz strobe: ck2_q captures even symbols, ck2_i odd ones."""
    flip = flip or set()
    step = 1e-12
    time = np.arange(0, (len(symbols) + 12) * UI, step)
    period2 = 4 * UI
    ck2_i = ((time // (period2 / 2)) % 2).astype(float) * 0.7
    ck2_q = (((time - UI) // (period2 / 2)) % 2).astype(float) * 0.7
    ck2_q[time < UI] = 0.0
    columns = {"ck2_i": ck2_i, "ck2_q": ck2_q}
    for name in ("up_ck_q0", "up_ck_q1", "lo_ck_q0", "lo_ck_q1", "up_ckb_q0", "up_ckb_q1", "lo_ckb_q0", "lo_ckb_q1"):
        columns[name] = np.zeros_like(time)
    # symbol n is captured at (n+1)*UI: even symbols by a ck2_q edge, odd ones by a ck2_i edge
    for n, s in enumerate(symbols):
        s = -s if n in flip else s
        edge_time = (n + 1) * UI
        clock = ck2_q if n % 2 == 0 else ck2_i
        after = int(round((edge_time + 10e-12) / step))
        before = int(round((edge_time - 10e-12) / step))
        if clock[after] == clock[before]:
            continue
        rising = clock[after] > clock[before]
        if swap_edge and n % 2 == 0:
            rising = not rising
        slot = "q0" if rising else "q1"
        phase = "ck" if n % 2 == 0 else "ckb"
        valid = (time >= edge_time + 20e-12) & (time < edge_time + 4 * UI + 20e-12)
        columns[f"up_{phase}_{slot}"][valid] = 0.7 if s == 1 else 0.0
        columns[f"lo_{phase}_{slot}"][valid] = 0.7 if s >= 0 else 0.0
    return waves.Waves(time, columns)


GROUPS = [
    ("ck2_q", True, "up_ck_q0", "lo_ck_q0"),
    ("ck2_q", False, "up_ck_q1", "lo_ck_q1"),
    ("ck2_i", True, "up_ckb_q0", "lo_ckb_q0"),
    ("ck2_i", False, "up_ckb_q1", "lo_ckb_q1"),
]


def received(w):
    return [s for _, s in decisions.captures(w, GROUPS, 0.7, 2 * UI, 0.5 * UI)]


def test_clean_stream_has_no_errors():
    rx = received(demux_waves(SYMBOLS))
    errors, compared, offset = decisions.compare(rx, SYMBOLS, (20, 104))
    assert (errors, compared) == (0, 84)


def test_a_short_stream_or_a_missing_decision_lowers_the_count():
    rx = received(demux_waves(SYMBOLS))
    errors, compared, _ = decisions.compare(rx[:-30], SYMBOLS, (20, 104))
    assert compared < 84 and errors >= 84 - compared
    gap = list(rx)
    gap[50] = None
    errors, compared, _ = decisions.compare(gap, SYMBOLS, (20, 104))
    assert (errors, compared) == (1, 83)
    with pytest.raises(decisions.DecisionError):
        decisions.compare([], SYMBOLS, (20, 104))


def test_swapped_demux_edge_on_one_phase_gives_errors():
    # even symbols read one strobe period late against odd ones: the stream no longer aligns
    rx = received(demux_waves(SYMBOLS, swap_edge=True))
    errors, compared, _ = decisions.compare(rx, SYMBOLS, (20, 104))
    assert errors > 20


def test_single_flipped_symbol_is_one_error():
    flipped = next(n for n in range(40, 104) if SYMBOLS[n] != 0)
    rx = received(demux_waves(SYMBOLS, flip={flipped}))
    errors, _, _ = decisions.compare(rx, SYMBOLS, (20, 104))
    assert errors == 1


def test_forbidden_slicer_pair_and_midrail_are_errors():
    assert decisions.symbol_of(1, 0) is None
    assert decisions.symbol_of(1, 1) == 1 and decisions.symbol_of(0, 1) == 0 and decisions.symbol_of(0, 0) == -1
    assert decisions.logic_level(0.35, 0.7) is None


def test_a_stream_of_three_symbols_compares_three():
    errors, compared, _ = decisions.compare([1, 0, -1], SYMBOLS, (20, 104))
    assert compared == 3 and errors >= 81


def test_level_edges_counts_transitions():
    time, volts = pam3_wave(SYMBOLS, 0.0, UI, RISE, levels=(0.0, 0.35, 0.7))
    expected = int(np.count_nonzero(np.diff(SYMBOLS[20:104]) != 0))
    counted = decisions.level_edges(time, volts, 0.7, 20 * UI + UI / 2, 103 * UI + UI / 2, UI / 3)
    assert counted == expected


# WAVEFORM FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "none.data")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lane.data"
    path.write_text("time v(a)\n0 0.1\n1e-12 0.2\n2e-12 nonsense\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "lane.data"
    path.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-12 0.2\n2e-12 0.3 0.1\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "lane.data"
    path.write_text("time v(a)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, required=["v(b)"])


def test_good_file_reads(tmp_path):
    path = tmp_path / "lane.data"
    path.write_text(" time v(a)\n0 0.1\n1e-12 0.2\n1e-12 0.25\n2e-12 0.3\n")
    w = waves.read_wrdata(path, required=["v(a)"])
    assert w.at("v(a)", [1.5e-12])[0] == pytest.approx(0.275)


# PAM3 MAP
def test_map_round_trip_and_unused_pair():
    bits = pam3.prbs(7, 127 * 3, 0x7F)
    assert list(pam3.demap_3b2s(pam3.map_3b2s(bits))) == list(bits)
    assert pam3.demap_3b2s([0, 0]) == [None, None, None]


def test_prbs7_period():
    bits = pam3.prbs(7, 254, 0x7F)
    assert list(bits[:127]) == list(bits[127:])
    assert int(bits[:127].sum()) == 64


# LINEAR THRESHOLD ESTIMATE
def test_linear_estimate_of_an_ideal_channel():
    from lane import linear
    step = 1e-12
    time = np.arange(0, 1e-9, step)
    # a channel that passes a UI pulse unchanged, with 10 ps ramps
    pulse = 0.7 * np.clip(np.minimum(time / 10e-12, (UI + 10e-12 - time) / 10e-12), 0, 1)
    swing = 0.6
    centres, result = linear.thresholds(time, pulse, 0.7, SYMBOLS, swing, (20, 104))
    assert centres["upper"] == pytest.approx(0.35 + swing / 4, abs=2e-3)
    assert centres["lower"] == pytest.approx(0.35 - swing / 4, abs=2e-3)
    assert result["upper"]["height"] == pytest.approx(swing / 2, abs=2e-3)
    assert linear.ladder_codes(centres, 0.7) == (round(0.15 / 0.7 / 0.4 * 128), round((0.2 / 0.7 - 0.1) / 0.4 * 128))


def test_linear_estimate_with_a_post_cursor_tap():
    from lane import linear
    step = 1e-12
    time = np.arange(0, 1e-9, step)
    pulse = 0.7 * np.clip(np.minimum(time / 10e-12, (UI + 10e-12 - time) / 10e-12), 0, 1)
    # +1 after 0, then 0: the tap takes a quarter of the slices, so 3/4 of the step, then -1/4
    t, wave = linear.superpose(time, pulse, 0.7, [0, 1, 0, 0], 0.6, post=0.25)
    at = lambda n: wave[int(round((n * UI + UI / 2) / step))]
    assert at(1) == pytest.approx(0.35 + 0.75 * 0.3, abs=1e-6)
    assert at(2) == pytest.approx(0.35 - 0.25 * 0.3, abs=1e-6)
    assert at(3) == pytest.approx(0.35, abs=1e-6)
    # held +1: the swing shrinks by the tap twice over
    t, wave = linear.superpose(time, pulse, 0.7, [1, 1, 1], 0.6, post=0.25)
    assert at(2) == pytest.approx(0.35 + 0.5 * 0.3, abs=1e-6)
    # on a channel without ISI the tap only costs height
    plain = linear.estimate(time, pulse, 0.7, SYMBOLS, 0.6, (20, 104), {"upper": 0.5, "lower": 0.2})
    tapped = linear.estimate(time, pulse, 0.7, SYMBOLS, 0.6, (20, 104), {"upper": 0.5, "lower": 0.2}, 0.25)
    assert tapped["upper"]["height"] < plain["upper"]["height"]


def test_linear_estimate_rejects_uneven_time():
    from lane import linear
    time = np.array([0, 1e-12, 3e-12, 4e-12])
    with pytest.raises(ValueError):
        linear.superpose(time, np.ones(4), 0.7, SYMBOLS, 0.6)


# ENERGY
def test_energy_of_a_constant_load():
    from lane import energy
    time = np.linspace(0, 10e-9, 1001)
    volts = np.full_like(time, 0.7)
    amps = np.full_like(time, -10e-3)      # delivering 10 mA
    power = energy.supply_power(time, volts, amps, 2e-9, 8e-9)
    assert power == pytest.approx(7e-3, rel=1e-6)
    assert energy.pj_per_bit(power) == pytest.approx(7e-3 / 12e9 * 1e12, rel=1e-6)


def test_energy_counts_only_the_window():
    from lane import energy
    time = np.linspace(0, 10e-9, 1001)
    amps = np.where(time < 5e-9, -20e-3, -10e-3)
    power = energy.supply_power(time, np.full_like(time, 0.7), amps, 6e-9, 9e-9)
    assert power == pytest.approx(7e-3, rel=1e-3)


def test_energy_wrong_sign_and_window_fail():
    from lane import energy
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(energy.EnergyError):
        energy.supply_power(time, np.full_like(time, 0.7), np.full_like(time, 10e-3), 2e-9, 8e-9)
    with pytest.raises(energy.EnergyError):
        energy.supply_power(time, np.full_like(time, 0.7), np.full_like(time, -10e-3), 2e-9, 12e-9)


# ZQ SWEEP
def test_zq_nearest_code_and_signs():
    from lane import zq
    log = "\n".join(f"i(vpu{c}) = {c / 64 * 0.35 / 800:.6e}\ni(vpd{c}) = {-c / 60 * 0.35 / 800:.6e}" for c in zq.CODES)
    up, down = zq.leg_resistances(zq.read_currents(log), 0.7)
    assert up[64] == pytest.approx(800.0)
    assert zq.nearest(up) == 64
    # pull-down legs 64/60 stronger per code: 800 ohm falls at code 60
    assert zq.nearest(down) == 60


def test_zq_missing_or_wrong_sign_fails():
    from lane import zq
    with pytest.raises(ValueError):
        zq.read_currents("i(vpu64) = 1e-3\n")
    log = "\n".join(f"i(vpu{c}) = {-1e-4:.6e}\ni(vpd{c}) = {-1e-4:.6e}" for c in zq.CODES)
    with pytest.raises(ValueError):
        zq.leg_resistances(zq.read_currents(log), 0.7)


# PAD EYE OVER THE WINDOW AND ITS MIRROR IMAGE
def slow_channel_pulse(time):
    """A UI pulse with 30 ps ramps and a slow tail, which favours one eye on a short window."""
    ramp = np.clip(time / 30e-12, 0, 1) - np.clip((time - UI) / 30e-12, 0, 1)
    tail = 0.25 * np.exp(-np.clip(time - UI, 0, None) / 150e-12) * np.clip((time - UI) / 30e-12, 0, 1)
    return 0.7 * (0.8 * ramp + tail)


def pad_runs():
    from lane import linear
    time = np.arange(0, 2e-9, 1e-12)
    pulse = slow_channel_pulse(time)
    window = linear.superpose(time, pulse, 0.7, SYMBOLS, 0.6)
    mirror = linear.superpose(time, pulse, 0.7, -SYMBOLS, 0.6)
    return (*window, SYMBOLS), (*mirror, -SYMBOLS)


def pad_eye(runs):
    return eye.measure_runs(runs, 0.0, UI, (20, 104), (0.0, 1.2e-9), 1e-12, {"upper": 0.5, "lower": 0.2})


def test_mirror_image_balances_a_linear_channel():
    window, mirror = pad_runs()
    assert np.allclose(mirror[1], 0.7 - window[1])
    alone = pad_eye([window])
    # the window alone favours the lower eye on this channel; its mirror image favours the upper one
    assert alone["upper"]["height"] < 0.9 * alone["lower"]["height"]
    assert eye.height_ratio(alone) < 0.9
    flipped = pad_eye([mirror])
    assert flipped["lower"]["height"] == pytest.approx(alone["upper"]["height"], abs=1e-6)
    both = pad_eye([window, mirror])
    assert eye.height_ratio(both) == pytest.approx(1.0, abs=1e-6)
    assert both["lower"]["height"] == pytest.approx(alone["upper"]["height"], abs=1e-6)


def test_runs_combine_to_the_worst_of_each_eye_in_both_orders():
    full = pam3_wave(SYMBOLS, 0.0, UI, RISE)
    squeezed = pam3_wave(SYMBOLS, 0.0, UI, RISE, levels=(0.0, 0.3, 1.0))
    thresholds = {"upper": 0.65, "lower": 0.15}
    for runs in ([(*full, SYMBOLS), (*squeezed, SYMBOLS)], [(*squeezed, SYMBOLS), (*full, SYMBOLS)]):
        result = eye.measure_runs(runs, 0.0, UI, (20, 104), (0.0, 2 * UI), 0.5e-12, thresholds)
        # upper: +1 at 1.0 against 0 at 0.5 in the full run; lower: 0 at 0.3 against -1 at 0
        assert result["upper"]["height"] == pytest.approx(0.5, abs=1e-3)
        assert result["lower"]["height"] == pytest.approx(0.3, abs=1e-3)
        assert eye.height_ratio(result) == pytest.approx(0.6, abs=2e-3)


def test_combined_runs_share_one_sampling_instant():
    # the second run is 40 ps late, so at any common delay one of the two sits on its ramps
    early = pam3_wave(SYMBOLS, 0.0, UI, RISE)
    late = pam3_wave(SYMBOLS, 40e-12, UI, RISE)
    alone = measure(*early)
    both = eye.measure_runs([(*early, SYMBOLS), (*late, SYMBOLS)], 0.0, UI, (20, 104), (0.0, 2 * UI), 0.5e-12,
                            {"upper": 0.75, "lower": 0.25})
    assert both["upper"]["width_ui"] == pytest.approx(alone["upper"]["width_ui"] - 40 / 125, abs=0.01)


def test_ratio_and_worst_in_both_orders():
    first = {"upper": {"height": 0.06, "width_ui": 0.45}, "lower": {"height": 0.08, "width_ui": 0.40}}
    second = {"upper": first["lower"], "lower": first["upper"]}
    for result in (first, second):
        assert eye.height_ratio(result) == pytest.approx(0.75)
        assert eye.worst(result) == (0.06, 0.40)
    closed = {"upper": {"height": -0.01, "width_ui": 0.0}, "lower": {"height": 0.08, "width_ui": 0.40}}
    assert eye.height_ratio(closed) == 0.0
    assert eye.height_ratio({"upper": closed["lower"], "lower": closed["upper"]}) == 0.0


def test_no_run_fails():
    with pytest.raises(eye.EyeError):
        eye.measure_runs([], 0.0, UI, (20, 104), (0.0, 2 * UI), 0.5e-12, {"upper": 0.75, "lower": 0.25})


# LINEAR ESTIMATE AGAINST THE TRANSISTORS
def test_linear_estimate_at_given_thresholds():
    from lane import linear
    time = np.arange(0, 1e-9, 1e-12)
    pulse = 0.7 * np.clip(np.minimum(time / 50e-12, (UI + 50e-12 - time) / 50e-12), 0, 1)
    swing = 0.6
    centred = linear.estimate(time, pulse, 0.7, SYMBOLS, swing, (20, 104), {"upper": 0.5, "lower": 0.2})
    for name in ("upper", "lower"):
        assert centred[name]["height"] == pytest.approx(swing / 2, abs=2e-3)
        assert centred[name]["width_ui"] == pytest.approx((UI - 25e-12) / UI, abs=0.01)
    # 30 mV above the upper centre, a one-level ramp of 300 mV over 50 ps crosses 5 ps off its middle
    high = linear.estimate(time, pulse, 0.7, SYMBOLS, swing, (20, 104), {"upper": 0.53, "lower": 0.2})
    assert high["upper"]["width_ui"] < centred["upper"]["width_ui"] - 0.03
    assert high["lower"]["width_ui"] == pytest.approx(centred["lower"]["width_ui"])


def test_loss_against_the_estimate():
    from lane import linear
    estimate = {"upper": {"height": 0.30, "width_ui": 0.60}, "lower": {"height": 0.25, "width_ui": 0.70}}
    measured = {"upper": {"height": 0.20, "width_ui": 0.50}, "lower": {"height": 0.22, "width_ui": 0.45}}
    height, width = linear.loss(estimate, measured)
    assert height == pytest.approx(0.05)
    assert width == pytest.approx(0.15)
    height, width = linear.loss(measured, estimate)
    assert height == pytest.approx(-0.05)
    assert width == pytest.approx(-0.15)
