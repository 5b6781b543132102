import pytest

from lane import __main__ as lane
from lane import deck
from lane.codes import Codes

FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice -b NAME.sp -o NAME.log
if grep -q COLLAPSE "$2"; then
  printf 'doAnalyses: TRAN:  Timestep too small; time = 1e-11\\nrun simulation(s) aborted\\n' > "$4"
  grep -q QUIET "$2" && exit 0
  exit 1
elif grep -q BROKEN "$2"; then
  printf 'Error on line 3: syntax error\\n' > "$4"
  exit 1
fi
printf 'deck done\\n' > "$4"
"""


@pytest.fixture
def run_dir(tmp_path, install_ngspice):
    install_ngspice(FAKE_NGSPICE)
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_collapsed_deck_is_run_again_with_shorter_steps(run_dir):
    found = lane.run_decks(run_dir, {
        "lane": lambda name, scale: "COLLAPSE\n" if scale > 0.92 else f"{name} step {scale}\n",
        "mirror": lambda name, scale: f"{name} step {scale}\n",
    })
    assert found["lane"][0] == run_dir / "lane_3.data" and found["lane"][2] == 2
    assert found["mirror"][0] == run_dir / "mirror.data" and found["mirror"][2] == 0
    assert (run_dir / "lane_3.sp").read_text() == "lane_3 step 0.9\n"
    assert (run_dir / "lane_2.sp").read_text() == "COLLAPSE\n"


def test_collapse_that_exits_with_zero_is_still_a_collapse(run_dir):
    found = lane.run_decks(run_dir, {"lane": lambda name, scale: "COLLAPSE QUIET\n" if scale == 1.0 else "fine\n"})
    assert found["lane"][2] == 1


def test_collapse_that_persists_or_another_failure_is_an_error(run_dir):
    with pytest.raises(lane.LaneError, match="collapsed"):
        lane.run_decks(run_dir, {"lane": lambda name, scale: "COLLAPSE\n"})
    assert (run_dir / "lane_5.sp").exists() and not (run_dir / "lane_6.sp").exists()
    with pytest.raises(lane.LaneError, match="exited with 1"):
        lane.run_decks(run_dir, {"mirror": lambda name, scale: "BROKEN\n" if scale == 1.0 else "fine\n"})
    assert not (run_dir / "mirror_2.sp").exists()


CODES = Codes(swing_code=5, tap=3, zq_pu=65, zq_pd=65, delay_code=41, code_h=33, code_l=92,
              trim_uck=129, trim_lck=1, trim_ucb=129, trim_lcb=1)


@pytest.mark.parametrize("build", [deck.build, deck.mirror])
def test_decks_scale_their_step_and_write_under_their_name(build):
    text = build("header", "netlist", lane.ROOT, ["v(rx_pad)"], CODES, deck.LANE, "lane_2", 0.8)
    assert f".tran 2.400e-12 {deck.LANE.stop:.4e} uic" in text
    assert "wrdata lane_2.data v(rx_pad)" in text
    assert ".tran 3.000e-12" in build("header", "netlist", lane.ROOT, ["v(rx_pad)"], CODES, deck.LANE)


def test_energy_run_ends_with_its_window():
    run = deck.ENERGY
    assert run.window == (20, 44)
    assert run.stop == pytest.approx(deck.SYMBOL0 + 44 * deck.UI + 0.1e-9)
    # the lane keeps the latency span after its window for the decisions and the eye search
    assert deck.LANE.stop == pytest.approx(deck.SYMBOL0 + 104 * deck.UI + deck.LATENCY_SPAN + 0.1e-9)
