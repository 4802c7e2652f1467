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


def deck_text(corner, title, body, control, levels=()):
    lines = [
        f"* {title}",
        ".param wire_scale=1",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
    ]
    lines += [f'.include "{LEVELS / (lvl + ".sp")}"' for lvl in levels]
    lines += [body.strip(), "", ".control",
              f"pre_osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              control.strip(), f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, title, body, control="run", levels=(), timeout=3600, may_fail=()):
    """Run one deck in the corner's folder and return its printed values."""
    deck = Path(corner.workdir) / f"{title}.sp"
    log = deck.with_suffix(".log")
    deck.write_text(deck_text(corner, title, body, control, levels))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as err:
        raise SimError("ngspice is not on PATH") from err
    except subprocess.TimeoutExpired as err:
        raise SimError(f"{deck}: no result after {timeout} s") from err
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(proc.stdout + proc.stderr)
    check_log(log.read_text(), deck, proc.returncode, may_fail)
    values = parse_values(proc.stdout)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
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
