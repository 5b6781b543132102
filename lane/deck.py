"""The transistor lane decks: bench sources around the slice, and around the transmitter and channel."""

from dataclasses import dataclass

from . import pam3
from .codes import CAL, bits, line_code, swing_enables, trim_lines

UI = 125e-12
WORD_PERIOD = 4 * UI            # the 2 GHz serialiser clock
FIRST_CLOCK = 200e-12           # first rising edge of ck0_in
LAUNCH = 50e-12                 # serialiser inputs move this long after ck0_in rises
DATA_EDGE = 20e-12
CLOCK_EDGE = 20e-12
AGGRESSOR_EDGE = 40e-12         # 0-100%, about 25 ps 20-80%
STROBE_EDGE = 25e-12
RESET_END = 1.5e-9
STEP = 3e-12                    # largest time step of the lane decks

# The top-level supply net must not be called vdd: ngspice then turns that net into the parameter
# {vdd} four subcircuit levels down, and the blocks lose their supply.
SUPPLY = "vddq"
SUPPLY_RAMP = 100e-12


# SEEDS
VICTIM_SEED = 0x7F
AGGRESSOR_SEEDS = (0x35, 0x4B)

# BENCH IMPEDANCES
CLOCK_SOURCE_OHM = 100
DATA_SOURCE_OHM = 2000          # a small RTL flop
LINE_SOURCE_OHM = 26.67         # with the 23.33 ohm resistor of each line it makes 50 ohm
DEMUX_LOAD = 0.6e-15            # D pin of the first RTL flop

# STROBE PHASE
# The forwarded strobe's first rising edge, a bench setting shared by every corner; it places the
# sampling edges of delay code 64 near the eye centre at tt.
STROBE_FIRST_EDGE = 285e-12

SYMBOL0 = FIRST_CLOCK + LAUNCH  # launch of the first group, reference time of symbol 0
LATENCY_SPAN = 1.5e-9           # longest lane latency that the eye search looks for
TAIL = 8                        # symbols sent after the window, so the pipeline flushes it


@dataclass(frozen=True)
class Run:
    settle: int
    compared: int
    after: float = LATENCY_SPAN     # run time after the window's end at the transmitter

    @property
    def sent(self):
        return self.settle + self.compared + TAIL

    @property
    def window(self):
        return (self.settle, self.settle + self.compared)

    @property
    def stop(self):
        return SYMBOL0 + (self.settle + self.compared) * UI + self.after + 0.1e-9


# RUNS
# The lane compares 84 symbols after 20 settling ones. The energy run takes the supply power over
# 24 symbols after the same 20 and decides none, so it stops at the end of its window.
LANE = Run(settle=20, compared=84)
ENERGY = Run(settle=20, compared=24, after=0.0)

RECEIVED = ["q_uck0", "q_uck1", "q_lck0", "q_lck1", "q_ucb0", "q_ucb1", "q_lcb0", "q_lcb1", "ck2_i", "ck2_q"]


def pwl(levels, start, period, edge):
    """PWL text: level k holds from start + k*period (after an edge of length edge) to the next change."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = start + k * period
            points.append((t, levels[k - 1]))
            points.append((t + edge, levels[k]))
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def symbol_levels(symbols):
    """Open-circuit PAM3 levels as expressions of vdd."""
    return [{1: "{vdd}", 0: "{vdd/2}", -1: "0"}[int(s)] for s in symbols]


def rail_levels(rail):
    return ["{vdd}" if bit else "0" for bit in rail]


def tie(bit):
    return SUPPLY if bit else "0"


def sent_symbols(run):
    return pam3.prbs7_symbols(run.sent, VICTIM_SEED)


def aggressor_symbols(run):
    return [pam3.prbs7_symbols(run.sent, seed) for seed in AGGRESSOR_SEEDS]


def post_symbols(symbols):
    """The stream delayed by one symbol, as tx_gearbox hands it to the post-cursor serialisers. The
    symbol before the first is the middle level that reset leaves on the rails."""
    return [0] + [int(s) for s in symbols[:-1]]


def transmit_sources(symbols):
    """Transmit clocks and serialiser inputs, main and post-cursor, for a symbol stream."""
    up, dn = pam3.rails(symbols)
    up_post, dn_post = pam3.rails(post_symbols(symbols))
    lines = ["* TX CLOCKS"]
    for k, phase in enumerate((0, 90, 180, 270)):
        delay = FIRST_CLOCK + k * UI
        width = WORD_PERIOD / 2 - CLOCK_EDGE
        lines.append(f"vck{phase} ck{phase}_src 0 pulse(0 {{vdd}} {delay:.4e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} "
                     f"{width:.4e} {WORD_PERIOD:.4e})")
        lines.append(f"rck{phase} ck{phase}_src ck{phase}_in {CLOCK_SOURCE_OHM}")

    lines += ["", "* SERIALISER INPUTS"]
    for rail_name, rail in (("up", up), ("dn", dn), ("up_post", up_post), ("dn_post", dn_post)):
        for k in range(4):
            words = rail[k::4]
            lines.append(f"vd_{rail_name}{k} d_{rail_name}{k}_src 0 pwl({pwl(rail_levels(words), SYMBOL0, WORD_PERIOD, DATA_EDGE)})")
            lines.append(f"rd_{rail_name}{k} d_{rail_name}{k}_src d_{rail_name}{k} {DATA_SOURCE_OHM}")
    return lines


def bench_sources(symbols, aggressors, inverted_strobe=False):
    """Supply, transmit clocks, serialiser inputs, aggressors and the forwarded strobe."""
    lines = [
        "* SUPPLY",
        "* The run starts from rest with the supply ramping up, as at power-on; dynamic latches and",
        "* floating trim nodes give no DC operating point.",
        f"vsup {SUPPLY} 0 pwl(0 0 {SUPPLY_RAMP:.1e} {{vdd}})",
        "",
    ]
    lines += transmit_sources(symbols)

    lines += ["", "* AGGRESSORS"]
    for n, agg in enumerate(aggressors, start=1):
        # edges half a UI after the victim's, so their crosstalk lands in the victim's eye centre
        start = SYMBOL0 + UI / 2
        lines.append(f"vagg{n} agg{n}_src 0 pwl({pwl(symbol_levels(agg), start, UI, AGGRESSOR_EDGE)})")
        lines.append(f"ragg{n} agg{n}_src agg{n}_tx {LINE_SOURCE_OHM}")

    lines += ["", "* FORWARDED STROBE"]
    period = 2 * UI
    width = UI - STROBE_EDGE
    low, high = ("{vdd}", "0") if inverted_strobe else ("0", "{vdd}")
    lines.append(f"vwck_t wck_t_src 0 pulse({low} {high} {STROBE_FIRST_EDGE:.4e} {STROBE_EDGE:.1e} {STROBE_EDGE:.1e} "
                 f"{width:.4e} {period:.4e})")
    lines.append(f"vwck_c wck_c_src 0 pulse({high} {low} {STROBE_FIRST_EDGE:.4e} {STROBE_EDGE:.1e} {STROBE_EDGE:.1e} "
                 f"{width:.4e} {period:.4e})")
    lines.append(f"rwck_t wck_t_src wck_t_tx {LINE_SOURCE_OHM}")
    lines.append(f"rwck_c wck_c_src wck_c_tx {LINE_SOURCE_OHM}")
    return lines


def serialiser_inputs():
    """Data ports of tx_slice: the main rails, then the post-cursor rails."""
    return [f"d_{rail}{k}" for rail in ("up", "dn", "up_post", "dn_post") for k in range(4)]


def transmitter_ties(codes):
    """Static ports of tx_slice from seg_en0 to zq_pd6, tied as the logic's flops hold them."""
    main, tap, pt = swing_enables(codes.swing_code, codes.tap)
    return ([tie(b) for b in main] + [tie(b) for b in tap] + [tie(b) for b in pt] + [tie(1 - b) for b in pt]
            + [tie(1 - b) for b in bits(codes.zq_pu, 7)] + [tie(b) for b in bits(codes.zq_pd, 7)])


def transient(run, probes, name, scale=1.0):
    return [
        "",
        "* Gear integration takes about a third fewer steps than trapezoidal on this deck.",
        ".options method=gear klu",
        f".tran {STEP * scale:.3e} {run.stop:.4e} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {name}.data " + " ".join(probes),
        ".endc",
        ".end",
    ]


def build(header, netlist, root, probes, codes, run, name="lane", scale=1.0):
    """The whole slice on the victim's PRBS7 symbols with both aggressors, at the given codes."""
    ties = transmitter_ties(codes)
    lines = [
        "julswingslice lane, PAM3 PRBS7 at 8 GBd with both aggressors",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuits/tx_slice.sp",
        f".include {root}/circuits/rx_slice.sp",
        f".include {root}/circuits/slice.sp",
        "",
    ]
    lines += bench_sources(sent_symbols(run), aggressor_symbols(run))

    lines += ["", "* DIVIDER RESET FROM THE SEQUENCER"]
    lines.append(f"vreset reset_src 0 pwl(0 {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + DATA_EDGE:.4e} 0)")
    lines.append(f"rreset reset_src reset {DATA_SOURCE_OHM}")

    ports = (
        serialiser_inputs()
        + [f"ck{p}_in" for p in (0, 90, 180, 270)]
        + ties
        + ["agg1_tx", "agg2_tx", "agg1_rx", "agg2_rx", "wck_t_tx", "wck_c_tx"]
        + [tie(b) for b in bits(line_code(codes.delay_code), 7)]
        + [tie(b) for b in bits(codes.code_h, 7)] + [tie(b) for b in bits(codes.code_l, 7)]
        + [tie(b) for trim in codes.trims for b in trim_lines(trim)]
        + [tie(CAL), "reset"]
        + RECEIVED
        + ["tx_pad", "rx_pad", SUPPLY, "0"]
    )
    lines += ["", "* THE SLICE", "* Static codes are tied to the rails as the logic's flops would hold them."]
    lines.append("xslice " + " ".join(ports) + " slice")

    lines += ["", "* THRESHOLDS START SETTLED",
              "* The ladder codes were loaded before this run, so its decoupled outputs start at their values.",
              f".ic v(xslice.xrx.vrefh)={{(0.5 + 0.4*{codes.code_h}/128)*vdd}} "
              f"v(xslice.xrx.vrefl)={{(0.1 + 0.4*{codes.code_l}/128)*vdd}} v(xslice.xrx.vmid)={{vdd/2}}"]

    lines += ["", "* RTL LOADS"]
    for q in RECEIVED:
        lines.append(f"cl_{q} {q} 0 {{{DEMUX_LOAD}*cspread + cwire*cspread}}")

    lines += transient(run, probes, name, scale)
    return "\n".join(lines) + "\n"


def mirror(header, netlist, root, probes, codes, run, name="mirror", scale=1.0):
    """Transmitter, pads and channel on the lane's pattern with every symbol negated, at the same codes.

    The strobe is inverted too, so the deck is the lane's mirror image about the middle level. The
    receiver ends at the slicer input network (pad, CDM resistor, wire load) of rx_slice; the slicer
    gates and the strobe receiver are left out.
    """
    lines = [
        "julswingslice pad eye, mirror image of the lane pattern",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuits/tx_slice.sp",
        "",
    ]
    lines += bench_sources(-sent_symbols(run), [-agg for agg in aggressor_symbols(run)], inverted_strobe=True)

    ports = (serialiser_inputs() + [f"ck{p}_in" for p in (0, 90, 180, 270)] + transmitter_ties(codes)
             + ["tx_pad", SUPPLY, "0"])
    lines += ["", "* TRANSMITTER"]
    lines.append("xtx " + " ".join(ports) + " tx_slice")

    lines += [
        "",
        "* CHANNEL",
        f"xpad_a1 agg1_tx {SUPPLY} 0 pad",
        f"xpad_a2 agg2_tx {SUPPLY} 0 pad",
        "xch agg1_tx tx_pad agg2_tx wck_t_tx wck_c_tx agg1_rx rx_pad agg2_rx wck_t wck_c channel",
        f"xpad_a1_rx agg1_rx {SUPPLY} 0 pad",
        f"xpad_a2_rx agg2_rx {SUPPLY} 0 pad",
        "",
        "* RECEIVER PADS",
        f"xpad_dq rx_pad {SUPPLY} 0 pad",
        f"xpad_wt wck_t {SUPPLY} 0 pad",
        f"xpad_wc wck_c {SUPPLY} 0 pad",
        "rcdm rx_pad rx_in {50*rspread}",
        "cw_rx_in rx_in 0 {cwire*cspread}",
        "cw_wck_t wck_t 0 {cwire*cspread}",
        "cw_wck_c wck_c 0 {cwire*cspread}",
    ]
    lines += transient(run, probes, name, scale)
    return "\n".join(lines) + "\n"
