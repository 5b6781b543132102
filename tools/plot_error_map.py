"""Error map of the logic bench's run map against the synthetic eyes of its slice."""

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic import cases, logic  # noqa: E402
from lane import bringup  # noqa: E402
from lane.plot import save_small  # noqa: E402

RUN = "map"
EYE_COLOURS = {0: "tab:red", 1: "tab:green"}
# closed, open
BACKGROUND = ListedColormap(["white", "0.85"])


def judged_run(folder):
    """The run map with its figures and verdicts; a run whose map fails its check is an error."""
    run = next(run for run in logic.runs() if run.name == RUN)
    with tempfile.TemporaryDirectory() as params:
        logic.prepare(run, params)
    run.output = (Path(folder) / RUN / bringup.LOG).read_text(errors="replace")
    run.figures = bringup.parse(run.output)
    problems = logic.check_error_map(run, {})
    if problems:
        raise ValueError(f"the map of {folder} fails its check: {problems[0]}")
    return run


def eye_panel(ax, run, eye):
    grids = cases.grids_cached(run.calibration.eyes, run.selection.code, run.selection.tap)
    ax.imshow(grids[eye].T, origin="lower", cmap=BACKGROUND, aspect="auto", extent=(-0.5, 127.5, -0.5, 127.5),
              interpolation="nearest")
    verdicts = [v for v in run.error_map.verdicts if v.point.eye == eye]
    clean = [v for v in verdicts if v.point.errors == 0]
    errors = [v for v in verdicts if v.point.errors > 0]
    ax.scatter([v.point.delay for v in clean], [v.point.threshold for v in clean], s=7, facecolors="none",
               edgecolors=EYE_COLOURS[eye], linewidths=0.6, label="no error")
    ax.scatter([v.point.delay for v in errors], [v.point.threshold for v in errors], s=3, c="0.35",
               marker="x", linewidths=0.5, label="errors")
    loaded = run.figures["code_h" if eye == 0 else "code_l"]
    ax.axvline(run.figures["delay_code"], color="0.3", ls="--", lw=0.7)
    ax.axhline(loaded, color="0.3", ls="--", lw=0.7)
    ax.set_xlim(-0.5, 127.5)
    ax.set_ylim(-0.5, 127.5)
    ax.set_xlabel("delay code")
    ax.set_ylabel("vrefh ladder code" if eye == 0 else "vrefl ladder code")
    name = logic.EYE_NAMES[eye]
    ax.set_title(f"{name} eye, loaded delay {run.figures['delay_code']}, "
                 f"{'code_h' if eye == 0 else 'code_l'} {loaded}", fontsize=9)
    ax.legend(fontsize=6.5, loc="upper right" if eye == 0 else "lower right", framealpha=0.9)


def map_plot(run, path, label):
    fig, axes = plt.subplots(1, 2, figsize=(9.0, 4.2), dpi=90)
    for eye, ax in enumerate(axes):
        eye_panel(ax, run, eye)
    steps = run.map_steps
    fig.suptitle(f"Error map at swing code {run.selection.code}, tap {run.selection.tap}, "
                 f"{steps[0]} delay and {steps[1]} ladder codes a step", fontsize=10)
    fig.text(0.5, 0.005, f"grey: open in the synthetic eye; {logic.map_summary(run.error_map)}\n"
             f"RTL around the slice model on the logic bench's synthetic lossy-line slice, {label}",
             ha="center", va="bottom", fontsize=7)
    fig.tight_layout(rect=(0, 0.07, 1, 0.96))
    save_small(fig, path, colours=24)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the logic bench, which holds map/bringup.log")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--label", help="the run, for the caption (default: the folder)")
    args = parser.parse_args(argv)
    try:
        run = judged_run(args.folder)
    except (OSError, ValueError, bringup.BringupError, cases.CaseError) as error:
        print(f"plot_error_map: {error}", file=sys.stderr)
        return 1
    map_plot(run, args.out, args.label or f"run {RUN} in {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
