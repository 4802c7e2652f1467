# ----------------------------------------------------------------------------
# flow.py : lane logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .cputime import process_cpu_seconds

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = "lane_logic"
CORNERS = ("slow", "fast")
FLOW_LOG_TAIL = 30


class FlowError(RuntimeError):
    pass


def default_workdir():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "flow" if base else ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts (no Makefile there)")
    return Path(home)


def threshold_flavour(config=CONFIG):
    """The cells' threshold flavour that the flow settings choose."""
    found = re.search(r"^export\s+ASAP7_USE_VT\s*\??=\s*(\w+)", Path(config).read_text(), re.M)
    if not found:
        raise FlowError(f"{config} sets no ASAP7_USE_VT")
    return found.group(1)


def folders(work):
    return {kind: work / kind / "asap7" / DESIGN / "base" for kind in ("results", "reports", "logs")}


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def route_violations(text):
    """Markers in a detailed-route DRC report, one 'violation type' line each."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def clock_period_ns(sdc_text, clock="clk"):
    """Period of one clock in a written SDC, ps in, ns out."""
    for line in sdc_text.splitlines():
        if line.lstrip().startswith("create_clock") and re.search(rf"-name\s+{clock}\b", line):
            found = re.search(r"-period\s+([0-9.eE+-]+)", line)
            if found:
                return float(found.group(1)) / 1000.0
    raise FlowError(f"no create_clock of {clock} with a period in the SDC")


def derate_pct(sdc_text):
    """Smaller of the early and late derates, in percent from one."""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        value = float(words[-1])
        for edge in ("early", "late"):
            if f"-{edge}" in words:
                found[edge] = abs(value - 1.0) * 100.0
        if "-early" not in words and "-late" not in words:
            found["early"] = found["late"] = abs(value - 1.0) * 100.0
    if set(found) != {"early", "late"}:
        raise FlowError(f"the SDC sets no early and late derate (found {sorted(found) or 'none'})")
    return min(found.values())


SLACK_LINE = re.compile(r"^nairn (setup|hold) slack (-?[0-9.eE+-]+|INF)$", re.M)


# Every DAC code port of lane_logic, 41 in all: the two tap trees of line R,
# line S and VREF (6 bits each), the select of each output's mux, and the
# two trim bits. A step of a line or of VREF now lands on its sel edge, so
# the sel ports are the ones whose arrival matters most; the idle tree's
# bits only need to settle within their word, before the swap a word later.
# The SDC still holds every port to the same window, so all count.
DAC_OUTPUTS = ("code_r", "code_s", "vref_code")
DAC_TREES = ("a", "b")
DAC_BITS = 6
TRIM_BITS = 2
CODE_PORTS = tuple([f"{output}_{tree}[{bit}]" for output in DAC_OUTPUTS for tree in DAC_TREES
                    for bit in range(DAC_BITS)]
                   + [f"{output}_sel" for output in DAC_OUTPUTS]
                   + [f"trim[{bit}]" for bit in range(TRIM_BITS)])
ARRIVAL_LINE = re.compile(r"^(\S+) \(output\)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((?:MET|VIOLATED)\)$",
                          re.M)
MISSING_SHOWN = 6


def code_arrivals(table, kind):
    """Arrival (ps) of every code port in one table; FlowError naming the ports it lacks."""
    found = {port: float(actual) for port, _, actual, _ in ARRIVAL_LINE.findall(table) if port in CODE_PORTS}
    missing = [port for port in CODE_PORTS if port not in found]
    if missing:
        shown = ", ".join(missing[:MISSING_SHOWN]) + (", ..." if len(missing) > MISSING_SHOWN else "")
        raise FlowError(f"{len(missing)} of the {len(CODE_PORTS)} code ports have no {kind} arrival "
                        f"in the report: {shown}")
    return found


def code_skew_ps(text):
    """Latest late arrival less earliest early arrival over the DAC code ports."""
    try:
        late = text[text.index("nairn code arrivals max"):text.index("nairn code arrivals min")]
        early = text[text.index("nairn code arrivals min"):text.index("nairn code arrivals end")]
    except ValueError as err:
        raise FlowError("the report has no code arrival tables") from err
    return max(code_arrivals(late, "late").values()) - min(code_arrivals(early, "early").values())


def slacks(text):
    """Worst setup and hold slack (ns) printed by report.tcl; ps in."""
    found = dict(SLACK_LINE.findall(text))
    if set(found) != {"setup", "hold"}:
        raise FlowError(f"report gave {sorted(found) or 'no'} slack lines, not setup and hold")
    out = {}
    for kind, value in found.items():
        if value == "INF":
            raise FlowError(f"no constrained {kind} path (slack INF)")
        out[kind] = float(value) / 1000.0
    return out


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# make target of each stage: the whole flow, or up to global routing
TARGETS = {"final": "finish", "grt": "grt"}


def run_flow(work, jobs, stage):
    env = dict(os.environ, TMPDIR="/tmp", NAIRN_ROOT=str(ROOT))
    log = work / "flow.log"
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home()}", f"NUM_CORES={jobs}", TARGETS[stage]]
    with log.open("w") as out:
        status = subprocess.run(command, cwd=flow_home(), env=env, stdout=out, stderr=subprocess.STDOUT)
    if status.returncode:
        tail = log.read_text(errors="replace").splitlines()[-FLOW_LOG_TAIL:]
        raise FlowError(f"the flow stopped with exit {status.returncode}; end of {log}:\n" + "\n".join(tail))


def report_corner(work, corner, stage):
    places = folders(work)
    env = dict(os.environ, TMPDIR="/tmp", NAIRN_CORNER=corner, NAIRN_STAGE=stage, NAIRN_VT=threshold_flavour(),
               NAIRN_RESULTS=str(places["results"]), NAIRN_PLATFORM=str(flow_home() / "platforms" / "asap7"))
    log = work / f"report_{corner}.log"
    with log.open("w") as out:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(REPORT)],
                                env=env, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if status.returncode:
        raise FlowError(f"timing report at the {corner} corner stopped with exit {status.returncode}; see {log}")
    return dict(slacks(text), code_skew=code_skew_ps(text))


def layout_png(gds, png):
    if not gds.is_file():
        raise FlowError(f"no {gds} for the layout picture")
    png.parent.mkdir(parents=True, exist_ok=True)
    status = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}",
                             "-r", str(ROOT / "flow" / "layout_png.py")], capture_output=True, text=True)
    if status.returncode or not png.is_file():
        raise FlowError(f"KLayout drew no {png}: {status.stderr[-500:]}")


def figures(work, reported, stage):
    """Figures of a run; detailed-route violations only where the whole flow ran."""
    places = folders(work)
    sdc = places["results"] / ("6_final.sdc" if stage == "final" else "5_1_grt.sdc")
    if not sdc.is_file():
        raise FlowError(f"the flow left no {sdc}")
    sdc_text = sdc.read_text()
    out = {}
    if stage == "final":
        drc = places["reports"] / "5_route_drc.rpt"
        if not drc.is_file():
            raise FlowError(f"the flow left no {drc}")
        out["route_violations"] = route_violations(drc.read_text(errors="replace"))
    out["clock_period_ns"] = clock_period_ns(sdc_text)
    out["derate_pct"] = derate_pct(sdc_text)
    for corner in CORNERS:
        out[f"setup_slack_{corner}_ns"] = reported[corner]["setup"]
        out[f"hold_slack_{corner}_ns"] = reported[corner]["hold"]
    for corner in CORNERS:
        out[f"code_skew_{corner}_ps"] = reported[corner]["code_skew"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nairn.flow")
    parser.add_argument("--workdir", default=str(default_workdir()))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--stage", choices=sorted(TARGETS), default="grt",
                        help="grt: up to global routing, timed on estimated parasitics; "
                             "final: the whole flow, timed on extracted parasitics")
    parser.add_argument("--plot", help="PNG of the routed layout (whole flow only)")
    args = parser.parse_args(argv)
    if args.plot and args.stage != "final":
        parser.error("--plot needs --stage final")
    work = Path(args.workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work, args.jobs, args.stage)
        reported = {corner: report_corner(work, corner, args.stage) for corner in CORNERS}
        out = figures(work, reported, args.stage)
        if args.plot:
            layout_png(folders(work)["results"] / "6_final.gds", Path(args.plot).resolve())
    except (FlowError, OSError, ValueError) as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    if args.stage == "grt":
        print("flow: stopped after global routing; slack on parasitics estimated from the routing guides, "
              "no detailed-route violations counted")
    for name, value in out.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_seconds = {process_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
