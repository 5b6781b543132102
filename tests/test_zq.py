import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from lane import codes, impedance, waves, zq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import driver  # noqa: E402

VDD = 0.7


# IMPEDANCE ARITHMETIC
def test_impedance_from_the_far_side_voltage_at_both_currents():
    # +-0.1 mA into 50 ohm moves the far side by +-5 mV
    assert impedance.impedance(-5e-3, 5e-3, 1e-4) == pytest.approx(50.0)
    assert impedance.impedance(0.345, 0.355, 1e-4) == pytest.approx(50.0)
    with pytest.raises(impedance.ImpedanceError):
        impedance.impedance(5e-3, -5e-3, 1e-4)
    with pytest.raises(impedance.ImpedanceError):
        impedance.impedance(-5e-3, float("nan"), 1e-4)


def test_every_point_of_the_stage_has_thirty_legs_on_each_side():
    for swing, tap, level in impedance.points():
        pulls = {"up": 0, "down": 0}
        for _, slices, state in impedance.segment_states(swing, tap, level):
            if state in ("up", "both"):
                pulls["up"] += slices
            if state in ("down", "both"):
                pulls["down"] += slices
        assert pulls["up"] + pulls["down"] == (28 if swing == 8 else 30)


def test_levels_of_the_two_halves_and_their_taps():
    states = {name: state for name, _, state in impedance.segment_states(7, 3, "mid")}
    # code 7, tap 3: 11 main slices per half (8 + 2 + 1), 3 tap slices, 1 termination slice
    assert [states[f"{n}_a"] for n in ("tx50", "tx100", "tx200", "tx400")] == ["up", "off", "up", "up"]
    assert [states[f"{n}_b"] for n in ("tx50", "tx100", "tx200", "tx400")] == ["down", "off", "down", "down"]
    assert states["ffe400_a"] == states["ffe200_a"] == "down"
    assert states["ffe400_b"] == states["ffe200_b"] == "up"
    assert states["pt800"] == "both" and states["pt100"] == "off"


def test_points_cover_each_code_at_the_taps_that_the_decoder_gives():
    pairs = {(swing, tap) for swing, tap, _ in impedance.points()}
    assert len(pairs) == 23
    assert all(codes.decode(swing, tap)[1] == tap for swing, tap in pairs)
    assert (1, 1) not in pairs and (8, 3) in pairs




def test_points_read_from_a_log_and_a_garbled_or_missing_one_fails():
    names = ["k7t3high", "k7t3mid"]
    log = ("level_k7t3high = 0.60\nminus_k7t3high = 0.595\nplus_k7t3high = 0.605\n"
           "level_k7t3mid = 0.35\nminus_k7t3mid = 0.3449\nplus_k7t3mid = 0.3551\n")
    result = impedance.read_points(log, names, VDD)
    assert result["k7t3high"] == (pytest.approx(50.0), 0.60)
    assert result["k7t3mid"][0] == pytest.approx(51.0)
    with pytest.raises(zq.ZqError):
        impedance.read_points(log.replace("plus_k7t3mid = 0.3551", "plus_k7t3mid = 0.35e"), names, VDD)
    assert list(impedance.read_points(log.replace("level_k7t3mid = 0.35\n", ""), names, VDD)) == ["k7t3high"]
    assert list(impedance.read_points(log.replace("0.3551", "nan"), names, VDD)) == ["k7t3high"]
    with pytest.raises(zq.ZqError):
        impedance.read_points(log + "minus_k7t3high = 0.595\n", names, VDD)
    with pytest.raises(impedance.ImpedanceError):
        impedance.read_points(log.replace("level_k7t3high = 0.60", "level_k7t3high = 0.9"), names, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    values = dict(list({("a", 1): 49.0, ("b", 2): 52.5, ("c", 3): 50.1}.items())[::order])
    (low_key, low), (high_key, high) = impedance.extremes(values)
    assert (low_key, low, high_key, high) == (("a", 1), 49.0, ("b", 2), 52.5)


def test_tap_figures_take_the_decoders_clip():
    result = {impedance.point_name(s, t, lv): (50.0 + s + t / 10, 0.35) for s, t, lv in impedance.points()}
    figures = impedance.figures_of(result)
    assert figures["points"] == 24
    assert figures["zout_max_ohm"] == pytest.approx(58.3)     # code 8 at tap 3
    assert figures["zout_min_ohm"] == pytest.approx(51.0)     # code 1 clips tap 3 to 0
    assert figures["zout_max_tap0_ohm"] == pytest.approx(58.0)
    assert figures["zout_code2_mid_ohm"] == pytest.approx(52.1)


def test_an_unmeasured_point_lowers_the_count():
    result = {impedance.point_name(s, t, lv): (50.0 + s + t / 10, 0.35) for s, t, lv in impedance.points()}
    del result[impedance.point_name(8, 3, "mid")]
    assert impedance.figures_of(result)["points"] == 23
    for level in ("high", "low"):
        del result[impedance.point_name(8, 3, level)]
    figures = impedance.figures_of(result)
    assert figures["points"] == 21
    assert figures["zout_max_ohm"] == pytest.approx(57.3)     # code 7 at tap 3 is now the highest


def test_levels_out_of_order_fail():
    selected = [(7, 3, level) for level in impedance.LEVELS]
    good = {"k7t3high": (50.0, 0.6), "k7t3mid": (50.0, 0.35), "k7t3low": (50.0, 0.1)}
    impedance.check_levels(good, selected, VDD)
    swapped = dict(good, k7t3high=(50.0, 0.1), k7t3low=(50.0, 0.6))
    with pytest.raises(impedance.ImpedanceError):
        impedance.check_levels(swapped, selected, VDD)


# LEGS FROM FINGERS
def finger_currents(label, unit_pu, unit_pd, off=1e-9):
    currents = {f"i(v{label}_puoff)": off, f"i(v{label}_pdoff)": -off}
    for bit in range(7):
        currents[f"i(v{label}_pu{bit})"] = off + (VDD / 2) * (1 << bit) / unit_pu
        currents[f"i(v{label}_pd{bit})"] = -off - (VDD / 2) * (1 << bit) / unit_pd
    return currents


def test_legs_add_their_fingers():
    legs = zq.finger_legs(finger_currents("slice", 51200.0, 40960.0, off=0.0), VDD)
    assert legs["pu"][64] == pytest.approx(800.0)
    assert legs["pd"][64] == pytest.approx(640.0)
    assert legs["pu"][127] == pytest.approx(51200.0 / 127)
    assert legs["pu"][0] == zq.OPEN_LEG_OHM
    four = zq.finger_legs(finger_currents("slice", 51200.0 / 4, 40960.0 / 4, off=0.0), VDD, slices=4)
    assert four["pu"][64] == pytest.approx(800.0)
    assert zq.reversals(legs["pu"]) == 0


def test_finger_of_the_wrong_sign_fails():
    currents = finger_currents("slice", 51200.0, 40960.0)
    currents["i(vslice_pd3)"] = -currents["i(vslice_pd3)"]
    with pytest.raises(zq.ZqError):
        zq.finger_legs(currents, VDD)


def test_a_leg_that_weakens_at_a_code_is_counted():
    currents = finger_currents("slice", 51200.0, 40960.0, off=0.0)
    currents["i(vslice_pu6)"] /= 2
    legs = zq.finger_legs(currents, VDD)
    assert legs["pu"][64] > legs["pu"][63]
    assert zq.reversals(legs["pu"]) == 1


def test_missing_or_garbled_value_fails():
    with pytest.raises(zq.ZqError):
        zq.printed("i(va) = 1e-6\n", ["i(va)", "i(vb)"])
    with pytest.raises(zq.ZqError):
        zq.printed("i(va) = 1e-6x\n", ["i(va)"])
    with pytest.raises(zq.ZqError):
        zq.printed("i(va) = nan\n", ["i(va)"])


# COMPARATOR
def test_offset_and_reference_from_the_crossings():
    # straight the decision turns at VDD/2 less the offset, swapped at VDD/2 plus it
    offset, reference = zq.offset_from_crossings(0.344, 0.358, VDD)
    assert offset == pytest.approx(7.0)
    assert reference == pytest.approx(1.0)
    offset, reference = zq.offset_from_crossings(0.358, 0.344, VDD)
    assert offset == pytest.approx(-7.0)
    assert reference == pytest.approx(1.0)


def test_bisection_keeps_the_half_with_the_crossing():
    assert zq.bisect(0.3, 0.4, 1, 0) == (0.3, 0.35)
    assert zq.bisect(0.3, 0.4, 0, 0) == (0.35, 0.4)
    assert zq.bisect(0.3, 0.4, 1, 1) == (0.35, 0.4)
    assert zq.bisect(0.3, 0.4, 0, 1) == (0.3, 0.35)


def decision_wave(tmp_path, outp, outn, cmp):
    time = np.arange(0, zq.DECISION_STOP + 1e-12, 5e-12)
    clock = np.clip((time - zq.CLOCK_RISE) / zq.CLOCK_EDGE + 0.5, 0, 1) * VDD
    rise = np.clip((time - zq.CLOCK_RISE - 60e-12) / 20e-12, 0, 1) * VDD
    columns = {"v(clk)": clock, "v(cmp0)": rise * cmp, "v(xc0.outp)": rise * outp, "v(xc0.outn)": rise * outn}
    path = tmp_path / "decide.data"
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{v:.6e}" for v in [t, *(c[i] for c in columns.values())]) for i, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return waves.read_wrdata(path)


def test_decision_and_its_resolve_time(tmp_path):
    (decision, seconds), = zq.read_decisions(decision_wave(tmp_path, 1, 0, 1), VDD, 1)
    assert decision == 1
    assert seconds == pytest.approx(70e-12, abs=1e-12)
    (decision, _), = zq.read_decisions(decision_wave(tmp_path, 0, 1, 0), VDD, 1)
    assert decision == 0


def test_held_output_against_its_inverters_fails(tmp_path):
    with pytest.raises(zq.ZqError):
        zq.read_decisions(decision_wave(tmp_path, 0, 1, 1), VDD, 1)
    with pytest.raises(zq.ZqError):
        zq.read_decisions(decision_wave(tmp_path, 0, 0, 0), VDD, 1)


# MISMATCH
@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    values = dict(list({3: 1.2, 7: -3.1, 9: 2.9}.items())[::order])
    assert zq.worst(values) == 7
    assert zq.worst({1: 2.0, 2: -2.0}) == 1


NETLIST = """.subckt driver_slice pu_g pd_g out vdd vss slices=1
Npu pu_g out vdd vdd pmos_rvt l=20n nfin=2 m={slices} $ comment
rpu out vdd {100*rspread}
Npd pd_g out vss vss nmos_rvt l=20n nfin=1
.ends driver_slice
.subckt zq_replica a b vdd vss

Nmn1 a b vss vss nmos_rvt l=20n nfin=1
xpu_rzq a b vdd vss driver_slice slices=4
xpu_copy a b vdd vss driver_slice slices=4
xpd a
+ b vdd vss driver_slice slices=4
.ends zq_replica
"""


def test_mismatched_copies_draw_in_a_fixed_order():
    text, name, slices = zq.mismatched_cells(NETLIST, 3)
    rng = np.random.default_rng(3)
    # the replica's transistor, its three slice copies and the output leg's copy last
    draws = rng.normal(0.0, zq.SIGMA_V, 1 + 4 * (4 + 1))
    shifts = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]
    assert shifts == pytest.approx(draws, abs=1e-8)
    # the m={slices} device of each slice copy becomes four devices of its own
    assert "Npu_3 pu_g out vdd vdd pmos_rvt l=20n nfin=2 delvtrand=" in text
    assert "m={slices}" not in text
    with pytest.raises(zq.ZqError):
        zq.mismatched_cells(NETLIST.replace("slices=4\n.ends zq_replica", "slices=2\n.ends zq_replica"), 3)
    assert name == "zq_replica_s3"
    assert list(slices) == ["xpu_rzq", "xpu_copy", "xpd", zq.OUTPUT]
    assert ".subckt driver_slice_s3_out " in text
    assert "xpd a b vdd vss driver_slice_s3_xpd slices=4" in text
    assert "$" not in text.split(".subckt driver_slice_s3_xpu_rzq")[1]
    assert zq.mismatched_cells(NETLIST, 3)[0] == text


def test_comparator_cell_leaves_the_legs_out():
    cell = zq.comparator_cell(NETLIST)
    assert cell.startswith(".subckt zq_comparator a b vdd vss")
    assert "driver_slice" not in cell and "Nmn1" in cell
    with pytest.raises(zq.ZqError):
        zq.comparator_cell(NETLIST.replace(".ends zq_replica", ""))


# CALIBRATION ON THE MODEL
def test_calibration_output_parses_and_a_failed_search_or_garbled_line_fails():
    text = "zq_pu = 64\nzq_pd = 65\nzq_failed_pull_up = 0\nzq_failed_pull_down = 0\nzq_words = 112\n"
    assert zq.parse_calibration(text)["zq_pd"] == 65
    for bad in (text.replace("zq_pd = 65\n", ""), text.replace("zq_pd = 65", "zq_pd = 6x"),
                text.replace("zq_failed_pull_up = 0", "zq_failed_pull_up = 1"), text + "zq_pu = 64\n",
                text + "ASSERTION zq_calibration: code below 29\n"):
        with pytest.raises(zq.ZqError):
            zq.parse_calibration(bad)


def staircase_legs(scale_pu=1.0, scale_pd=1.0):
    return {"pu": {c: 51200.0 * scale_pu / c if c else zq.OPEN_LEG_OHM for c in range(128)},
            "pd": {c: 51200.0 * scale_pd / c if c else zq.OPEN_LEG_OHM for c in range(128)}}


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs iverilog")
def test_calibration_cancels_the_offset_but_not_the_reference(tmp_path):
    # legs of 51200 * 1.1 / c ohm balance rzq near code 70.4, and the pull-down follows the pull-up
    legs = staircase_legs(1.1, 1.1)
    plain = zq.calibrate_on_model(legs, 0.0, 0.0, VDD, tmp_path / "plain")
    assert (plain["zq_pu"], plain["zq_pd"]) in ((70, 70), (70, 71), (71, 71))
    for offset in (30.0, -30.0):
        found = zq.calibrate_on_model(legs, offset, 0.0, VDD, tmp_path / f"offset{offset:+.0f}")
        assert abs(found["zq_pu"] - plain["zq_pu"]) <= 1
    # +5.6 mV of reference at step 0 asks for 3.2% more pull-up conductance, about two codes
    shifted = zq.calibrate_on_model(legs, 0.0, 5.6, VDD, tmp_path / "reference")
    assert shifted["zq_pu"] - plain["zq_pu"] >= 2


# DRIVER BENCH DECK
def test_driver_deck_takes_the_codes_in_its_two_lines_only():
    text = "title\n.param zq_pu = {rspread > 1.1 ? 83 : 64}\nx1 a b\n.param zq_pd = 64\n.param other = 3\n"
    out = driver.with_codes(text, "h.spice", "n.spice", 70, 71)
    assert out.splitlines() == ["title", ".include h.spice", ".include n.spice", ".param zq_pu = 70", "x1 a b",
                                ".param zq_pd = 71", ".param other = 3"]
    with pytest.raises(ValueError):
        driver.with_codes(text.replace(".param zq_pd = 64\n", ""), "h", "n", 70, 71)


def test_driver_figures_must_all_be_in_the_log():
    assert driver.figures("a_ohm = 800\nb_pct = 0.1\n", ["a_ohm", "b_pct"]) == {"a_ohm": 800.0, "b_pct": 0.1}
    with pytest.raises(zq.ZqError):
        driver.figures("a_ohm = 800\n", ["a_ohm", "b_pct"])


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs iverilog")
def test_transmitter_codes_of_the_parameter_run_come_from_the_calibration(tmp_path):
    from lane import params

    legs = staircase_legs(1.1, 1.1)
    table = {c: (legs["pu"][c], legs["pd"][c]) for c in range(128)}
    direct = zq.calibrate_on_model(legs, 0.0, 0.0, VDD, tmp_path / "direct")
    assert params.zq_from_calibration(table, 0.0, 0.0, VDD, tmp_path / "params") == (direct["zq_pu"], direct["zq_pd"])
