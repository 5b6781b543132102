import math
from pathlib import Path

import numpy as np
import pytest

from lane import codes, deck, pam3, params, spice, waves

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


# TRANSMITTER
def test_pull_of_each_half():
    pull = params.pulls([1, 0, -1])
    assert list(pull["a"]) == [1, 1, 0]
    assert list(pull["b"]) == [1, 0, 0]


def test_rail_key_codes():
    rail = [1, 0, 1, 1, 0, 1, 0]
    # n = 4: phase 0, falling, two back 1, three back 0
    assert params.rail_key(rail, 4) == 2
    # n = 5: phase 1, rising, two back 1, three back 1
    assert params.rail_key(rail, 5) == 8 + 4 + 2 + 1
    # n = 6: phase 2, falling, two back 0, three back 1
    assert params.rail_key(rail, 6) == 16 + 1


def ramps(time, start, changes, edge=20 * PS, vdd=VDD):
    """A level from start (0 or 1) that moves by one on a ramp of length edge centred on each (time, rising)."""
    v = np.full(len(time), float(start))
    for at, rising in changes:
        v += (1 if rising else -1) * np.clip((time - at) / edge + 0.5, 0, 1)
    return vdd * v


def rail_changes(rail, delay):
    return [(deck.SYMBOL0 + n * deck.UI + delay(rail, n), bool(rail[n]))
            for n in range(1, len(rail)) if rail[n] != rail[n - 1]]


def serialiser_delay(rail, n):
    """240 ps after the slot, plus 6 ps a phase, 3 ps rising, 1.5 ps and 0.75 ps for the bits two and three back."""
    return (240 + 6 * (n % 4) + 3 * int(rail[n]) + 1.5 * int(rail[n - 2]) + 0.75 * int(rail[n - 3])) * PS


def code_delay(code):
    return (240 + 6 * (code >> 3) + 3 * ((code >> 2) & 1) + 1.5 * ((code >> 1) & 1) + 0.75 * (code & 1)) * PS


def serialiser_waves(symbols, alter=None, post_late=0.0):
    """All four rails at serialiser_delay, the post-cursor rails post_late later; alter, if given,
    edits the up rail's list of changes."""
    up, dn = pam3.rails(symbols)
    up_post, dn_post = pam3.rails(deck.post_symbols(symbols))
    time = np.arange(0, deck.SYMBOL0 + len(symbols) * deck.UI + params.TX_LONGEST, 0.5 * PS)
    columns = {}
    for name, rail, late in (("v(up)", up, 0.0), ("v(dn)", dn, 0.0), ("v(up_post)", up_post, post_late),
                             ("v(dn_post)", dn_post, post_late)):
        changes = rail_changes(rail, lambda r, n: serialiser_delay(r, n) + late)
        columns[name] = ramps(time, rail[0], alter(changes) if alter and name == "v(up)" else changes)
    return waves.Waves(time, columns)


def test_rail_edge_of_each_change_at_its_own_delay():
    symbols = list(params.SERIALISER_PATTERN)
    up, _ = pam3.rails(symbols)
    edges = params.rail_edges(serialiser_waves(symbols), "v(up)", up, VDD)
    changes = [n for n in range(params.TX_SETTLE, len(up)) if up[n] != up[n - 1]]
    assert sorted(edges) == changes
    for n in changes:
        assert edges[n] == pytest.approx(deck.SYMBOL0 + n * deck.UI + serialiser_delay(up, n), abs=0.01 * PS)


def test_rail_with_a_missing_or_an_extra_crossing_fails():
    symbols = list(params.SERIALISER_PATTERN)
    up, _ = pam3.rails(symbols)

    # the rail stays where the pattern changes it twice
    def missing(changes):
        return changes[:10] + changes[12:]

    # a runt after a change crosses VDD/2 twice more
    def extra(changes):
        at, rising = changes[10]
        return changes + [(at + 25 * PS, not rising), (at + 45 * PS, rising)]

    for alter in (missing, extra):
        with pytest.raises(params.ParamError, match="crossings of v\\(up\\)"):
            params.rail_edges(serialiser_waves(symbols, alter), "v(up)", up, VDD)


def test_serialiser_table_per_code_from_both_rails():
    table = params.serialiser_table(serialiser_waves(params.SERIALISER_PATTERN), VDD)
    assert sorted(table) == list(range(32))
    for code in range(32):
        assert table[code] == pytest.approx(code_delay(code), abs=0.01 * PS)


def test_serialiser_table_weighs_the_post_rails_by_their_edges():
    symbols = params.SERIALISER_PATTERN
    table = params.serialiser_table(serialiser_waves(symbols, post_late=4 * PS), VDD)
    counts = {code: [0, 0] for code in range(32)}
    for post, stream in ((0, symbols), (1, deck.post_symbols(symbols))):
        for rail in pam3.rails(stream):
            for n in range(params.TX_SETTLE, len(rail)):
                if rail[n] != rail[n - 1]:
                    counts[params.rail_key(rail, n)][post] += 1
    assert all(post > 0 for _, post in counts.values())
    for code, (main, post) in counts.items():
        assert table[code] == pytest.approx(code_delay(code) + 4 * PS * post / (main + post), abs=0.01 * PS)


def test_serialiser_table_without_the_post_rails_fails():
    full = serialiser_waves(params.SERIALISER_PATTERN)
    main_only = waves.Waves(full.time, {name: full[name] for name in ("v(up)", "v(dn)")})
    with pytest.raises(waves.WaveError):
        params.serialiser_table(main_only, VDD)


def test_serialiser_pattern_that_leaves_a_code_out_fails():
    symbols = [0] * 4 + [1, -1] * 12
    with pytest.raises(params.ParamError, match="without an edge"):
        params.serialiser_table(serialiser_waves(symbols), VDD, symbols)


TX_RAIL = {"a": 200 * PS, "b": 200 * PS, "tap_a": 197 * PS, "tap_b": 196 * PS}
TX_DELAY = {("a", "up"): 41 * PS, ("a", "down"): 36 * PS, ("b", "up"): 47 * PS, ("b", "down"): 30 * PS,
            ("tap_a", "up"): 44 * PS, ("tap_a", "down"): 33 * PS, ("tap_b", "up"): 39 * PS, ("tap_b", "down"): 35 * PS}
GATE_OFFSET = {("pu", 0): -3 * PS, ("pu", 1): -1 * PS, ("pu", 2): 1.5 * PS, ("pu", 3): 0.5 * PS,
               ("pd", 0): -2 * PS, ("pd", 1): 2 * PS, ("pd", 2): 2.5 * PS, ("pd", 3): -0.5 * PS}
TAP_OFFSET = {("pu", 0): -1 * PS, ("pu", 1): 1 * PS, ("pd", 0): 2 * PS, ("pd", 1): -2 * PS}
GATE_RAMP = 25 * PS             # 0 to 100%, so 15 ps from 20% to 80%
GROUP_SCALE = {"a": 1, "b": 2, "tap_a": 1, "tap_b": 3}


def gate_offset(group, kind, segment, direction):
    """Offsets from the mean gate crossing: scaled per group, and mirrored when pulling down."""
    table = TAP_OFFSET if group.startswith("tap") else GATE_OFFSET
    return GROUP_SCALE[group] * (1 if direction == "up" else -1) * table[(kind, segment)]


def tx_waves(extra=None, skip=None):
    """Rails TX_RAIL after their slots, and every gate TX_DELAY plus its offset after its rail.

    extra: (group, direction) whose first change after the settling symbols comes 4 ps late;
    skip: a gate that leaves out its first change after the settling symbols and the one after it.
    """
    symbols = params.tx_symbols()
    pull = params.pulls(symbols)
    time = np.arange(0, params.tx_stop(), 0.25 * PS)
    columns = {}
    for group, (name, rail) in params.group_rails(symbols).items():
        columns[name] = ramps(time, rail[0], rail_changes(rail, lambda r, n: TX_RAIL[group]))
        changed = [n for n in range(1, len(symbols)) if rail[n] != rail[n - 1]]
        direction = {n: "up" if pull[group][n] else "down" for n in changed}
        late = None
        if extra and extra[0] == group:
            late = next(n for n in changed if n >= params.TX_SETTLE and direction[n] == extra[1])
        for gate in params.group_gates(group):
            kind, _, segment = params.gate_parts(gate)
            changes = []
            for n in changed:
                at = deck.SYMBOL0 + n * deck.UI + TX_RAIL[group] + TX_DELAY[(group, direction[n])]
                at += gate_offset(group, kind, segment, direction[n]) + (4 * PS if n == late else 0.0)
                changes.append((at, direction[n] == "down"))
            if gate == skip:
                first = next(k for k, n in enumerate(changed) if n >= params.TX_SETTLE)
                del changes[first:first + 2]
            columns[f"v(xtx.{gate})"] = ramps(time, 1 - pull[group][0], changes, GATE_RAMP)
    return waves.Waves(time, columns)


def tx_count(group, direction):
    symbols = params.tx_symbols()
    _, rail = params.group_rails(symbols)[group]
    pull = params.pulls(symbols)[group]
    return sum(1 for n in range(params.TX_SETTLE, len(symbols))
               if rail[n] != rail[n - 1] and (pull[n] == 1) == (direction == "up"))


def test_gate_names_and_groups():
    assert len(params.GATES) == 2 * (2 * 4 + 2 * 2)
    assert params.gate_parts("pd_tap_b1") == ("pd", "tap_b", 1)
    assert params.gate_parts("pu_a3") == ("pu", "a", 3)
    assert params.group_gates("tap_a") == ["pu_tap_a0", "pu_tap_a1", "pd_tap_a0", "pd_tap_a1"]


def test_post_cursor_groups_pull_against_the_previous_symbol():
    pull = params.pulls([1, 0, -1, -1])
    # previous symbols 0 (reset), 1, 0, -1: tap half A pulls up while up_post is low, tap half B while
    # dn_post is high
    assert list(pull["tap_a"]) == [0, 0, 0, 1]
    assert list(pull["tap_b"]) == [1, 0, 1, 1]


def test_tx_delay_offsets_and_gate_edge():
    result = params.tx_figures(tx_waves(), VDD)
    for key, delay in TX_DELAY.items():
        assert result["delay"][key] == pytest.approx(delay, abs=0.02 * PS)
    assert result["delay_spread"] < 0.05 * PS
    for gate in params.GATES:
        kind, group, segment = params.gate_parts(gate)
        for direction in ("up", "down"):
            assert result["offsets"][(group, kind, segment, direction)] == pytest.approx(
                gate_offset(group, kind, segment, direction), abs=0.02 * PS)
    assert result["edge"] == pytest.approx(0.6 * GATE_RAMP, abs=0.05 * PS)
    assert result["worst_edge"] == pytest.approx(0.6 * GATE_RAMP, abs=0.05 * PS)
    assert result["rail"] == pytest.approx(TX_RAIL, abs=0.02 * PS)


@pytest.mark.parametrize("key", [("a", "up"), ("b", "down"), ("tap_b", "up")])
def test_tx_delay_spread_is_the_worst_key_in_either_order(key):
    result = params.tx_figures(tx_waves(extra=key), VDD)
    assert result["delay_spread"] == pytest.approx(4 * PS, abs=0.05 * PS)
    assert result["delay"][key] == pytest.approx(TX_DELAY[key] + 4 * PS / tx_count(*key), abs=0.02 * PS)


@pytest.mark.parametrize("gate", ["pd_b1", "pu_tap_a1"])
def test_tx_gate_that_misses_an_edge_fails(gate):
    with pytest.raises(params.ParamError, match=gate):
        params.tx_figures(tx_waves(skip=gate), VDD)


def tx_times(times):
    """tx figures whose segment times from the slot are the given ones, offsets and delays split
    so that only their sums matter."""
    offsets, delay, rail = {}, {}, {}
    for (group, segment, direction), t in times.items():
        rail[group] = 100 * PS
        delay[(group, direction)] = 40 * PS
        for kind, sign in (("pu", 1), ("pd", -1)):
            offsets[(group, kind, segment, direction)] = t - 140 * PS + sign * 1 * PS
    return {"offsets": offsets, "delay": delay, "rail": rail}


def test_segment_times_and_skews_known_answers():
    times = {}
    for direction in ("up", "down"):
        for segment in range(4):
            times[("a", segment, direction)] = (150 + segment) * PS
            times[("b", segment, direction)] = 148 * PS
        for segment in range(2):
            times[("tap_a", segment, direction)] = 149 * PS
            times[("tap_b", segment, direction)] = 153 * PS
    # one main segment of half B pulling down 5 ps late
    times[("b", 2, "down")] = 153 * PS
    tx = tx_times(times)
    assert params.segment_times(tx)[("a", 3, "up")] == pytest.approx(153 * PS)
    skews = params.tx_skews(tx)
    assert skews["segment"] == pytest.approx(5 * PS)
    # half A at 151.5 against 148, or 149.25 pulling down
    assert skews["halves"] == pytest.approx(3.5 * PS)
    # taps at 151 against main 149.75 pulling up
    assert skews["tap"] == pytest.approx(1.25 * PS)
    # tap half B against half A pulling up or down: 153 - 151.5; tap half A against half B up: +1
    assert skews["twin"] == pytest.approx(1.5 * PS)


def test_skews_keep_the_sign_of_the_worst_in_either_direction():
    times = {(g, s, d): 150 * PS for g in ("a", "b") for s in range(4) for d in ("up", "down")}
    times.update({(g, s, d): 150 * PS for g in ("tap_a", "tap_b") for s in range(2) for d in ("up", "down")})
    for late, early in (("up", "down"), ("down", "up")):
        changed = dict(times)
        for s in range(2):
            changed[("tap_a", s, late)] = 152 * PS
            changed[("tap_b", s, early)] = 146 * PS
        skews = params.tx_skews(tx_times(changed))
        assert skews["tap"] == pytest.approx(-2 * PS)
        assert skews["twin"] == pytest.approx(-4 * PS)


def test_edge_table_adds_each_groups_own_delay_and_rail_lag():
    serialiser = {code: code_delay(code) for code in range(32)}
    # the tap rails cross 2 ps and 3 ps earlier than the table at every code, the main rails on it
    keyed = {"a": [(5, code_delay(5)), (10, code_delay(10))], "b": [(12, code_delay(12))],
             "tap_a": [(5, code_delay(5) - 2 * PS), (9, code_delay(9) - 2 * PS)],
             "tap_b": [(30, code_delay(30) - 3 * PS)]}
    table = params.edge_table(serialiser, {"delay": TX_DELAY, "rail_keyed": keyed})
    # code 5 has the rail rising: half A pulls up, half B down, tap half A down, tap half B up
    assert table[5] == pytest.approx((code_delay(5) + 41 * PS, code_delay(5) + 30 * PS,
                                      code_delay(5) - 2 * PS + 33 * PS, code_delay(5) - 3 * PS + 39 * PS))
    # code 10 has it falling: half A pulls down, half B up, tap half A up, tap half B down
    assert table[10] == pytest.approx((code_delay(10) + 36 * PS, code_delay(10) + 47 * PS,
                                       code_delay(10) - 2 * PS + 44 * PS, code_delay(10) - 3 * PS + 35 * PS))
    assert sorted(table) == list(range(32))
    # worst tap edge against its main half: tap half B at 32 ps against half B's 47 ps on a falling rail
    assert params.tap_against_main(serialiser, {"delay": TX_DELAY, "rail_keyed": keyed}) == pytest.approx(
        -15 * PS)


def test_rail_lag_missing_for_a_group_fails():
    serialiser = {code: code_delay(code) for code in range(32)}
    with pytest.raises(KeyError):
        params.edge_table(serialiser, {"delay": TX_DELAY, "rail_keyed": {"a": [(5, 0.0)]}})


# OUTPUT STAGE
AC_FREQ = np.logspace(8, np.log10(4e10), 27)
NETWORK = (1 / 26.0, 180e-15, 35.0, 420e-15)


def test_network_admittance_known_answers():
    assert params.network_admittance([0.0], NETWORK)[0] == pytest.approx(1 / 26.0)
    # with s r1 c1 = j the branch gives (1 + j) / (2 r1)
    corner = 1 / (2 * math.pi * 100 * 1e-12)
    assert params.network_admittance([corner], (0.02, 0.0, 100.0, 1e-12))[0] == pytest.approx(0.025 + 0.005j)


def admittance_file(path, rows):
    path.write_text("frequency real(v(out)) imag(v(out))\n" + "".join(" ".join(map(str, r)) + "\n" for r in rows))
    return path


def test_network_fitted_to_the_stage_admittance(tmp_path):
    impedance = 1 / params.network_admittance(AC_FREQ, NETWORK)
    path = admittance_file(tmp_path / "admittance.data", zip(AC_FREQ, impedance.real, impedance.imag))
    freq, admittance = params.read_admittance(path)
    network, error = params.fit_network(freq, admittance)
    assert network == pytest.approx(NETWORK, rel=1e-3)
    assert error < 1e-4


def test_stage_that_the_network_cannot_fit_fails():
    # 0.3 nH in series adds 75 ohm at 40 GHz
    admittance = 1 / (1 / params.network_admittance(AC_FREQ, NETWORK) + 2j * np.pi * AC_FREQ * 0.3e-9)
    with pytest.raises(params.ParamError, match="misses"):
        params.fit_network(AC_FREQ, admittance)
    with pytest.raises(params.ParamError, match="no conductance"):
        params.fit_network(AC_FREQ, -params.network_admittance(AC_FREQ, NETWORK))


def test_short_garbled_or_zero_admittance_file_fails(tmp_path):
    rows = [(f, 26.0, -1.0) for f in AC_FREQ]
    assert params.read_admittance(admittance_file(tmp_path / "good.data", rows))[1][0] == pytest.approx(
        1 / (26.0 - 1.0j))
    broken = {
        "short": rows[:5],
        "garbled": rows[:10] + [(1e10, "nan(", 0.0)] + rows[11:],
        "columns": [(f, 26.0) for f in AC_FREQ],
        "zero": rows[:10] + [(1e10, 0.0, 0.0)] + rows[11:],
    }
    for name, bad in broken.items():
        with pytest.raises(params.ParamError):
            params.read_admittance(admittance_file(tmp_path / f"{name}.data", bad))
    with pytest.raises(params.ParamError):
        params.read_admittance(tmp_path / "none.data")


def test_stage_ties_off_the_segments_that_code_7_leaves_off():
    gates = params.stage_gates(7)
    # 14 main slices a half: TX_200, TX_100 and TX_50 switch, TX_400 and the tap segments do not
    assert sorted(gates) == sorted(f"{kind}_{half}{segment}" for kind in ("pu", "pd") for half in "ab"
                                   for segment in (1, 2, 3))
    lines = params.stage_lines(83, 44, 7, {g: g for g in gates})
    by_name = {line.split()[0]: line.split() for line in lines}
    assert by_name["xa3"][1:3] == ["pu_a3", "pd_a3"] and by_name["xa3"][-1] == "slices=8"
    assert by_name["xa0"][1:3] == [deck.SUPPLY, "0"] and by_name["xa0"][-1] == "slices=1"
    assert by_name["xtap_b1"][1:3] == [deck.SUPPLY, "0"] and by_name["xtap_b1"][-1] == "slices=2"
    # PT_800 on with both legs, the others off
    assert by_name["xt0"][1:3] == ["0", deck.SUPPLY] and by_name["xt1"][1:3] == [deck.SUPPLY, "0"]
    assert sum(int(line.split()[-1].split("=")[1]) for line in lines) == 51
    with pytest.raises(KeyError):
        params.stage_lines(83, 44, 7, {})


def test_stage_levels_from_the_legs_at_each_zq_code():
    # code 7: 14 main slices a half and one termination slice; each leg picked by its own ZQ code
    legs = {64: (800.0, 1e9), 32: (1e9, 400.0)}
    levels = params.stage_levels(legs, 64, 32, VDD)
    assert levels[1] == pytest.approx(VDD * 29 / (29 + 2 * 1))
    assert levels[0] == pytest.approx(VDD * 15 / (15 + 2 * 15))
    assert levels[-1] == pytest.approx(VDD * 1 / (1 + 2 * 29))
    equal = params.stage_levels({64: (800.0, 800.0)}, 64, 64, VDD)
    assert [equal[s] for s in (-1, 0, 1)] == pytest.approx([VDD / 30, VDD / 2, VDD * 29 / 30])


SHAPE_RAMP = {("a", "up"): 10 * PS, ("a", "down"): 20 * PS, ("b", "up"): 30 * PS, ("b", "down"): 40 * PS}
SHAPE_STEP = {("a", "up"): 3e-3, ("a", "down"): -3e-3, ("b", "up"): 2e-3, ("b", "down"): -2e-3}


def norton_waves(flip=None):
    """Output current with each half's edge a ramp centred on its time, and a jump where the hold moves."""
    time = np.arange(0, params.STAGE_STOP, 0.5 * PS)
    current = np.full(len(time), 1e-3)
    for key, at in params.STAGE_EDGES.items():
        step = -SHAPE_STEP[key] if key == flip else SHAPE_STEP[key]
        current += step * np.clip((time - at) / SHAPE_RAMP[key] + 0.5, 0, 1)
    start, stop = params.STAGE_HOLD_CHANGE
    current += 0.5e-3 * np.clip((time - start) / (stop - start), 0, 1)
    return waves.Waves(time, {"i(vhold)": current})


def test_current_shapes_rise_from_0_to_1_at_each_edge():
    grid, shapes = params.current_shapes(norton_waves())
    assert grid[0] == pytest.approx(params.SHAPE_SPAN[0])
    for key, ramp in SHAPE_RAMP.items():
        assert np.interp(0.0, grid, shapes[key]) == pytest.approx(0.5, abs=1e-6)
        assert np.interp(ramp / 4, grid, shapes[key]) == pytest.approx(0.75, abs=1e-6)
        assert shapes[key][0] == pytest.approx(0.0, abs=1e-12) and shapes[key][-1] == pytest.approx(1.0)


@pytest.mark.parametrize("key", [("a", "down"), ("b", "up")])
def test_current_edge_of_the_wrong_sign_fails(key):
    with pytest.raises(params.ParamError, match="changes the output current"):
        params.current_shapes(norton_waves(flip=key))


# RESPONSES
CHANNEL_TAU = 20 * PS


def channel_step(count=3000):
    """A 1 mA step into 25 ohm and a 20 ps time constant, sampled at 1 ps."""
    t = np.arange(count) * params.PULSE_DT
    return 25 * 1e-3 * (1 - np.exp(-t / CHANNEL_TAU))


def ramp_shapes(start=0.0):
    grid = np.arange(params.SHAPE_SPAN[0], params.SHAPE_SPAN[1], params.PULSE_DT)
    return grid, {key: np.clip((grid - start) / ramp, 0, 1) for key, ramp in SHAPE_RAMP.items()}


def ramp_response(k, ramp):
    """Sum over the ramp's samples g = 1..T of (1/T)(1 - exp(-(k - g) dt / tau)), in closed form."""
    a = params.PULSE_DT / CHANNEL_TAU
    count = int(round(ramp / params.PULSE_DT))
    g = min(k, count)
    return (g - math.exp(-k * a) * math.exp(a) * (math.exp(g * a) - 1) / (math.exp(a) - 1)) / count


def test_victim_steps_convolve_each_current_edge_with_the_channel():
    grid, shapes = ramp_shapes()
    steps = params.victim_steps(channel_step(), grid, shapes, VDD)
    for key, ramp in SHAPE_RAMP.items():
        assert len(steps[key]) == 3000 + int(round(grid[0] / params.PULSE_DT))
        for k in (0, 5, 10, 25, 40, 60, 150):
            assert steps[key][k] == pytest.approx(VDD * ramp_response(k, ramp), abs=1e-9)
    # the same channel and edges sum to VDD in one UI's cursors
    assert params.cursor_sum(params.symmetric_pulse(steps)) == pytest.approx(VDD, abs=1e-6)


def test_victim_step_that_leads_its_edge_or_an_off_grid_edge_fails():
    grid, shapes = ramp_shapes(start=-20 * PS)
    with pytest.raises(params.ParamError, match="before its edge"):
        params.victim_steps(channel_step(), grid, shapes, VDD)
    grid, shapes = ramp_shapes()
    with pytest.raises(params.ParamError, match="grid"):
        params.victim_steps(channel_step(), grid + 0.4 * PS, shapes, VDD)
    with pytest.raises(params.ParamError, match="no final value"):
        params.victim_steps(np.zeros(3000), grid, shapes, VDD)


def test_symmetric_pulse_of_the_four_steps_mean():
    steps = {}
    for k, key in enumerate(params.STEP_NAMES):
        step = np.zeros(400)
        step[2 * k:] = VDD
        steps[key] = step
    pulse = params.symmetric_pulse(steps)
    assert pulse[1] == pytest.approx(VDD / 4)
    assert pulse[3] == pytest.approx(VDD / 2)
    assert pulse[6] == pulse[124] == pytest.approx(VDD)
    assert pulse[125] == pytest.approx(3 * VDD / 4)
    assert pulse[131] == pulse[399] == 0
    assert np.sum(pulse) == pytest.approx(125 * VDD)
    assert params.cursor_sum(pulse) == pytest.approx(VDD)


def test_cursor_sum_at_the_main_cursor_phase():
    samples = np.zeros(1000)
    samples[300:425] = 0.5
    samples[425:550] = 0.15
    samples[550:675] = 0.05
    assert params.cursor_sum(samples) == pytest.approx(0.70)
    # a precursor counts, and samples between the cursors do not
    samples[175] = 0.02
    samples[240] = 0.3
    assert params.cursor_sum(samples) == pytest.approx(0.72)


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
    # late follows the inverse of pick by 50 ps
    late = np.full(len(pick_fall), 50 * PS)
    for edge, extra in (late_extra or {}).items():
        late[edge] += extra
    columns["v(xdly.late)"] = VDD - square(time, pick_rise + 50 * PS, pick_fall + late)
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
    stop = params.wck_edges(len(params.SCHEDULE))[params.READ[8]] + 650 * PS
    with pytest.raises(params.ParamError):
        params.strobe_table(strobe_waves(stop), VDD)


@pytest.mark.parametrize("probe, after", [("v(xdly.tap12)", STROBE["tap0"] + 12 * STROBE["stage"] + STROBE["odd"]),
                                          ("v(ck)", STROBE["tap0"] + STROBE["stage"] + STROBE["odd"] + STROBE["through_odd"])])
def test_a_coarse_read_that_is_not_steady_fails(probe, after):
    # the edge that code 8 is read on comes 1 ps later than the one before, at a tap or through the tree
    w = strobe_waves()
    t = params.wck_edges(len(params.SCHEDULE))[params.READ[8]] + STROBE["receiver"] + after
    volts = w.columns[probe].copy()
    shift = (w.time > t - 20 * PS) & (w.time < t + 20 * PS)
    volts[shift] = np.interp(w.time[shift] - 1 * PS, w.time, volts)
    w.columns[probe] = volts
    with pytest.raises(params.ParamError, match="not steady"):
        params.strobe_table(w, VDD)


def test_strobe_edge_missing_inside_the_run_fails():
    w = strobe_waves()
    tap = w.columns["v(xdly.tap9)"].copy()
    tap[(w.time > 2.0e-9) & (w.time < 2.6e-9)] = 0.0
    w.columns["v(xdly.tap9)"] = tap
    with pytest.raises(params.ParamError):
        params.strobe_table(w, VDD)


def test_switch_overlap_is_the_late_window_and_a_least_pulse_less_the_high_time():
    # 50 ps of late window and 50 ps of least pulse against 124 ps high
    w = strobe_waves()
    result = params.strobe_table(w, VDD)
    assert params.switch_overlap(w, VDD, result["table"]) == pytest.approx(-24 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("code", [0, 8])
def test_switch_overlap_takes_the_worst_read_in_either_order(code):
    w = strobe_waves(late_extra={params.READ[code]: 12 * PS})
    result = params.strobe_table(w, VDD)
    assert params.switch_overlap(w, VDD, result["table"]) == pytest.approx(-12 * PS, abs=0.3 * PS)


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


# A sign read on a curve whose fine unit is 0.22 coarse units: coarse units at x, fine ones at 0.22 x.
SHARE = 0.22


def readings(curve, direction=1, zero=0.0):
    return {(c, f): zero + direction * curve(c + SHARE * f) for c, f in params.TRIM_POINTS}


def test_trim_sign_puts_each_code_on_the_coarse_curve():
    def curve(x):
        return rational(x, 10.0, 0.04)
    table = params.side_table(0.5, readings(curve, zero=0.5), 1, 400.0)
    assert table[(0, 0)] == 0.5
    for coarse, fine in ((0, 3), (2, 5), (7, 1), (12, 7), (13, 8)):
        assert table[(coarse, fine)] == pytest.approx(0.5 + curve(coarse + SHARE * fine), abs=0.5)
    # a fine unit is a fifth of a coarse one at zero code, far smaller than a coarse unit
    assert table[(0, 1)] - 0.5 == pytest.approx(curve(SHARE), abs=0.05)
    assert table[(13, 8)] > table[(13, 7)] > table[(12, 8)] > table[(12, 0)]


def test_trim_sign_on_the_negative_side_falls():
    def curve(x):
        return rational(x, 9.0, 0.03)
    table = params.side_table(-0.3, readings(curve, -1, -0.3), -1, 400.0)
    assert table[(3, 4)] == pytest.approx(-0.3 - curve(3 + SHARE * 4), abs=0.5)
    assert table[(13, 8)] < table[(13, 7)] < table[(0, 1)] < -0.3


def test_trim_sign_past_its_reach_or_its_first_fixed_reading_is_fixed():
    def curve(x):
        return 12.0 * x
    points = readings(curve)
    points[(13, 8)] = None
    table = params.side_table(0.0, points, 1, 400.0)
    assert table[(13, 8)] == params.FIXED_MV and table[(13, 7)] < params.FIXED_MV
    table = params.side_table(0.0, readings(curve), 1, 100.0)
    assert table[(9, 0)] == params.FIXED_MV and table[(8, 0)] == pytest.approx(96.0, abs=0.5)


def test_trim_sign_that_is_not_monotonic_or_lacks_a_coarse_reading_fails():
    def curve(x):
        return 10.0 * x
    points = readings(curve)
    points[(6, 0)], points[(13, 0)] = points[(13, 0)], points[(6, 0)]
    with pytest.raises(params.ParamError):
        params.side_table(0.0, points, 1, 400.0)
    points = readings(curve)
    points[(1, 0)] = None
    with pytest.raises(params.ParamError):
        params.side_table(0.0, points, 1, 400.0)
    points = readings(curve)
    points[(0, 8)] = -5.0
    with pytest.raises(params.ParamError):
        params.side_table(0.0, points, 1, 400.0)


def test_trim_table_orders_both_signs_in_the_models_rows():
    def up(x):
        return rational(x, 10.0, 0.04)

    def down(x):
        return rational(x, 8.0, 0.02)
    results = {0: 0.5}
    for negative, curve, direction in ((False, up, 1), (True, down, -1)):
        for (c, f), value in readings(curve, direction, 0.5).items():
            results[codes.trim_code(negative, c, f)] = value
    table = params.trim_table(results, "lower", VDD)
    rows = params.trim_rows()
    assert len(table) == len(rows) == 2 * 14 * 9
    assert table[0] == table[rows.index((True, 0, 0))] == 0.5
    top = rows.index((False, 13, 8))
    bottom = rows.index((True, 13, 8))
    assert table[top] > table[rows.index((False, 0, 1))] > 0.5 > table[rows.index((True, 0, 1))] > table[bottom]
    assert table[rows.index((False, 4, 2))] == pytest.approx(0.5 + up(4 + SHARE * 2), abs=0.5)


def pair_waves(levels, first_mv, second_mv):
    """Latch and output waveforms of a pair of slicers whose first decision has its threshold at
    first_mv and whose second has it at second_mv: each latch difference grows from the clock's 50%
    point in proportion to the input's distance from the threshold, and each output follows it."""
    time = np.arange(0.0, params.TRIM_CLOCK + params.TRIM_READ + 10 * PS, 0.5 * PS)
    columns = {}
    for k, level in enumerate(levels):
        difference = np.zeros_like(time)
        for clock, threshold in ((params.SLICER_FIRST, first_mv), (params.TRIM_CLOCK, second_mv)):
            on = (time >= clock) & (time < clock + params.SLICER_PERIOD / 2)
            difference[on] = np.clip(1e-3 * (level - threshold) * np.exp((time[on] - clock) / (8 * PS)), -0.7, 0.7)
        columns[f"v(xs{k}.ap)"] = 0.35 + difference / 2
        columns[f"v(xs{k}.an)"] = 0.35 - difference / 2
        columns[f"v(op{k})"] = np.where(difference > 0.3, 0.7, 0.0)
        columns[f"v(on{k})"] = np.where(difference < -0.3, 0.7, 0.0)
    return waves.Waves(time, columns)


def test_trim_threshold_is_read_on_the_second_decision():
    w = pair_waves((5.0, 25.0), 30.0, 12.0)
    value, side = params.pair_threshold(w, 0, 1, (5.0, 25.0))
    assert side == 0 and value == pytest.approx(12.0, abs=0.2)
    # the first decision, whose units read smaller, places the same pair's threshold above both levels
    assert params.pair_threshold(w, 0, 1, (5.0, 25.0), clock=params.SLICER_FIRST) == (None, 1)


def test_trim_pair_on_one_side_or_in_the_wrong_order_gives_the_side_or_fails():
    assert params.pair_threshold(pair_waves((15.0, 25.0), 0.0, 12.0), 0, 1, (15.0, 25.0)) == (None, -1)
    assert params.pair_threshold(pair_waves((-5.0, 5.0), 0.0, 12.0), 0, 1, (-5.0, 5.0)) == (None, 1)
    with pytest.raises(params.ParamError):
        params.pair_threshold(pair_waves((25.0, 5.0), 0.0, 12.0), 0, 1, (5.0, 25.0))


def test_outer_pair_walks_out_and_stops_at_the_input_range():
    pair = params.outer_pair("upper", (100.0, 110.0), 1, VDD)
    assert pair == (110.0, 130.0)
    assert params.outer_pair("upper", (-50.0, -40.0), -1, VDD) == (-70.0, -50.0)
    reach = params.input_reach("upper", VDD, 1)
    assert params.outer_pair("upper", (reach - 20, reach), 1, VDD) is None



def test_next_pair_takes_a_narrow_pair_and_refines_a_wide_one_around_its_estimate():
    assert params.next_pair("upper", (10.0, 13.0), 11.2, 0, None, VDD) == ("found", 11.2)
    step, pair, bracket = params.next_pair("upper", (40.0, 60.0), 47.0, 0, None, VDD)
    assert step == "pair" and bracket == (40.0, 60.0)
    assert pair == pytest.approx((47.0 - params.FINE_MV / 2, 47.0 + params.FINE_MV / 2))
    # an estimate at the edge of the bracket keeps the next pair inside it
    _, pair, _ = params.next_pair("upper", (40.0, 60.0), 40.5, 0, None, VDD)
    assert pair == pytest.approx((40.0, 40.0 + params.FINE_MV))


def test_next_pair_walks_out_before_and_shrinks_the_bracket_after_a_straddle():
    assert params.next_pair("upper", (100.0, 110.0), None, 1, None, VDD) == ("pair", (110.0, 130.0), None)
    reach = params.input_reach("upper", VDD, 1)
    assert params.next_pair("upper", (reach - 20, reach), None, 1, None, VDD) == ("found", None)
    # a miss above the pair inside the bracket (40, 60): the threshold lies in (49, 60)
    step, pair, bracket = params.next_pair("upper", (45.0, 49.0), None, 1, (40.0, 60.0), VDD)
    assert step == "pair" and bracket == (49.0, 60.0) and pair == pytest.approx((52.5, 56.5))
    # and below it: (40, 45)
    step, pair, bracket = params.next_pair("upper", (45.0, 49.0), None, -1, (40.0, 60.0), VDD)
    assert bracket == (40.0, 45.0) and pair == pytest.approx((40.5, 44.5))
    # a bracket no wider than a fine pair is read as the next pair, and one far narrower gives its middle
    assert params.next_pair("upper", (45.0, 49.0), None, 1, (40.0, 52.0), VDD) == ("pair", (49.0, 52.0), (49.0, 52.0))
    assert params.next_pair("upper", (45.0, 49.0), None, 1, (40.0, 49.2), VDD) == ("found", pytest.approx(49.1))


def test_first_pair_sits_around_the_reading_of_the_nearest_supply():
    for vdd in (0.665, 0.7, 0.735):
        low, high = params.first_pair("lower", codes.trim_code(False, 13, 8), vdd + 0.004)
        assert high - low == pytest.approx(params.FINE_MV)
        assert (low + high) / 2 == pytest.approx(params.EXPECTED_MV[vdd]["lower"][(13, 8)])
    assert params.first_pair("upper", 0, 0.7) == (-params.FINE_MV / 2, params.FINE_MV / 2)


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
def fake_ngspice(tmp_path, install_ngspice):
    install_ngspice(FAKE_NGSPICE)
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


# SHARED MEASUREMENT
@pytest.fixture
def benches(tmp_path, monkeypatch):
    """Two benches' folders of one run, a netlist, and a stand-in for the block measurements that
    counts its calls and writes one parameter file."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n.subckt pad pad vdd vss\n.ends\n")
    calls = []

    def measure_blocks(env, folder):
        calls.append(env["SIGNOFF_DIR"])
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "model.txt").write_text(f"vdd_v 0.7\ncall {len(calls)}\n")
        return {"vdd_v": 0.7, "zq_pu_code": np.int64(65), "cpu_tx_s": 40.0, "cpu_decks_s": 240.0, "wall_s": 250.0}

    monkeypatch.setattr(params, "measure_blocks", measure_blocks)

    def env(bench, run="run", cells=netlist):
        folder = tmp_path / run / "spec" / bench / "tt"
        folder.mkdir(parents=True, exist_ok=True)
        return {"SIGNOFF_HEADER": str(CASES / "params_header" / "tt.spice"), "SIGNOFF_NETLIST": str(cells),
                "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "0.7"}

    return env, calls, tmp_path


def test_second_bench_of_a_run_copies_the_measurement(benches):
    env, calls, tmp_path = benches
    lane = params.measure(env("lane"), tmp_path / "lane_params")
    model = params.measure(env("model"), tmp_path / "model_params")
    assert len(calls) == 1
    assert lane == {"vdd_v": 0.7, "zq_pu_code": 65, "cpu_tx_s": 40.0, "cpu_decks_s": 240.0, "wall_s": 250.0,
                    "params_shared": 0}
    assert model == {"vdd_v": 0.7, "zq_pu_code": 65, "params_shared": 1}
    assert (tmp_path / "model_params" / "model.txt").read_text() == "vdd_v 0.7\ncall 1\n"


def test_another_netlist_or_run_is_measured_again(benches):
    env, calls, tmp_path = benches
    params.measure(env("lane"), tmp_path / "a")
    # a comment line is no part of the circuit
    relabelled = tmp_path / "model_cells.spice"
    relabelled.write_text("* The cells of bench model\n.subckt pad pad vdd vss\n.ends\n")
    assert params.measure(env("model", cells=relabelled), tmp_path / "b")["params_shared"] == 1
    changed = tmp_path / "changed.spice"
    changed.write_text("* The cells of bench model\n.subckt pad pad vdd vss\nc1 pad vss 1f\n.ends\n")
    assert params.measure(env("model", cells=changed), tmp_path / "c")["params_shared"] == 0
    assert params.measure(env("model", run="other"), tmp_path / "d")["params_shared"] == 0
    assert len(calls) == 3


def test_failed_measurement_leaves_nothing_to_copy(benches, monkeypatch):
    env, calls, tmp_path = benches

    def broken(env, folder):
        raise params.ParamError("the tx run stopped early")

    good = params.measure_blocks
    monkeypatch.setattr(params, "measure_blocks", broken)
    with pytest.raises(params.ParamError, match="stopped early"):
        params.measure(env("lane"), tmp_path / "a")
    monkeypatch.setattr(params, "measure_blocks", good)
    assert params.measure(env("model"), tmp_path / "b")["params_shared"] == 0
    assert len(calls) == 1


def test_shared_measurement_with_a_missing_netlist_fails(benches):
    env, calls, tmp_path = benches
    with pytest.raises(params.ParamError):
        params.measure(env("lane", cells=tmp_path / "none.spice"), tmp_path / "a")
    assert calls == []


def test_changed_source_gives_another_key(benches, monkeypatch):
    env, calls, tmp_path = benches
    source = tmp_path / "deck.py"
    source.write_text("STEP = 3e-12\n")
    monkeypatch.setattr(params, "KEY_SOURCES", (str(source),))
    before = params.shared_key(env("lane"))
    assert params.shared_key(env("model")) == before
    source.write_text("STEP = 2e-12\n")
    assert params.shared_key(env("lane")) != before


def test_strobe_deck_runs_to_the_stop_that_its_reader_needs():
    text = params.strobe_deck("h.spice", "n.spice", (8e-15, 8e-15))
    stop = float(next(row for row in text.splitlines() if row.startswith(".tran ")).split()[2])
    assert params.strobe_stop() <= stop < params.strobe_stop() + 1e-15
