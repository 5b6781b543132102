"""Training trace and bathtub plots of the bring-up on the slice model at one parameter folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import __main__ as lane_bench  # noqa: E402
from lane import agreement, bringup, codes, deck, eye, margin, model_eye  # noqa: E402
from lane.plot import save_small  # noqa: E402

COLOURS = {"upper": "tab:red", "lower": "tab:green"}
RATE_FLOOR = 1e-20
PHASE_RANGE_UI = 0.6


def model_vdd(params_dir):
    for line in (Path(params_dir) / "model.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "vdd_v":
            return float(fields[1])
    raise ValueError(f"{params_dir}/model.txt gives no vdd_v")


def loaded_text(figures):
    failed = [bit for bit in bringup.FAILURE_BITS if figures[f"status_{bit}"]]
    text = (f"loaded: swing code {figures['swing_code']}, tap {figures['ffe_tap']}, delay {figures['delay_code']}, "
            f"code_h {figures['code_h']}, code_l {figures['code_l']}")
    return text + (f" ({', '.join(failed).replace('_', ' ')})" if failed else "")


def scanned_taps(points):
    return ", then ".join(map(str, dict.fromkeys(point["tap"] for point in points)))


# TRAINING TRACE
def delay_panel(ax, points, loaded_delay, title):
    ordered = sorted(points, key=lambda p: p["delay"])
    for name in eye.EYES:
        ax.plot([p["delay"] for p in ordered], [p[name] for p in ordered], marker=".", ms=4, lw=1,
                color=COLOURS[name], label=f"{name} eye")
    ax.axvline(loaded_delay, color="0.3", ls="--", lw=0.8, label=f"loaded delay {loaded_delay}")
    ax.set_xlabel("delay code")
    ax.set_title(title, fontsize=9)


def threshold_panel(ax, upper, lower, figures, title):
    for name, points, field in (("upper", upper, "code_h"), ("lower", lower, "code_l")):
        ordered = sorted(points, key=lambda p: p[field])
        ax.plot([p[field] for p in ordered], [p[name] for p in ordered], marker=".", ms=4, lw=1,
                color=COLOURS[name], label=f"{name} eye against {field}")
        ax.axvline(figures[field], color=COLOURS[name], ls="--", lw=0.8, label=f"loaded {field} {figures[field]}")
    ax.set_xlabel("ladder code")
    ax.set_title(title, fontsize=9)


def training_plot(points, sweeps, figures, path, corner, label, vdd):
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), dpi=100)

    first, centred = sweeps["first"], sweeps["centred"]
    upper, lower = sweeps["upper"], sweeps["lower"]
    if first:
        delay_panel(axes[0], first, figures["delay_code"],
                    f"First delay sweep at code_h {first[0]['code_h']}, code_l {first[0]['code_l']}")
    if upper and lower:
        threshold_panel(axes[1], upper, lower, figures, f"Threshold sweeps at delay {upper[0]['delay']}")
    if centred:
        delay_panel(axes[2], centred, figures["delay_code"],
                    f"Centred delay sweep at code_h {centred[0]['code_h']}, code_l {centred[0]['code_l']}")
    for ax, shown in zip(axes, (first, upper and lower, centred)):
        if not shown:
            ax.text(0.5, 0.5, "not run for this code", transform=ax.transAxes, ha="center", va="center")
        ax.set_xlim(0, 127)
        ax.set_ylabel(f"errors in {bringup.DWELL_WORDS} words", fontsize=8)
        ax.grid(alpha=0.3)
        if shown:
            ax.legend(fontsize=7, loc="upper center" if ax is axes[1] else "upper right")

    fig.suptitle(f"Bring-up on the slice model at {corner}, default taps (scanned at tap {scanned_taps(points)})",
                 fontsize=10)
    fig.text(0.5, 0.005, f"{loaded_text(figures)}\nslice model from {label}, VDD {vdd:.3f} V",
             ha="center", va="bottom", fontsize=7.5)
    fig.tight_layout(rect=(0, 0.04, 1, 0.97))
    save_small(fig, path, colours=32)
    plt.close(fig)


# BATHTUB
def bathtub_plot(delays, rates, widths, figures, path, corner, label, vdd):
    joint = np.maximum(rates["upper"], rates["lower"])
    centre = delays[int(round(np.mean(np.flatnonzero(joint == joint.min()))))]
    phase = (delays - centre) / deck.UI
    shown = np.abs(phase) <= PHASE_RANGE_UI

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in eye.EYES:
        ax.semilogy(phase[shown], np.maximum(rates[name][shown], RATE_FLOOR), color=COLOURS[name], lw=1.2,
                    label=f"{name} eye, {widths[name]:.3f} UI at 1e-12")
    ax.axhline(1e-12, color="0.3", ls="--", lw=0.8, label="1e-12")
    ax.set_xlim(-PHASE_RANGE_UI, PHASE_RANGE_UI)
    ax.set_ylim(RATE_FLOOR, 1)
    ax.set_xlabel("sampling phase from the eye centre (UI)")
    ax.set_ylabel("symbol error rate estimate")
    ax.grid(alpha=0.3, which="major")
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title(f"Bathtub of the model's worst-case eye at {corner}, {margin.NOISE_V * 1e3:g} mV rms noise, "
                 f"{margin.JITTER_S * 1e12:g} ps rms jitter", fontsize=10)
    fig.text(0.5, 0.005, f"PRBS7, {lane_bench.MARGIN_SYMBOLS} symbols, bring-up with default taps, "
             f"{loaded_text(figures)}\nslice model from {label}, VDD {vdd:.3f} V",
             ha="center", va="bottom", fontsize=7)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save_small(fig, path, colours=32)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path, help="block parameter folder of the slice model")
    parser.add_argument("out", type=Path, help="folder for training_<corner>.png and bathtub_<corner>.png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--label", help="where the parameters come from, for the caption (default: the folder)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "plots", help="run folder of the testbenches")
    args = parser.parse_args(argv)
    label = args.label or str(args.params)

    try:
        vdd = model_vdd(args.params)
        figures = bringup.run(args.params, args.work / "bringup", ("+trace",))
        points = bringup.trace((args.work / "bringup" / bringup.LOG).read_text(errors="replace"))
        sweeps = bringup.scan(points, figures["swing_code"], figures["ffe_tap"])
        selected = bringup.codes(figures)
        time, volts, symbols, window, thresholds = lane_bench.margin_eye(args.params, args.work, selected)
        span = (0.0, deck.LATENCY_SPAN)
        delays, rates = margin.bathtub(time, volts, symbols, deck.SYMBOL0, deck.UI, window, thresholds, span)
        widths = margin.margin(time, volts, symbols, deck.SYMBOL0, deck.UI, window, thresholds, span)
    except (OSError, ValueError, bringup.BringupError, codes.CodeError, model_eye.ModelEyeError,
            agreement.AgreementError, eye.EyeError, margin.MarginError) as err:
        print(f"plot_training: {err}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    training_plot(points, sweeps, figures, args.out / f"training_{args.corner}.png", args.corner, label, vdd)
    bathtub_plot(delays, rates, widths, figures, args.out / f"bathtub_{args.corner}.png", args.corner, label, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
