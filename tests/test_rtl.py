"""Compile the logic and run its unit testbenches in Icarus, and the bring-up scenarios in Verilator."""

import concurrent.futures
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lane import pam3

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
STANDIN = str(BENCHES / "slice_standin.sv")
TIMEOUT_S = 1200
WORKERS = 2
VERILATOR_FLAGS = ["--binary", "--timing", "--no-sched-zero-delay", "-O2", "-j", "1"]

# benches and the files they need besides the RTL
UNIT_BENCHES = {
    "tb_pam3": [],
    "tb_swing_decoder": [],
    "tb_tx_path": [],
    "tb_rx_path": [STANDIN],
    "tb_rx_write_enable": [],
    "tb_prbs_checker": [],
    "tb_edge_tracker": [],
    "tb_zq_calibration": [STANDIN],
    "tb_offset_calibration": [],
}

# bring-up scenarios of tb_slice_logic, run with 16 words a point instead of 128
DWELL_WORDS = 16
SCENARIOS = {
    1: "normal bring-up, user data, error map",
    2: "eye at the height boundary",
    3: "only the second pass clears",
    4: "no code clears",
    5: "reference resistor outside the calibration range",
    6: "second pass skipped when both taps are equal",
    7: "tap written after reset",
    8: "every sweep of both passes",
    9: "eyes found only at the inner thresholds",
    10: "repeats in both passes until the eyes meet",
    11: "no repeat once the eyes have met",
}

# Verilator has no unknown values, so one scenario also runs in Icarus for the outputs from reset on
ICARUS_SCENARIO = 1


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_bench(top, sources, out, parameters=()):
    command = [tool("iverilog"), "-g2012", "-o", str(out), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(BENCHES / f"{top}.sv"), *sources, *RTL]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    return result.returncode, result.stdout + result.stderr


def verilate_bench(top, sources, folder, parameters=()):
    command = [tool("verilator"), *VERILATOR_FLAGS, "-Mdir", str(folder), "-o", top, "--top-module", top]
    command += [f"-G{name}={value}" for name, value in parameters]
    command += [str(BENCHES / f"{top}.sv"), *sources, *RTL]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return None, f"build timed out after {TIMEOUT_S} s"
    return result.returncode, result.stdout + result.stderr


def run_command(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return None, f"timed out after {TIMEOUT_S} s"
    return result.returncode, result.stdout + result.stderr


def run_image(image, plusargs=()):
    return run_command([tool("vvp"), "-n", str(image), *plusargs])


def verdict(returncode, output, top):
    """Problems in a testbench's output: a failure or assertion line, a missing pass line, a crash."""
    problems = [line for line in output.splitlines() if "FAIL" in line or "ASSERTION" in line or "%Error" in line]
    if returncode is None:
        problems.append(output)
    elif returncode != 0:
        problems.append(f"exit code {returncode}")
    if not any(line.startswith(f"PASS {top}") for line in output.splitlines()):
        problems.append(f"no PASS line from {top}")
    return problems


@pytest.fixture(scope="module")
def reference_symbols(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs")
    paths = {"prbs7": folder / "prbs7.txt", "prbs15": folder / "prbs15.txt"}
    np.savetxt(paths["prbs7"], pam3.prbs7_symbols(4000), fmt="%d")
    np.savetxt(paths["prbs15"], pam3.map_3b2s(pam3.prbs(15, 6000, 0x7F))[:4000], fmt="%d")
    return paths


@pytest.fixture(scope="module")
def results(tmp_path_factory, reference_symbols):
    """Every compile and run, two simulations at a time."""
    folder = tmp_path_factory.mktemp("rtl")
    prbs_args = [f"+prbs7={reference_symbols['prbs7']}", f"+prbs15={reference_symbols['prbs15']}"]

    def unit(top):
        image = folder / f"{top}.vvp"
        returncode, output = compile_bench(top, UNIT_BENCHES[top], image)
        if returncode != 0:
            return returncode, output
        return run_image(image, prbs_args if top == "tb_tx_path" else ())

    def verilated_logic():
        return verilate_bench("tb_slice_logic", [STANDIN], folder / "tb_slice_logic", [("DWELL_WORDS", DWELL_WORDS)])

    def scenario(number):
        returncode, output = logic_build.result()
        if returncode != 0:
            return returncode, output
        return run_command([str(folder / "tb_slice_logic" / "tb_slice_logic"), f"+scenario={number}"])

    def icarus_scenario(number):
        image = folder / "tb_slice_logic.vvp"
        returncode, output = compile_bench("tb_slice_logic", [STANDIN], image, [("DWELL_WORDS", DWELL_WORDS)])
        if returncode != 0:
            return returncode, output
        return run_image(image, [f"+scenario={number}"])

    def extra(name):
        image = folder / "tb_rx_path.vvp"
        if name == "rx_path_demux_0ps":
            return run_image(image, ["+demux_ps=0"])
        raise KeyError(name)

    # the two longest jobs first
    jobs = {"icarus_scenario": (icarus_scenario, ICARUS_SCENARIO)}
    jobs.update({top: (unit, top) for top in UNIT_BENCHES})
    jobs.update({f"scenario{number}": (scenario, number) for number in SCENARIOS})
    outcome = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logic_build = pool.submit(verilated_logic)
        futures = {name: pool.submit(function, argument) for name, (function, argument) in jobs.items()}
        for name, future in futures.items():
            outcome[name] = future.result()
    # the zero-delay demux case reuses the compiled rx bench
    outcome["rx_path_demux_0ps"] = extra("rx_path_demux_0ps")
    outcome["folder"] = folder
    return outcome


# RTL
def test_rtl_compiles_cleanly(tmp_path):
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "rtl.vvp"), *RTL], capture_output=True,
                            text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0 and (result.stdout + result.stderr).strip() == "", result.stdout + result.stderr


# UNIT TESTBENCHES
@pytest.mark.parametrize("top", list(UNIT_BENCHES))
def test_unit_bench(results, top):
    assert verdict(*results[top], top) == []


def test_rx_path_with_zero_demux_delay(results):
    assert verdict(*results["rx_path_demux_0ps"], "tb_rx_path") == []


# BRING-UP
@pytest.mark.parametrize("number", list(SCENARIOS), ids=[f"{n}-{text}" for n, text in SCENARIOS.items()])
def test_bring_up_scenario(results, number):
    returncode, output = results[f"scenario{number}"]
    assert verdict(returncode, output, "tb_slice_logic") == []
    assert "reset_unknown_outputs = 0" in output


# The stand-in draws the same numbers in both simulators, so a report that differs means that the
# logic or its testbench depends on the order in which a simulator runs its processes.
def test_bring_up_scenario_in_icarus(results):
    returncode, output = results["icarus_scenario"]
    assert verdict(returncode, output, "tb_slice_logic") == []
    assert "reset_unknown_outputs = 0" in output
    assert report_lines(output) == report_lines(results[f"scenario{ICARUS_SCENARIO}"][1])


def report_lines(output):
    return [line for line in output.splitlines() if not line.startswith("- ") and "$finish" not in line]


def test_zq_range_fault_is_reported(results):
    lines = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in results["scenario5"][1].splitlines()
                 if re.fullmatch(r"(\w+) = (\S+)", line))
    assert int(lines["bring_up_failures"]) == 1
    assert int(lines["zq_pu"]) == 29


# GARBLED AND MISSING REFERENCE
def test_garbled_reference_fails(results, reference_symbols, tmp_path):
    symbols = np.loadtxt(reference_symbols["prbs7"], dtype=int)
    symbols[500] = -symbols[500] if symbols[500] != 0 else 1
    garbled = tmp_path / "garbled.txt"
    np.savetxt(garbled, symbols, fmt="%d")
    returncode, output = run_image(results["folder"] / "tb_tx_path.vvp",
                                   [f"+prbs7={garbled}", f"+prbs15={reference_symbols['prbs15']}"])
    assert verdict(returncode, output, "tb_tx_path") != []
    assert "symbol 500" in output


def test_missing_reference_fails(results, reference_symbols, tmp_path):
    returncode, output = run_image(results["folder"] / "tb_tx_path.vvp",
                                   [f"+prbs7={tmp_path / 'absent.txt'}", f"+prbs15={reference_symbols['prbs15']}"])
    assert verdict(returncode, output, "tb_tx_path") != []
