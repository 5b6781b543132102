import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from lane import eye, pam3

ROOT = Path(__file__).resolve().parents[1]
MODEL = [ROOT / "model" / "model_files.sv"] + sorted(
    p for p in (ROOT / "model").glob("*.sv") if p.name != "model_files.sv")
BENCH = ROOT / "tests" / "model" / "model_bench.sv"
EYE = ROOT / "benches" / "model" / "eye_tb.sv"
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "sim" / "test_model"
MADE_EYE = Path("build") / "sim" / "model_eye" / "eye_tb"

# Test builds need no speed, and an unoptimised C++ build takes half the time.
VERILATOR = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-ZERODLY",
             "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]
VERILATED = {"receive_tb": [BENCH, ROOT / "tests" / "model" / "receive_tb.sv"],
             "link_tb": [ROOT / "tests" / "model" / "link_tb.sv"],
             "eye_tb": [EYE]}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def case(name):
    return CASES / name


# BUILDS
@pytest.fixture(scope="module")
def icarus():
    tool("iverilog")
    built = {}

    def build(top, *sources):
        if top not in built:
            BUILD.mkdir(parents=True, exist_ok=True)
            target = BUILD / f"{top}.vvp"
            result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target), *map(str, MODEL),
                                     *map(str, sources)],
                                    capture_output=True, text=True)
            assert result.returncode == 0, result.stdout + result.stderr
            built[top] = target
        return ["vvp", "-n", str(built[top])]
    return build


@pytest.fixture(scope="module")
def verilated():
    tool("verilator")

    def build(top):
        folder = BUILD / top
        if folder.exists():
            shutil.rmtree(folder)
        result = subprocess.run([*VERILATOR, "-Mdir", str(folder), "-o", top, "--top-module", top,
                                 *map(str, MODEL), *map(str, VERILATED[top])], capture_output=True, text=True)
        return top, result

    # The eye bench of the sign-off runs is taken when make finds it up to date, as under make check,
    # to avoid building it twice.
    made = {}
    if shutil.which("make") and subprocess.run(["make", "-q", "-C", str(ROOT), str(MADE_EYE)],
                                               capture_output=True).returncode == 0:
        made["eye_tb"] = [str(ROOT / MADE_EYE)]

    # two builds at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(build, [top for top in VERILATED if top not in made]))
    for top, result in results.items():
        assert result.returncode == 0, f"{top}:\n{result.stdout}{result.stderr}"
    return {top: [str(BUILD / top / top)] for top in results} | made


def run(command, params, *args):
    arguments = [*command] + ([f"+params={params}"] if params else []) + list(args)
    return subprocess.run(arguments, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def passes(result, bench):
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{bench}: PASS" in result.stdout, result.stdout


# LINT
def test_model_builds_without_warnings():
    result = subprocess.run([tool("verilator"), "--lint-only", "--timing", "--top-module", "slice_model",
                             *map(str, MODEL)], capture_output=True, text=True)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


# UNIT BENCHES
@pytest.mark.parametrize("folder, scenario", [
    ("model_ideal", "levels"),
    ("model_ideal", "edges"),
    ("model_timed", "edges_timed"),
    ("model_timed", "timed"),
])
def test_driver_levels_and_edges(icarus, folder, scenario):
    passes(run(icarus("driver_tb", BENCH, ROOT / "tests/model/driver_tb.sv"), case(folder), f"+scenario={scenario}"),
           "driver_tb")


@pytest.mark.parametrize("folder, scenario", [("model_ideal", "edges_timed"), ("model_timed", "edges"),
                                              ("model_ideal", "timed")])
def test_driver_edges_follow_the_folder(icarus, folder, scenario):
    # without tx_timing.txt and steps.txt the edges are those of the phase latencies and pulse.txt
    result = run(icarus("driver_tb", BENCH, ROOT / "tests/model/driver_tb.sv"), case(folder), f"+scenario={scenario}")
    assert result.returncode != 0
    assert "FAIL" in result.stdout


@pytest.mark.parametrize("folder, args", [
    ("model_ideal", []),
    ("model_ideal", ["+scenario=offset_plus", "+zq_offset_mv=5"]),
    ("model_receive", ["+scenario=offset_file"]),
    ("model_ideal", ["+scenario=rzq_400", "+rzq_ohm=400"]),
])
def test_zq_replica(icarus, folder, args):
    passes(run(icarus("zq_tb", BENCH, ROOT / "tests/model/zq_tb.sv"), case(folder), *args), "zq_tb")


def test_strobe_delay_and_coarse_rule(icarus):
    passes(run(icarus("strobe_tb", BENCH, ROOT / "tests/model/strobe_tb.sv"), case("model_receive")), "strobe_tb")


@pytest.mark.parametrize("args", [[], ["+slicer_offset_mv_lcb=10"]])
def test_ladder_trim_and_cal(icarus, args):
    passes(run(icarus("slicer_tb", BENCH, ROOT / "tests/model/slicer_tb.sv"), case("model_receive"), *args),
           "slicer_tb")


def test_latch_and_demux(icarus):
    passes(run(icarus("latch_tb", ROOT / "tests/model/latch_tb.sv"), None), "latch_tb")


@pytest.mark.parametrize("args", [[], ["+slip_on_delay"]])
def test_receive_order_and_divider(icarus, verilated, args):
    for command in (icarus("receive_tb", BENCH, ROOT / "tests/model/receive_tb.sv"), verilated["receive_tb"]):
        passes(run(command, case("model_receive"), *args), "receive_tb")


def test_aggressor_patterns(icarus):
    result = run(icarus("channel_tb", BENCH, ROOT / "tests/model/channel_tb.sv"), case("model_aggressor"))
    passes(result, "channel_tb")
    found = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("aggressor"))
    for name, seed in (("aggressor1", 0x35), ("aggressor2", 0x4B)):
        expected = "".join(str(int(s) + 1) for s in pam3.prbs7_symbols(300, seed))
        assert found[name] == expected


@pytest.mark.parametrize("folder, args", [
    ("model_aggressor", ["+scenario=quiet", "+no_aggressors"]),
    ("model_link", ["+scenario=cache"]),
    ("model_link", ["+scenario=scaled", "+pulse_scale=2"]),
    ("model_link", ["+scenario=fallback", "+no_aggressors"]),
    ("model_timed", ["+scenario=order"]),
])
def test_channel_cache_and_knobs(icarus, folder, args):
    passes(run(icarus("channel_tb", BENCH, ROOT / "tests/model/channel_tb.sv"), case(folder), *args), "channel_tb")


def test_prbs_link_without_errors(verilated):
    result = run(verilated["link_tb"], case("model_link"), "+stop_us=2")
    passes(result, "link_tb")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["received"]) >= 15000
    assert int(figures["symbol_errors"]) == 0


# PARAMETER FILES
BROKEN = [
    ("model_missing_key.txt", "model.txt", "no key switch_overlap_ps"),
    ("model_duplicate_key.txt", "model.txt", "gives key upper_sample_ps 2 times"),
    ("model_garbled.txt", "model.txt", "model.txt is garbled"),
    ("legs_short.txt", "legs.txt", "legs.txt is short"),
    ("ladder_long.txt", "ladder.txt", "ladder.txt has more lines"),
    ("strobe_code.txt", "strobe.txt", "strobe.txt line 41 gives code 41"),
    ("strobe_order.txt", "strobe.txt", "strobe.txt code 4"),
    ("pulse_garbled.txt", "pulse.txt", "pulse.txt is short or garbled"),
    ("pulse_short.txt", "pulse.txt", "pulse.txt is short or garbled"),
    ("trim_lower_short.txt", "trim_lower.txt", "trim_lower.txt is short"),
    ("fext1_headless.txt", "fext1.txt", "fext1.txt has dt_ps"),
]


def refuses(image, tmp_path, base, broken, target, message, *args):
    folder = tmp_path / "params"
    shutil.copytree(case(base), folder)
    shutil.copy(CASES / "model_broken" / broken, folder / target)
    result = run(image, folder, *args)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr, result.stdout + result.stderr


@pytest.mark.parametrize("broken, target, message", BROKEN)
def test_broken_parameter_file_fails(icarus, tmp_path, broken, target, message):
    image = icarus("slicer_tb", BENCH, ROOT / "tests/model/slicer_tb.sv")
    refuses(image, tmp_path, "model_receive", broken, target, message)


TIMING_BROKEN = [
    ("steps_short.txt", "steps.txt", "steps.txt is short or garbled at sample 39"),
    ("steps_long.txt", "steps.txt", "steps.txt has more lines"),
    ("steps_headless.txt", "steps.txt", "steps.txt has dt_ps 0"),
    ("steps_columns.txt", "steps.txt", "steps.txt is short or garbled at sample 30"),
    ("steps_ends.txt", "steps.txt", "steps.txt column 3 ends at"),
    ("tx_timing_short.txt", "tx_timing.txt", "tx_timing.txt is short or garbled at line 32"),
    ("tx_timing_code.txt", "tx_timing.txt", "tx_timing.txt line 10 gives code 10"),
    ("tx_timing_garbled.txt", "tx_timing.txt", "tx_timing.txt is short or garbled at line 13"),
]


@pytest.mark.parametrize("broken, target, message", TIMING_BROKEN)
def test_broken_edge_file_fails(icarus, tmp_path, broken, target, message):
    image = icarus("driver_tb", BENCH, ROOT / "tests/model/driver_tb.sv")
    refuses(image, tmp_path, "model_timed", broken, target, message, "+scenario=edges_timed")


def test_missing_parameter_file_fails(icarus, tmp_path):
    folder = tmp_path / "params"
    shutil.copytree(case("model_receive"), folder)
    (folder / "ladder.txt").unlink()
    result = run(icarus("slicer_tb", BENCH, ROOT / "tests/model/slicer_tb.sv"), folder)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_missing_parameter_folder_fails(icarus):
    result = run(icarus("slicer_tb", BENCH, ROOT / "tests/model/slicer_tb.sv"), None)
    assert result.returncode != 0
    assert "no parameter folder" in result.stdout + result.stderr


# EYE BENCH
SYMBOLS = [int(s) for s in pam3.prbs7_symbols(112, 0x7F)]
SYMBOL0_PS = 250.0


def stimulus(path, symbols=SYMBOLS, swing=7, tap=0, header=None):
    header = header or [("swing_code", swing), ("tap", tap), ("zq_pu", 64), ("zq_pd", 64),
                        ("code_h", 75), ("code_l", 53), ("symbols", len(symbols))]
    path.write_text("".join(f"{k} {v}\n" for k, v in header) + "".join(f"{s}\n" for s in symbols))
    return path


def wave(command, params, stim, out, start, stop, *args):
    result = run(command, params, f"+stimulus={stim}", f"+wave={out}", f"+from_ps={start}", f"+to_ps={stop}", *args)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "time v"
    data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return data[:, 0], data[:, 1], {k: float(v) for k, v in figures.items()}


def test_eye_bench_levels_and_eye(verilated, tmp_path):
    # ideal one-UI channel, every symbol 200 ps after its slot: code 7 levels of 29, 15 and 1 thirtieths
    start, stop = SYMBOL0_PS + 20 * 125, SYMBOL0_PS + 104 * 125 + 1500
    time, volts, figures = wave(verilated["eye_tb"], case("model_receive"), stimulus(tmp_path / "stim.txt"),
                                tmp_path / "wave.txt", start, stop)
    assert np.allclose(np.diff(time), 1e-12, rtol=1e-6)
    assert time[0] == pytest.approx(start * 1e-12) and time[-1] == pytest.approx(stop * 1e-12)
    for n in range(21, 104):
        middle = (SYMBOL0_PS + 125 * n + 200 + 62.5) * 1e-12
        level = {1: 29, 0: 15, -1: 1}[SYMBOLS[n]] / 30 * 0.7
        assert np.interp(middle, time, volts) == pytest.approx(level, abs=2e-6)
    thresholds = {"upper": figures["vrefh_v"], "lower": figures["vrefl_v"]}
    assert thresholds["upper"] == pytest.approx(0.7 * (0.5 + 0.4 * 75 / 128), abs=1e-6)
    result = eye.measure(time, volts, SYMBOLS, SYMBOL0_PS * 1e-12, 125e-12, (20, 104), (0.0, 1.5e-9), 1e-12,
                         thresholds)
    for name in ("upper", "lower"):
        assert result[name]["height"] == pytest.approx(0.7 * 14 / 30, abs=1e-5)
        assert result[name]["width_ui"] > 0.98
        assert result[name]["delay"] == pytest.approx(262.5e-12, abs=2e-12)


@pytest.mark.parametrize("folder", ["model_link", "model_timed"])
def test_eye_bench_same_in_both_simulators(icarus, verilated, tmp_path, folder):
    stim = stimulus(tmp_path / "stim.txt", tap=3)
    _, fast, _ = wave(verilated["eye_tb"], case(folder), stim, tmp_path / "v.txt", 3000, 4000)
    _, slow, _ = wave(icarus("eye_tb", EYE), case(folder), stim, tmp_path / "i.txt", 3000, 4000)
    assert len(fast) == len(slow) == 1001
    assert np.max(np.abs(fast - slow)) < 2e-6
    assert np.ptp(fast) > 0.1


@pytest.mark.parametrize("header, symbols", [
    ([("swing_code", 7), ("zq_pu", 64)], SYMBOLS),
    (None, SYMBOLS[:50] + [2] + SYMBOLS[51:]),
])
def test_eye_bench_refuses_garbled_stimulus(verilated, tmp_path, header, symbols):
    stim = stimulus(tmp_path / "stim.txt", symbols=symbols, header=header)
    result = run(verilated["eye_tb"], case("model_receive"), f"+stimulus={stim}", f"+wave={tmp_path / 'w.txt'}",
                 "+from_ps=3000", "+to_ps=4000")
    assert result.returncode != 0
    assert "eye_tb:" in result.stdout + result.stderr
