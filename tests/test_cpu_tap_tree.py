# ----------------------------------------------------------------------------
# test_cpu_tap_tree.py : every code of rdac_tap reaches its own tap
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "build" / "netlist" / "rdac_tap.spice"


def switches(path):
    """(kind, a, gate, b) of every pass device; the code inverters are left out."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing {path}; run make netlist")
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("N"):
            continue
        if len(fields) < 6:
            raise ValueError(f"{path}: short device line {line!r}")
        name, drain, gate, source, _, model = fields[:6]
        if re.fullmatch(r"codeb\d", drain):
            continue
        found.append((model[0], drain, gate, source))
    if not found:
        raise ValueError(f"{path}: no devices")
    return found


def selected(devices, code):
    """Taps that conduct to out at one code, with the kinds of the switches passed."""
    level = {}
    for bit in range(6):
        level[f"code{bit}"] = (code >> bit) & 1
        level[f"codeb{bit}"] = 1 - level[f"code{bit}"]
    edges = {}
    for kind, a, gate, b in devices:
        if gate not in level:
            raise ValueError(f"switch gate {gate} is not a code line")
        on = level[gate] == 1 if kind == "n" else level[gate] == 0
        if on:
            edges.setdefault(a, []).append((b, kind))
            edges.setdefault(b, []).append((a, kind))
    reached, kinds, todo = {"out"}, {"out": set()}, ["out"]
    while todo:
        node = todo.pop()
        for other, kind in edges.get(node, []):
            if other not in reached:
                reached.add(other)
                kinds[other] = kinds[node] | {kind}
                todo.append(other)
    return {int(n[3:]): kinds[n] for n in reached if re.fullmatch(r"tap\d+", n)}


def check_tree(path):
    devices = switches(path)
    for code in range(64):
        taps = selected(devices, code)
        if list(taps) != [code]:
            raise AssertionError(f"code {code} reaches taps {sorted(taps)}")
    return devices


def test_every_code_reaches_only_its_tap():
    devices = check_tree(NETLIST)
    assert len(devices) <= 130


def test_low_taps_use_nmos_and_high_taps_pmos():
    # below 0.5 vdd in both DACs an nmos has the gate drive, above it a pmos
    devices = switches(NETLIST)
    for code in range(64):
        kinds = {kind for kind, a, _, b in devices if f"tap{code}" in (a, b)}
        assert kinds == ({"n"} if code < 8 else {"p"}), code


def test_swapped_gate_is_caught():
    # the case file has one leaf gate on code0 instead of codeb0
    with pytest.raises(AssertionError, match="code"):
        check_tree(CASES / "rdac_tap_swapped.spice")


def test_missing_netlist_raises():
    with pytest.raises(FileNotFoundError, match="make netlist"):
        switches(CASES / "no_such_tree.spice")
