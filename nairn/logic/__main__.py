# ----------------------------------------------------------------------------
# __main__.py : every logic bench case and the reset test
# ----------------------------------------------------------------------------
import argparse
import shutil
import sys
from pathlib import Path

from ..cputime import process_cpu_seconds
from ..model.params import ParamError, load
from .cases import all_cases
from .runner import TOP, LogicError, build, default_workdir, run_unit, simulate


def frozen_sets(jobs, folder):
    """Copy every set a job names into the run, so a set rewritten meanwhile cannot mix."""
    folder.mkdir(parents=True, exist_ok=True)
    copied = set()
    for job in jobs:
        for key in ("params", "move_to"):
            if job.get(key):
                source = Path(job[key])
                copy = folder / source.name
                if source not in copied:
                    shutil.copyfile(source, copy)
                    load(copy)
                    copied.add(source)
                job[key] = str(copy)


def run(workdir):
    cases = all_cases()
    jobs = [job for case in cases for job in case.jobs]
    frozen_sets(jobs, workdir / "sets")

    # cases, one simulation
    bench = build(workdir / "bench")
    results = simulate(bench, workdir / "bench", "run_jobs", jobs)
    if len(results) != len(jobs):
        raise LogicError(f"{len(results)} results for {len(jobs)} trainings")
    never = [(result["name"], job.get("word_limit", 12000)) for result, job in zip(results, jobs)
             if not result["ended"]]
    if never:
        name, limit = never[0]
        raise LogicError(f"training '{name}' never ended within {limit} words")
    by_name = dict(zip((job["name"] for job in jobs), results))
    for case in cases:
        case.results = [by_name[job["name"]] for job in case.jobs]

    # block tests, a failed assertion being a listed miss
    for case in cases:
        for top, testcase, *module in case.units:
            try:
                run_unit(workdir / "units", top, testcase, *module)
                case.results.append({"name": testcase})
            except LogicError as err:
                if "failed:" not in str(err):
                    raise
                case.results.append({"name": testcase, "failure": str(err)})
    for case in cases:
        case.judge(case)

    # reset test on the top itself
    reset = build(workdir / "reset", top=TOP)
    found = simulate(reset, workdir / "reset", "reset_outputs", top=TOP)
    return cases, by_name, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nairn.logic")
    parser.add_argument("--workdir", default=str(default_workdir("logic")))
    args = parser.parse_args(argv)
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        cases, results, reset = run(workdir)
    except (LogicError, ParamError, ValueError, RuntimeError) as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1

    # case lines
    for case in cases:
        print(f"case {'pass' if case.passed else 'MISS'}: {case.name}: {case.detail}")
    misses = [case.name for case in cases if not case.passed]
    for name in misses:
        print(f"miss: {name}")

    # trained codes at each set
    for name, result in results.items():
        if (name.endswith("skew 0/16 UI") or " to " in name) and result["ended"]:
            registers = result["registers"]
            print(f"trained {name}: C {registers['code_c']} offset {registers['offset']} "
                  f"S {registers['code_s']} trim {registers['trim']} VREF {registers['vref_code']} "
                  f"slips {registers['slips']} time {registers['train_words'] * 1.334 / 1000:.2f} us "
                  f"model C_eye {result.get('model_eye_code')}")

    # wake of each set
    for name, result in results.items():
        if name.endswith(" wake") and result.get("idles"):
            cycle = result["idles"][0]
            print(f"wake {name[:-5]}: {cycle['wake_words']} word clocks, done {cycle['wake_done']}, "
                  f"timed out {cycle['wake_timed_out']}, marker rotated {cycle['wake_misaligned']}, "
                  f"Vernier restart settling {'recorded' if cycle['restart_record'] else 'not recorded, taken as zero'}")

    skew = next(case for case in cases if case.name.startswith("skew beyond"))
    unknown_outputs = sorted({entry.split(" ")[0] for entry in reset["unknown"]})
    print(f"failures = {len(misses)}")
    print(f"cases = {len(cases)}")
    print(f"skew_timeout_flagged = {int(skew.results[0]['flags']['skew_window'])}")
    print(f"reset_unknown_outputs = {len(unknown_outputs)}")
    print(f"reset_outputs_checked = {len(reset['outputs'])}")
    print(f"cpu_seconds = {process_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
