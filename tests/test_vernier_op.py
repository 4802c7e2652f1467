# ----------------------------------------------------------------------------
# test_vernier_op.py : operating points of rdac64 that start the Vernier curve
# ----------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from nairn import corners
from nairn.blocks import tap_path, vernier
from nairn.blocks.vernier import CODES, DacOp
from nairn.spice import SimError

VDD = 0.7
TAPS = 0.25 + 0.005 * np.arange(CODES)


def synthetic(s_off=None, r_off=None, taps=TAPS, line_r=32):
    """A DacOp of all codes whose outputs sit on their taps but for the
    offsets given as {code: volts} for line S and line R."""
    s_off, r_off = s_off or {}, r_off or {}
    levels, vctl_r, all_taps = {}, {}, {}
    for code in range(CODES):
        levels[code] = vernier.tree_levels(taps, code, VDD)
        levels[code]["out"] += s_off.get(code, 0.0)
        vctl_r[code] = taps[line_r] + r_off.get(code, 0.0)
        all_taps[code] = np.array(taps, dtype=float)
    return DacOp(levels, vctl_r, all_taps, line_r)


# ----------------------------------------------------------------------------
# Check of the outputs against their taps
# ----------------------------------------------------------------------------
def test_outputs_within_2_mv_of_their_taps_pass():
    # 1.9 mV either way on both lines, which a 1 mV limit would fail
    s_off = {code: 1.9e-3 * (-1) ** code for code in range(CODES)}
    r_off = {code: -1.9e-3 * (-1) ** code for code in range(CODES)}
    assert vernier.op_off_codes(synthetic(s_off, r_off)) == {}


@pytest.mark.parametrize("line", ["s", "r"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("code", [0, 17, 63])
def test_one_code_3_mv_off_fails_alone(line, sign, code):
    # 3 mV, which a 4 mV limit would pass
    shift = {code: sign * 3e-3}
    op = synthetic(shift, None) if line == "s" else synthetic(None, shift)
    off = vernier.op_off_codes(op)
    assert list(off) == [code]
    name, tap = ("vctl_s", code) if line == "s" else ("vctl_r", 32)
    assert off[code] == f"{name} {sign * 3:+.2f} mV from tap {tap}"


def test_line_r_is_held_to_its_own_tap_not_line_s_code():
    # line R sitting on line S's tap passes only where the two codes meet
    op = synthetic()
    op = DacOp(op.levels, {code: TAPS[code] for code in range(CODES)}, op.taps, 32)
    assert sorted(vernier.op_off_codes(op)) == [c for c in range(CODES) if abs(TAPS[c] - TAPS[32]) > 2e-3]


def test_string_that_does_not_rise_fails_every_code_without_raising():
    taps = TAPS.copy()
    taps[[20, 21]] = taps[[21, 20]]
    off = vernier.op_off_codes(synthetic(taps=taps))
    assert sorted(off) == list(range(CODES))
    assert all(why.startswith("string taps do not rise") for why in off.values())


def test_drops_are_tap_less_output():
    drops = vernier.op_drops(synthetic({5: 1e-3}, {6: -2e-3}))
    assert drops[5] == pytest.approx((-1e-3, 0.0))
    assert drops[6] == pytest.approx((0.0, 2e-3))


# ----------------------------------------------------------------------------
# Off codes in the rows
# ----------------------------------------------------------------------------
def test_off_code_stands_at_its_window_and_counts_out():
    rise, fall = np.linspace(0.0, 180.0, CODES), np.linspace(0.0, 170.0, CODES)
    bound = np.full(CODES, 400.0)
    figures = vernier.edge_figures(rise, fall, bound, bound, off=[40])
    assert figures["vernier_codes"] == CODES - 1
    assert figures["vernier_tree_off_codes"] == 1
    assert figures["vernier_edges_lost"] == 0
    # code 40 reads its 400 ps window, so the step into it is the largest
    assert figures["vernier_step_max_ps"] == pytest.approx(400.0 - 170.0 * 39 / 63)
    assert figures["vernier_reversals"] == 1
    whole = vernier.edge_figures(rise, fall, bound, bound)
    assert whole["vernier_codes"] == CODES and whole["vernier_tree_off_codes"] == 0


# ----------------------------------------------------------------------------
# Levels that start the tree
# ----------------------------------------------------------------------------
def test_force_sources_take_the_op_levels_as_read():
    per_code = [vernier.tree_levels(TAPS, code, VDD) for code in range(3)]
    # a broken node and an output off its tap are forced where they settle
    per_code[1]["n5_0"] = 0.123
    per_code[1]["out"] += 4e-3
    text = vernier.force_sources([0.0, 1.0e-9, 1.5e-9], 0.8e-9, per_code, VDD)
    k = list(per_code[0]).index("n5_0")
    assert f"Sf{k} xdac.xsa.n5_0 vf{k} fctl 0 swforce" in text
    source = next(line for line in text.splitlines() if line.startswith(f"Vf{k} "))
    assert " 0.12300)" in source or " 0.12300 " in source
    step = next(line for line in text.splitlines() if line.startswith("Vstep "))
    for value in (TAPS[1] - TAPS[0] + 4e-3, TAPS[2] - TAPS[1] - 4e-3):
        assert f"{value:.5f}" in step
    with pytest.raises(ValueError, match="levels for"):
        vernier.force_sources([0.0, 1.0e-9], 0.8e-9, per_code, VDD)


def test_trim_points_hold_their_switches_longer():
    assert vernier.FORCE_TRIM == pytest.approx(150e-12)
    changes = [0.0, 1.0e-9, 2.0e-9]
    text = vernier.force_sources(changes, 0.8e-9, [vernier.tree_levels(TAPS, c, VDD) for c in range(3)], VDD,
                                 hold=vernier.FORCE_TRIM)
    line = next(line for line in text.splitlines() if line.startswith("Vfctl "))
    words = line[line.index("(") + 1:-1].split()
    times = np.array([float(w[:-1]) * 1e-12 for w in words[0::2]])
    levels = np.array([float(w) for w in words[1::2]])
    for change in changes[1:]:
        # closed through 0.9 of the hold, open 5 ps after it
        assert np.interp(change + 135e-12, times, levels) == pytest.approx(VDD)
        assert np.interp(change + 155e-12, times, levels) == pytest.approx(0.0)


# ----------------------------------------------------------------------------
# Printed operating points
# ----------------------------------------------------------------------------
NAMES = ["v(vctl)", "v(vctl_r)", "v(xdac.t5)"]


def printed(blocks):
    lines = ["Doing analysis at TEMP = 25.000000", "v(vctl) = 9.9e-01"]
    for code, values in blocks:
        lines += ["No. of Data Rows : 1", f"{vernier.OP_MARK} {code}"]
        lines += [f"{name} = {value:.12e}" for name, value in zip(NAMES, values)]
    return "\n".join(lines + ["nairn_run_complete"])


@pytest.mark.parametrize("codes", [(31, 32), (32, 31)])
def test_printed_op_reads_each_code_in_either_order(codes):
    text = printed([(c, (0.3 + c * 1e-3, 0.5, 0.2)) for c in codes])
    read = vernier.read_op(text, list(codes), NAMES)
    for c in codes:
        assert read[c]["v(vctl)"] == pytest.approx(0.3 + c * 1e-3)
        assert read[c]["v(vctl_r)"] == pytest.approx(0.5)


@pytest.mark.parametrize("garble, match", [
    (lambda t: t.replace("v(vctl_r) = 5.000000000000e-01", "v(vctl_r) = 5.0e-01x", 1), "not a number"),
    (lambda t: t.replace("v(vctl_r) = 5.000000000000e-01", "v(vctl_r) = ", 1), "not a number"),
    (lambda t: t.replace("v(xdac.t5) = 2.000000000000e-01\n", "", 1), "lacks 1 of 3 values, v\\(xdac.t5\\)"),
    (lambda t: t.replace(f"{vernier.OP_MARK} 32", f"{vernier.OP_MARK} 31"), "printed twice"),
    (lambda t: t.replace(f"{vernier.OP_MARK} 32", f"{vernier.OP_MARK} 3two"), "garbled"),
    (lambda t: t.split(f"{vernier.OP_MARK} 32")[0], "codes \\[31\\], not \\[31, 32\\]"),
    (lambda t: t.replace("v(vctl) = 3.310000000000e-01", "v(vctl) = nan", 1), "not finite"),
])
def test_garbled_or_missing_op_output_raises(garble, match):
    text = garble(printed([(31, (0.331, 0.5, 0.2)), (32, (0.332, 0.5, 0.2))]))
    with pytest.raises(SimError, match=match):
        vernier.read_op(text, [31, 32], NAMES)


# ----------------------------------------------------------------------------
# Real tree with one switch open, through ngspice
# ----------------------------------------------------------------------------
OPEN = "Npb3_1"      # n3_1 from n2_3: codes 12 to 15
RUN_CODES = (11, 12, 15, 16)


def test_open_switch_flags_the_codes_whose_path_uses_it(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the tree cannot be checked")
    lines = tap_path.NETLIST.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(OPEN + " ")]
    assert len(kept) == len(lines) - 1, f"no switch {OPEN} in {tap_path.NETLIST}"
    broken = tmp_path / "rdac_tap_open.spice"
    broken.write_text("\n".join(kept) + "\n")
    # the codes that need the switch, from the whole tree
    tree = tap_path.read_tree()
    switch = next(s for s in tree.switches if s.name == OPEN)
    expected = [code for code in RUN_CODES if tap_path.conducts(switch, code)
                and {switch.drain, switch.source} <= tap_path.joined(tree.switches, code, tap_path.TOP)]
    assert expected == [12, 15]

    corner = corners.local("tt", tmp_path, cells=["rdac_tap"])
    corner.netlist.write_text(f'* cells\n.include "{broken}"\n')
    op = vernier.dac_op_levels(corner, RUN_CODES)
    off = vernier.op_off_codes(op)
    assert sorted(off) == expected
    assert all(why.startswith("vctl_s") for why in off.values())
    # the good codes sit on their taps, and the forced start reads the
    # broken node where it settles, not at its tap
    for code in (11, 16):
        assert abs(op.levels[code]["out"] - op.taps[code][code]) < 0.2e-3
    assert abs(op.levels[12]["n3_1"] - op.taps[12][12]) > 2e-3
    assert op.cpu_s < 20


# ----------------------------------------------------------------------------
# Record of line R's cut tree in the curve deck
# ----------------------------------------------------------------------------
def test_line_r_cut_moves_the_curve_by_less_than_a_tenth_of_a_ps():
    record = json.loads((Path(__file__).parent / "cases" / "vernier_line_r_cut_tt.json").read_text())
    function = record["generator"].rsplit(".", 1)[1]
    assert callable(getattr(vernier, function))
    assert (record["corner"], record["kind"]) == ("tt", "schematic")
    figures = record["figures"]
    for edge in ("rise", "fall"):
        assert 0 <= figures[f"{edge}_difference_max_ps"] < 0.1
        assert figures[f"{edge}_range_cut_ps"] > 150
    assert figures["cut_cpu_s"] < figures["whole_cpu_s"]
