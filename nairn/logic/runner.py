# ----------------------------------------------------------------------------
# runner.py : Icarus build and cocotb runs of the loop logic
# ----------------------------------------------------------------------------
import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TOP = "lane_logic"
PERIOD_PS = 1334
WORD_NS = PERIOD_PS / 1000.0
BENCH_TOP = "loop_bench"
BENCH_WRAPPER = Path(__file__).with_name("loop_bench.sv")
CASES = ROOT / "tests" / "cases"
REGISTERS = 128

# every output port of the top, for the reset test
OUTPUTS = ("rx_data", "rx_valid", "tx_half", "flag_clr", "stb_toggle", "stb_park", "dq_park", "stb_en",
           "rx_reset", "code_r_a", "code_r_b", "code_r_sel", "code_s_a", "code_s_b", "code_s_sel", "trim",
           "vref_code_a", "vref_code_b", "vref_code_sel", "reg_read_data", "trained", "train_fail",
           "track_flag", "idle", "wake_fail")


class LogicError(RuntimeError):
    pass


def default_workdir(name):
    """Folder of a run, under the sign-off run's own folder where there is one."""
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / name if base else ROOT / "build" / name


def sources(rtl=RTL):
    """SystemVerilog sources of the logic, from rtl/ or a copy of it."""
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise LogicError(f"no SystemVerilog sources under {rtl}")
    return files


def parameter_set(corner):
    """Generated set of a corner where it exists, else the hand-written one."""
    for path in (CASES / f"model_{corner}.json", CASES / f"logic_{corner}.json"):
        if path.is_file():
            return path
    raise LogicError(f"no parameter set for {corner} under {CASES}")


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def build(workdir, top=BENCH_TOP, always=True, rtl=RTL):
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        extra = [BENCH_WRAPPER] if top == BENCH_TOP else []
        runner.build(sources=sources(rtl) + extra, hdl_toplevel=top, build_args=["-g2012"],
                     timescale=("1ps", "1ps"), build_dir=workdir / "sim_build",
                     always=always, log_file=workdir / "build.log")
    except (SystemExit, Exception) as err:
        raise LogicError(f"Icarus build failed ({err}); see {workdir / 'build.log'}") from err
    return runner


def simulate(runner, workdir, testcase, jobs=None, top=BENCH_TOP):
    """Run one cocotb test of nairn.logic.bench and return its results file."""
    workdir = Path(workdir).resolve()
    jobs_file = workdir / f"{testcase}_jobs.json"
    results_file = workdir / f"{testcase}_results.json"
    xml_file = workdir / f"{testcase}.xml"
    for stale in (results_file, xml_file):
        stale.unlink(missing_ok=True)
    jobs_file.write_text(json.dumps(jobs or []))
    env = {
        "NAIRN_LOGIC_JOBS": str(jobs_file),
        "NAIRN_LOGIC_RESULTS": str(results_file),
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
    }
    try:
        runner.test(test_module="nairn.logic.bench", hdl_toplevel=top, testcase=testcase,
                    extra_env=env, build_dir=workdir / "sim_build", test_dir=workdir,
                    results_xml=str(xml_file), log_file=workdir / f"{testcase}.log")
    except (SystemExit, Exception) as err:
        failures = failed_tests(xml_file) if xml_file.is_file() else []
        reason = f"failed: {failures[0]}" if failures else f"crashed ({err})"
        raise LogicError(f"cocotb run {testcase} {reason}; see {workdir / (testcase + '.log')}") from err
    failures = failed_tests(xml_file)
    if failures:
        raise LogicError(f"cocotb test {testcase} failed: {failures[0]}; see {workdir / (testcase + '.log')}")
    if not results_file.is_file():
        raise LogicError(f"cocotb run {testcase} left no results; see {workdir / (testcase + '.log')}")
    return json.loads(results_file.read_text())


def failed_tests(xml_file):
    if not Path(xml_file).is_file():
        raise LogicError(f"cocotb wrote no results file {xml_file}")
    tree = ElementTree.parse(xml_file)
    cases = list(tree.iter("testcase"))
    if not cases:
        raise LogicError(f"{xml_file} holds no test")
    out = []
    for case in cases:
        for bad in list(case.iter("failure")) + list(case.iter("error")):
            out.append(f"{case.get('name')}: {bad.get('message') or bad.text or 'failed'}")
    return out


def run_unit(workdir, top, testcase, module="nairn.logic.units", rtl=RTL):
    """Known-answer test of one block in a cocotb module; LogicError on a failure.

    rtl is the folder of sources, rtl/ itself or a copy of it.
    """
    workdir = Path(workdir).resolve() / top
    runner = build(workdir, top=top, rtl=rtl)
    xml_file = workdir / f"{testcase}.xml"
    xml_file.unlink(missing_ok=True)
    env = {"PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    try:
        runner.test(test_module=module, hdl_toplevel=top, testcase=testcase, extra_env=env,
                    build_dir=workdir / "sim_build", test_dir=workdir, results_xml=str(xml_file),
                    log_file=workdir / f"{testcase}.log")
    except (SystemExit, Exception) as err:
        failures = failed_tests(xml_file) if xml_file.is_file() else []
        reason = f"failed: {failures[0]}" if failures else f"crashed ({err})"
        raise LogicError(f"cocotb run {testcase} {reason}; see {workdir / (testcase + '.log')}") from err
    failures = failed_tests(xml_file)
    if failures:
        raise LogicError(f"{failures[0]}; see {workdir / (testcase + '.log')}")
