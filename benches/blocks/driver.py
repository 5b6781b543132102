import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from lane import spice, zq  # noqa: E402

DECK = Path(__file__).resolve().parent / "driver.sp"
CODE_LINE = re.compile(r"^\.param\s+(zq_pu|zq_pd)\s*=.*$", re.M | re.I)
ECHOED = re.compile(r'^\s*echo\s+"(\w+)\s*=\s*\$&\w+"', re.M)


def with_codes(text, header, netlist, zq_pu, zq_pd):
    """The driver deck with the calibrated ZQ codes in place of its two code lines, and the corner's
    header and netlist after its title line."""
    found = CODE_LINE.findall(text)
    if sorted(name.lower() for name in found) != ["zq_pd", "zq_pu"]:
        raise ValueError(f"the driver deck must hold one .param zq_pu and one .param zq_pd line, not {found}")
    codes = {"zq_pu": zq_pu, "zq_pd": zq_pd}
    text = CODE_LINE.sub(lambda match: f".param {match.group(1)} = {codes[match.group(1).lower()]}", text)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def figures(log_text, names):
    """Every figure that the deck echoes, each once and a finite number."""
    values = zq.printed(log_text, names)
    return {name: values[name] for name in names}


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    zq_pu, zq_pd, calibration, _ = zq.calibrated_codes(header, netlist, run_dir, vdd)

    text = with_codes(DECK.read_text(), header, netlist, zq_pu, zq_pd)
    names = ECHOED.findall(text)
    if not names:
        raise ValueError("the driver deck echoes no figure")
    runner = spice.Runner(run_dir / "driver_deck", slots=1)
    try:
        # The deck ends without the line that the runner looks for, so one is added before .endc.
        runner.submit("driver", re.sub(r"^\.endc", "echo deck done\n.endc", text, count=1, flags=re.M | re.I))
        log = runner.wait("driver")
    finally:
        runner.stop()

    measured = figures(log, names)
    clash = sorted(set(calibration) & set(measured))
    if clash:
        raise ValueError(f"the deck and the calibration both print {', '.join(clash)}")
    results = {**calibration, **measured}
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
