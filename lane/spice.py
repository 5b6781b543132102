import os
import re
import signal
import subprocess
import time
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# Lines that ngspice writes when an analysis gave up; with ASAP7 it can still exit with 0.
FAILURES = re.compile(r"timestep too small|simulation\(s\) aborted|analysis aborted|iteration limit reached|"
                      r"transient op failed|could not find|unknown subckt|unknown model|error on line|"
                      r"syntax error|fatal", re.IGNORECASE)


class SpiceError(Exception):
    pass


def check_log(path):
    """The log of a finished batch run: present, naming no failure, and reaching the end of its deck.

    The error names the failure's line, so a caller can tell a collapsed time step from the rest.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as err:
        raise SpiceError(f"no log {path}: {err}") from None
    failure = FAILURES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise SpiceError(f"{Path(path).name}: {line.strip()}")
    if "deck done" not in text:
        raise SpiceError(f"{Path(path).name}: the run stopped before the end of its deck")
    return text


# A transient whose time step collapses is run again with its steps cut to these shares. With
# ASAP7's models the collapse depends on the exact sequence of steps: at ff two slicers that share
# nothing but the clock fail together and pass apart.
STEP_SCALES = (1.0, 0.8, 0.6)


class Runner:
    """Starts decks in one folder, at most `slots` at a time, and reaps them with their CPU seconds.

    A deck is its text, or a function of a step scale that gives its text. Every deck ends its
    control block with `echo deck done`, which check_log looks for.
    """

    def __init__(self, run_dir, slots=2):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(
            f"set num_threads=1\nosdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
        self.slots = slots
        self.queue = []
        self.running = {}
        self.cpu = {}
        self.status = {}
        self.makers = {}

    def submit(self, name, deck):
        if name in self.cpu or name in self.status or name in self.queue:
            raise SpiceError(f"deck {name} submitted twice")
        if callable(deck):
            self.makers[name] = deck
            text = deck(STEP_SCALES[0])
        else:
            text = deck
        (self.run_dir / f"{name}.sp").write_text(text)
        for stale in self.run_dir.glob(f"{name}.*"):
            if stale.suffix != ".sp":
                stale.unlink()
        self.queue.append(name)
        self._fill()

    def _fill(self):
        while self.queue and len(self.running) < self.slots:
            name = self.queue.pop(0)
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=self.run_dir,
                                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                       stderr=subprocess.STDOUT)
            self.running[process.pid] = (name, process)

    def _reap_one(self):
        if not self.running:
            raise SpiceError("no run to wait for")
        # Polls this runner's own processes, so that a caller's other children are never reaped here.
        while True:
            for pid in list(self.running):
                done, status, usage = os.wait4(pid, os.WNOHANG)
                if done:
                    name, process = self.running.pop(pid)
                    process.returncode = os.waitstatus_to_exitcode(status)
                    self.cpu[name] = usage.ru_utime + usage.ru_stime
                    self.status[name] = process.returncode
                    self._fill()
                    return
            time.sleep(0.02)

    def wait(self, name):
        """Log text of a finished deck; any failed run is an error, after the reruns of a collapsed step."""
        for attempt, scale in enumerate(STEP_SCALES):
            run = name if attempt == 0 else f"{name}_{attempt + 1}"
            if attempt:
                self.submit(run, self.makers[name](scale))
            try:
                return self._finished(run)
            except SpiceError as err:
                if (name not in self.makers or attempt + 1 == len(STEP_SCALES)
                        or "timestep too small" not in str(err).lower()):
                    raise

    def _finished(self, name):
        while name not in self.status:
            if not self.running and name not in self.queue:
                raise SpiceError(f"deck {name} was never submitted")
            self._reap_one()
        text = check_log(self.run_dir / f"{name}.log")
        if self.status[name] != 0:
            raise SpiceError(f"ngspice exited with {self.status[name]} on {name}; see {self.run_dir / (name + '.log')}")
        return text

    def stop(self):
        """Ends the runs that this runner started and that are still going."""
        self.queue.clear()
        for pid, (name, process) in list(self.running.items()):
            try:
                os.kill(pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
            process.wait()
            self.running.pop(pid)
            self.status[name] = process.returncode
