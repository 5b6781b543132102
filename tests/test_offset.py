"""Arithmetic, mismatch copies and result reading of the offset bench, and its search wrapper in Icarus."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lane import codes, offset

ROOT = Path(__file__).resolve().parents[1]

SUBCKT = """* a cell
.subckt slicer_upper inp inm clk trim0 trim1 trim2 trim3 trim4 trim5 cal outp outn vdd vss
Nmn_a x inp vss vss nmos_rvt l=20n nfin=2 ; a comment
Nmp_b x inm vdd vdd pmos_rvt
+ l=20n nfin=1

cw_x x vss {cwire*cspread}
.ends slicer_upper
.subckt slicer_lower inp inm clk trim0 trim1 trim2 trim3 trim4 trim5 cal outp outn vdd vss
Nmp_c y inp vdd vdd pmos_rvt l=20n nfin=2
.ends slicer_lower
"""


# ARITHMETIC
def test_offset_is_threshold_less_reference_in_mv():
    assert offset.offset_mv(0.515, 0.510) == pytest.approx(5.0)
    assert offset.offset_mv(0.505, 0.510) == pytest.approx(-5.0)
    assert offset.offset_mv(0.520, 0.510) == pytest.approx(10.0)


def test_threshold_lies_half_a_step_above_the_final_code():
    centre = 0.514
    assert offset.threshold_volts(128, centre) == pytest.approx(centre + 0.5e-3)
    assert offset.threshold_volts(100, centre) == pytest.approx(centre - 27.5e-3)
    assert offset.threshold_volts(200, centre) == pytest.approx(centre + 72.5e-3)


def test_threshold_of_a_narrow_or_coarse_bisection():
    centre = 0.514
    assert offset.threshold_volts(128, centre, 6, 1) == pytest.approx(centre + 0.5e-3)
    assert offset.threshold_volts(97, centre, 6, 1) == pytest.approx(centre - 30.5e-3)
    assert offset.threshold_volts(128, centre, 7, 2) == pytest.approx(centre + 1e-3)
    assert offset.threshold_volts(90, centre, 7, 2) == pytest.approx(centre - 37e-3)
    assert offset.threshold_volts(88, centre, 6, 4) == pytest.approx(centre - 38e-3)


@pytest.mark.parametrize("code", [0, 255, 256, -1])
def test_threshold_at_the_end_of_the_range_fails(code):
    with pytest.raises(offset.OffsetError):
        offset.threshold_volts(code, 0.5)


@pytest.mark.parametrize("code, bits, step", [(96, 6, 1), (159, 6, 1), (0, 7, 2), (254, 7, 2), (91, 7, 2),
                                              (0, 6, 4), (252, 6, 4), (130, 6, 4)])
def test_threshold_at_the_end_or_off_the_steps_of_a_bisection_fails(code, bits, step):
    with pytest.raises(offset.OffsetError):
        offset.threshold_volts(code, 0.5, bits, step)


def test_trim_register_code_names():
    assert offset.trim_name(9 * 3 + 5) == "+3.5"
    assert offset.trim_name(128 + 9 * 12 + 7) == "-12.7"
    assert offset.trim_name(1) == "+0.1"
    assert offset.trim_name(0) == "+0.0"
    for bad in (128, 9 * 14, 256, -1):
        with pytest.raises(offset.OffsetError):
            offset.trim_name(bad)


def test_search_result_reads_codes_and_failures(tmp_path):
    (tmp_path / "search_3.txt").write_text("end_ps = 1\ntrim_uck = 11\ntrim_lck = 131\ntrim_ucb = 125\n"
                                           "trim_lcb = 0\nfailed = 4\n")
    trims, failed = offset.search_result(tmp_path, 3)
    assert trims == {"uck": 11, "lck": 131, "ucb": 125, "lcb": 0}
    assert failed == {"ucb"}
    (tmp_path / "search_3.txt").write_text("end_ps = 1\ntrim_uck = 11\ntrim_lck = 128\ntrim_ucb = 125\n"
                                           "trim_lcb = 0\nfailed = 0\n")
    with pytest.raises(offset.OffsetError):
        offset.search_result(tmp_path, 3)


def test_ideal_references():
    assert offset.reference_volts("upper", 0.7) == pytest.approx(0.7 * (0.5 + 0.4 * 75 / 128))
    assert offset.reference_volts("lower", 0.7) == pytest.approx(0.7 * (0.1 + 0.4 * 53 / 128))


# WORST AND SPREAD
def test_worst_in_both_orders():
    assert offset.worst([3.0, -7.0]) == 7.0
    assert offset.worst([-7.0, 3.0]) == 7.0
    assert offset.worst([7.0, -3.0]) == 7.0
    with pytest.raises(offset.OffsetError):
        offset.worst([])


def test_summary_known_answer_in_both_orders():
    untrimmed = {(1, "uck"): -10.0, (1, "lck"): 10.0, (2, "uck"): 20.0}
    for trimmed in ({(1, "uck"): 1.0, (1, "lck"): -6.0, (2, "uck"): 2.0},
                    {(1, "uck"): -6.0, (1, "lck"): 1.0, (2, "uck"): 2.0}):
        figures = offset.summary(untrimmed, trimmed)
        assert figures["residual_mv"] == 6.0
        assert figures["slicers_trimmed"] == 3
    assert figures["untrimmed_sigma_mv"] == pytest.approx(float(np.std([-10, 10, 20], ddof=1)))
    assert figures["untrimmed_worst_mv"] == 20.0


def test_trim_at_the_end_of_its_range_is_not_counted():
    untrimmed = {(1, "uck"): -10.0, (1, "lck"): 10.0, (2, "uck"): 20.0}
    trimmed = {(1, "uck"): 1.0, (1, "lck"): -6.0, (2, "uck"): 2.0}
    figures = offset.summary(untrimmed, trimmed, {(2, "uck")})
    assert figures["slicers_trimmed"] == 2
    assert figures["residual_mv"] == 6.0
    assert offset.summary(untrimmed, trimmed, {(2, "uck"), (1, "lck")})["slicers_trimmed"] == 1


def test_summary_needs_the_same_slicers():
    with pytest.raises(offset.OffsetError):
        offset.summary({(1, "uck"): 1.0, (1, "lck"): 2.0}, {(1, "uck"): 1.0})


# MISMATCH
def test_draw_is_fixed_by_the_seed_and_differs_between_seeds():
    cells = {"upper": ["Nm1", "Nm2"], "lower": ["Nm3"]}
    first = offset.draw_mismatch(3, cells)
    assert first == offset.draw_mismatch(3, cells)
    assert first != offset.draw_mismatch(4, cells)
    rng = np.random.default_rng(3)
    assert first["uck"]["Nm1"] == rng.normal(0.0, offset.SIGMA_V, 2)[0]


def test_draw_has_the_sigma():
    cells = {"upper": [f"N{k}" for k in range(4000)], "lower": ["Nx"]}
    values = list(offset.draw_mismatch(1, cells)["uck"].values())
    assert np.std(values) == pytest.approx(offset.SIGMA_V, rel=0.05)


def test_copies_carry_a_shift_on_every_transistor():
    text = offset.mismatched_cells(SUBCKT, 2)
    for slicer in ("uck", "lck", "ucb", "lcb"):
        assert f".subckt {offset.copy_name(slicer, 2)} " in text
        assert f".ends {offset.copy_name(slicer, 2)}" in text
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert len(lines) == 2 * 2 + 2 * 1
    assert all("delvtrand=" in line for line in lines)
    assert all("+" not in line.split()[-1] for line in lines)
    assert any("l=20n nfin=1 delvtrand=" in line for line in lines)
    assert "; a comment" not in text


def test_missing_subcircuit_fails():
    with pytest.raises(offset.OffsetError):
        offset.mismatched_cells(SUBCKT.replace("slicer_lower", "other"), 1)


# RESULTS
def test_result_file_reads(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("end_ps = 100\ntrim_uck = 37\n")
    assert offset.read_values(path, ["trim_uck"]) == {"end_ps": 100, "trim_uck": 37}


@pytest.mark.parametrize("text", ["trim_uck = 3\ntrim_uck = 4\n", "trim_uck = three\n", "end_ps = 1\n",
                                  "trim_uck 3\n"])
def test_garbled_or_incomplete_result_fails(tmp_path, text):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(offset.OffsetError):
        offset.read_values(path, ["trim_uck"])


def test_missing_result_fails(tmp_path):
    with pytest.raises(offset.OffsetError):
        offset.read_values(tmp_path / "none.txt", ["trim_uck"])


def write_wave(path, stop, high=0.5, low=0.2, garble=False):
    lines = ["time v(vrefh) v(vrefl)"]
    for t in np.linspace(0, stop, 50):
        lines.append(f"{t:.6e} {high:.6f} {low:.6f}")
    if garble:
        lines[20] = "1e-10 nan 0.2"
    path.write_text("\n".join(lines) + "\n")


def test_mean_reference(tmp_path):
    path = tmp_path / "m.data"
    write_wave(path, offset.measure_stop("trimmed"))
    assert offset.mean_reference(path, offset.measure_stop("trimmed")) == {"upper": pytest.approx(0.5),
                                                                "lower": pytest.approx(0.2)}


def test_short_or_garbled_waveform_fails(tmp_path):
    path = tmp_path / "m.data"
    write_wave(path, offset.measure_stop("trimmed") / 2)
    with pytest.raises(offset.OffsetError):
        offset.mean_reference(path, offset.measure_stop("trimmed"))
    write_wave(path, offset.measure_stop("trimmed"), garble=True)
    with pytest.raises(offset.OffsetError):
        offset.mean_reference(path, offset.measure_stop("trimmed"))
    with pytest.raises(offset.OffsetError):
        offset.mean_reference(tmp_path / "none.data", offset.measure_stop("trimmed"))


def test_measured_offsets_against_the_mean_reference(tmp_path):
    vdd = 0.7
    write_wave(tmp_path / "u.data", offset.measure_stop("trimmed"), high=0.515, low=0.185)
    (tmp_path / "u.txt").write_text("end_ps = 1\ncode_uck = 130\ncode_lck = 120\ncode_ucb = 128\ncode_lcb = 127\n")
    found = offset.measured_offsets(tmp_path, "u", vdd, "trimmed")
    high, low = offset.reference_volts("upper", vdd), offset.reference_volts("lower", vdd)
    assert found["uck"] == pytest.approx(1e3 * (high + 2.5e-3 - 0.515))
    assert found["lck"] == pytest.approx(1e3 * (low - 7.5e-3 - 0.185))
    assert found["lcb"] == pytest.approx(1e3 * (low - 0.5e-3 - 0.185))


# LADDER
LADDER = """.subckt reference_ladder_dac bit0 bit1 bit2 bit3 bit4 bit5 bit6 out vdd vss
Nmp0 bitn0 bit0 vdd vdd pmos_rvt l=20n nfin=1
.ends reference_ladder_dac
.subckt reference_ladder code_h0 code_h1 code_h2 code_h3 code_h4 code_h5 code_h6
+ code_l0 code_l1 code_l2 code_l3 code_l4 code_l5 code_l6 vrefh vrefl vmid vdd vss
xdach code_h0 code_h1 code_h2 code_h3 code_h4 code_h5 code_h6 vrefh vdd vss reference_ladder_dac
rtoph vdd vrefh 2k
cdech vrefh vss 1.2p
xdacl code_l0 code_l1 code_l2 code_l3 code_l4 code_l5 code_l6 vrefl vdd vss reference_ladder_dac
rbotl vrefl vss 2k
.ends reference_ladder
"""


def dac_log(volts_h, ohms_h, volts_l, ohms_l, vdd=0.7):
    lines = []
    for name, volts, ohms, kind in (("h", volts_h, ohms_h, "upper"), ("l", volts_l, ohms_l, "lower")):
        for probe, shift in (("a", -offset.DAC_PROBE), ("b", offset.DAC_PROBE)):
            level = offset.reference_volts(kind, vdd) + shift
            lines.append(f"v_{name}{probe}#branch = {(volts - level) / ohms:.9e}")
    return "\n".join(lines) + "\n"


def test_dac_thevenin_known_answer():
    found = offset.dac_thevenin(dac_log(0.41, 2500.0, 0.29, 1200.0), 0.7)
    assert found["h"] == pytest.approx((0.41, 2500.0), rel=1e-6)
    assert found["l"] == pytest.approx((0.29, 1200.0), rel=1e-6)


@pytest.mark.parametrize("change", [("v_ha#branch", "v_hb#branch"), ("v_la#branch = ", "v_la#branch = x"),
                                    ("v_lb#branch", "v_lc#branch")])
def test_dac_thevenin_swapped_garbled_or_missing_fails(change):
    text = dac_log(0.41, 2500.0, 0.29, 1200.0)
    if change[0] == "v_ha#branch":
        # the two levels' currents in the other order give no positive resistance
        lines = text.splitlines()
        lines[0], lines[1] = lines[0].replace("v_ha", "v_hb"), lines[1].replace("v_hb", "v_ha")
        text = "\n".join(lines)
    else:
        text = text.replace(*change)
    with pytest.raises(offset.OffsetError):
        offset.dac_thevenin(text, 0.7)


def test_dac_deck_probes_each_code_either_side_of_its_reference():
    text = offset.dac_deck("h.sp", "n.sp", 0.7)
    high = offset.reference_volts("upper", 0.7)
    assert f"v_hb out_hb 0 {high + offset.DAC_PROBE:.6f}" in text
    bits = " ".join("vddq" if (offset.CODE_L >> b) & 1 else "0" for b in range(7))
    assert f"xdac_la {bits} out_la vddq 0 reference_ladder_dac" in text


def test_ladder_copy_puts_each_dac_behind_its_resistance():
    text = offset.ladder_copy(LADDER, {"h": (0.41, 2500.0), "l": (0.29, 1200.0)})
    assert text.startswith(".subckt reference_ladder_bench ")
    assert "vxdach_thevenin xdach_thevenin vss 0.410000" in text
    assert "rxdach_thevenin xdach_thevenin vrefh 2500.000" in text
    assert "rxdacl_thevenin xdacl_thevenin vrefl 1200.000" in text
    assert "reference_ladder_dac" not in text
    assert "cdech vrefh vss 1.2p" in text and "rbotl vrefl vss 2k" in text
    assert text.rstrip().endswith(".ends reference_ladder_bench")


@pytest.mark.parametrize("change", [("xdacl code_l0", "xdacl code_h0"), ("xdacl ", "* xdacl "),
                                    ("xdach code_h0", "xdach vrefl")])
def test_ladder_copy_without_one_dac_per_threshold_fails(change):
    with pytest.raises(offset.OffsetError):
        offset.ladder_copy(LADDER.replace(*change), {"h": (0.41, 2500.0), "l": (0.29, 1200.0)})


# DECKS
def test_decks_name_their_copies_and_images():
    cells = offset.mismatched_cells(SUBCKT, 5)
    search = offset.search_deck("h.sp", "n.sp", cells, 5, 0.7, 1e-9, 4e-12)
    assert search.count("slicer_upper_uck_5") == 3
    assert "delay=1e-12" in search and offset.SEARCH_IMAGE in search
    assert "stop when v(done)" in search
    # the logic's clock edges follow ck, and its sense vector carries them on top
    assert "atick [ck] [d_tick] tick_edge" in search and "atock [ck] [d_tock] tock_edge" in search
    assert "asearch [d_tock d_tick d_s_lcb d_s_ucb d_s_lck d_s_uck d_read_ckb d_read_ck]" in search
    assert "reference_ladder_bench" in search
    trims = {"uck": 3, "lck": codes.trim_code(True, 2, 3), "ucb": 0, "lcb": codes.trim_code(False, 13, 8)}
    measure = offset.measure_deck("h.sp", "n.sp", cells, 5, 0.7, trims, "trimmed_5", 1e-9, 4e-12,
                                  offset.measure_image("trimmed"))
    assert "offset_measure_trimmed.vvp" in measure and "+out_trimmed_5.txt" in measure
    line = next(l for l in measure.splitlines() if l.startswith("xs_lck "))
    # lck at -2.3: the sign, two coarse lines and three fine lines
    on = line.split()[4:26]
    assert on == ["vddq"] + ["vddq"] * 2 + ["0"] * 11 + ["vddq"] * 3 + ["0"] * 5
    line = next(l for l in measure.splitlines() if l.startswith("xs_uck "))
    assert line.split()[4:26] == ["0"] * 14 + ["vddq"] * 3 + ["0"] * 5
    # the search drives each slicer's lines from the top line down, after done and cal
    assert offset.DRIVEN[:3] == ["done", "cal", f"t_uck{codes.TRIM_LINES - 1}"]
    assert offset.DRIVEN[-1] == "t_lcb0" and len(offset.DRIVEN) == 2 + 4 * codes.TRIM_LINES


# SEARCH WRAPPER
def test_search_wrapper_finds_the_trims(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("Icarus is not installed")
    image = tmp_path / "tb.vvp"
    sources = [ROOT / "tests/rtl/tb_offset_search.sv", *offset.SEARCH_SOURCES]
    built = subprocess.run([iverilog, "-g2012", "-s", "tb_offset_search", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run([vvp, "-n", str(image), "+out_search.txt"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = offset.read_values(tmp_path / "search.txt", ["trim_uck", "trim_lck", "trim_ucb", "trim_lcb", "failed"])
    # first code past each offset of -13.3, 7.2, 21.6 and -3.1 mV at 12 mV a coarse and 3 mV a fine
    # unit: +1.1, -0.3, -1.4 and +0.2
    assert [offset.trim_name(found[f"trim_{s}"]) for s in ("uck", "lck", "ucb", "lcb")] == \
        ["+1.1", "-0.3", "-1.4", "+0.2"]
    assert found["failed"] == 0


# BISECTION
@pytest.mark.parametrize("bits, step, expected", [(8, 1, [133, 90, 168, 127]), (7, 2, [132, 90, 168, 126]),
                                                  (6, 1, [133, 96, 159, 127]), (6, 4, [132, 88, 168, 124])])
def test_bisection_ends_below_each_threshold(tmp_path, bits, step, expected):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("Icarus is not installed")
    image = tmp_path / "tb.vvp"
    sources = [ROOT / "tests/rtl/tb_offset_measure.sv", *offset.SEARCH_SOURCES]
    built = subprocess.run([iverilog, "-g2012", "-s", "tb_offset_measure", f"-Ptb_offset_measure.BITS={bits}",
                            f"-Ptb_offset_measure.STEP={step}", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run([vvp, "-n", str(image), "+out_measure.txt"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    found = offset.read_values(tmp_path / "measure.txt", [f"code_{s}" for s in codes.SLICERS])
    # thresholds at codes 133.3, 90.3, 168.0 and 127.6; the last two of the narrow bisection end at
    # the ends of its range
    assert [found[f"code_{s}"] for s in codes.SLICERS] == expected


# THEVENIN LADDER CHECK
def check_log(transistor, thevenin):
    lines = []
    for k in range(len(offset.CHECK_CURRENTS)):
        for output, volts in (("h", 0.513), ("l", 0.187)):
            lines.append(f"v({output}_transistor{k}) = {volts + transistor[k]:.9e}")
            lines.append(f"v({output}_thevenin{k}) = {volts + thevenin[k]:.9e}")
    return "\n".join(lines) + "\n"


def test_ladder_check_reads_the_worst_difference():
    assert offset.ladder_check_mv(check_log([0.0, 2e-5, -3e-5], [0.0, 0.0, 4e-5])) == pytest.approx(0.07)
    assert offset.ladder_check_mv(check_log([0.0, 0.0, 4e-5], [0.0, 2e-5, -3e-5])) == pytest.approx(0.07)
    assert offset.ladder_check_mv(check_log([2e-4, 0.0, 0.0], [0.0, 0.0, 0.0])) == pytest.approx(0.2)


@pytest.mark.parametrize("change", [("v(l_thevenin2)", "v(l_other2)"), ("v(h_transistor1) = ", "v(h_transistor1) = x")])
def test_ladder_check_missing_or_garbled_fails(change):
    with pytest.raises(offset.OffsetError):
        offset.ladder_check_mv(check_log([0.0] * 3, [0.0] * 3).replace(*change))


def test_ladder_check_deck_loads_both_ladders_alike():
    text = offset.ladder_check_deck("h.sp", "n.sp", ".subckt reference_ladder_bench\n.ends\n")
    assert text.count("vddq 0 reference_ladder_bench\n") == len(offset.CHECK_CURRENTS)
    assert text.count("vddq 0 reference_ladder\n") == len(offset.CHECK_CURRENTS)
    assert "ih_transistor1 h_transistor1 0 1.0000e-05" in text
    assert "il_thevenin2 l_thevenin2 0 -1.0000e-05" in text
