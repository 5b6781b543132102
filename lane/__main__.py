"""The lane bench: the slice as transistors at one corner, its symbol errors and its eyes."""

import argparse
import importlib
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import agreement, bringup, codes, decisions, deck, energy, eye, linear, margin, model_eye, pam3, params, waves, zq

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

SLICER_IN = "v(xslice.xrx.rx_in)"
PAD = "v(rx_pad)"
VREFH = "v(xslice.xrx.vrefh)"
VREFL = "v(xslice.xrx.vrefl)"
CK = "v(xslice.xrx.ck)"
GROUPS = [
    ("v(ck2_q)", True, "v(q_uck0)", "v(q_lck0)"),
    ("v(ck2_q)", False, "v(q_uck1)", "v(q_lck1)"),
    ("v(ck2_i)", True, "v(q_ucb0)", "v(q_lcb0)"),
    ("v(ck2_i)", False, "v(q_ucb1)", "v(q_lcb1)"),
]
AGGRESSORS = ("v(agg1_rx)", "v(agg2_rx)")
SUPPLY_V = f"v({deck.SUPPLY})"
SUPPLY_I = "i(vsup)"
PROBES = sorted({SLICER_IN, PAD, VREFH, VREFL, CK, "v(xslice.xrx.ckb)", "v(tx_pad)", *AGGRESSORS,
                 *(g[0] for g in GROUPS), *(g[2] for g in GROUPS), *(g[3] for g in GROUPS), SUPPLY_V, SUPPLY_I})
MIRROR_PROBES = [PAD, "v(rx_in)", "v(tx_pad)"]


# A transient's time step can collapse on the ASAP7 models about 45 ps after a clock edge, at a
# point that moves with the exact sequence of steps. A step 5% shorter passes it in the lane at tt,
# while the serialiser deck at ff needs 60%, so a collapsed deck is run again with its steps cut a
# little at a time.
STEP_SCALES = (1.0, 0.95, 0.9, 0.8, 0.6)

# Benches that are modules of their own, each with a bench() that prints its figures and returns
# the exit code.
SHORT_BENCHES = ("impedance", "offset", "delay")

# MARGIN ESTIMATE
# Two PRBS7 periods of the model's eye at the selected codes.
MARGIN_SYMBOLS = 508
MARGIN_SETTLE = 24
MARGIN_CODES = {"bring_up_swing_code": "swing_code", "bring_up_ffe_tap": "tap", "bring_up_zq_pu": "zq_pu",
                "bring_up_zq_pd": "zq_pd", "bring_up_delay_code": "delay_code", "bring_up_code_h": "code_h",
                "bring_up_code_l": "code_l", "bring_up_trim_uck": "trim_uck", "bring_up_trim_lck": "trim_lck",
                "bring_up_trim_ucb": "trim_ucb", "bring_up_trim_lcb": "trim_lcb"}


class LaneError(Exception):
    pass


class RunFailed(LaneError):
    def __init__(self, message, cpu, collapsed):
        super().__init__(message)
        self.cpu = cpu
        self.collapsed = collapsed


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise LaneError(f"not set: {', '.join(missing)}")
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[n]).is_file():
            raise LaneError(f"{n} names no file: {os.environ[n]}")
    return {n: os.environ[n] for n in names}


# NGSPICE
def start_run(run_dir, text, name):
    """Starts ngspice on a deck in the background; finish_run() waits for it."""
    run_dir = Path(run_dir)
    # Decks start in parallel in one folder, and a rewrite in place can meet another ngspice
    # reading the file, which then starts without the device models. So the file is replaced whole.
    init = f"set num_threads=1\nosdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n"
    spare = run_dir / f".spiceinit.{name}"
    spare.write_text(init)
    os.replace(spare, run_dir / ".spiceinit")
    (run_dir / f"{name}.sp").write_text(text)
    data = run_dir / f"{name}.data"
    if data.exists():
        data.unlink()
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=run_dir,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    return process, run_dir, name


def finish_run(job):
    """Waits for a started run; returns its waveform file and the CPU seconds that it used."""
    process, run_dir, name = job
    # wait4 gives this child's own CPU time, which RUSAGE_CHILDREN cannot split between parallel runs
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = run_dir / f"{name}.log"
    try:
        collapsed = "timestep too small" in log.read_text(errors="replace").lower()
    except OSError:
        collapsed = False
    # ngspice can exit with 0 after the time step has collapsed
    if process.returncode != 0 or collapsed:
        raise RunFailed(f"ngspice exited with {process.returncode}{' after its time step collapsed' * collapsed}; "
                        f"see {log}", cpu, collapsed)
    return run_dir / f"{name}.data", cpu


def stop_run(job):
    """Ends a started run that is no longer wanted."""
    process = job[0]
    if process.returncode is None:
        process.kill()
        process.wait()


def simulate(run_dir, text, name):
    return finish_run(start_run(run_dir, text, name))[0]


def run_decks(run_dir, makers):
    """Runs decks side by side and returns {name: (waveform file, CPU seconds, reruns)}.

    makers maps each deck's name to a function of a file name and a step scale that gives its text.
    A deck whose time step collapses is started again at once at the next of STEP_SCALES (as lane.sp,
    then lane_2.sp and so on). The CPU of every attempt counts.
    """
    jobs = {}
    attempts = {name: 0 for name in makers}
    cpu = {name: 0.0 for name in makers}
    results = {}
    try:
        for name, make in makers.items():
            jobs[name] = start_run(run_dir, make(name, STEP_SCALES[0]), name)
        while len(results) < len(makers):
            for name, make in makers.items():
                if name in results or not finished(jobs[name]):
                    continue
                try:
                    data, seconds = finish_run(jobs[name])
                except RunFailed as err:
                    cpu[name] += err.cpu
                    attempts[name] += 1
                    if not err.collapsed or attempts[name] == len(STEP_SCALES):
                        raise
                    rerun = f"{name}_{attempts[name] + 1}"
                    jobs[name] = start_run(run_dir, make(rerun, STEP_SCALES[attempts[name]]), rerun)
                    continue
                results[name] = (data, cpu[name] + seconds, attempts[name])
            time.sleep(0.05)
    finally:
        for job in jobs.values():
            stop_run(job)
    return results


def finished(job):
    """True once a started run has ended, which finish_run() then reaps."""
    return os.waitid(os.P_PID, job[0].pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None


# CODES
def zq_codes(env, vdd):
    """Pull-up and pull-down ZQ codes whose legs are nearest 800 ohm at the middle level at this corner.

    This is the result that ZQ calibration against the reference resistor reaches, taken from a DC
    sweep of one driver slice until the calibration logic exists.
    """
    run_dir = Path(env["SIGNOFF_DIR"])
    simulate(run_dir, zq.sweep_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]), "zq")
    log = (run_dir / "zq.log").read_text(errors="replace")
    pull_up, pull_down = zq.leg_resistances(zq.read_currents(log), vdd)
    return zq.nearest(pull_up), zq.nearest(pull_down)


def pulse_response(env):
    """The channel's response at the receiver pad to one full-swing UI pulse from a 26.67 ohm source."""
    data = simulate(env["SIGNOFF_DIR"], linear.pulse_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]), "pulse")
    w = waves.read_wrdata(data, required=["v(rx_v)"])
    if w.time[-1] < 3.9e-9:
        raise LaneError("the pulse transient stopped early")
    return w.time, w["v(rx_v)"]


def interim_codes(env, vdd, run, pulse, swing_code=codes.SWING_CODE):
    """The codes that the lane runs with until the bring-up on the model hands over its own.

    Fixed swing code, tap, delay code and trims (lane/codes.py), ZQ codes from a DC sweep of one
    driver slice, and ladder codes at the eye centres of the linear estimate of the run's window.
    """
    zq_pu, zq_pd = zq_codes(env, vdd)
    swing = codes.swing_fraction(swing_code) * vdd
    post = codes.tap_weight(swing_code, codes.TAP)
    centres, _ = linear.thresholds(*pulse, vdd, deck.sent_symbols(run), swing, run.window, post)
    code_h, code_l = linear.ladder_codes(centres, vdd)
    trims = {f"trim_{name}": codes.TRIM for name in codes.SLICERS}
    return codes.Codes(swing_code=swing_code, tap=codes.TAP, zq_pu=zq_pu, zq_pd=zq_pd,
                       delay_code=codes.DELAY_CODE, code_h=code_h, code_l=code_l, **trims)


# MEASUREMENTS
def measure_energy(w, run):
    """Average supply power over the window's symbols at the transmitter, every block of the slice included."""
    window = run.window
    power = energy.supply_power(w.time, w[SUPPLY_V], w[SUPPLY_I], deck.SYMBOL0 + window[0] * deck.UI,
                                deck.SYMBOL0 + window[1] * deck.UI)
    return {"power_mw": 1e3 * power, "pj_per_bit": energy.pj_per_bit(power), "bits": 1.5 * (window[1] - window[0])}


def measure_symbols(w, vdd, run):
    found = decisions.captures(w, GROUPS, vdd, read_after=2 * deck.UI, start=deck.RESET_END + 0.5e-9)
    errors, compared, _ = decisions.compare([s for _, s in found], deck.sent_symbols(run), run.window)
    return {"symbol_errors": errors, "symbols_compared": compared}


def measure(w, vdd, run):
    sent = deck.sent_symbols(run)
    window = run.window
    figures = measure_symbols(w, vdd, run)

    # EYES
    thresholds = {"upper": float(np.mean(w[VREFH])), "lower": float(np.mean(w[VREFL]))}
    span = (0.0, deck.LATENCY_SPAN)
    at_slicer = eye.measure(w.time, w[SLICER_IN], sent, deck.SYMBOL0, deck.UI, window, span, 1e-12, thresholds)
    height, width = eye.worst(at_slicer)
    figures["eye_height_mv"] = 1e3 * height
    figures["eye_width_ui"] = width
    figures["upper_eye_height_mv"] = 1e3 * at_slicer["upper"]["height"]
    figures["lower_eye_height_mv"] = 1e3 * at_slicer["lower"]["height"]
    figures["upper_eye_width_ui"] = at_slicer["upper"]["width_ui"]
    figures["lower_eye_width_ui"] = at_slicer["lower"]["width_ui"]
    figures["vrefh_mv"] = 1e3 * thresholds["upper"]
    figures["vrefl_mv"] = 1e3 * thresholds["lower"]

    # SAMPLING POINT AGAINST THE EYE CENTRE
    # ck rising samples the even symbols; the offset is the mean distance of those edges from the centre.
    centre = 0.5 * (at_slicer["upper"]["delay"] + at_slicer["lower"]["delay"])
    edges = w.crossings(CK, vdd / 2, rising=True)
    first = deck.SYMBOL0 + window[0] * deck.UI + centre
    last = deck.SYMBOL0 + window[1] * deck.UI + centre
    edges = edges[(edges > first) & (edges < last)]
    if len(edges) == 0:
        raise LaneError("no strobe edge inside the compared window")
    offset_ui = ((edges - deck.SYMBOL0 - centre) / deck.UI + 0.5) % 1.0 - 0.5
    figures["strobe_offset_ui"] = float(np.mean(offset_ui))
    figures["upper_centre_error_mv"] = 1e3 * (at_slicer["upper"]["centre_v"] - thresholds["upper"])
    figures["lower_centre_error_mv"] = 1e3 * (at_slicer["lower"]["centre_v"] - thresholds["lower"])

    # AGGRESSORS
    start = deck.SYMBOL0 + window[0] * deck.UI + centre
    stop = deck.SYMBOL0 + window[1] * deck.UI + centre
    counts = [decisions.level_edges(w.time, w[a], vdd, start, stop, deck.UI / 3) for a in AGGRESSORS]
    figures["aggressor_edges"] = eye.smaller(*counts)[0]
    figures.update(measure_energy(w, run))
    return figures, at_slicer, thresholds


def measure_pad(w, mirrored, run, thresholds):
    """Pad eye ratio over the window and its mirror image taken as one pattern, and over the window alone."""
    sent = deck.sent_symbols(run)
    span = (0.0, deck.LATENCY_SPAN)
    window = eye.measure(w.time, w[PAD], sent, deck.SYMBOL0, deck.UI, run.window, span, 1e-12, thresholds)
    both = eye.measure_runs([(w.time, w[PAD], sent), (mirrored.time, mirrored[PAD], -sent)],
                            deck.SYMBOL0, deck.UI, run.window, span, 1e-12, thresholds)
    return {
        "pad_eye_ratio": eye.height_ratio(both),
        "pad_upper_eye_height_mv": 1e3 * both["upper"]["height"],
        "pad_lower_eye_height_mv": 1e3 * both["lower"]["height"],
        "pad_eye_ratio_window": eye.height_ratio(window),
    }


def measure_linear(pulse, vdd, lane_codes, run, thresholds, at_slicer):
    """Linear estimate of the same symbols at the same swing and thresholds, aggressors silent, and the loss against it."""
    swing = codes.swing_fraction(lane_codes.swing_code) * vdd
    post = codes.tap_weight(lane_codes.swing_code, lane_codes.tap)
    estimate = linear.estimate(*pulse, vdd, deck.sent_symbols(run), swing, run.window, thresholds, post)
    height, width = eye.worst(estimate)
    height_loss, width_loss = linear.loss(estimate, at_slicer)
    figures = {"linear_eye_height_mv": 1e3 * height, "linear_eye_width_ui": width}
    for name in eye.EYES:
        figures[f"linear_{name}_eye_height_mv"] = 1e3 * estimate[name]["height"]
        figures[f"linear_{name}_eye_width_ui"] = estimate[name]["width_ui"]
    figures["eye_height_loss_mv"] = 1e3 * height_loss
    figures["eye_width_loss_ui"] = width_loss
    return figures


def read_run(data, probes, run):
    w = waves.read_wrdata(data, required=probes)
    if w.time[-1] < run.stop * 0.999:
        raise LaneError(f"the transient of {data.name} stopped at {w.time[-1]:.3e} s of {run.stop:.3e} s")
    return w


def code_figures(lane_codes):
    figures = {"swing_code": lane_codes.swing_code, "tap": lane_codes.tap,
               "zq_pu_code": lane_codes.zq_pu, "zq_pd_code": lane_codes.zq_pd,
               "delay_code": lane_codes.delay_code,
               "ladder_code_h": lane_codes.code_h, "ladder_code_l": lane_codes.code_l}
    for name in codes.SLICERS:
        figures[f"trim_{name}"] = getattr(lane_codes, f"trim_{name}")
    return figures


# BENCHES
def run_lane(env, vdd, lane_codes, pulse, run=deck.LANE, model_wave=None):
    """The whole slice at the given codes, with the mirror-image deck for the pad eye beside it.

    Both decks run at the same time as two ngspice processes. Returns the figures, the lane's
    waveforms and its eye at the slicer input.
    """
    header, netlist, run_dir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    found = run_decks(run_dir, {
        "lane": lambda name, scale: deck.build(header, netlist, ROOT, PROBES, lane_codes, run, name, scale),
        "mirror": lambda name, scale: deck.mirror(header, netlist, ROOT, MIRROR_PROBES, lane_codes, run, name, scale),
    })
    lane_data, lane_cpu, lane_reruns = found["lane"]
    mirror_data, mirror_cpu, mirror_reruns = found["mirror"]

    w = read_run(lane_data, PROBES, run)
    mirrored = read_run(mirror_data, MIRROR_PROBES, run)
    figures, at_slicer, thresholds = measure(w, vdd, run)
    figures.update(measure_pad(w, mirrored, run, thresholds))
    figures.update(measure_linear(pulse, vdd, lane_codes, run, thresholds, at_slicer))
    if model_wave:
        figures.update(agreement.measure(model_wave, deck.sent_symbols(run), run.window, thresholds, at_slicer))
    figures["lane_deck_cpu_min"] = lane_cpu / 60
    figures["mirror_deck_cpu_min"] = mirror_cpu / 60
    figures["lane_deck_reruns"] = lane_reruns
    figures["mirror_deck_reruns"] = mirror_reruns
    return figures, w, at_slicer


def run_energy(env, lane_codes, run=deck.ENERGY):
    """Supply energy of the whole slice over the run's window. The run ends with its window, before
    the receiver has decided its symbols, so it compares none."""
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    data, cpu, reruns = run_decks(env["SIGNOFF_DIR"], {
        "lane": lambda name, scale: deck.build(header, netlist, ROOT, PROBES, lane_codes, run, name, scale),
    })["lane"]
    w = read_run(data, PROBES, run)
    figures = measure_energy(w, run)
    figures["lane_deck_cpu_min"] = cpu / 60
    figures["lane_deck_reruns"] = reruns
    return figures


def bring_up(env, plusargs=()):
    """Block parameters at the corner and the logic's bring-up on the model that they make.

    Returns the parameter folder, the figures of both and the bring-up's own figures.
    """
    run_dir = Path(env["SIGNOFF_DIR"])
    params_dir = run_dir / "params"
    figures = dict(params.measure(env, params_dir))
    result = bringup.run(params_dir, run_dir / "bringup", plusargs)
    for name in ("bring_up_us", "bring_up_failures", "swing_code", "ffe_tap", "zq_pu", "zq_pd", "delay_code",
                 "code_h", "code_l", "trim_uck", "trim_lck", "trim_ucb", "trim_lcb", "second_pass"):
        figures[f"bring_up_{name}" if not name.startswith("bring_up") else name] = result[name]
    figures["bring_up_failure_bits"] = sum(result[f"status_{bit}"] << k for k, bit in enumerate(bringup.FAILURE_BITS))
    for code, record in sorted(bringup.scanned_codes(result).items()):
        for field, value in record.items():
            figures[f"code{code}_{field}"] = value
    return params_dir, figures, result


def ladder_volts(params_dir, code_h, code_l):
    """Threshold voltages of two ladder codes from the model's own ladder table."""
    table = {}
    for line in (Path(params_dir) / "ladder.txt").read_text().splitlines():
        code, high, low = line.split()
        table[int(code)] = (float(high), float(low))
    return {"upper": table[code_h][0], "lower": table[code_l][1]}


def margin_eye(params_dir, run_dir, selected):
    """The model's waveform over the margin symbols at the given codes: time, volts, symbols, window
    and the thresholds of the two ladder codes."""
    symbols = pam3.prbs7_symbols(MARGIN_SYMBOLS + 2 * MARGIN_SETTLE, deck.VICTIM_SEED)
    window = (MARGIN_SETTLE, MARGIN_SETTLE + MARGIN_SYMBOLS)
    start = deck.SYMBOL0 + (window[0] - 1) * deck.UI
    stop = deck.SYMBOL0 + window[1] * deck.UI + deck.LATENCY_SPAN + deck.UI
    path = model_eye.wave(params_dir, Path(run_dir) / "margin", selected, symbols, start, stop)
    time, volts = agreement.read_wave(path, start, stop)
    thresholds = ladder_volts(params_dir, selected.code_h, selected.code_l)
    return time, volts, symbols, window, thresholds


def model_margin(params_dir, run_dir, found):
    """Horizontal margin of the model's eye at the selected codes, an estimate at 1e-12 symbol error
    rate with Gaussian noise and jitter (lane/margin.py)."""
    selected = codes.Codes(**{field: found[name] for name, field in MARGIN_CODES.items()})
    time, volts, symbols, window, thresholds = margin_eye(params_dir, run_dir, selected)
    result = margin.margin(time, volts, symbols, deck.SYMBOL0, deck.UI, window, thresholds, (0.0, deck.LATENCY_SPAN))
    return {"margin_ui_1e12": result["margin_ui"], "margin_upper_ui_1e12": result["upper"],
            "margin_lower_ui_1e12": result["lower"], "margin_noise_mv": 1e3 * margin.NOISE_V,
            "margin_jitter_ps": 1e12 * margin.JITTER_S, "margin_symbols": MARGIN_SYMBOLS}


def model_bench():
    """Block parameters at the corner and the logic's bring-up on the model, at the default tap."""
    try:
        env = environment()
        params_dir, figures, _ = bring_up(env)
        figures.update(model_margin(params_dir, env["SIGNOFF_DIR"], figures))
    except (LaneError, OSError, ValueError, params.ParamError, bringup.BringupError, model_eye.ModelEyeError,
            agreement.AgreementError, eye.EyeError, margin.MarginError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lane")
    parser.add_argument("--bench", choices=("lane", "energy", "model") + SHORT_BENCHES, default="lane",
                        help="lane: the codes of the bring-up, 84 symbols compared; energy: full swing, 24 symbols; "
                             "model: block parameters and bring-up on the model; "
                             "impedance, offset and delay: the benches of lane/impedance.py, "
                             "lane/offset.py and lane/delay.py")
    parser.add_argument("--plot", default=os.environ.get("LANE_PLOT"),
                        help="write the eye at the slicer input to this PNG (default: $LANE_PLOT)")
    parser.add_argument("--codes", default=os.environ.get("LANE_CODES"),
                        help="bring-up report whose code lines replace the interim codes (default: $LANE_CODES)")
    parser.add_argument("--model-wave", default=os.environ.get("LANE_MODEL_WAVE"),
                        help="the model's slicer-input waveform for the same symbols and codes "
                             "(default: $LANE_MODEL_WAVE)")
    args = parser.parse_args(argv)
    if args.bench == "model":
        return model_bench()
    if args.bench in SHORT_BENCHES:
        return importlib.import_module(f".{args.bench}", __package__).bench()
    try:
        env = environment()
        vdd = float(env["SIGNOFF_VDD"])
        run = deck.ENERGY if args.bench == "energy" else deck.LANE
        pulse = pulse_response(env)
        found = {}
        if args.codes:
            lane_codes = codes.from_report(Path(args.codes).read_text())
        elif args.bench == "energy":
            lane_codes = interim_codes(env, vdd, run, pulse, 8)
        else:
            params_dir, found, result = bring_up(env)
            lane_codes = bringup.codes(result)
        model_wave = args.model_wave
        if args.bench == "lane" and not model_wave and found:
            window = run.window
            model_wave = model_eye.wave(params_dir, Path(env["SIGNOFF_DIR"]) / "model_eye", lane_codes,
                                        deck.sent_symbols(run), deck.SYMBOL0 + (window[0] - 1) * deck.UI, run.stop)
        if args.bench == "energy":
            figures, at_slicer = run_energy(env, lane_codes, run), None
        else:
            figures, w, at_slicer = run_lane(env, vdd, lane_codes, pulse, run, model_wave)
    except (LaneError, OSError, ValueError, waves.WaveError, eye.EyeError, decisions.DecisionError,
            energy.EnergyError, agreement.AgreementError, params.ParamError, bringup.BringupError,
            model_eye.ModelEyeError, codes.CodeError) as err:
        print(f"lane: {err}", file=sys.stderr)
        return 1
    figures = {**found, **figures}
    figures.update(code_figures(lane_codes))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot and at_slicer:
        from . import plot
        plot.eye(w, SLICER_IN, deck.sent_symbols(run), at_slicer, args.plot, run.window)
    return 0


if __name__ == "__main__":
    sys.exit(main())
