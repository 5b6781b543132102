"""The model's slicer-input waveform for the lane's own symbols and codes."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "sim" / "model_eye" / "eye_tb"


class ModelEyeError(Exception):
    pass


def stimulus(codes, symbols):
    """Stimulus file text of the eye testbench."""
    lines = [f"swing_code {codes.swing_code}", f"tap {codes.tap}", f"zq_pu {codes.zq_pu}", f"zq_pd {codes.zq_pd}",
             f"code_h {codes.code_h}", f"code_l {codes.code_l}", f"symbols {len(symbols)}"]
    lines += [str(int(s)) for s in symbols]
    return "\n".join(lines) + "\n"


def wave(params_dir, run_dir, codes, symbols, start, stop, binary=BINARY):
    """Writes the model's waveform from start to stop (s) and returns its path."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelEyeError(f"no eye testbench at {binary}; run make sim")
    if not 0 <= start < stop:
        raise ModelEyeError("the waveform window must start at or after 0 and end after it starts")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "stimulus.txt").write_text(stimulus(codes, symbols))
    out = run_dir / "model_wave.txt"
    if out.exists():
        out.unlink()
    command = [str(binary), f"+params={Path(params_dir).resolve()}", "+stimulus=stimulus.txt", "+wave=model_wave.txt",
               f"+from_ps={start * 1e12:.0f}", f"+to_ps={stop * 1e12:.0f}"]
    with open(run_dir / "eye_tb.log", "w") as log:
        result = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not out.is_file():
        raise ModelEyeError(f"eye testbench failed with {result.returncode}; see {run_dir / 'eye_tb.log'}")
    return out
