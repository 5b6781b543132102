"""Parsing of the bring-up testbench's output and the runner around its binary."""

import re
import stat
from pathlib import Path

import pytest

from lane import bringup, codes

CASES = Path(__file__).resolve().parent / "cases" / "logic_bringup"
REPORT = (CASES / "report.txt").read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


def fake_binary(tmp_path, output, exit_code=0):
    """A stand-in for the compiled testbench that prints a given output."""
    (tmp_path / "output.txt").write_text(output)
    script = tmp_path / "bringup_tb"
    script.write_text(f"#!/bin/sh\ncat '{tmp_path / 'output.txt'}'\nexit {exit_code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


# KNOWN OUTPUT
def test_known_report_is_parsed():
    figures = bringup.parse(REPORT)
    assert figures["bring_up_us"] == pytest.approx(81.074)
    assert figures["bring_up_failures"] == 0
    assert (figures["swing_code"], figures["ffe_tap"], figures["delay_code"]) == (2, 0, 74)
    assert (figures["zq_pu"], figures["zq_pd"]) == (64, 65)
    assert (figures["trim_uck"], figures["trim_lck"]) == (129, 1)
    assert figures["user_word_errors"] == 0 and figures["user_words_sent"] == 300
    assert figures["assertion_failures"] == 0


def test_model_knob_lines_are_not_figures():
    text = "model: fault knob zq_offset_mv = 40\nmodel: fault knob slip_on_delay\n" + REPORT
    assert bringup.parse(text) == bringup.parse(REPORT)


def test_known_report_gives_the_lane_codes():
    loaded = bringup.codes(bringup.parse(REPORT))
    assert loaded == codes.Codes(swing_code=2, tap=0, zq_pu=64, zq_pd=65, delay_code=74, code_h=20, code_l=106,
                                 trim_uck=129, trim_lck=1, trim_ucb=129, trim_lcb=1)
    assert loaded == codes.from_report(REPORT)


def test_records_of_scanned_codes():
    records = bringup.scanned_codes(bringup.parse(REPORT))
    assert sorted(records) == [1, 2]
    assert records[2]["height_upper_mv"] == pytest.approx(83.125)
    assert records[1]["width_lower_ui"] == pytest.approx(0.9062)
    assert records[2]["cleared"] == 1 and records[1]["cleared"] == 0


def test_record_without_threshold_sweeps_has_no_height():
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("code1_height"))
    records = bringup.scanned_codes(bringup.parse(text))
    assert "height_upper_mv" not in records[1] and "height_upper_mv" in records[2]


# MISSING AND GARBLED
@pytest.mark.parametrize("line", ["swing_code = 2\n", "monitor_failures = 0\n", "status_fifo_fault = 0\n",
                                  "delay_line_code = 74\n"])
def test_missing_line_fails(line):
    with pytest.raises(bringup.BringupError):
        bringup.parse(replaced(REPORT, line, ""))


@pytest.mark.parametrize("old, new", [
    ("swing_code = 2", "swing_code = x"),
    ("bring_up_us = 81.074", "bring_up_us = nan"),
    ("zq_pu = 64", "zq_pu = 64 65"),
    ("code_h = 20", "code_h = "),
    ("delay_code = 74", "delay_code = 74\ndelay_code = 75"),
])
def test_garbled_line_fails(old, new):
    with pytest.raises(bringup.BringupError):
        bringup.parse(replaced(REPORT, old, new))


def test_record_with_one_height_fails():
    with pytest.raises(bringup.BringupError):
        bringup.parse(replaced(REPORT, "code2_height_lower_mv = 83.125\n", ""))


def test_partial_user_words_fail():
    with pytest.raises(bringup.BringupError):
        bringup.parse(replaced(REPORT, "user_word_errors = 0\n", ""))


def test_non_integer_code_is_refused_for_the_lane():
    figures = bringup.parse(replaced(REPORT, "delay_code = 74", "delay_code = 74.5"))
    with pytest.raises(codes.CodeError):
        bringup.codes(figures)


# ASSERTIONS
def test_logic_and_monitor_assertions_are_counted():
    text = ("ASSERTION sequencer: delay moved from 127 to 63, more than one coarse tap\n"
            "ASSERTION rx_fifo: write into a full FIFO\n"
            "ASSERTION bringup_tb: delay line on code 127 while dly is 63 at 10 ps\n"
            + replaced(REPORT, "monitor_failures = 0", "monitor_failures = 14"))
    assert bringup.parse(text)["assertion_failures"] == 2 + 14


def test_monitor_count_below_its_printed_lines_fails():
    text = ("ASSERTION bringup_tb: FIFO occupancy 9 over its depth 8 at 10 ps\n"
            "ASSERTION bringup_tb: FIFO occupancy 10 over its depth 8 at 20 ps\n"
            + replaced(REPORT, "monitor_failures = 0", "monitor_failures = 1"))
    with pytest.raises(bringup.BringupError):
        bringup.parse(text)


# RUNNER
def test_run_returns_the_figures(tmp_path):
    figures = bringup.run(tmp_path, tmp_path / "run", ["+ffe_tap=2"], binary=fake_binary(tmp_path, REPORT))
    assert figures["swing_code"] == 2
    assert (tmp_path / "run" / bringup.LOG).read_text() == REPORT


def test_run_with_assertions_fails(tmp_path):
    text = "ASSERTION sequencer: swing code 9 outside 1..8\n" + REPORT
    with pytest.raises(bringup.BringupError, match="assertion"):
        bringup.run(tmp_path, tmp_path / "run", binary=fake_binary(tmp_path, text))


def test_time_out_fails_even_with_figures(tmp_path):
    text = REPORT + "bringup_tb: time-out, done not asserted within 300000 words\n"
    with pytest.raises(bringup.BringupTimeout):
        bringup.run(tmp_path, tmp_path / "run", binary=fake_binary(tmp_path, text, exit_code=1))


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(bringup.BringupError, match="exited"):
        bringup.run(tmp_path, tmp_path / "run", binary=fake_binary(tmp_path, REPORT, exit_code=2))


def test_missing_binary_fails(tmp_path):
    with pytest.raises(bringup.BringupError, match="make sim"):
        bringup.run(tmp_path, tmp_path / "run", binary=tmp_path / "absent")


@pytest.mark.parametrize("arg", ["ffe_tap=2", "+params=/elsewhere"])
def test_bad_plusarg_fails(tmp_path, arg):
    with pytest.raises(bringup.BringupError):
        bringup.run(tmp_path, tmp_path / "run", [arg], binary=fake_binary(tmp_path, REPORT))


# SCAN TRACE
def trace_line(word, sweep, code, tap, delay, code_h, code_l, upper, lower, locked=1, slip=9):
    return (f"trace word {word} sweep {sweep} code {code} tap {tap} delay {delay} code_h {code_h} code_l {code_l} "
            f"upper {upper} lower {lower} locked {locked} slip {slip}")


def scan_trace():
    """Code 7 at tap 3, then code 8 at tap 3 with a repeated first sweep, then code 8 again at tap 2."""
    lines, word = [], 1000

    def point(sweep, code, tap, delay, code_h, code_l, upper, lower, words=150):
        nonlocal word
        word += words
        lines.append(trace_line(word, sweep, code, tap, delay, code_h, code_l, upper, lower))

    point(0, 7, 3, 0, 60, 68, 500, 400)
    point(0, 7, 3, 4, 60, 68, 300, 200)
    point(0, 8, 3, 0, 63, 65, 700, 600)
    point(0, 8, 3, 4, 63, 65, 650, 640)
    point(0, 8, 3, 0, 47, 81, 300, 20)
    point(0, 8, 3, 4, 47, 81, 0, 0)
    point(0, 8, 3, 8, 47, 81, 90, 0)
    point(1, 8, 3, 4, 47, 81, 0, 0, words=40)
    point(1, 8, 3, 4, 0, 81, 120, 0)
    point(1, 8, 3, 4, 4, 81, 0, 0)
    point(2, 8, 3, 4, 2, 0, 0, 700)
    point(2, 8, 3, 4, 2, 4, 0, 3)
    point(3, 8, 3, 1, 2, 6, 80, 10)
    point(3, 8, 3, 5, 2, 6, 0, 0)
    point(0, 8, 2, 0, 63, 65, 11, 12)
    point(3, 8, 2, 5, 2, 6, 0, 0)
    point(3, 8, 2, 5, 2, 6, 0, 0, words=44)
    return "bring_up_us = 1.0\n" + "\n".join(lines) + "\n- Verilator: $finish\n"


def test_trace_is_parsed_in_order():
    points = bringup.trace(scan_trace())
    assert len(points) == 17
    assert points[0] == {"word": 1150, "sweep": 0, "code": 7, "tap": 3, "delay": 0, "code_h": 60, "code_l": 68,
                         "upper": 500, "lower": 400, "locked": 1, "slip": 9}
    assert (points[-1]["upper"], points[-1]["lower"], points[-1]["word"]) == (0, 0, 1000 + 15 * 150 + 40 + 44)


def test_scan_keeps_the_repeat_and_drops_alignment_points():
    sweeps = bringup.scan(bringup.trace(scan_trace()), 8, 3)
    assert [(p["delay"], p["code_h"], p["upper"]) for p in sweeps["first"]] == [(0, 47, 300), (4, 47, 0), (8, 47, 90)]
    assert [(p["code_h"], p["upper"]) for p in sweeps["upper"]] == [(0, 120), (4, 0)]
    assert [(p["code_l"], p["lower"]) for p in sweeps["lower"]] == [(0, 700), (4, 3)]
    assert [(p["delay"], p["upper"], p["lower"]) for p in sweeps["centred"]] == [(1, 80, 10), (5, 0, 0)]


def test_scan_tells_taps_apart_and_skips_the_final_alignment():
    sweeps = bringup.scan(bringup.trace(scan_trace()), 8, 2)
    assert [(p["upper"], p["lower"]) for p in sweeps["first"]] == [(11, 12)]
    assert len(sweeps["centred"]) == 1
    assert sweeps["upper"] == sweeps["lower"] == []


def test_trace_fields_follow_the_testbench():
    source = (Path(__file__).resolve().parents[1] / "benches" / "logic" / "bringup_tb.sv").read_text()
    shown = re.search(r'"trace (word %0d[^"]*)"', source).group(1)
    assert re.findall(r"(\w+) %0d", shown) == list(bringup.TRACE_FIELDS)


@pytest.mark.parametrize("old, new", [("code 7 tap 3 delay 4", "code 7 tap 3 delay x"),
                                      ("code 7 tap 3 delay 4", "code 9 tap 3 delay 4"),
                                      ("sweep 0 code 7 tap 3 delay 4", "sweep 4 code 7 tap 3 delay 4"),
                                      (" slip 9\n", "\n"),
                                      ("trace word 1300 ", "trace word 1100 ")])
def test_garbled_trace_fails(old, new):
    with pytest.raises(bringup.BringupError):
        bringup.trace(replaced(scan_trace(), old, new))


def test_missing_trace_or_scan_fails():
    with pytest.raises(bringup.BringupError):
        bringup.trace(REPORT)
    with pytest.raises(bringup.BringupError):
        bringup.scan(bringup.trace(scan_trace()), 6, 3)
    with pytest.raises(bringup.BringupError):
        bringup.scan(bringup.trace(scan_trace()), 7, 2)
