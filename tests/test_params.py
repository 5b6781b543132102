import math
from pathlib import Path

import numpy as np
import pytest

from lane import deck, params, spice, waves

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12


# LOGS
def test_finished_log_passes_and_its_values_parse():
    text = spice.check_log(CASES / "params_logs" / "good.log")
    values = params.printed_values(text, ["i(vpu1)", "i(vpd1)", "v(h0)"])
    assert values["i(vpu1)"] == pytest.approx(5.041611113e-06)
    assert values["i(vpd1)"] == pytest.approx(-5.095974385e-06)
    assert values["v(h0)"] == pytest.approx(0.3327548558)


@pytest.mark.parametrize("name", ["aborted.log", "truncated.log"])
def test_aborted_or_unfinished_run_fails(name):
    with pytest.raises(spice.SpiceError):
        spice.check_log(CASES / "params_logs" / name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.check_log(tmp_path / "none.log")


@pytest.mark.parametrize("name", ["garbled.log", "nan.log"])
def test_garbled_or_nonfinite_value_fails(name):
    text = (CASES / "params_logs" / name).read_text()
    with pytest.raises(params.ParamError):
        params.printed_values(text, ["i(vpu1)", "i(vpd1)"])


def test_missing_or_repeated_value_fails():
    with pytest.raises(params.ParamError):
        params.printed_values("i(vpu1) = 1e-6\n", ["i(vpu1)", "i(vpd1)"])
    with pytest.raises(params.ParamError):
        params.printed_values("i(vpu1) = 1e-6\ni(vpu1) = 2e-6\n", ["i(vpu1)"])


def test_short_or_garbled_waveform_fails():
    with pytest.raises(params.ParamError):
        params.read_run(CASES / "params_waves" / "short.data", ["v(rx_in)"], 10e-12)
    with pytest.raises(params.ParamError):
        params.read_run(CASES / "params_waves" / "garbled.data", ["v(rx_in)"], 2e-12)
    w = params.read_run(CASES / "params_waves" / "short.data", ["v(rx_in)"], 3e-12)
    assert w["v(rx_in)"][-1] == pytest.approx(3e-3)


def test_corner_parameters_from_the_header():
    corner = params.corner_params(CASES / "params_header" / "tt.spice")
    assert corner == {"vdd": 0.7, "rspread": 1.0, "cspread": 1.0, "cwire": 1.5e-16}
    with pytest.raises(params.ParamError):
        params.corner_params(CASES / "params_header" / "no_cspread.spice")


# LEGS
def leg_currents(vdd, pull_up=51200.0, pull_down=51200.0):
    """Ammeter currents of ideal binary legs: pull-up positive, pull-down negative."""
    currents = {}
    for code in params.LEG_CODES:
        currents[f"i(vpu{code})"] = vdd / 2 / (pull_up / code)
        currents[f"i(vpd{code})"] = -vdd / 2 / (pull_down / code)
    return currents


def test_leg_resistance_from_ammeter_currents():
    table = params.leg_table(leg_currents(VDD, 51200.0, 40960.0), VDD)
    assert table[64] == pytest.approx((800.0, 640.0))
    assert table[29] == pytest.approx((51200.0 / 29, 40960.0 / 29))
    assert table[0] == table[28] == (params.OPEN_LEG_OHM, params.OPEN_LEG_OHM)
    assert params.zq_from_legs(table) == (64, 51)


def test_leg_current_of_the_wrong_sign_fails():
    currents = leg_currents(VDD)
    currents["i(vpd70)"] = -currents["i(vpd70)"]
    with pytest.raises(params.ParamError):
        params.leg_table(currents, VDD)
    currents = leg_currents(VDD)
    currents["i(vpu70)"] = -currents["i(vpu70)"]
    with pytest.raises(params.ParamError):
        params.leg_table(currents, VDD)


def test_leg_that_weakens_with_code_fails():
    currents = leg_currents(VDD)
    currents["i(vpu90)"] = currents["i(vpu89)"] * 0.99
    with pytest.raises(params.ParamError):
        params.leg_table(currents, VDD)


def test_monotonic_checks_both_directions():
    params.monotonic([1, 2, 3], True, "rising")
    params.monotonic([3, 2, 1], False, "falling")
    with pytest.raises(params.ParamError):
        params.monotonic([1, 3, 2], True, "rising")
    with pytest.raises(params.ParamError):
        params.monotonic([3, 1, 2], False, "falling")
    with pytest.raises(params.ParamError):
        params.monotonic([1, 1, 2], True, "flat")


def test_ladder_table_must_rise():
    values = {}
    for c in params.LADDER_CODES:
        values[f"v(h{c})"] = (0.5 + 0.4 * c / 128) * VDD
        values[f"v(l{c})"] = (0.1 + 0.4 * c / 128) * VDD
    table = params.ladder_table(values)
    assert table[64] == pytest.approx((0.49, 0.21))
    values["v(l40)"] = values["v(l39)"]
    with pytest.raises(params.ParamError):
        params.ladder_table(values)


# IDEAL SOURCE BEHIND THE PAD
def test_ramp_time_known_answers():
    tau = 4 * PS
    assert params.ramp_time(0.5, 0.0, tau) == pytest.approx(tau * math.log(2), rel=1e-6)
    # a ramp much longer than tau lags it by tau
    assert params.ramp_time(0.5, 200 * PS, tau) == pytest.approx(100 * PS + tau, rel=1e-4)
    assert params.pad_tau(1.0) == pytest.approx(26.67 * 73.33 / 100 * 200e-15, rel=1e-6)


def test_edge_for_rise_inverts_the_ramp_response():
    tau = params.pad_tau(1.2)
    rise = params.ramp_time(0.8, 30 * PS, tau) - params.ramp_time(0.2, 30 * PS, tau)
    assert params.edge_for_rise(rise, tau) == pytest.approx(30 * PS, rel=1e-6)
    with pytest.raises(params.ParamError):
        params.edge_for_rise(0.5 * PS, tau)


def test_one_crossing_or_an_error():
    t = np.arange(0, 100) * PS
    v = np.clip((t - 40 * PS) / (20 * PS), 0, 1)
    assert params.crossing(t, v, 0.5, 0, 99 * PS) == pytest.approx(50 * PS)
    twice = np.concatenate([v[:70], v[69::-1][:30]])
    with pytest.raises(params.ParamError):
        params.crossing(t, twice, 0.5, 0, 99 * PS)


# TRANSMITTER
def pam3_response(symbols, first, latency, edge, tau, levels, step=0.25 * PS):
    """Levels behind a first-order low pass, each symbol's ramp starting at its slot + latency[phase]."""
    stop = first + (len(symbols) + 5) * deck.UI
    time = np.arange(0, stop, step)
    source = np.full(len(time), levels[symbols[0]])
    for n in range(1, len(symbols)):
        start = first + n * deck.UI + latency[n % 4]
        ramp = np.clip((time - start) / edge, 0, 1)
        source = source + (levels[symbols[n]] - levels[symbols[n - 1]]) * ramp
    out = np.empty_like(source)
    out[0] = source[0]
    decay = math.exp(-step / tau)
    for i in range(1, len(time)):
        # exact for a source that is linear over each step
        slope = (source[i] - source[i - 1]) / step
        out[i] = source[i] - tau * slope + (out[i - 1] - source[i - 1] + tau * slope) * decay
    return time, out


def tx_waves(latency, edge, cspread=1.0):
    tau = params.pad_tau(cspread)
    symbols = params.tx_symbols()
    time, pad = pam3_response(symbols, deck.SYMBOL0, latency, edge, tau, {-1: 0.10, 0: 0.33, 1: 0.56})
    _, ideal = pam3_response(symbols, deck.SYMBOL0, [0.0] * 4, params.IDEAL_EDGE, tau,
                             {-1: 0.09, 0: 0.33, 1: 0.58})
    return waves.Waves(time, {"v(pad)": pad, "v(ideal_pad)": ideal})


def test_tx_latency_per_phase_and_edge():
    latency = [330 * PS, 312 * PS, 329 * PS, 316 * PS]
    result = params.tx_figures(tx_waves(latency, 31 * PS), 1.0)
    assert result["edge"] == pytest.approx(31 * PS, abs=0.2 * PS)
    for k in range(4):
        assert result["latency"][k] == pytest.approx(latency[k], abs=0.2 * PS)
    assert abs(result["ideal_error"]) < 0.1 * PS
    assert result["spread"] < 0.2 * PS


def test_tx_type_spread_is_the_worst_phase_in_either_order():
    tau = params.pad_tau(1.0)
    symbols = params.tx_symbols()
    results = []
    for late_phase in (0, 3):
        time, pad = pam3_response(symbols, deck.SYMBOL0, [300 * PS] * 4, 25 * PS, tau, {-1: 0.1, 0: 0.33, 1: 0.56})
        # one rising full-swing transition of the chosen phase comes 6 ps late
        n = next(n for n in range(params.TX_SETTLE + 1, len(symbols))
                 if n % 4 == late_phase and symbols[n - 1] == -1 and symbols[n] == 1)
        start = deck.SYMBOL0 + n * deck.UI + 300 * PS
        shifted = np.interp(time - 6 * PS, time, pad)
        window = (time > start - 20 * PS) & (time < start + 90 * PS)
        pad = np.where(window, shifted, pad)
        _, ideal = pam3_response(symbols, deck.SYMBOL0, [0.0] * 4, params.IDEAL_EDGE, tau, {-1: 0.1, 0: 0.33, 1: 0.56})
        results.append(params.tx_figures(waves.Waves(time, {"v(pad)": pad, "v(ideal_pad)": ideal}), 1.0))
    for result in results:
        assert result["spread"] == pytest.approx(6 * PS, abs=0.3 * PS)


def test_tx_with_a_missing_transition_fails():
    w = tx_waves([300 * PS] * 4, 25 * PS)
    cut = w.time < deck.SYMBOL0 + 20 * deck.UI
    with pytest.raises(params.ParamError):
        params.tx_figures(waves.Waves(w.time[cut], {k: v[cut] for k, v in w.columns.items()}), 1.0)


# PULSES
def test_cursor_sum_at_the_main_cursor_phase():
    samples = np.zeros(1000)
    samples[300:425] = 0.5
    samples[425:550] = 0.15
    samples[550:675] = 0.05
    assert params.cursor_sum(samples) == pytest.approx(0.70)


# STROBE
def square(time, rises, falls, vdd=VDD, edge=4 * PS):
    v = np.zeros_like(time)
    for t in rises:
        v += vdd * np.clip((time - t) / edge + 0.5, 0, 1)
    for t in falls:
        v -= vdd * np.clip((time - t) / edge + 0.5, 0, 1)
    return v


STROBE = {"receiver": 280 * PS, "high": 124 * PS, "tap0": 28 * PS, "stage": 42 * PS, "fine_rise": 3 * PS,
          "fine_fall": 5 * PS, "through": 95 * PS, "through_b": 97 * PS, "odd": -2 * PS, "through_odd": 99 * PS,
          "through_fine": 1 * PS}


def strobe_waves(stop=None, late_extra=None, **changes):
    """ck_rcv, taps, ck and ckb with the receiver and line delays of STROBE over the bench's code schedule.

    An odd coarse code moves every tap by STROBE["odd"] and the tree's delay to through_odd; at
    coarse 0 the tree's delay grows by through_fine a fine step, as after the fine stage's own tap.
    """
    s = dict(STROBE, **changes)
    schedule = np.array(params.SCHEDULE)
    wck = params.wck_edges(len(schedule))
    stop = stop or params.strobe_stop()
    time = np.arange(0, stop, 0.5 * PS)
    rcv_rise = wck + s["receiver"]
    rcv_fall = rcv_rise + s["high"]
    columns = {"v(ck_rcv)": square(time, rcv_rise, rcv_fall)}
    fine, coarse = schedule % 8, schedule // 8
    odd = np.where(coarse % 2 == 1, s["odd"], 0.0)
    taps = {}
    for j in range(16):
        rise = rcv_rise + s["tap0"] + j * s["stage"] + fine * s["fine_rise"] + odd
        fall = rcv_fall + s["tap0"] + j * s["stage"] + fine * s["fine_fall"] + odd
        taps[j] = (rise, fall)
        columns[f"v(xdly.tap{j})"] = square(time, rise, fall)
    selected_rise = np.array([taps[c][0][n] for n, c in enumerate(coarse)])
    selected_fall = np.array([taps[c][1][n] for n, c in enumerate(coarse)])
    fine_tree = np.where(coarse == 0, fine * s["through_fine"], 0.0)
    through = np.where(coarse % 2 == 1, s["through_odd"], s["through"]) + fine_tree
    through_b = np.where(coarse % 2 == 1, s["through_odd"], s["through_b"]) + fine_tree
    columns["v(ck)"] = square(time, selected_rise + through, selected_fall + through)
    columns["v(ckb)"] = square(time, selected_fall + through_b, selected_rise + 250 * PS + through_b)
    pick_rise, pick_fall = selected_rise + 40 * PS, selected_fall + 40 * PS
    columns["v(xdly.pick)"] = square(time, pick_rise, pick_fall)
    # late and recent follow the inverse of pick, late by 50 ps, recent 30 ps after pick rises
    late = np.full(len(pick_fall), 50 * PS)
    for edge, extra in (late_extra or {}).items():
        late[edge] += extra
    columns["v(xdly.late)"] = VDD - square(time, pick_rise + 50 * PS, pick_fall + late)
    columns["v(xdly.recent)"] = VDD - square(time, pick_rise + 30 * PS, pick_fall + 10 * PS)
    return waves.Waves(time, columns)


def expected_strobe(code, s=STROBE):
    coarse, fine = divmod(code, 8)
    odd = coarse % 2 == 1
    taps = s["tap0"] + coarse * s["stage"] + (s["odd"] if odd else 0.0)
    fine_tree = fine * s["through_fine"] if coarse == 0 else 0.0
    t_ck = s["receiver"] + taps + fine * s["fine_rise"] + (s["through_odd"] if odd else s["through"]) + fine_tree
    t_ckb = (s["receiver"] + s["high"] + taps + fine * s["fine_fall"]
             + (s["through_odd"] if odd else s["through_b"]) + fine_tree)
    return t_ck, t_ckb


def test_strobe_table_composes_taps_fine_codes_and_the_coarse_parity():
    result = params.strobe_table(strobe_waves(), VDD)
    for code in (0, 7, 8, 9, 15, 64, 100, 127):
        t_ck, t_ckb = expected_strobe(code)
        assert result["t_ck"][code] == pytest.approx(t_ck, abs=0.2 * PS)
        assert result["t_ckb"][code] == pytest.approx(t_ckb, abs=0.2 * PS)


def test_ckb_steps_back_where_the_fine_range_passes_a_coarse_step():
    # fine code 7 moves the falling edges 49 ps, a coarse step 42 ps: 15 boundaries go backwards
    result = params.strobe_table(strobe_waves(fine_fall=7 * PS, odd=0.0, through_odd=97 * PS, through_fine=0.0),
                                 VDD)
    assert result["ckb_reversals"] == 15
    with pytest.raises(params.ParamError):
        params.strobe_table(strobe_waves(fine_rise=7 * PS), VDD)


def test_ck_step_back_within_the_runs_accuracy_is_counted_not_refused():
    # fine code 7 overshoots each coarse step by 0.3 ps
    result = params.strobe_table(strobe_waves(fine_rise=42.3 / 7 * PS, odd=0.0, through_odd=95 * PS,
                                              through_fine=0.0), VDD)
    assert result["ck_reversals"] == 15


def test_strobe_run_that_ends_before_the_last_read_leaves_tap_15_fails():
    stop = params.wck_edges(len(params.SCHEDULE))[-1] + 650 * PS
    with pytest.raises(params.ParamError):
        params.strobe_table(strobe_waves(stop), VDD)


def test_strobe_edge_missing_inside_the_run_fails():
    w = strobe_waves()
    tap = w.columns["v(xdly.tap9)"].copy()
    tap[(w.time > 2.0e-9) & (w.time < 2.6e-9)] = 0.0
    w.columns["v(xdly.tap9)"] = tap
    with pytest.raises(params.ParamError):
        params.strobe_table(w, VDD)


def test_switch_overlap_is_the_late_window_less_the_recent_one():
    w = strobe_waves()
    result = params.strobe_table(w, VDD)
    assert params.switch_overlap(w, VDD, result["table"]) == pytest.approx(20 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("code", [0, 8])
def test_switch_overlap_takes_the_worst_read_in_either_order(code):
    w = strobe_waves(late_extra={params.READ[code]: 12 * PS})
    result = params.strobe_table(w, VDD)
    assert params.switch_overlap(w, VDD, result["table"]) == pytest.approx(32 * PS, abs=0.3 * PS)


# SLICERS
def latch_curves(offsets, window, gain=200.0):
    """Latch differences for steps at the given offsets, weighing the input uniformly over window."""
    time = np.arange(0, 80, 0.5) * PS
    start, stop = window
    growth = np.exp(time / (10 * PS)) * 1e-4

    def weight_before(t):
        return np.clip((t - start) / (stop - start), 0, 1)

    low = -gain * 2e-3 * growth
    high = gain * 2e-3 * growth
    steps = {o: gain * growth * (-2e-3 * weight_before(o) + 2e-3 * (1 - weight_before(o))) for o in offsets}
    return time, low, high, steps


def test_sampling_instant_and_aperture_of_a_uniform_window():
    offsets = np.arange(-6, 40, 4) * PS
    time, low, high, steps = latch_curves(offsets, (5 * PS, 25 * PS))
    got, weights, read = params.weight_curve(time, low, high, steps)
    sample = params.quantile_time(got, weights, 0.5)
    aperture = 2 * (params.quantile_time(got, weights, 0.75) - params.quantile_time(got, weights, 0.25))
    assert sample == pytest.approx(15 * PS, abs=0.1 * PS)
    assert aperture == pytest.approx(20 * PS, abs=0.2 * PS)


def test_step_times_that_miss_the_window_fail():
    offsets = np.arange(30, 60, 4) * PS
    time, low, high, steps = latch_curves(offsets, (5 * PS, 25 * PS))
    got, weights, _ = params.weight_curve(time, low, high, steps)
    with pytest.raises(params.ParamError):
        params.quantile_time(got, weights, 0.5)


def rational(count, a, b):
    return a * count / (1 + b * count)


def test_trim_sign_that_flattens_is_interpolated_in_the_unit_count():
    zero = -0.5
    points = {m: zero + rational(m, 8.0, 0.03) for m in params.TRIM_COUNTS}
    table = params.side_table(zero, points, 1, 400.0)
    for count in (3, 12, 24):
        assert table[count] == pytest.approx(zero + rational(count, 8.0, 0.03), abs=0.05)


def test_trim_bits_of_unequal_weight_add_in_effective_units():
    # bit 1 acts as 2.4 units; a code sits at F(sum of its bits' units)
    units = [1.0, 2.4, 4.0, 8.0, 16.0]
    points = {1 << bit: rational(units[bit], 8.0, 0.03) for bit in range(5)}
    points[31] = rational(sum(units), 8.0, 0.03)
    table = params.side_table(0.0, points, 1, 400.0)
    assert table[3] == pytest.approx(rational(3.4, 8.0, 0.03), abs=0.5)
    assert table[7] == pytest.approx(rational(7.4, 8.0, 0.03), abs=0.5)
    # m-only interpolation would put code 3 at F(3), 1.6 mV lower
    assert table[3] - rational(3.0, 8.0, 0.03) > 1.5


def test_trim_sign_that_runs_away_ends_in_fixed_decisions():
    zero = 0.3
    points = {1: zero - 8, 2: zero - 20, 4: zero - 45, 8: None, 16: None, 31: None}
    table = params.side_table(zero, points, -1, 450.0)
    assert table[3] < table[2] < table[1] < zero
    assert all(table[c] == -params.FIXED_MV for c in range(8, 32))
    assert all(abs(table[c]) < params.FIXED_MV for c in range(8))


def test_trim_threshold_past_a_fixed_count_or_on_the_wrong_side_fails():
    with pytest.raises(params.ParamError):
        params.side_table(0.0, {1: 8, 2: 16, 4: None, 8: 70, 16: None, 31: None}, 1, 400.0)
    with pytest.raises(params.ParamError):
        params.side_table(0.0, {1: -8, 2: 16, 4: 35, 8: 70, 16: 120, 31: 160}, 1, 400.0)


def test_trim_table_orders_both_signs():
    results = {0: 0.5}
    for m in params.TRIM_COUNTS:
        results[m] = 0.5 + rational(m, 8.0, 0.03)
        results[32 + m] = 0.5 - rational(m, 6.0, 0.02)
    table = params.trim_table(results, "lower", VDD)
    assert len(table) == 64
    assert table[0] == table[32] == 0.5
    assert table[31] > table[1] > table[0] > table[33] > table[63]


def test_outer_pair_walks_out_and_stops_at_the_input_range():
    pair = params.outer_pair("upper", (100.0, 110.0), 1, VDD)
    assert pair == (110.0, 130.0)
    assert params.outer_pair("upper", (-50.0, -40.0), -1, VDD) == (-70.0, -50.0)
    reach = params.input_reach("upper", VDD, 1)
    assert params.outer_pair("upper", (reach - 20, reach), 1, VDD) is None


# LOADS
def test_lumped_loads_from_the_charge_per_edge():
    time = np.arange(0, params.LOAD_STOP + PS, 0.5 * PS)
    ck = np.zeros_like(time)
    vin = np.zeros_like(time)
    for name, sign in (("ck_rise", 1), ("ck_fall", -1)):
        start, stop = params.LOAD_WINDOWS[name]
        middle = (start + stop) / 2
        ck[(time > middle - 5 * PS) & (time < middle + 5 * PS)] = sign * 2e-15 * VDD / (10 * PS)
    for name, sign in (("in_high", 1), ("in_low", -1)):
        start, stop = params.LOAD_WINDOWS[name]
        middle = (start + stop) / 2
        vin[(time > middle - 2 * PS) & (time < middle + 2 * PS)] = -sign * 3e-15 * params.LOAD_STEP / (4 * PS)
    w = waves.Waves(time, {"i(vck)": ck, "i(vckb)": -ck, "i(vin)": vin})
    loads = params.load_table(w, VDD)
    assert loads["ck_f"] == pytest.approx(2e-15, rel=0.05)
    assert loads["ckb_f"] == pytest.approx(2e-15, rel=0.05)
    assert loads["rx_in_f"] == pytest.approx(3e-15, rel=0.05)
    w.columns["i(vck)"] = ck * 1000
    with pytest.raises(params.ParamError):
        params.load_table(w, VDD)


# FILES
def test_files_are_plain_decimal_tables(tmp_path):
    params.write_table(tmp_path / "legs.txt", [(0, 1e9, 1e9), (1, 51200.5, 40960.25)], 4)
    assert (tmp_path / "legs.txt").read_text() == "0 1000000000.0000 1000000000.0000\n1 51200.5000 40960.2500\n"
    params.write_wave(tmp_path / "pulse.txt", np.linspace(0, 0.7, 200))
    lines = (tmp_path / "pulse.txt").read_text().splitlines()
    assert lines[0] == "1.000 200" and len(lines) == 201 and lines[-1] == "0.700000000"
    params.write_model(tmp_path / "model.txt", {"vdd_v": 0.7, "tx_edge_ps": 31.5})
    assert (tmp_path / "model.txt").read_text() == "vdd_v 0.7000\ntx_edge_ps 31.5000\n"


def test_non_finite_or_short_output_fails(tmp_path):
    with pytest.raises(params.ParamError):
        params.write_table(tmp_path / "x.txt", [(0, float("nan"))], 4)
    with pytest.raises(params.ParamError):
        params.write_wave(tmp_path / "pulse.txt", np.zeros(10))


# RERUNS
FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice -b NAME.sp -o NAME.log
if grep -q COLLAPSE "$2"; then
  printf 'doAnalyses: TRAN:  Timestep too small; time = 1e-11\\nrun simulation(s) aborted\\ndeck done\\n' > "$4"
elif grep -q BROKEN "$2"; then
  printf 'Error on line 3: syntax error\\ndeck done\\n' > "$4"
else
  printf 'x = 1\\ndeck done\\n' > "$4"
fi
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{__import__('os').environ['PATH']}")
    return tmp_path / "runs"


def test_collapsed_time_step_is_run_again_with_shorter_steps(fake_ngspice):
    runner = spice.Runner(fake_ngspice, slots=1)
    runner.submit("tx", lambda scale: "COLLAPSE\n" if scale > 0.7 else f"step {scale}\n")
    assert "x = 1" in runner.wait("tx")
    assert set(runner.cpu) == {"tx", "tx_2", "tx_3"}
    assert (fake_ngspice / "tx_3.sp").read_text() == "step 0.6\n"


def test_collapse_that_persists_or_another_failure_is_an_error(fake_ngspice):
    runner = spice.Runner(fake_ngspice, slots=1)
    runner.submit("tx", lambda scale: "COLLAPSE\n")
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        runner.wait("tx")
    runner.submit("strobe", lambda scale: "BROKEN\n")
    with pytest.raises(spice.SpiceError, match="syntax error"):
        runner.wait("strobe")
    assert "strobe_2" not in runner.cpu


def test_measure_with_a_missing_header_or_supply_fails(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"}
    with pytest.raises(params.ParamError):
        params.measure(env, tmp_path / "params")
    env.update(SIGNOFF_HEADER=str(CASES / "params_header" / "tt.spice"), SIGNOFF_VDD="0.665")
    with pytest.raises(params.ParamError):
        params.measure(env, tmp_path / "params")
