"""The offset bench: slicer mismatch over fixed seeds, trimmed by the logic's own search."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import codes, deck, params, spice, waves, zq

ROOT = Path(__file__).resolve().parent.parent
SEARCH_SOURCES = [ROOT / "benches/blocks/offset_search.sv", ROOT / "rtl/offset_calibration.sv"]


class OffsetError(Exception):
    pass


# MISMATCH
SEEDS = tuple(range(1, 17))
SIGMA_V = 15e-3
KIND = {"uck": "upper", "lck": "lower", "ucb": "upper", "lcb": "lower"}
CELL = {"upper": "slicer_upper", "lower": "slicer_lower"}


def subckt_text(netlist_text, name):
    """Lines of one subcircuit, .subckt to .ends, with continuation lines joined."""
    joined = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = [i for i, line in enumerate(joined) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise OffsetError(f"the netlist holds {len(start)} subcircuits {name}")
    for end in range(start[0] + 1, len(joined)):
        if re.match(r"\.ends\b", joined[end], re.I):
            return joined[start[0]:end + 1]
        if re.match(r"\.subckt\b", joined[end], re.I):
            break
    raise OffsetError(f"subcircuit {name} has no .ends")


def transistors(lines):
    return [line.split()[0] for line in lines[1:-1] if line[:1] in ("N", "n")]


def draw_mismatch(seed, cells):
    """Threshold shifts (V) for every transistor of the four slicers, {slicer: {device: shift}}.

    cells: {kind: device names in netlist order}. The draw order is fixed: slicers in the order of
    codes.SLICERS, devices in netlist order.
    """
    rng = np.random.default_rng(seed)
    shifts = {}
    for slicer in codes.SLICERS:
        names = cells[KIND[slicer]]
        shifts[slicer] = dict(zip(names, rng.normal(0.0, SIGMA_V, len(names))))
    return shifts


def mismatched_copy(lines, name, shifts):
    """A copy of a subcircuit under a new name, each transistor with its own delvtrand."""
    out = []
    for k, line in enumerate(lines):
        if k == 0:
            out.append(re.sub(r"^(\.subckt\s+)\S+", rf"\g<1>{name}", line, flags=re.I))
        elif k == len(lines) - 1:
            out.append(f".ends {name}")
        elif line[:1] in ("N", "n"):
            device = line.split()[0]
            body, semicolon, comment = line.partition(";")
            out.append(f"{body.rstrip()} delvtrand={shifts[device]:.6e}")
        else:
            out.append(line)
    missing = set(shifts) - {line.split()[0] for line in lines[1:-1] if line[:1] in ("N", "n")}
    if missing:
        raise OffsetError(f"no transistor {sorted(missing)[0]} in {name}")
    return out


def copy_name(slicer, seed):
    return f"{CELL[KIND[slicer]]}_{slicer}_{seed}"


def mismatched_cells(netlist_text, seed):
    """Subcircuit text of the four slicers of one seed, each a copy with its own shifts."""
    lines = {kind: subckt_text(netlist_text, CELL[kind]) for kind in CELL}
    shifts = draw_mismatch(seed, {kind: transistors(lines[kind]) for kind in CELL})
    text = []
    for slicer in codes.SLICERS:
        text += mismatched_copy(lines[KIND[slicer]], copy_name(slicer, seed), shifts[slicer]) + [""]
    return "\n".join(text)


# SLICERS AROUND THE LADDER
# Swing code 7 puts the eye centres at 0.733 and 0.267 of vdd, ladder codes 75 and 53.
CODE_H = 75
CODE_L = 53
PERIOD = 2 * deck.UI
CLOCK_OHM = 200.0
TRIM_OHM = 1e3                  # flop output behind its wire
EDGE = 20e-12
INPUT_OHM = 50.0
PAD_CAP = 200e-15
LOAD_CAP = 1e-15                # SR latch input
READ_DELAY = 95e-12             # clock 50% to the read strobe, after the slow decisions at tt
TICK_DELAY = 20e-12             # ck 50% to the logic's clock edge
TOCK_DELAY = 50e-12             # and back
SHUNT = 1e9                     # as in the slicer benches, for the unit drains behind off switches
SEARCH_IMAGE = "offset_search.vvp"
LEVEL_STEP = 1e-3               # input code step of the bisection, 8 bits around the ideal reference


def clock_lines(vdd):
    """ck and ckb at 4 GHz behind the clock tree's resistance, and a read strobe after each."""
    half = PERIOD / 2
    rise = 50e-12
    threshold = f"in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}"
    lines = [
        "* CLOCKS",
        f"vck ck_src 0 pulse(0 {{vdd}} {rise:.4e} {EDGE:.4e} {EDGE:.4e} {half - EDGE:.4e} {PERIOD:.4e})",
        f"rck ck_src ck {{{CLOCK_OHM}*rspread}}",
        f"vckb ckb_src 0 pulse({{vdd}} 0 {rise:.4e} {EDGE:.4e} {EDGE:.4e} {half - EDGE:.4e} {PERIOD:.4e})",
        f"rckb ckb_src ckb {{{CLOCK_OHM}*rspread}}",
        "cw_ck ck 0 {cwire*cspread}",
        "cw_ckb ckb 0 {cwire*cspread}",
        "",
        "* READ STROBES",
        # Delayed copies of the clock sources, which cost no time steps of their own as pulse sources
        # would. The ckb strobe starts high, so the logic ignores it until the first ck strobe.
        f".model read_edge adc_bridge({threshold} rise_delay={READ_DELAY:.3e} fall_delay={READ_DELAY:.3e})",
        "aread_ck [ck_src] [d_read_ck] read_edge",
        "aread_ckb [ckb_src] [d_read_ckb] read_edge",
    ]
    return lines


# LADDER
# The ladder's two DACs are static at the bench's codes, so each stands in as its Thevenin
# equivalent, measured on its transistors at the corner. Their transistors took 29% of a
# bisection deck's time. The ladder's own resistors and decoupling stay.
LADDER = "reference_ladder"
DAC = "reference_ladder_dac"
DAC_CODES = {"h": (CODE_H, "upper"), "l": (CODE_L, "lower")}
DAC_PROBE = 20e-3               # probe levels either side of the reference


def dac_deck(header, netlist, vdd):
    """Each DAC at its code into two levels around its reference; prints the currents."""
    lines = ["julswingslice offset bench, ladder DACs", f".include {header}", f".include {netlist}",
             f"vsup {deck.SUPPLY} 0 {{vdd}}"]
    for name, (code, kind) in DAC_CODES.items():
        bits = " ".join(deck.tie(b) for b in codes.bits(code, 7))
        for probe, shift in (("a", -DAC_PROBE), ("b", DAC_PROBE)):
            lines += [f"xdac_{name}{probe} {bits} out_{name}{probe} {deck.SUPPLY} 0 {DAC}",
                      f"v_{name}{probe} out_{name}{probe} 0 {reference_volts(kind, vdd) + shift:.6f}"]
    sources = " ".join(f"v_{name}{probe}#branch" for name in DAC_CODES for probe in "ab")
    return "\n".join(lines + [".options klu", ".control", "op", f"print {sources}", "echo deck done", ".endc",
                              ".end"]) + "\n"


def dac_thevenin(log_text, vdd):
    """{name: (volts, ohms)} of each DAC from the currents that its two levels drew."""
    found = {}
    for match in re.finditer(r"^\s*(v_\w+)#branch\s*=\s*(\S+)\s*$", log_text, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise OffsetError(f"{match.group(1)} printed as {match.group(2)!r}") from None
    result = {}
    for name, (code, kind) in DAC_CODES.items():
        try:
            low, high = found[f"v_{name}a"], found[f"v_{name}b"]
        except KeyError:
            raise OffsetError(f"the DAC deck printed no current for DAC {name}") from None
        # each current flows out of the DAC into its level
        if not np.isfinite([low, high]).all() or low <= high:
            raise OffsetError(f"DAC {name} drew {low:.3e} A and {high:.3e} A, no resistance")
        ohms = 2 * DAC_PROBE / (low - high)
        result[name] = (reference_volts(kind, vdd) - DAC_PROBE + low * ohms, ohms)
    return result


def ladder_copy(netlist_text, thevenin):
    """The ladder as a subcircuit of its own with each DAC as a source behind its resistance."""
    lines = subckt_text(netlist_text, LADDER)
    ports = lines[0].split()[2:]
    out = [re.sub(rf"^(\.subckt\s+){LADDER}\b", rf"\g<1>{LADDER}_bench", lines[0], flags=re.I)]
    replaced = []
    for line in lines[1:-1]:
        fields = line.split()
        if fields and fields[0][:1] in "Xx" and fields[-1] == DAC:
            nodes = fields[1:-1]
            if len(nodes) != 10 or nodes[0] not in ports:
                raise OffsetError(f"{fields[0]} of the ladder is not a DAC on the ladder's code ports")
            name = {0: "h", 7: "l"}.get(ports.index(nodes[0]))
            if name is None or name in replaced:
                raise OffsetError(f"{fields[0]} of the ladder takes no code of its own")
            volts, ohms = thevenin[name]
            out += [f"v{fields[0]}_thevenin {fields[0]}_thevenin {nodes[9]} {volts:.6f}",
                    f"r{fields[0]}_thevenin {fields[0]}_thevenin {nodes[7]} {ohms:.3f}"]
            replaced.append(name)
        else:
            out.append(line)
    if sorted(replaced) != sorted(DAC_CODES):
        raise OffsetError(f"the ladder holds DACs {sorted(replaced)}, not one for each threshold")
    return "\n".join(out + [f".ends {LADDER}_bench"]) + "\n"


# The Thevenin ladder is checked against the transistor ladder at the bench's codes, open and with
# a load current either way on each output, a few times the mean current of the slicers' kick.
CHECK_CURRENTS = (0.0, 10e-6, -10e-6)
CHECK_LIMIT_MV = 0.1


def ladder_check_deck(header, netlist, ladder):
    """The transistor ladder and its Thevenin copy side by side at each load current; prints the
    outputs."""
    bits = " ".join(deck.tie(b) for b in codes.bits(CODE_H, 7) + codes.bits(CODE_L, 7))
    lines = ["julswingslice offset bench, Thevenin ladder against the transistor ladder", f".include {header}",
             f".include {netlist}", ladder, f"vsup {deck.SUPPLY} 0 {{vdd}}"]
    probes = []
    for k, current in enumerate(CHECK_CURRENTS):
        for kind, cell in (("transistor", LADDER), ("thevenin", f"{LADDER}_bench")):
            name = f"{kind}{k}"
            lines.append(f"x{name} {bits} h_{name} l_{name} m_{name} {deck.SUPPLY} 0 {cell}")
            for output in ("h", "l"):
                lines.append(f"i{output}_{name} {output}_{name} 0 {current:.4e}")
                probes.append(f"v({output}_{name})")
    return "\n".join(lines + [".options klu", ".control", "op", "option numdgt=9", f"print {' '.join(probes)}",
                              "echo deck done", ".endc", ".end"]) + "\n"


def ladder_check_mv(log_text):
    """Largest difference (mV) between the transistor ladder's outputs and the Thevenin copy's."""
    found = {}
    for match in re.finditer(r"^\s*v\((\w+)\)\s*=\s*(\S+)\s*$", log_text, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise OffsetError(f"v({match.group(1)}) printed as {match.group(2)!r}") from None
    worst_mv = 0.0
    for k in range(len(CHECK_CURRENTS)):
        for output in ("h", "l"):
            try:
                transistor, thevenin = found[f"{output}_transistor{k}"], found[f"{output}_thevenin{k}"]
            except KeyError:
                raise OffsetError(f"the ladder check printed no output {output} at load {k}") from None
            if not np.isfinite([transistor, thevenin]).all():
                raise OffsetError(f"the ladder check printed {transistor} and {thevenin} at output {output}")
            worst_mv = max(worst_mv, 1e3 * abs(transistor - thevenin))
    return worst_mv


def ladder_lines():
    bits_h = " ".join(deck.tie(b) for b in codes.bits(CODE_H, 7))
    bits_l = " ".join(deck.tie(b) for b in codes.bits(CODE_L, 7))
    return [f"xlad {bits_h} {bits_l} vrefh vrefl vmid {deck.SUPPLY} 0 {LADDER}_bench",
            "cw_vrefh vrefh 0 {cwire*cspread}",
            "cw_vrefl vrefl 0 {cwire*cspread}"]


def slicer_line(slicer, seed, data, trim, cal):
    """One slicer of rx_slice: the ck or ckb clock, its reference, its trim nets and outputs."""
    clock = "ck" if slicer.endswith("ck") else "ckb"
    reference = "vrefh" if KIND[slicer] == "upper" else "vrefl"
    name = slicer
    return [f"xs_{name} {data} {reference} {clock} {' '.join(trim)} {cal} s_{name} r_{name} {deck.SUPPLY} 0 "
            f"{copy_name(slicer, seed)}",
            f"cs_{name} s_{name} 0 {{{LOAD_CAP}*cspread + cwire*cspread}}",
            f"cr_{name} r_{name} 0 {{{LOAD_CAP}*cspread + cwire*cspread}}"]


# The cosimulation takes the first node of a list as the top bit of its vector, and the ports of
# the search's module in their order: done and cal, then each slicer's trim unit lines.
DECISIONS = ["s_lcb", "s_ucb", "s_lck", "s_uck"]
SENSED = DECISIONS + ["read_ckb", "read_ck"]
SEARCH_SENSED = ["tock", "tick"] + SENSED
DRIVEN = ["done", "cal"] + [f"t_{s}{b}" for s in codes.SLICERS for b in range(codes.TRIM_LINES - 1, -1, -1)]
LEVELS = [f"l_{s}{b}" for s in reversed(codes.SLICERS) for b in range(7, -1, -1)]


def bridge_lines(vdd, module, image, result):
    threshold = f"in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}"
    return [
        # Equal thresholds, so that no bridge output passes through an unknown state: the logic
        # takes a rise from unknown as a second edge.
        f".model read adc_bridge({threshold} rise_delay=1e-12 fall_delay=1e-12)",
        f".model write dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise={EDGE:.3e} "
        f"t_fall={EDGE:.3e})",
        f'.model {module} d_cosim simulation="ivlng" delay=1e-12 sim_args=["{image}" "+out_{result}"]',
        "aread [" + " ".join(DECISIONS) + "] [" + " ".join(f"d_{n}" for n in DECISIONS) + "] read",
    ]


def clock_edge_lines(vdd):
    """The logic's clock edges of the search as delayed copies of ck, which cost no time steps of
    their own as pulse sources would."""
    threshold = f"in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}"
    return [
        f".model tick_edge adc_bridge({threshold} rise_delay={TICK_DELAY:.3e} fall_delay={TICK_DELAY:.3e})",
        f".model tock_edge adc_bridge({threshold} rise_delay={TOCK_DELAY:.3e} fall_delay={TOCK_DELAY:.3e})",
        "atick [ck] [d_tick] tick_edge",
        "atock [ck] [d_tock] tock_edge",
    ]


def run_lines(vdd, stop, max_step, data, probes, until_done):
    return [
        "",
        # Straight to gmin stepping, which the operating point needs in every deck anyway.
        f".options klu rshunt={SHUNT:.0e} method=gear reltol=2e-3 noopiter",
        f".tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}",
    ] + params.control_lines(probes, data, [f"stop when v(done) > {vdd / 2:.4f}"] if until_done else [])


def search_deck(header, netlist, cells, seed, vdd, stop, max_step):
    """The four slicers of one seed with the ladder, cal and trim driven by the offset calibration."""
    lines = [
        f"julswingslice offset search, seed {seed}",
        f".include {header}",
        f".include {netlist}",
        cells,
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
    ] + clock_lines(vdd) + ["", "* THRESHOLDS"] + ladder_lines() + [
        "",
        "* DATA INPUT, HELD AWAY FROM THE SLICERS BY CAL",
        "vin in_src 0 {0.5*vdd}",
        f"rin in_src rx_in {INPUT_OHM}",
        f"cin rx_in 0 {{{PAD_CAP}*cspread}}",
        "",
        "* CALIBRATION",
    ] + bridge_lines(vdd, "search", SEARCH_IMAGE, f"search_{seed}.txt") + clock_edge_lines(vdd)
    lines.append("asearch [" + " ".join(f"d_{n}" for n in SEARCH_SENSED) + "] [" + " ".join(f"d_{n}" for n in DRIVEN)
                 + "] search")
    lines.append("awrite [" + " ".join(f"d_{n}" for n in DRIVEN) + "] [" + " ".join(f"{n}_drv" for n in DRIVEN)
                 + "] write")
    for n in DRIVEN:
        lines.append(f"r_{n} {n}_drv {n} {{{TRIM_OHM}*rspread}}")
        lines.append(f"cw_{n} {n} 0 {{cwire*cspread}}")
    lines += ["", "* SLICERS"]
    for slicer in codes.SLICERS:
        lines += slicer_line(slicer, seed, "rx_in", [f"t_{slicer}{b}" for b in range(codes.TRIM_LINES)], "cal")
    return "\n".join(lines + run_lines(vdd, stop, max_step, f"search_{seed}.data", ["v(done)"], True)) + "\n"


def measure_deck(header, netlist, cells, seed, vdd, trims, name, stop, max_step, image):
    """The four slicers of one seed at fixed trims with cal clear, each on its own input, whose code
    the bisection moves. trims: {slicer: trim register code}."""
    centre = {kind: reference_volts(kind, vdd) for kind in CELL}
    lines = [
        f"julswingslice offset measurement, seed {seed}",
        f".include {header}",
        f".include {netlist}",
        cells,
        f"vsup {deck.SUPPLY} 0 {{vdd}}",
    ] + clock_lines(vdd) + ["", "* THRESHOLDS"] + ladder_lines() + ["", "* BISECTION"]
    lines += bridge_lines(vdd, "measure", image, f"{name}.txt")
    lines.append("ameasure [" + " ".join(f"d_{n}" for n in SENSED) + "] [" + " ".join(f"d_{n}" for n in LEVELS)
                 + "] measure")
    lines.append("alevel [" + " ".join(f"d_{n}" for n in LEVELS) + "] [" + " ".join(LEVELS) + "] write")
    lines += ["", "* SLICERS, EACH ON ITS OWN INPUT"]
    for slicer in codes.SLICERS:
        weights = " + ".join(f"{1 << b}*v(l_{slicer}{b})" for b in range(8))
        lines += [
            f"bin_{slicer} in_{slicer}_src 0 v = {centre[KIND[slicer]]:.6f} + {LEVEL_STEP:.4e}*(({weights})/{vdd:.4f} "
            f"- 128)",
            f"rin_{slicer} in_{slicer}_src in_{slicer} {INPUT_OHM}",
            f"cin_{slicer} in_{slicer} 0 {{{PAD_CAP}*cspread}}",
        ]
        trim = [deck.tie(b) for b in codes.trim_lines(trims[slicer])]
        lines += slicer_line(slicer, seed, f"in_{slicer}", trim, "0")
    probes = ["v(vrefh)", "v(vrefl)"]
    return "\n".join(lines + run_lines(vdd, stop, max_step, f"{name}.data", probes, False)) + "\n"


def result_name(seed):
    return f"search_{seed}.txt"


def reference_volts(kind, vdd):
    """Ideal ladder output at the bench's code: 0.5 to 0.9 vdd and 0.1 to 0.5 vdd in 128 steps."""
    if kind == "upper":
        return vdd * (0.5 + 0.4 * CODE_H / 128)
    return vdd * (0.1 + 0.4 * CODE_L / 128)


# RUNS
REST_PERIODS = 1                # clock periods before the search or the bisection starts
# Decisions of each bisection and the input codes of its last step. The untrimmed offsets reach
# about 50 mV, and 4 mV steps over +-128 mV add only 1.2 mV rms to a spread of 15 mV or more. The
# trimmed ones are read in 1 mV steps over +-32 mV, which still shows a trim that misses by four
# times the row.
BISECTIONS = {"untrimmed": (6, 4), "trimmed": (6, 1)}
SEARCH_STOP = 60 * PERIOD       # 21 trim steps of two words, with room to spare
MAX_STEP = 4e-12                # as the slicer parameter decks; 10 ps collapses the step
SLOTS = 4


# The product's settle and count words, which one seed takes on transistors in a run of its own.
PRODUCT_WORDS = (8, 16)
PRODUCT_SEEDS = (8,)


def measure_image(kind):
    return f"offset_measure_{kind}.vvp"


def measure_stop(kind):
    """The bisection writes its codes at the ckb read strobe of its last decision, 30 ps into the
    period after its last ck decision."""
    bits, _ = BISECTIONS[kind]
    return (REST_PERIODS + bits) * PERIOD + 40e-12


def compile_images(run_dir, words=(1, 1)):
    """The search, with its settle and count words, and each bisection as Icarus images in the run
    folder."""
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise OffsetError("iverilog is not on the path")
    settle, count = words
    images = [("offset_search", SEARCH_IMAGE, [f"SETTLE_WORDS={settle}", f"COUNT_WORDS={count}"])]
    images += [("offset_measure", measure_image(kind), [f"BITS={bits}", f"STEP={step}"])
               for kind, (bits, step) in BISECTIONS.items()]
    for top, image, values in images:
        parameters = [f"-P{top}.{value}" for value in values + [f"REST_PERIODS={REST_PERIODS}"]]
        result = subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(Path(run_dir) / image), *parameters,
                                 *map(str, SEARCH_SOURCES)], capture_output=True, text=True)
        if result.returncode != 0:
            raise OffsetError(f"iverilog failed on {top}: {result.stderr.strip()}")


def read_values(path, names):
    """`name = integer` lines of a result file; each name must be there exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise OffsetError(f"no result {Path(path).name}: {err}") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(-?\d+)\s*", line)
        if not match:
            raise OffsetError(f"{Path(path).name}: unreadable line {line!r}")
        if match.group(1) in found:
            raise OffsetError(f"{Path(path).name}: {match.group(1)} given twice")
        found[match.group(1)] = int(match.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise OffsetError(f"{Path(path).name} lacks {', '.join(missing)}")
    return found


def trim_name(code):
    """A trim register code as its sign, coarse and fine counts, for the table (-4.3)."""
    try:
        negative, coarse, fine = codes.trim_parts(code)
    except codes.CodeError as err:
        raise OffsetError(str(err)) from None
    return f"{'-' if negative else '+'}{coarse}.{fine}"


def threshold_volts(code, centre, bits=8, step=1):
    """Input threshold from the bisection's final code: between that code's level and the level one
    last step above."""
    base = 128 - step * (1 << (bits - 1))
    top = base + step * ((1 << bits) - 1)
    if (code - base) % step:
        raise OffsetError(f"bisection ended at code {code}, off its steps of {step} from {base}")
    if not base < code < top:
        raise OffsetError(f"bisection ended at code {code}, the end of its range from {base} to {top}")
    return centre + LEVEL_STEP * (code + step / 2 - 128)


def offset_mv(threshold, reference):
    """Offset of a slicer: its threshold less the reference it compares against, in mV."""
    return 1e3 * (threshold - reference)


def mean_reference(path, stop):
    """Mean ladder outputs over a measurement run, after the rest periods."""
    try:
        w = waves.read_wrdata(path, ["v(vrefh)", "v(vrefl)"])
    except waves.WaveError as err:
        raise OffsetError(str(err)) from None
    if w.time[-1] < stop * (1 - 1e-6):
        raise OffsetError(f"{Path(path).name} ends at {w.time[-1] * 1e12:.1f} ps, before {stop * 1e12:.1f} ps")
    keep = w.time >= REST_PERIODS * PERIOD
    return {kind: float(np.trapezoid(w[probe][keep], w.time[keep]) / (w.time[keep][-1] - w.time[keep][0]))
            for kind, probe in (("upper", "v(vrefh)"), ("lower", "v(vrefl)"))}


def measured_offsets(run_dir, name, vdd, kind):
    """Offsets (mV) of the four slicers from one measurement run of a bisection kind."""
    bits, step = BISECTIONS[kind]
    codes_found = read_values(Path(run_dir) / f"{name}.txt", [f"code_{s}" for s in codes.SLICERS])
    reference = mean_reference(Path(run_dir) / f"{name}.data", measure_stop(kind))
    return {s: offset_mv(threshold_volts(codes_found[f"code_{s}"], reference_volts(KIND[s], vdd), bits, step),
                         reference[KIND[s]]) for s in codes.SLICERS}


def search_result(run_dir, seed):
    """Trim register codes of one seed's search, and the slicers whose search ran out of range."""
    found = read_values(Path(run_dir) / f"search_{seed}.txt", [f"trim_{s}" for s in codes.SLICERS] + ["failed"])
    trims = {s: found[f"trim_{s}"] for s in codes.SLICERS}
    for code in trims.values():
        trim_name(code)
    if not 0 <= found["failed"] < 16:
        raise OffsetError(f"search_{seed}.txt: failure bits {found['failed']} are not four")
    return trims, {s for k, s in enumerate(codes.SLICERS) if found["failed"] >> k & 1}


def worst(values):
    """Largest magnitude of a list of offsets, whatever their order."""
    values = list(values)
    if not values:
        raise OffsetError("no offsets to take the worst of")
    return max(abs(v) for v in values)


def summary(untrimmed, trimmed, failed=()):
    """Figures over every slicer of every seed: {(seed, slicer): mV} before and after trim.

    failed: (seed, slicer) whose search ended at the end of its range; such a slicer is not counted
    as trimmed, and its residual still counts towards the worst."""
    if set(untrimmed) != set(trimmed):
        raise OffsetError("the untrimmed and trimmed runs cover different slicers")
    before = np.array([untrimmed[k] for k in sorted(untrimmed)])
    if len(before) < 2:
        raise OffsetError("a spread needs at least two slicers")
    return {
        "residual_mv": worst(trimmed.values()),
        "slicers_trimmed": len(set(trimmed) - set(failed)),
        "untrimmed_sigma_mv": float(np.std(before, ddof=1)),
        "untrimmed_worst_mv": worst(before),
        "untrimmed_mean_mv": float(np.mean(before)),
        "residual_mean_mv": float(np.mean(list(trimmed.values()))),
    }


def slicer_loop(env, run_dir, seeds=SEEDS, words=(1, 1)):
    """Mismatch, search and both measurements over every seed. Returns the figures."""
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    compile_images(run_dir, words)
    search_stop = REST_PERIODS * PERIOD + (SEARCH_STOP - REST_PERIODS * PERIOD) * (sum(words) + 1) / 3
    netlist_text = Path(netlist).read_text()
    runner = spice.Runner(run_dir, SLOTS)
    cells = {}
    try:
        runner.submit("ladder_dacs", dac_deck(header, netlist, vdd))
        ladder = ladder_copy(netlist_text, dac_thevenin(runner.wait("ladder_dacs"), vdd))
        runner.submit("ladder_check", ladder_check_deck(header, netlist, ladder))
        ladder_error = ladder_check_mv(runner.wait("ladder_check"))
        if not ladder_error <= CHECK_LIMIT_MV:
            raise OffsetError(f"the Thevenin ladder lies {ladder_error:.3f} mV from the transistor ladder, "
                              f"more than {CHECK_LIMIT_MV} mV")
        for seed in seeds:
            cells[seed] = mismatched_cells(netlist_text, seed) + "\n" + ladder
            runner.submit(f"search_{seed}", lambda scale, c=cells[seed], s=seed:
                          search_deck(header, netlist, c, s, vdd, search_stop, MAX_STEP * scale))
            runner.submit(f"untrimmed_{seed}", lambda scale, c=cells[seed], s=seed:
                          measure_deck(header, netlist, c, s, vdd, {n: 0 for n in codes.SLICERS}, f"untrimmed_{s}",
                                       measure_stop("untrimmed"), MAX_STEP * scale, measure_image("untrimmed")))
        trims, failed = {}, set()
        for seed in seeds:
            runner.wait(f"search_{seed}")
            trims[seed], out_of_range = search_result(run_dir, seed)
            failed |= {(seed, slicer) for slicer in out_of_range}
            runner.submit(f"trimmed_{seed}", lambda scale, c=cells[seed], s=seed:
                          measure_deck(header, netlist, c, s, vdd, trims[s], f"trimmed_{s}", measure_stop("trimmed"),
                                       MAX_STEP * scale, measure_image("trimmed")))
        untrimmed, trimmed = {}, {}
        for seed in seeds:
            for name, into in (("untrimmed", untrimmed), ("trimmed", trimmed)):
                runner.wait(f"{name}_{seed}")
                for slicer, value in measured_offsets(run_dir, f"{name}_{seed}", vdd, name).items():
                    into[(seed, slicer)] = value
    finally:
        runner.stop()
    figures = summary(untrimmed, trimmed, failed)
    figures["ladder_check_mv"] = ladder_error
    figures["seeds"] = len(seeds)
    figures["search_failures"] = len(failed)
    figures["largest_coarse"] = max(codes.trim_parts(t)[1] for seed in seeds for t in trims[seed].values())
    figures["slicer_cpu_s"] = sum(runner.cpu.values())
    for group in ("ladder", "search", "untrimmed", "trimmed"):
        figures[f"{group}_cpu_s"] = sum(s for name, s in runner.cpu.items() if name.startswith(group))
    return figures, untrimmed, trimmed, trims


# BENCH
def write_table(path, untrimmed, trimmed, trims):
    lines = ["seed slicer trim untrimmed_mv trimmed_mv"]
    for seed, slicer in sorted(untrimmed, key=lambda k: (k[0], codes.SLICERS.index(k[1]))):
        lines.append(f"{seed} {slicer} {trim_name(trims[seed][slicer])} {untrimmed[(seed, slicer)]:.2f} "
                     f"{trimmed[(seed, slicer)]:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise OffsetError(f"not set: {', '.join(missing)}")
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[n]).is_file():
            raise OffsetError(f"{n} names no file: {os.environ[n]}")
    return {n: os.environ[n] for n in names}


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench():
    """The bench over every seed with one-period words, or with OFFSET_PRODUCT_WORDS set one seed
    with the product's words and no ZQ part."""
    try:
        env = environment()
        run_dir = Path(env["SIGNOFF_DIR"]) / "offset"
        start = children_cpu_s()
        if os.environ.get("OFFSET_PRODUCT_WORDS"):
            figures, untrimmed, trimmed, trims = slicer_loop(env, run_dir, PRODUCT_SEEDS, PRODUCT_WORDS)
            figures["settle_words"], figures["count_words"] = PRODUCT_WORDS
        else:
            figures, untrimmed, trimmed, trims = slicer_loop(env, run_dir)
        write_table(run_dir / "slicers.txt", untrimmed, trimmed, trims)
        if not os.environ.get("OFFSET_PRODUCT_WORDS"):
            zq_start = children_cpu_s()
            figures.update(zq.mismatch_loop(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], run_dir,
                                            float(env["SIGNOFF_VDD"]))[0])
            figures["zq_cpu_s"] = children_cpu_s() - zq_start
        # every simulator and Icarus run of the bench, the ZQ loop's included
        figures["cpu_s"] = children_cpu_s() - start
    except (OffsetError, spice.SpiceError, OSError, ValueError, codes.CodeError) as err:
        print(f"offset: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
