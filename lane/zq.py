"""ZQ calibration of the driver legs: the transistor replica's decks, the logic's search on the
replica's model, and the search under comparator mismatch."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import deck, spice, waves

ROOT = Path(__file__).resolve().parent.parent
LEG_OHM = 800.0
CODES = range(29, 128)          # 0.45x to 2x of the nominal conductance
RZQ_OHM = 200.0                 # off chip, four slices' worth, the same at every corner
OPEN_LEG_OHM = 1e9
REPLICA_SLICES = 4
WORD = 2e-9                     # the word clock clocks the comparator


class ZqError(ValueError):
    pass


# DC SWEEP OF ONE SLICE
def sweep_deck(header, netlist):
    """Every code's pull-up and pull-down leg, with the pad held at VDD/2 by an ammeter."""
    lines = [
        "julswingslice ZQ sweep of one driver slice",
        f".include {header}",
        f".include {netlist}",
        "vsupply vz 0 {vdd}",
    ]
    for code in CODES:
        on = [(code >> bit) & 1 for bit in range(7)]
        pu_n = " ".join("0" if b else "vz" for b in on)
        pd = " ".join("vz" if b else "0" for b in on)
        off_pu = " ".join(["vz"] * 7)
        off_pd = " ".join(["0"] * 7)
        lines.append(f"xpu{code} 0 0 {pu_n} {off_pd} opu{code} vz 0 driver_slice")
        lines.append(f"vpu{code} opu{code} 0 {{vdd/2}}")
        lines.append(f"xpd{code} vz vz {off_pu} {pd} opd{code} vz 0 driver_slice")
        lines.append(f"vpd{code} opd{code} 0 {{vdd/2}}")
    currents = " ".join(f"i(vpu{c}) i(vpd{c})" for c in CODES)
    lines += [".control", "op", f"print {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(log_text):
    """Branch currents printed by the sweep, by source name; every code must be there."""
    found = {}
    for match in re.finditer(r"^\s*i\((v(?:pu|pd)\d+)\)\s*=\s*(\S+)", log_text, re.M):
        found[match.group(1)] = float(match.group(2))
    missing = [f"v{kind}{c}" for c in CODES for kind in ("pu", "pd") if f"v{kind}{c}" not in found]
    if missing:
        raise ValueError(f"ZQ sweep lacks {len(missing)} currents, first {missing[0]}")
    return found


def leg_resistances(currents, vdd):
    """Leg resistance at the middle level for every code, pull-up and pull-down."""
    pull_up, pull_down = {}, {}
    for code in CODES:
        # the pull-up sources current into the held pad, which flows out of the ammeter's + node
        i_up = currents[f"vpu{code}"]
        i_down = -currents[f"vpd{code}"]
        if i_up <= 0 or i_down <= 0:
            raise ValueError(f"ZQ sweep: leg current of code {code} has the wrong sign")
        pull_up[code] = (vdd / 2) / i_up
        pull_down[code] = (vdd / 2) / i_down
    return pull_up, pull_down


def nearest(resistances, target=LEG_OHM):
    """The code whose leg is nearest the target, the lower code on a tie."""
    return min(sorted(resistances), key=lambda code: abs(resistances[code] - target))


# LOG VALUES
def printed(log_text, names, required=True):
    """Values that ngspice printed as `name = value`; each name once, finite. With required False, a
    name that is missing or not finite is left out; a garbled or doubled one still fails."""
    found = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log_text, re.M):
        name = match.group(1).lower()
        if name in found:
            raise ZqError(f"{name} printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise ZqError(f"{name} printed as {match.group(2)!r}") from None
    values = {}
    for name in names:
        value = found.get(name.lower())
        if value is None or not math.isfinite(value):
            if not required:
                continue
            raise ZqError(f"the log lacks {name}" if value is None else f"{name} is not finite")
        values[name] = value
    return values


def code_ties(pu, pd):
    """Port nets of a slice or the replica at two codes: the pull-up enables are active low."""
    pu_n = [deck.tie(1 - ((pu >> bit) & 1)) for bit in range(7)]
    pd_on = [deck.tie((pd >> bit) & 1) for bit in range(7)]
    return " ".join(pu_n + pd_on)


# FINGERS
# Each finger of a leg is a transistor pair and its resistor between a rail and the held pad, so
# with the pad at VDD/2 the fingers' currents add exactly. One slice per finger and one with every
# finger off give every code's leg, which takes a sixth of the time of a slice per code.
LEGS = ("pu", "pd")


def finger_deck(header, netlist, cells=None, slices=1, title="driver legs per finger, DC"):
    """Each leg of each cell with one finger on, and with none, pad held at VDD/2 by an ammeter.

    cells: {label: (cell name, legs measured)}; by default the driver slice's pull-up and pull-down.
    """
    cells = cells or {"slice": ("driver_slice", LEGS)}
    supply = deck.SUPPLY
    lines = [f"julswingslice {title}", f".include {header}", f".include {netlist}", f"vsup {supply} 0 {{vdd}}"]
    names = []
    for label, (cell, legs) in cells.items():
        for leg in legs:
            for bit in (None, *range(7)):
                code = 0 if bit is None else 1 << bit
                key = f"{label}_{leg}{'off' if bit is None else bit}"
                if leg == "pu":
                    ties, gates = code_ties(code, 0), "0 0"
                else:
                    ties, gates = code_ties(0, code), f"{supply} {supply}"
                lines.append(f"x{key} {gates} {ties} o_{key} {supply} 0 {cell} slices={slices}")
                lines.append(f"v{key} o_{key} 0 {{vdd/2}}")
                names.append(f"i(v{key})")
    lines += [
        "* Source stepping only, as in the sweep of every code.",
        ".options klu noopiter gminsteps=0",
        f".save {' '.join(names)}",
        ".control",
        "op",
        "option numdgt=9",
        f"print {' '.join(names)}",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def finger_legs(currents, vdd, label="slice", legs=LEGS, slices=1):
    """Leg resistance (ohm, per slice) at every code from the finger currents: {leg: {code: ohm}}.

    The pull-up sources current into the held pad (positive in its ammeter) and the pull-down draws
    it (negative). A finger that adds no current is an error; a leg that weakens where the code
    rises is counted by reversals(), because the search copes with it and the benches report it.
    """
    sign = {"pu": 1.0, "pd": -1.0}
    table = {}
    for leg in legs:
        off = sign[leg] * currents[f"i(v{label}_{leg}off)"]
        finger = []
        for bit in range(7):
            extra = sign[leg] * currents[f"i(v{label}_{leg}{bit})"] - off
            if extra <= 0:
                raise ZqError(f"finger {bit} of the {leg} leg of {label} adds no current")
            finger.append(extra)
        ohms = {}
        for code in range(128):
            current = off + sum(finger[bit] for bit in range(7) if (code >> bit) & 1)
            ohms[code] = min(slices * vdd / 2 / current, OPEN_LEG_OHM) if current > 0 else OPEN_LEG_OHM
        table[leg] = ohms
    return table


# NETLIST TEXT
def subckt_text(netlist_text, name):
    """The .subckt block of one cell, continuation lines joined; an absent or unended cell is an error."""
    lines = []
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not inside:
            if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I):
                inside = True
                lines.append(line)
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
        if re.match(r"\.ends\b", line, re.I):
            return lines
    raise ZqError(f"the netlist has no complete .subckt {name}")


SLICE_LINE = re.compile(r"x\S*\s.*\bdriver_slice\w*(\s|$)", re.I)


def comparator_cell(netlist_text, cell="zq_replica", name="zq_comparator"):
    """The replica without its legs, as a cell of its own with the same ports.

    With the rzq pin on an ideal source the legs only load that source, and the other node's legs
    sit behind an open switch, so the comparator decides exactly as in the whole replica at a
    third of the devices.
    """
    lines = subckt_text(netlist_text, cell)
    kept = [re.sub(rf"^\.subckt\s+{re.escape(cell)}", f".subckt {name}", lines[0], flags=re.I)]
    kept += [line for line in lines[1:] if not SLICE_LINE.match(line)]
    if len(kept) == len(lines):
        raise ZqError(f"{cell} instantiates no driver_slice")
    kept[-1] = f".ends {name}"
    return "\n".join(kept) + "\n"


# COMPARATOR OFFSET
# Each comparator decides once, from its operating point, with its rzq pin on an ideal source and
# the inputs straight or swapped. A bisection of the pin voltage finds where each decision changes.
# With the inputs straight it turns 1 above VDD/2 less the offset, and swapped it turns 1 below
# VDD/2 plus the offset (the model's sign), so half the difference of the two is the offset and
# their mean less VDD/2 the reference error. A running staircase of decisions costs about 0.35 CPU s
# a word, because ASAP7 holds the step at 5 ps; these decks cost a tenth of that per crossing.
SPAN = 0.128                    # V either side of VDD/2
ROUNDS = 12                     # down to 0.0625 mV
CLOCK_RISE = 200e-12
CLOCK_EDGE = 30e-12
READ_AT = CLOCK_RISE + WORD / 2 - 100e-12   # the decision must hold before the clock falls
DECISION_STOP = READ_AT + 20e-12


def decision_deck(header, netlist, includes, points, vdd, title="ZQ comparator decisions"):
    """One comparator per point (cell, swap, pin volts), all clocked once at CLOCK_RISE."""
    supply = deck.SUPPLY
    lines = [f"julswingslice {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f"vsup {supply} 0 {{vdd}}",
        f"vclk clk 0 pwl(0 0 {CLOCK_RISE - CLOCK_EDGE / 2:.4e} 0 {CLOCK_RISE + CLOCK_EDGE / 2:.4e} {{vdd}})",
    ]
    probes = []
    for k, (cell, swap, volts) in enumerate(points):
        lines.append(f"vpin{k} pin{k} 0 {volts:.7f}")
        lines.append(f"xc{k} {code_ties(64, 64)} 0 {deck.tie(swap)} pin{k} cmp{k} clk {supply} 0 {cell}")
        lines.append(f"cw_cmp{k} cmp{k} 0 {{cwire*cspread}}")
        plus, minus = (vdd / 2, volts) if swap else (volts, vdd / 2)
        lines.append(f".ic v(xc{k}.ref_tap)={vdd / 2:.7f} v(xc{k}.ref)={vdd / 2:.7f} v(xc{k}.sense)={volts:.7f} "
                     f"v(xc{k}.inp)={plus:.7f} v(xc{k}.inm)={minus:.7f}")
        probes += [f"v(cmp{k})", f"v(xc{k}.outp)", f"v(xc{k}.outn)"]
    lines += [
        "* No operating point: it fails on the hold latch at some pin voltages. The run starts from",
        "* rest with the divider and the inputs at their levels, and the first decision sets the latch.",
        ".options klu",
        f".save v(clk) {' '.join(probes)}",
        f".tran 5p {DECISION_STOP:.4e} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata {{name}}.data v(clk) {' '.join(probes)}",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_decisions(w, vdd, count):
    """Decision (0 or 1) and resolve time of each comparator of a decision deck.

    The decision is the held output at the read. Near balance both output inverters start to rise
    and the loser can pass a third of VDD before it falls back, so the resolve time runs from the
    clock's mid-swing to the winner's last rise through mid-swing, and at the read the winner must
    be high and the loser low.
    """
    clock = w.crossings("v(clk)", vdd / 2, True)
    if len(clock) != 1:
        raise ZqError(f"the decision deck's clock rises {len(clock)} times")
    if w.time[-1] < READ_AT:
        raise ZqError("the decision run ends before its read")
    results = []
    for k in range(count):
        held = float(w.at(f"v(cmp{k})", [READ_AT])[0])
        if abs(held - vdd / 2) < 0.3 * vdd:
            raise ZqError(f"comparator {k} holds {held:.3f} V")
        decision = int(held > vdd / 2)
        winner, loser = ("outp", "outn") if decision else ("outn", "outp")
        high = float(w.at(f"v(xc{k}.{winner})", [READ_AT])[0])
        low = float(w.at(f"v(xc{k}.{loser})", [READ_AT])[0])
        if high < 0.8 * vdd or low > 0.2 * vdd:
            raise ZqError(f"comparator {k} holds {decision} but its inverters read {high:.3f} and {low:.3f} V")
        rises = w.crossings(f"v(xc{k}.{winner})", vdd / 2, True)
        rises = rises[(rises > clock[0]) & (rises < READ_AT)]
        if not len(rises):
            raise ZqError(f"comparator {k} does not decide within the word")
        results.append((decision, rises[-1] - clock[0]))
    return results


def bisect(low, high, decision, swap):
    """The half of [low, high] that holds the crossing after a decision at its middle."""
    middle = (low + high) / 2
    above = decision == 1 if swap == 0 else decision == 0
    return (low, middle) if above else (middle, high)


def crossings(runner, header, netlist, includes, cells, vdd, name="zq_decide"):
    """Pin voltage where each comparator's decision changes, straight and swapped, and the worst
    resolve time seen: {cell: {0: volts, 1: volts}}, seconds."""
    bounds = {(cell, swap): (vdd / 2 - SPAN, vdd / 2 + SPAN) for cell in cells for swap in (0, 1)}
    resolve = 0.0
    for round_ in range(ROUNDS):
        keys = list(bounds)
        points = [(cell, swap, sum(bounds[(cell, swap)]) / 2) for cell, swap in keys]
        run = f"{name}{round_}"
        runner.submit(run, decision_deck(header, netlist, includes, points, vdd).replace("{name}", run))
        runner.wait(run)
        probes = ["v(clk)"] + [f"v(cmp{k})" for k in range(len(keys))]
        try:
            w = waves.read_wrdata(runner.run_dir / f"{run}.data", probes)
        except waves.WaveError as err:
            raise ZqError(str(err)) from None
        for key, (decision, seconds) in zip(keys, read_decisions(w, vdd, len(keys))):
            bounds[key] = bisect(*bounds[key], decision, key[1])
            resolve = max(resolve, seconds)
    found = {}
    for (cell, swap), (low, high) in bounds.items():
        if low <= vdd / 2 - SPAN + 1e-9 or high >= vdd / 2 + SPAN - 1e-9:
            raise ZqError(f"{cell} with swap {swap} does not change its decision within {1e3 * SPAN:.0f} mV")
        found.setdefault(cell, {})[swap] = (low + high) / 2
    return found, resolve


def offset_from_crossings(straight, swapped, vdd):
    """Offset (mV, the model's sign) and reference error (mV) from the two crossings."""
    return 1e3 * (swapped - straight) / 2, 1e3 * ((swapped + straight) / 2 - vdd / 2)


def measure_offset(runner, header, netlist, vdd, cell="zq_replica", name="zq_offset"):
    """The replica comparator's offset and reference error (mV), and its worst resolve time (s)."""
    cell_file = runner.run_dir / f"{name}_cell.sp"
    comparator = f"{cell}_comparator"
    cell_file.write_text(comparator_cell(Path(netlist).read_text(), cell, comparator))
    found, resolve = crossings(runner, header, netlist, [cell_file], [comparator], vdd, name)
    offset_mv, reference_mv = offset_from_crossings(found[comparator][0], found[comparator][1], vdd)
    return offset_mv, reference_mv, resolve


# CALIBRATION ON THE MODEL
TESTBENCH = ROOT / "benches" / "logic" / "zq_calibration_tb.sv"
SOURCES = (ROOT / "model" / "model_files.sv", ROOT / "model" / "zq_replica.sv", ROOT / "rtl" / "zq_calibration.sv",
           TESTBENCH)
RESULTS = ("zq_pu", "zq_pd", "zq_failed_pull_up", "zq_failed_pull_down", "zq_words")


def compile_testbench(run_dir):
    """Icarus image of the calibration and the replica model, built from the tree in use."""
    image = Path(run_dir) / "zq_calibration.vvp"
    tool = shutil.which("iverilog")
    if not tool:
        raise ZqError("iverilog is not installed")
    result = subprocess.run([tool, "-g2012", "-s", "zq_calibration_tb", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ZqError(f"iverilog failed on the calibration testbench: {result.stderr.strip()[:400]}")
    return image


def parse_calibration(text):
    """Codes and flags that the testbench printed; an assertion, or a missing, repeated or garbled
    figure, is an error, and so is a search that ended without a comparator crossing."""
    figures = {}
    for line in text.splitlines():
        if "ASSERTION" in line or "time-out" in line:
            raise ZqError(f"calibration run: {line.strip()}")
        match = re.fullmatch(r"\s*(zq_\w+) = (\S+)\s*", line)
        if not match:
            if re.match(r"\s*zq_\w+\s*=", line):
                raise ZqError(f"garbled calibration line: {line!r}")
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise ZqError(f"{name} = {value} is not a whole number")
        if name in figures:
            raise ZqError(f"{name} printed twice")
        figures[name] = int(value)
    missing = [name for name in RESULTS if name not in figures]
    if missing:
        raise ZqError(f"calibration output lacks {', '.join(missing)}")
    for side in ("pull_up", "pull_down"):
        if figures[f"zq_failed_{side}"]:
            raise ZqError(f"the {side.replace('_', '-')} search reached its end without a crossing")
    return figures


def run_calibration(image, params_dir, run_dir):
    tool = shutil.which("vvp")
    if not tool:
        raise ZqError("vvp is not installed")
    result = subprocess.run([tool, "-n", str(image), f"+params={Path(params_dir).resolve()}"], cwd=run_dir,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (Path(run_dir) / f"{Path(params_dir).name}.calibration.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ZqError(f"the calibration run exited with {result.returncode}: {result.stdout.strip()[-300:]}")
    return parse_calibration(result.stdout)


def write_params(folder, vdd, legs, offset_mv, copies=None, reference_mv=0.0):
    """The replica model's folder: its keys, the slice's legs, the reference error and, with
    mismatch, the replica's own legs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    keys = {"vdd_v": vdd, "rzq_ohm": RZQ_OHM, "zq_offset_mv": offset_mv}
    (folder / "model.txt").write_text("".join(f"{name} {value:.4f}\n" for name, value in keys.items()))
    (folder / "legs.txt").write_text("".join(f"{c} {legs['pu'][c]:.4f} {legs['pd'][c]:.4f}\n" for c in range(128)))
    write_reference(folder, reference_mv)
    if copies:
        (folder / "zq_legs.txt").write_text("".join(
            f"{c} {copies['pu_rzq'][c]:.4f} {copies['pu_copy'][c]:.4f} {copies['pd'][c]:.4f}\n" for c in range(128)))


def write_reference(folder, reference_mv):
    if not math.isfinite(reference_mv):
        raise ZqError("the reference error is not finite")
    (Path(folder) / "zq_reference.txt").write_text(f"0 {reference_mv:.4f}\n")


def reversals(ohms):
    """Codes of the calibration range where a leg is no stronger than at the code below."""
    return sum(1 for code in CODES[1:] if ohms[code] >= ohms[code - 1])


def mismatch_pct(r_pu, r_pd):
    """Pull-up against pull-down, in percent of their mean."""
    return 200 * (r_pu - r_pd) / (r_pu + r_pd)


def slice_legs(runner, header, netlist, vdd, name="zq_fingers"):
    text, names = finger_deck(header, netlist)
    runner.submit(name, text)
    return finger_legs(printed(runner.wait(name), names), vdd)


def calibrate_on_model(legs, offset_mv, reference_mv, vdd, run_dir):
    """The testbench's figures on a replica model with these legs ({"pu": {code: ohm}, "pd": ...}),
    this comparator offset and this reference error."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    params_dir = run_dir / "zq_params"
    write_params(params_dir, vdd, legs, offset_mv, reference_mv=reference_mv)
    return run_calibration(compile_testbench(run_dir), params_dir, run_dir)


def calibrated_codes(header, netlist, run_dir, vdd, runner=None):
    """ZQ codes from the logic's calibration on the replica model at this corner, and its figures.

    The model takes the driver slice's legs and the transistor replica's comparator offset, both
    measured here. Returns zq_pu, zq_pd (active high) and the figures.
    """
    run_dir = Path(run_dir)
    own = runner is None
    runner = runner or spice.Runner(run_dir / "zq_decks", slots=1)
    try:
        legs = slice_legs(runner, header, netlist, vdd)
        offset_mv, reference_mv, resolve = measure_offset(runner, header, netlist, vdd)
    finally:
        if own:
            runner.stop()
    result = calibrate_on_model(legs, offset_mv, reference_mv, vdd, run_dir)
    pu, pd = result["zq_pu"], result["zq_pd"]
    figures = {
        "zq_pu_code": pu,
        "zq_pd_code": pd,
        "zq_words": result["zq_words"],
        "zq_offset_mv": offset_mv,
        "zq_reference_error_mv": reference_mv,
        "zq_resolve_ps": resolve * 1e12,
        "zq_leg_pu_ohm": legs["pu"][pu],
        "zq_leg_pd_ohm": legs["pd"][pd],
        "zq_cal_mismatch_pct": mismatch_pct(legs["pu"][pu], legs["pd"][pd]),
        "zq_leg_reversals": reversals(legs["pu"]) + reversals(legs["pd"]),
    }
    return pu, pd, figures, legs


# MISMATCH
# Every transistor of the replica, its comparator and its three legs, gets its own threshold shift,
# and so does a driver output leg of as many slices as a replica leg. The comparator's crossings and
# the legs of each seed are measured on transistors, and the logic's search then runs on the
# replica model that they make. The result is read from the mismatched output leg at the codes
# found, so it carries the legs' draws as well as the comparator's.
SEEDS = tuple(range(1, 17))
SIGMA_V = 15e-3
COPIES = ("pu_rzq", "pu_copy", "pd")
OUTPUT = "out"


def strip_comment(line):
    return re.split(r"[$;]", line, maxsplit=1)[0].rstrip()


def parallel_devices(line, rng):
    """A slice transistor of m={slices} as that many devices, each with its own delvtrand.

    The replica's legs are four slices, so each such line stands for four transistors, and one
    draw for all four would give the leg twice the spread of four independent devices.
    """
    if not re.search(r"\sm=\{slices\}(\s|$)", line):
        return [f"{line} delvtrand={rng.normal(0.0, SIGMA_V):.6e}"]
    name, rest = line.split(None, 1)
    rest = re.sub(r"\sm=\{slices\}", "", " " + rest).strip()
    return [f"{name}_{k} {rest} delvtrand={rng.normal(0.0, SIGMA_V):.6e}" for k in range(REPLICA_SLICES)]


def mismatched_cells(netlist_text, seed, cell="zq_replica"):
    """Text of a copy of the replica and of each slice it holds, every transistor with its own
    delvtrand, and the copy's cell names: (text, replica name, {instance: slice name}).

    Draw order: the replica's transistors in netlist order, then each slice copy in the replica's
    order of instances, its transistors in netlist order and the four of each line in turn, and last
    the output leg's slice copy in the same way (in the map under OUTPUT). Each slice copy must be
    instantiated with slices=4.
    """
    rng = np.random.default_rng(seed)
    replica = subckt_text(netlist_text, cell)
    driver = subckt_text(netlist_text, "driver_slice")
    name = f"{cell}_s{seed}"
    slices = {}
    out = [re.sub(rf"^\.subckt\s+{re.escape(cell)}", f".subckt {name}", replica[0], flags=re.I)]
    for line in replica[1:-1]:
        if line[:1] in ("N", "n"):
            out.append(f"{strip_comment(line)} delvtrand={rng.normal(0.0, SIGMA_V):.6e}")
        elif SLICE_LINE.match(line):
            instance = line.split()[0]
            if not re.search(rf"\sslices={REPLICA_SLICES}(\s|$)", line):
                raise ZqError(f"{instance} of {cell} is not {REPLICA_SLICES} slices")
            slices[instance] = f"driver_slice_s{seed}_{instance}"
            out.append(re.sub(r"\bdriver_slice\b", slices[instance], strip_comment(line)))
        else:
            out.append(line)
    out.append(f".ends {name}")
    if len(slices) != len(COPIES):
        raise ZqError(f"{cell} holds {len(slices)} driver slices, not {len(COPIES)}")
    slices[OUTPUT] = f"driver_slice_s{seed}_{OUTPUT}"
    for instance, copy in slices.items():
        out.append(re.sub(r"^\.subckt\s+driver_slice", f".subckt {copy}", driver[0], flags=re.I))
        for line in driver[1:-1]:
            if line[:1] in ("N", "n"):
                out += parallel_devices(strip_comment(line), rng)
            else:
                out.append(line)
        out.append(f".ends {copy}")
    return "\n".join(out) + "\n", name, slices


def worst(values):
    """The key whose value is largest in magnitude, the lower key on a tie."""
    if not values:
        raise ZqError("no value to take the worst of")
    return max(sorted(values), key=lambda key: abs(values[key]))


def mismatch_loop(header, netlist, run_dir, vdd, seeds=SEEDS):
    """The logic's ZQ search on each seed's mismatched replica; the figures and the worst mismatch.

    Returns {"zq_mismatch_pct": worst pull-up to pull-down mismatch of the driver legs at the codes
    found, in percent, ...} with the seed that gave it and the spread of the comparator offsets.
    """
    run_dir = Path(run_dir)
    runner = spice.Runner(run_dir / "zq_mismatch", slots=1)
    text = Path(netlist).read_text()
    cells_file = runner.run_dir / "replicas.sp"
    copies, replicas, comparators, fingers = [], {}, [], {}
    for seed in seeds:
        cell_text, name, slices = mismatched_cells(text, seed)
        comparator = f"{name}_comparator"
        copies += [cell_text, comparator_cell(cell_text, name, comparator)]
        replicas[seed] = comparator
        comparators.append(comparator)
        for (instance, copy), label in zip(slices.items(), COPIES + (OUTPUT,)):
            fingers[f"s{seed}_{label}"] = (copy, LEGS if label == OUTPUT else ("pd",) if label == "pd" else ("pu",))
    cells_file.write_text("".join(copies))
    try:
        nominal = slice_legs(runner, header, netlist, vdd)
        finger_text, names = finger_deck(header, netlist, fingers, REPLICA_SLICES, "ZQ replica legs with mismatch")
        finger_text = finger_text.replace(f".include {netlist}\n", f".include {netlist}\n.include {cells_file}\n", 1)
        runner.submit("replica_fingers", finger_text)
        currents = printed(runner.wait("replica_fingers"), names)
        found, resolve = crossings(runner, header, netlist, [cells_file], comparators, vdd, "zq_mismatch_decide")
    finally:
        runner.stop()

    image = compile_testbench(run_dir)
    results = {}
    for seed in seeds:
        own = {}
        for label in COPIES:
            legs = finger_legs(currents, vdd, f"s{seed}_{label}", ("pd",) if label == "pd" else ("pu",),
                               REPLICA_SLICES)
            own[label] = next(iter(legs.values()))
        offset_mv, reference_mv = offset_from_crossings(found[replicas[seed]][0], found[replicas[seed]][1], vdd)
        folder = run_dir / "zq_mismatch" / f"seed{seed}"
        write_params(folder, vdd, nominal, offset_mv, own, reference_mv)
        result = run_calibration(image, folder, folder)
        output = finger_legs(currents, vdd, f"s{seed}_{OUTPUT}", LEGS, REPLICA_SLICES)
        pu, pd = result["zq_pu"], result["zq_pd"]
        results[seed] = {"pu": pu, "pd": pd, "offset_mv": offset_mv, "reference_mv": reference_mv,
                         "mismatch_pct": mismatch_pct(output["pu"][pu], output["pd"][pd]),
                         "nominal_mismatch_pct": mismatch_pct(nominal["pu"][pu], nominal["pd"][pd])}

    seed = worst({s: r["mismatch_pct"] for s, r in results.items()})
    offsets = [r["offset_mv"] for r in results.values()]
    references = {s: r["reference_mv"] for s, r in results.items()}
    return {
        "zq_mismatch_pct": abs(results[seed]["mismatch_pct"]),
        "zq_mismatch_seed": seed,
        "zq_mismatch_pu_code": results[seed]["pu"],
        "zq_mismatch_pd_code": results[seed]["pd"],
        "zq_mismatch_seeds": len(results),
        "zq_nominal_legs_mismatch_pct": max(abs(r["nominal_mismatch_pct"]) for r in results.values()),
        "zq_offset_sigma_mv": float(np.std(offsets)),
        "zq_offset_max_mv": abs(offsets[worst(dict(enumerate(offsets)))]),
        "zq_reference_error_max_mv": abs(references[worst(references)]),
        "zq_mismatch_resolve_ps": resolve * 1e12,
    }, results
