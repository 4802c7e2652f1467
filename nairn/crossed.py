# ----------------------------------------------------------------------------
# crossed.py : blocks bench at the crossed corners
# ----------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .corners import CROSSINGS

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)

# figures shown, with the specification's limit where one binds
ROWS = (
    ("vernier_range_ps",      "Vernier range at the trim in use, ps",  ">= 90"),
    ("vernier_step_max_ps",   "Largest Vernier step, ps",              "<= 5"),
    ("vernier_reversals",     "Vernier reversals",                     "0"),
    ("vernier_trim",          "Trim in use",                           ""),
    ("slicer_resolve_ps",     "Slicer resolution of 15 mV, ps",        "<= 70"),
    ("pd_up_correct",         "Detector UP check",                     "1"),
    ("pd_down_correct",       "Detector DOWN check",                   "1"),
    ("pd_half_ui_ps",         "Detector half-UI delay, ps",            ""),
    ("pda_margin_mv",         "Peak-distortion voltage margin, mV",    ">= 80"),
    ("pda_margin_ui",         "Peak-distortion timing margin, UI",     ">= 0.15"),
    ("centre_error_ui",       "Centring at the trained codes, UI",     "<= 0.1"),
    ("cpu_seconds",           "Bench CPU, s",                          ""),
)


def figures(text):
    """name = number lines of a bench's output."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run_one(name, workroot, python=sys.executable):
    out = Path(workroot) / f"{name}.out"
    proc = subprocess.run([python, "-m", "nairn.bench", "blocks", "--corner", name,
                           "--workdir", str(Path(workroot) / name)],
                          capture_output=True, text=True)
    out.write_text(proc.stdout + proc.stderr)
    return name, proc.returncode


def outcome(text, returncode):
    """Figures of one run and its failure line, if it failed."""
    found = figures(text)
    if returncode == 0:
        return found, ""
    failed = [line for line in text.splitlines() if "failed" in line.lower()]
    return found, failed[-1].strip() if failed else f"exit code {returncode}"


def table(results):
    """reStructuredText of the figures at every crossing."""
    names = list(CROSSINGS)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit"]
    lines += [f"     - {name}" for name in names]
    for key, label, limit in ROWS:
        lines += [f"   * - {label}", f"     - {limit}"]
        for name in names:
            found, _ = results[name]
            lines.append(f"     - {found[key]:.4g}" if key in found else "     - not reached")
    lines += ["   * - Run", "     -"]
    for name in names:
        _, failure = results[name]
        lines.append(f"     - failed: {failure}" if failure else "     - completed")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.crossed")
    parser.add_argument("--workdir", default="build/run/crossed")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", help="write the results table to this file")
    parser.add_argument("--read-only", action="store_true", help="tabulate earlier runs")
    args = parser.parse_args(argv)

    root = Path(args.workdir)
    root.mkdir(parents=True, exist_ok=True)
    if args.read_only:
        codes = {}
        for name in CROSSINGS:
            text = (root / f"{name}.out").read_text()
            codes[name] = 0 if re.search(r"^wall_seconds\s*=", text, re.M) else 1
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            codes = dict(pool.map(lambda name: run_one(name, root), CROSSINGS))
    results = {}
    for name in CROSSINGS:
        path = root / f"{name}.out"
        if not path.is_file():
            raise FileNotFoundError(f"no output of the run at {name}")
        results[name] = outcome(path.read_text(), codes[name])
        print(f"{name}: {'failed, ' + results[name][1] if results[name][1] else 'completed'}")
    text = table(results)
    if args.table:
        Path(args.table).write_text(text + "\n")
    print(text)
    return 0 if all(code == 0 for code in codes.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
