# ----------------------------------------------------------------------------
# test_rtl.py : lane logic elaborates in Yosys and Icarus, no latches
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "nairn" / "logic" / "loop_bench.sv"
TOP = "lane_logic"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on the PATH")
    return path


def test_reset_test_covers_every_output():
    from nairn.logic.runner import OUTPUTS

    text = (ROOT / "rtl" / f"{TOP}.sv").read_text()
    ports = set(re.findall(r"^\s*output\s+logic\s+(?:\[[^]]+\]\s+)?(\w+)", text, re.M))
    assert ports and ports == set(OUTPUTS)


def test_sources_present():
    assert len(SOURCES) >= 10, "rtl/ lost its blocks"
    assert TOP in {path.stem for path in SOURCES}


@pytest.fixture(scope="module")
def yosys_log(tmp_path_factory):
    # abc and the temporary files want a short TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    script = (f"read_slang {' '.join(str(path) for path in SOURCES)}; "
              f"hierarchy -check -top {TOP}; proc; opt; stat")
    run = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True,
                         env=env, timeout=600, cwd=tmp_path_factory.mktemp("yosys"))
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"Yosys failed:\n{log[-3000:]}"
    return log


def test_yosys_elaborates_without_error(yosys_log):
    errors = [line for line in yosys_log.splitlines() if re.search(r"\bERROR\b", line)]
    assert not errors, errors


def test_yosys_finds_no_latch(yosys_log):
    latches = [line for line in yosys_log.splitlines()
               if "Latch inferred" in line or re.search(r"\$_?dlatch", line)]
    assert not latches, latches


def test_yosys_keeps_the_loop(yosys_log):
    # a top that optimised away to nothing would also have no latch
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", yosys_log, re.M)
    assert cells and int(cells[-1]) > 200, "the top elaborated to almost nothing"
    assert re.search(r"\$adffe?\b", yosys_log), "no flops in the elaborated top"


def test_icarus_compiles_everything(tmp_path):
    out = tmp_path / "loop.vvp"
    run = subprocess.run([tool("iverilog"), "-g2012", "-o", str(out), *map(str, SOURCES), str(BENCH)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"Icarus failed:\n{run.stdout}{run.stderr}"
    assert out.is_file() and out.stat().st_size > 0
    warnings = [line for line in run.stderr.splitlines() if "error" in line.lower()]
    assert not warnings, warnings
