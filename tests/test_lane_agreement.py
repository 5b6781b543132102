from pathlib import Path

import pytest

from lane import agreement, deck

CASE = Path(__file__).resolve().parent / "cases" / "lane_model" / "slicer_in.txt"

# The case is the lane's symbols as an ideal PAM3 waveform, 300 ps late, with levels of 0.20, 0.30
# and 0.45 V and 50 ps ramps centred on the symbol boundaries, from 2.7 to 6.2 ns.
SYMBOLS = deck.sent_symbols(deck.LANE)
WINDOW = (20, 44)
SPAN = (0.0, 500e-12)
THRESHOLDS = {"upper": 0.375, "lower": 0.25}


def transistor(upper, lower):
    return {"upper": {"height": upper[0], "width_ui": upper[1]}, "lower": {"height": lower[0], "width_ui": lower[1]}}


def agree(path, reference):
    return agreement.measure(path, SYMBOLS, WINDOW, THRESHOLDS, reference, deck.SYMBOL0, SPAN)


def test_model_eye_of_a_known_waveform():
    figures = agree(CASE, transistor((0.160, 0.60), (0.125, 0.50)))
    assert figures["model_upper_eye_height_mv"] == pytest.approx(150, abs=0.5)
    assert figures["model_lower_eye_height_mv"] == pytest.approx(100, abs=0.5)
    # a -1 to +1 ramp crosses the upper threshold 10 ps late, a +1 to -1 ramp the lower one 15 ps late
    assert figures["model_upper_eye_width_ui"] == pytest.approx(105 / 125, abs=0.01)
    assert figures["model_lower_eye_width_ui"] == pytest.approx(95 / 125, abs=0.01)
    assert figures["model_eye_height_mv"] == pytest.approx(100, abs=0.5)
    assert figures["model_eye_width_ui"] == pytest.approx(figures["model_lower_eye_width_ui"])


def test_errors_are_taken_over_the_transistor_value():
    figures = agree(CASE, transistor((0.160, 0.60), (0.125, 0.50)))
    assert figures["model_height_error_pct"] == pytest.approx(100 * 25 / 125, abs=0.5)
    width = figures["model_eye_width_ui"]
    assert figures["model_width_error_pct"] == pytest.approx(100 * (width - 0.50) / 0.50, abs=0.01)
    assert figures["model_width_error_pct"] == pytest.approx(100 * 0.26 / 0.50, abs=2.5)


def test_errors_in_both_orders_and_signs():
    # the transistors' smaller eye is the upper one here, and below the model's
    figures = agree(CASE, transistor((0.080, 0.90), (0.200, 1.00)))
    assert figures["model_height_error_pct"] == pytest.approx(100 * 20 / 80, abs=0.7)
    width = figures["model_eye_width_ui"]
    assert figures["model_width_error_pct"] == pytest.approx(100 * (0.90 - width) / 0.90, abs=0.01)


def test_closed_transistor_eye_fails():
    with pytest.raises(agreement.AgreementError):
        agree(CASE, transistor((0.160, 0.60), (-0.010, 0.0)))


def lines():
    return CASE.read_text().splitlines()


def write(tmp_path, rows):
    path = tmp_path / "slicer_in.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda rows: ["t v"] + rows[1:],
    lambda rows: rows[:1000] + ["3.699e-09 0.3x"] + rows[1001:],
    lambda rows: rows[:1000] + ["3.699e-09 nan"] + rows[1001:],
    lambda rows: rows[:1000] + ["3.699e-09 inf"] + rows[1001:],
    lambda rows: rows[:1000] + ["3.699e-09 0.3 0.3"] + rows[1001:],
    lambda rows: rows[:1000] + rows[1001:],
    lambda rows: rows[:1000] + ["3.6995e-09 0.3"] + rows[1001:],
    lambda rows: rows[:2000],
    lambda rows: rows[:1] + rows[200:],
    lambda rows: rows[:1],
    lambda rows: [],
])
def test_bad_model_file_fails(tmp_path, change):
    with pytest.raises(agreement.AgreementError):
        agree(write(tmp_path, change(lines())), transistor((0.160, 0.60), (0.125, 0.50)))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agree(tmp_path / "none.txt", transistor((0.160, 0.60), (0.125, 0.50)))


def test_rounded_times_still_read(tmp_path):
    rows = lines()
    rows = rows[:1] + [f"{float(t) + 0.05e-12:.6e} {v}" for t, v in (row.split() for row in rows[1:])]
    figures = agree(write(tmp_path, rows), transistor((0.160, 0.60), (0.125, 0.50)))
    assert figures["model_eye_height_mv"] == pytest.approx(100, abs=0.5)
