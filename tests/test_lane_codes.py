import re
from dataclasses import replace
from pathlib import Path

import pytest

from lane import codes, deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "lane_codes"

# Every code with a pattern of its own, so a swapped or inverted port shows.
CODES = codes.Codes(swing_code=6, tap=0, zq_pu=83, zq_pd=44, delay_code=97, code_h=61, code_l=70,
                    trim_uck=131, trim_lck=7, trim_ucb=0, trim_lcb=147)


def ports_of(path, name):
    """Port names of a subcircuit, continuation lines joined."""
    text = path.read_text()
    match = re.search(rf"^\.subckt {name} (.*?)\n(?!\+)", text, re.M | re.S)
    return match.group(1).replace("\n+", " ").split()


def instance(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()[1:-1]


def tied(nodes, port):
    return {deck.SUPPLY: 1, "0": 0}[nodes[port]]


def value(nodes, prefix, width, inverted=False):
    bits = [tied(nodes, f"{prefix}{bit}") for bit in range(width)]
    if inverted:
        bits = [1 - b for b in bits]
    return sum(b << n for n, b in enumerate(bits))


def trim_units(nodes, slicer):
    """Sign, coarse count and fine count from a slicer's tied unit lines, which must be thermometer."""
    lines = [tied(nodes, f"trim_{slicer}{k}") for k in range(codes.TRIM_LINES)]
    coarse, fine = lines[1:1 + codes.COARSE_UNITS], lines[1 + codes.COARSE_UNITS:]
    assert coarse == sorted(coarse, reverse=True) and fine == sorted(fine, reverse=True)
    return lines[0], sum(coarse), sum(fine)


# BRING-UP REPORT
def test_report_gives_every_code():
    assert codes.from_report((CASES / "bring_up.txt").read_text()) == CODES


def test_report_round_trip():
    assert codes.from_report(codes.as_report(CODES)) == CODES


@pytest.mark.parametrize("change", [
    lambda text: text.replace("zq_pd = 44\n", ""),
    lambda text: text.replace("code_l = 70", "code_l = 7O"),
    lambda text: text.replace("trim_lcb = 147", "trim_lcb = 147.5"),
    lambda text: text + "swing_code = 7\n",
    lambda text: text.replace("trim_uck = 131", "trim_uck = 128"),
    lambda text: text.replace("trim_uck = 131", "trim_uck = 126"),
    lambda text: "",
])
def test_bad_report_fails(change):
    text = change((CASES / "bring_up.txt").read_text())
    with pytest.raises(codes.CodeError):
        codes.from_report(text)


def test_codes_out_of_range_fail():
    for name, bad in (("swing_code", 0), ("swing_code", 9), ("tap", 4), ("zq_pu", 128), ("delay_code", -1),
                      ("code_h", 128), ("trim_ucb", 256), ("trim_ucb", 9 * 14), ("trim_ucb", 128),
                      ("trim_lck", -3), ("zq_pd", True), ("code_l", 61.0)):
        with pytest.raises(codes.CodeError):
            replace(CODES, **{name: bad})


# SWING DECODER
def test_decoder_slices():
    assert codes.decode(7, 0) == (14, 0, 1)
    assert codes.decode(7, 3) == (11, 3, 1)
    assert codes.decode(2, 3) == (3, 1, 11)
    assert codes.decode(1, 3) == (2, 0, 13)
    assert codes.decode(8, 3) == (11, 3, 0)
    assert codes.decode(8, 0) == (14, 0, 0)


def test_swing_enables_and_fraction():
    assert codes.swing_enables(7) == ([0, 1, 1, 1], [0, 0], [1, 0, 0, 0])
    assert codes.swing_enables(7, 3) == ([1, 1, 0, 1], [1, 1], [1, 0, 0, 0])
    assert codes.swing_enables(7, 2) == ([0, 0, 1, 1], [0, 1], [1, 0, 0, 0])
    assert codes.swing_enables(4) == ([0, 0, 0, 1], [0, 0], [1, 1, 1, 0])
    assert codes.swing_enables(1) == ([0, 1, 0, 0], [0, 0], [1, 0, 1, 1])
    assert codes.swing_enables(8, 1) == ([1, 0, 1, 1], [1, 0], [0, 0, 0, 0])
    assert codes.swing_fraction(7) == pytest.approx(28 / 30)
    assert codes.swing_fraction(1) == pytest.approx(4 / 30)
    assert codes.swing_fraction(8) == 1.0


@pytest.mark.parametrize("swing_code", range(1, 9))
@pytest.mark.parametrize("tap", range(4))
def test_enables_count_the_slices_of_every_code_and_tap(swing_code, tap):
    main, taps, termination = codes.swing_enables(swing_code, tap)
    slices = [sum(b << k for k, b in enumerate(bits)) for bits in (main, taps, termination)]
    # the decoder clips the tap to half the code below code 8, and to 3 at code 8
    used = min(tap, swing_code // 2) if swing_code < 8 else tap
    if swing_code < 8:
        assert slices == [2 * swing_code - used, used, 15 - 2 * swing_code]
        # 30 legs in parallel at every code and tap
        assert 2 * (slices[0] + slices[1]) + 2 * slices[2] == 30
    else:
        assert slices == [14 - used, used, 0]
    assert len(main) == 4 and len(taps) == 2 and len(termination) == 4


def test_tap_is_clipped_at_small_codes():
    assert codes.swing_enables(1, 3) == codes.swing_enables(1, 0)
    assert codes.swing_enables(3, 3) == codes.swing_enables(3, 1)
    assert codes.swing_enables(3, 1) != codes.swing_enables(3, 0)


def test_tap_weight_is_t_over_2k():
    assert codes.tap_weight(7, 3) == pytest.approx(3 / 14)
    assert codes.tap_weight(7, 1) == pytest.approx(1 / 14)
    assert codes.tap_weight(8, 2) == pytest.approx(2 / 14)
    assert codes.tap_weight(2, 3) == pytest.approx(1 / 4)
    assert codes.tap_weight(7, 0) == 0.0


# SLICER TRIM
def test_trim_code_packs_sign_coarse_and_fine():
    assert codes.trim_code(False, 3, 5) == 32
    assert codes.trim_code(True, 13, 8) == 128 + 125
    assert codes.trim_parts(128 + 125) == (True, 13, 8)
    assert codes.trim_parts(32) == (False, 3, 5)
    for bad in ((True, 0, 0), (False, 14, 0), (False, 0, 9), (False, -1, 0)):
        with pytest.raises(codes.CodeError):
            codes.trim_code(*bad)


def test_trim_lines_are_sign_then_thermometer_banks():
    lines = codes.trim_lines(codes.trim_code(True, 2, 5))
    assert len(lines) == 1 + codes.COARSE_UNITS + codes.FINE_UNITS
    assert lines == [1, 1, 1] + [0] * 11 + [1] * 5 + [0] * 3
    assert codes.trim_lines(0) == [0] * codes.TRIM_LINES
    assert codes.trim_lines(codes.trim_code(False, 13, 8)) == [0] + [1] * 21


# DECKS
@pytest.mark.parametrize("delay_code, pins", [(0, 0), (7, 7), (8, 8), (16, 24), (63, 39), (64, 96), (120, 64), (127, 71)])
def test_line_code_is_gray_in_the_coarse_bits(delay_code, pins):
    assert codes.line_code(delay_code) == pins


def test_one_tap_moves_change_one_coarse_pin():
    for coarse in range(15):
        low, high = codes.line_code(8 * coarse + 5), codes.line_code(8 * coarse + 13)
        assert bin((low ^ high) >> 3).count("1") == 1 and (low ^ high) & 7 == 0


@pytest.mark.parametrize("delay_code", [-1, 128])
def test_line_code_out_of_range_fails(delay_code):
    with pytest.raises(codes.CodeError):
        codes.line_code(delay_code)


def test_lane_deck_ties_every_code_to_its_port():
    text = deck.build("header", "netlist", ROOT, ["v(rx_pad)"], CODES, deck.LANE)
    nodes = dict(zip(ports_of(ROOT / "circuits" / "slice.sp", "slice"), instance(text, "xslice")))
    assert len(nodes) == len(instance(text, "xslice"))
    assert value(nodes, "zq_pu_n", 7, inverted=True) == 83
    assert value(nodes, "zq_pd", 7) == 44
    assert value(nodes, "dly", 7) == 81      # delay code 97: coarse 12 in Gray code (10), fine 1
    assert value(nodes, "code_h", 7) == 61
    assert value(nodes, "code_l", 7) == 70
    assert [trim_units(nodes, s) for s in codes.SLICERS] == [(1, 0, 3), (0, 0, 7), (0, 0, 0), (1, 2, 1)]
    # code 6 without a tap: 12 main slices (TX_100 and TX_50), 3 of termination
    assert [tied(nodes, f"seg_en{k}") for k in range(4)] == [0, 0, 1, 1]
    assert [tied(nodes, f"tap_en{k}") for k in range(2)] == [0, 0]
    assert [tied(nodes, f"pt_en{k}") for k in range(4)] == [1, 1, 0, 0]
    assert [tied(nodes, f"pt_en_n{k}") for k in range(4)] == [0, 0, 1, 1]
    assert tied(nodes, "cal") == 0
    assert "vrefh)={(0.5 + 0.4*61/128)*vdd}" in text and "vrefl)={(0.1 + 0.4*70/128)*vdd}" in text


def test_mirror_deck_ties_the_same_transmitter_codes():
    text = deck.mirror("header", "netlist", ROOT, ["v(rx_pad)"], CODES, deck.LANE)
    nodes = dict(zip(ports_of(ROOT / "circuits" / "tx_slice.sp", "tx_slice"), instance(text, "xtx")))
    assert value(nodes, "zq_pu_n", 7, inverted=True) == 83
    assert value(nodes, "zq_pd", 7) == 44
    assert len(nodes) == len(instance(text, "xtx"))
    assert [tied(nodes, f"seg_en{k}") for k in range(4)] == [0, 0, 1, 1]
    assert [tied(nodes, f"pt_en_n{k}") for k in range(4)] == [0, 0, 1, 1]
    assert nodes["pad"] == "tx_pad"


def sources(text):
    """Source values by name, a PWL as its list of points."""
    found = {}
    for line in text.splitlines():
        if line.startswith("v"):
            name, _, _, value = line.split(None, 3)
            found[name] = value[value.index("(") + 1:value.rindex(")")].split()
    return found


def test_mirror_deck_negates_every_symbol():
    lane = sources(deck.build("header", "netlist", ROOT, ["v(rx_pad)"], CODES, deck.LANE))
    mirror = sources(deck.mirror("header", "netlist", ROOT, ["v(rx_pad)"], CODES, deck.LANE))

    # a negated symbol's up rail is the original's dn rail
    for k in range(4):
        assert mirror[f"vd_up{k}"] == lane[f"vd_dn{k}"]
        assert mirror[f"vd_dn{k}"] == lane[f"vd_up{k}"]

    negated = {"{vdd}": "0", "{vdd/2}": "{vdd/2}", "0": "{vdd}"}
    for n in (1, 2):
        assert mirror[f"vagg{n}"][0::2] == lane[f"vagg{n}"][0::2]
        assert mirror[f"vagg{n}"][1::2] == [negated[level] for level in lane[f"vagg{n}"][1::2]]
        assert "{vdd/2}" in lane[f"vagg{n}"]

    assert mirror["vwck_t"] == lane["vwck_c"] and mirror["vwck_c"] == lane["vwck_t"]
    assert mirror["vck0"] == lane["vck0"]


def test_mirror_deck_keeps_the_receiver_input_network():
    text = deck.mirror("header", "netlist", ROOT, ["v(rx_pad)"], CODES, deck.LANE)
    receiver = (ROOT / "circuits" / "rx_slice.sp").read_text()
    for line in ("rcdm rx_pad rx_in {50*rspread}", "xpad_dq rx_pad vdd vss pad", "cw_rx_in rx_in vss {cwire*cspread}"):
        assert line in receiver
        assert line.replace(" vdd vss", f" {deck.SUPPLY} 0").replace(" vss ", " 0 ") in text


@pytest.mark.parametrize("build, name, circuit, cell", [(deck.build, "xslice", "slice.sp", "slice"),
                                                        (deck.mirror, "xtx", "tx_slice.sp", "tx_slice")])
def test_decks_tie_the_tap_and_every_port(build, name, circuit, cell):
    tapped = replace(CODES, swing_code=7, tap=3)
    text = build("header", "netlist", ROOT, ["v(rx_pad)"], tapped, deck.LANE)
    ports = ports_of(ROOT / "circuits" / circuit, cell)
    assert len(instance(text, name)) == len(ports)
    nodes = dict(zip(ports, instance(text, name)))
    # code 7 with tap 3: 11 main slices (TX_400, TX_200, TX_50), FFE_400 and FFE_200, PT_800
    assert [tied(nodes, f"seg_en{k}") for k in range(4)] == [1, 1, 0, 1]
    assert [tied(nodes, f"tap_en{k}") for k in range(2)] == [1, 1]
    assert [tied(nodes, f"pt_en{k}") for k in range(4)] == [1, 0, 0, 0]
    for rail in ("up", "dn", "up_post", "dn_post"):
        assert [nodes[f"d_{rail}{k}"] for k in range(4)] == [f"d_{rail}{k}" for k in range(4)]


def test_transmitter_has_51_slices_in_its_segments():
    text = (ROOT / "circuits" / "tx_slice.sp").read_text()
    slices = [int(n) for n in re.findall(r"driver_slice slices=(\d+)", text)]
    assert sum(slices) == 51 and len(slices) == 16


def test_post_cursor_rails_are_the_main_rails_one_symbol_later():
    symbols = [1, -1, 0, 0, -1, 1, 1, 0]
    assert deck.post_symbols(symbols) == [0, 1, -1, 0, 0, -1, 1, 1]
    found = sources("\n".join(deck.transmit_sources(symbols)))
    # slot k of the four-symbol groups: symbols k and 4 + k; the post rail holds the one before
    assert found["vd_up_post1"][1::2][:1] == ["{vdd}"]
    up = [level for level in found["vd_up0"][1::2]]
    up_post = [level for level in found["vd_up_post1"][1::2]]
    assert up == up_post
