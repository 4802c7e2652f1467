# ----------------------------------------------------------------------------
# cputime.py : CPU seconds of every sign-off bench run
# ----------------------------------------------------------------------------
import re
import resource
import sys
from pathlib import Path

BUDGET_S = 13000.0
FIGURE = re.compile(r"^(cpu_seconds|cpu_s_per_bit|prbs_bits)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def process_cpu_seconds():
    """CPU seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def table(run_dir):
    """(bench, run, CPU s, CPU s a bit) of every bench run, the faults' reruns too."""
    run_dir = Path(run_dir)
    logs = sorted(run_dir.glob("spec/*/*/command.log"))
    if not logs:
        raise ValueError(f"no bench logs under {run_dir}/spec")
    # a fault reruns its row's bench in a patched copy, under faults/NAME/run
    faults = sorted(run_dir.glob("faults/*/run/spec/*/*/command.log"))
    rows = []
    for log in logs + faults:
        found = dict(FIGURE.findall(log.read_text(errors="replace")))
        if "cpu_seconds" not in found:
            raise ValueError(f"{log}: no cpu_seconds line (the run failed or was cut short)")
        run = log.parent.name
        if log in faults:
            run = f"{run} fault {log.parents[4].name}"
        rows.append((log.parent.parent.name, run, float(found["cpu_seconds"]), found.get("cpu_s_per_bit")))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nairn.cputime build/signoff/lane-STAGE", file=sys.stderr)
        return 2
    try:
        rows = table(argv[0])
    except ValueError as err:
        print(f"cputime: {err}", file=sys.stderr)
        return 1
    print(f"{'bench':8} {'run':34} {'cpu s':>9} {'cpu s/bit':>10}")
    for bench, run, cpu, per_bit in rows:
        print(f"{bench:8} {run:34} {cpu:9.1f} {per_bit or '':>10}")
    total = sum(r[2] for r in rows)
    print(f"{'total':43} {total:9.1f}")
    print(f"budget {BUDGET_S:.0f} CPU s: {'within' if total <= BUDGET_S else 'OVER by ' + format(total - BUDGET_S, '.0f') + ' s'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
