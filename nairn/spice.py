# ----------------------------------------------------------------------------
# spice.py : write, run and read ngspice decks
# ----------------------------------------------------------------------------
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .corners import ROOT, pdk_root

LEVELS = ROOT / "spice"

# log lines that void a run, whatever the exit code
FATAL = (
    "timestep too small",
    "simulation(s) aborted",
    "doanalyses",
    "error:",
    "error on line",
    "fatal",
    "unknown subckt",
    "could not find",
    "singular matrix",
    "no such vector",
    "is not a valid",
    "undefined",
)
DONE = "nairn_run_complete"
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class SimError(RuntimeError):
    pass


@dataclass
class Result:
    deck: Path
    log: Path
    values: dict = field(default_factory=dict)
    cpu_s: float = 0.0

    def __getitem__(self, key):
        if key not in self.values:
            raise SimError(f"{self.deck.name}: no value '{key}' in {self.log}")
        return self.values[key]

    def wave(self, name):
        return read_wave(self.deck.parent / f"{name}.dat")


def level_path(level):
    """A level of spice/ by its name, or a file written into a run folder by its path."""
    return Path(level) if isinstance(level, Path) else LEVELS / (level + ".sp")


def deck_text(corner, title, body, control, levels=()):
    lines = [
        f"* {title}",
        ".param wire_scale=1",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
    ]
    lines += [f'.include "{level_path(lvl)}"' for lvl in levels]
    lines += [body.strip(), "", ".control",
              f"pre_osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              control.strip(), f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, title, body, control="run", levels=(), timeout=3600, may_fail=(), progress=None,
        quiet_s=20.0):
    """Run one deck in the corner's folder and return its printed values.

    With progress set, the simulated time that ngspice reports about once a
    CPU second goes to stderr at every tenth of the stop time. NAIRN_PROGRESS
    in the environment does the same for runs longer than quiet_s, so that
    the many short block decks stay silent.
    """
    import os
    import sys
    import threading
    import time

    deck = Path(corner.workdir) / f"{title}.sp"
    log = deck.with_suffix(".log")
    text = deck_text(corner, title, body, control, levels)
    deck.write_text(text)
    if progress is None:
        progress = bool(os.environ.get("NAIRN_PROGRESS"))
    else:
        quiet_s = 0.0

    # stop time of the transient, for the fraction done
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9}
    stop = None
    for match in re.finditer(r"^\s*\.?tran\s+\S+\s+([-+.\deE]+)(meg|[fpnumkg])?", text, re.M | re.I):
        stop = float(match.group(1)) * units.get((match.group(2) or "").lower(), 1.0)
    reference = re.compile(r"Reference value\s*:\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)")
    started = time.time()
    state = {"next": 0.1, "tail": ""}

    def report(chunk):
        # ngspice ends each report with a carriage return, so a chunk may cut one
        found = reference.findall(state["tail"] + chunk)
        state["tail"] = chunk[-80:]
        if not found:
            return
        now = float(found[-1])
        minutes = (time.time() - started) / 60
        if minutes * 60 < quiet_s:
            return
        if stop is None:
            print(f"{title}: reference value {now:.4g}, {minutes:.1f} min", file=sys.stderr, flush=True)
        elif now >= state["next"] * stop:
            done = now / stop
            state["next"] = (int(done * 10) + 1) / 10
            left = minutes * (1 - done) / max(done, 1e-9)
            print(f"{title}: {now * 1e9:.2f} of {stop * 1e9:.2f} ns ({done * 100:.0f} %), "
                  f"{minutes:.1f} min, about {left:.1f} min to go", file=sys.stderr, flush=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    except FileNotFoundError as err:
        raise SimError("ngspice is not on PATH") from err

    # stderr drains in its own thread so that neither pipe fills
    errors = []
    drain = threading.Thread(target=lambda: errors.append(proc.stderr.read()), daemon=True)
    drain.start()
    expired = threading.Event()

    def kill():
        expired.set()
        proc.kill()

    timer = threading.Timer(timeout, kill)
    timer.start()
    output = []
    try:
        while True:
            chunk = os.read(proc.stdout.fileno(), 65536)
            if not chunk:
                break
            output.append(chunk)
            if progress:
                report(chunk.decode(errors="replace"))
        proc.wait()
        drain.join()
    finally:
        timer.cancel()
    if expired.is_set():
        raise SimError(f"{deck}: no result after {timeout} s")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    stdout = b"".join(output).decode(errors="replace")
    stderr = b"".join(errors).decode(errors="replace")
    log.write_text(stdout + stderr)
    check_log(log.read_text(), deck, proc.returncode, may_fail)
    values = parse_values(stdout)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if progress and time.time() - started >= quiet_s:
        print(f"{title}: done, {cpu:.0f} CPU s, {(time.time() - started) / 60:.1f} min", file=sys.stderr, flush=True)
    return Result(deck, log, values, cpu)


def check_log(text, deck, returncode=0, may_fail=()):
    if returncode != 0:
        raise SimError(f"{deck}: ngspice exit code {returncode}")
    if DONE not in text:
        raise SimError(f"{deck}: run did not complete")
    for line in text.splitlines():
        low = line.lower()
        if "failed" in low and "meas" in low:
            if not any(name in line for name in may_fail):
                raise SimError(f"{deck}: {line.strip()}")
            continue
        for word in FATAL:
            if word in low:
                raise SimError(f"{deck}: {line.strip()}")


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wave(path):
    """Columns of a wrdata file with one time scale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"missing waveform {path}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimError(f"{path}: unreadable waveform")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}
