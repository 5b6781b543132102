import numpy as np
import pytest

from lane import margin


def triangle(slope_v_per_ps=2e-3, half_height=0.1, span=200):
    delays = np.arange(-span, span + 1) * 1e-12
    distance = np.abs(delays) * 1e12
    return delays, half_height - slope_v_per_ps * distance, -half_height + slope_v_per_ps * distance


def test_triangle_eye_known_margin():
    # clear while 0.1 - 2 mV/ps |x| > 7.034 * 2 mV, so |x| < 42.97 ps: 85 phases, less 2 * 7.034 ps
    _, high, low = triangle()
    width = margin.eye_margin(high, low, 0.0, 1e-12)
    assert width == pytest.approx(85e-12 - 14.068e-12, abs=0.5e-12)


def test_noise_and_jitter_each_count():
    _, high, low = triangle()
    quiet = margin.eye_margin(high, low, 0.0, 1e-12, noise_v=0.0, jitter_s=0.0)
    assert quiet == pytest.approx(99e-12, abs=1e-12)
    doubled_noise = margin.eye_margin(high, low, 0.0, 1e-12, noise_v=4e-3)
    assert doubled_noise == pytest.approx(71e-12 - 14.068e-12, abs=1e-12)
    doubled_jitter = margin.eye_margin(high, low, 0.0, 1e-12, jitter_s=2e-12)
    assert doubled_jitter == pytest.approx(85e-12 - 28.136e-12, abs=1e-12)


def test_threshold_off_centre_narrows_and_sign_matters():
    _, high, low = triangle()
    up = margin.eye_margin(high, low, 0.03, 1e-12)
    down = margin.eye_margin(high, low, -0.03, 1e-12)
    assert up == pytest.approx(down, abs=1e-13)
    # 0.1 - 2e-3 |x| - 0.03 > 0.014068 gives |x| < 27.97 ps: 55 phases
    assert up == pytest.approx(55e-12 - 14.068e-12, abs=0.5e-12)


def test_closed_eye_is_negative_not_zero():
    _, high, low = triangle(half_height=0.01)
    assert margin.eye_margin(high, low, 0.0, 1e-12) == pytest.approx(-14.068e-12, abs=1e-13)


def pam3_wave(symbols, ui=125e-12, ramp=50e-12, step=1e-12):
    levels = 0.35 + 0.25 * np.asarray(symbols, dtype=float)
    time = np.arange(0, len(symbols) * ui, step)
    index = np.minimum((time // ui).astype(int), len(symbols) - 1)
    into = time - index * ui
    previous = np.where(index > 0, levels[np.maximum(index - 1, 0)], levels[0])
    fraction = np.clip(into / ramp, 0, 1)
    return time, previous + (levels[index] - previous) * fraction


def test_smaller_eye_is_taken_in_both_orders():
    rng = np.random.default_rng(7)
    symbols = rng.integers(-1, 2, 200)
    time, volts = pam3_wave(symbols)
    centred = {"upper": 0.475, "lower": 0.225}
    base = margin.margin(time, volts, symbols, 0.0, 125e-12, (10, 180), centred, (0.0, 300e-12))
    assert base["upper"] == pytest.approx(base["lower"], abs=0.01)
    upper_low = margin.margin(time, volts, symbols, 0.0, 125e-12, (10, 180),
                              {"upper": 0.55, "lower": 0.225}, (0.0, 300e-12))
    lower_low = margin.margin(time, volts, symbols, 0.0, 125e-12, (10, 180),
                              {"upper": 0.475, "lower": 0.15}, (0.0, 300e-12))
    assert upper_low["margin_ui"] == upper_low["upper"] < upper_low["lower"]
    assert lower_low["margin_ui"] == lower_low["lower"] < lower_low["upper"]
    assert upper_low["margin_ui"] < base["margin_ui"]


def test_garbled_rails_fail():
    _, high, low = triangle()
    high = high.copy()
    high[5] = np.nan
    with pytest.raises(margin.MarginError):
        margin.eye_margin(high, low, 0.0, 1e-12)
    with pytest.raises(margin.MarginError):
        margin.eye_margin(high[:10], low, 0.0, 1e-12)


def test_window_outside_the_wave_fails():
    symbols = [1, 0, -1] * 20
    time, volts = pam3_wave(symbols)
    with pytest.raises(Exception):
        margin.margin(time, volts, symbols, 0.0, 125e-12, (10, 60), {"upper": 0.475, "lower": 0.225}, (0.0, 300e-12))


# BATHTUB
def test_phase_q_known_answer_at_the_centre():
    # clearance 50 - |x| noise sigmas against a jitter reach of |x| - 0.5 ps: they cross between 25 and 26 ps
    delays, high, low = triangle()
    centre = np.flatnonzero(delays == 0)[0]
    assert margin.phase_q(high, low, 0.0, 1e-12)[centre] == pytest.approx(25.0)
    # reach (|x| - 0.5) / 2 against 50 - |x| at 2 ps rms jitter, 16.5 ps against 25 - |x| / 2 at 4 mV rms noise
    assert margin.phase_q(high, low, 0.0, 1e-12, jitter_s=2e-12)[centre] == pytest.approx(16.75)
    assert margin.phase_q(high, low, 0.0, 1e-12, noise_v=4e-3)[centre] == pytest.approx(16.5)


@pytest.mark.parametrize("noise_v, jitter_s", [(2e-3, 1e-12), (4e-3, 1e-12), (2e-3, 2e-12)])
def test_bathtub_at_1e12_spans_the_margin(noise_v, jitter_s):
    _, high, low = triangle()
    rate = margin.error_rate(margin.phase_q(high, low, 0.0, 1e-12, noise_v, jitter_s))
    width = margin.eye_margin(high, low, 0.0, 1e-12, noise_v, jitter_s)
    assert np.count_nonzero(rate < 1e-12) * 1e-12 == pytest.approx(width, abs=1e-12)


def test_error_rate_of_known_tails():
    assert margin.error_rate(margin.Q_1E12) == pytest.approx(1e-12, rel=0.01)
    assert margin.error_rate(0.0) == pytest.approx(0.5)
    assert margin.error_rate(-3.0) == pytest.approx(1 - 1.35e-3, rel=1e-3)


def test_bathtub_follows_the_threshold_side():
    delays, high, low = triangle()
    centre = np.flatnonzero(delays == 0)[0]
    up = margin.phase_q(high, low, 0.03, 1e-12)
    down = margin.phase_q(high, low, -0.03, 1e-12)
    assert up == pytest.approx(down)
    # 35 - |x| noise sigmas against |x| - 0.5 ps
    assert up[centre] == pytest.approx(17.5)
    # 10 noise sigmas closed at the centre
    assert margin.phase_q(high, low, 0.12, 1e-12)[centre] == pytest.approx(-10.0)


def test_bathtub_of_a_wave_has_both_eyes_below_1e12_at_the_centre():
    rng = np.random.default_rng(7)
    symbols = rng.integers(-1, 2, 200)
    time, volts = pam3_wave(symbols)
    centred = {"upper": 0.475, "lower": 0.225}
    delays, rates = margin.bathtub(time, volts, symbols, 0.0, 125e-12, (10, 180), centred, (0.0, 300e-12))
    widths = margin.margin(time, volts, symbols, 0.0, 125e-12, (10, 180), centred, (0.0, 300e-12))
    for name in ("upper", "lower"):
        assert rates[name].shape == delays.shape
        assert np.count_nonzero(rates[name] < 1e-12) * 1e-12 / 125e-12 == pytest.approx(widths[name], abs=0.01)


def test_garbled_bathtub_input_fails():
    _, high, low = triangle()
    garbled = high.copy()
    garbled[5] = np.inf
    with pytest.raises(margin.MarginError):
        margin.phase_q(garbled, low, 0.0, 1e-12)
    with pytest.raises(margin.MarginError):
        margin.phase_q(high, low[:-1], 0.0, 1e-12)
    with pytest.raises(margin.MarginError):
        margin.phase_q(high, low, float("nan"), 1e-12)
    with pytest.raises(margin.MarginError):
        margin.phase_q(high, low, 0.0, 1e-12, jitter_s=0.0)
