# ----------------------------------------------------------------------------
# test_tap_path.py : DAC tap trees cut to the selected path of a held code
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from nairn import spice
from nairn.blocks import tap_path

CASES = Path(__file__).parent / "cases"

# Line S of rdac64 at a few codes, worked out from the tree by hand: the
# switches that conduct from the selected tap to out, and each off switch
# beside the path with the tap its sibling branch passes at the code.
KNOWN = {
    0: ({"Nna6_0", "Npa6_0", "Nna5_0", "Npa5_0", "Nna4_0", "Nna3_0", "Nna2_0", "Nna1_0"},
        {"Npb6_0": 32, "Npb5_0": 16, "Npb4_0": 8, "Nnb3_0": 4, "Nnb2_0": 2, "Nnb1_0": 1}),
    7: ({"Nna6_0", "Npa6_0", "Nna5_0", "Npa5_0", "Nna4_0", "Nnb3_0", "Nnb2_1", "Nnb1_3"},
        {"Npb6_0": 39, "Npb5_0": 23, "Npb4_0": 15, "Nna3_0": 3, "Nna2_1": 5, "Nna1_3": 6}),
    8: ({"Nna6_0", "Npa6_0", "Nna5_0", "Npa5_0", "Npb4_0", "Npa3_1", "Npa2_2", "Npa1_4"},
        {"Npb6_0": 40, "Npb5_0": 24, "Nna4_0": 0, "Npb3_1": 12, "Npb2_2": 10, "Npb1_4": 9}),
    31: ({"Nna6_0", "Npa6_0", "Npb5_0", "Npb4_1", "Npb3_3", "Npb2_7", "Npb1_15"},
         {"Npb6_0": 63, "Nna5_0": 15, "Npa5_0": 15, "Npa4_1": 23, "Npa3_3": 27, "Npa2_7": 29, "Npa1_15": 30}),
    32: ({"Npb6_0", "Npa5_1", "Npa4_2", "Npa3_4", "Npa2_8", "Npa1_16"},
         {"Nna6_0": 0, "Npa6_0": 0, "Npb5_1": 48, "Npb4_2": 40, "Npb3_4": 36, "Npb2_8": 34, "Npb1_16": 33}),
    63: ({"Npb6_0", "Npb5_1", "Npb4_3", "Npb3_7", "Npb2_15", "Npb1_31"},
         {"Nna6_0": 31, "Npa6_0": 31, "Npa5_1": 47, "Npa4_3": 55, "Npa3_7": 59, "Npa2_15": 61, "Npa1_31": 62}),
}


@pytest.fixture(scope="module")
def tree():
    return tap_path.read_tree()


def subckt(text, name):
    """Device lines of one subckt in a written file: name -> (drain, gate, source, bulk, model)."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    assert match, f"no subckt {name}"
    devices, ports = {}, []
    for line in match.group(0).splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0] in (".subckt", "+"):
            ports += fields[2:] if fields[0] == ".subckt" else fields[1:]
        elif fields[0].startswith("N"):
            devices[fields[0]] = tuple(fields[1:6])
    return devices, ports


def written_line_s(tree, code):
    return subckt(tap_path.block_text("rdac64", {"code_s": code, "code_r": 32}, tree), "rdac64_tap_xsa")


@pytest.mark.parametrize("code", sorted(KNOWN))
def test_line_s_holds_the_path_and_the_off_switch_beside_each_node(tree, code):
    on, off = KNOWN[code]
    devices, ports = written_line_s(tree, code)
    assert set(devices) == on | set(off)
    assert tuple(ports) == tree.ports
    for name, tap in off.items():
        drain, gate, source, _, _ = devices[name]
        assert source == f"tap{tap}", name
        # an off switch's gate is the rail or the code port that holds it off
        held_off = 0 if name[1] == "n" else 1
        if gate.startswith("code"):
            assert (code >> int(gate[-1])) & 1 == held_off, name
        else:
            assert gate == ("vss" if held_off == 0 else "vdd"), name
    # the on switches run from the selected tap to out
    terminals = [t for name in on for t in (devices[name][0], devices[name][2])]
    taps = {t for t in terminals if t.startswith("tap")}
    assert taps == {f"tap{code}"}
    assert "out" in terminals


@pytest.mark.parametrize("code", sorted(KNOWN))
def test_gates_are_code_ports_or_the_rail_of_the_inverted_bit(tree, code):
    devices, _ = written_line_s(tree, code)
    source = {s.name: s for s in tree.switches}
    for name, (_, gate, _, _, _) in devices.items():
        original = source[name].gate
        bit = int(original[-1])
        if original.startswith("codeb"):
            assert gate == ("vss" if (code >> bit) & 1 else "vdd"), name
        else:
            assert gate == original, name


def test_every_code_cuts_to_its_path(tree):
    # the path nodes are n<k>_<code >> k> and out, and each off switch's far
    # end is the tap of the sibling branch at the lower code bits
    for code in range(64):
        kept, nodes = tap_path.cut(tree, code)
        assert nodes == ["out"] + [f"n{k}_{code >> k}" for k in range(5, 0, -1)]
        assert 13 <= len(kept) <= 14
        for item in kept:
            s = item.switch
            upper = max((s.drain, s.source), key=tap_path.level)
            lower = s.source if upper == s.drain else s.drain
            k = tap_path.level(upper)
            assert upper in nodes
            if item.on:
                assert lower == (f"tap{code}" if k == 1 else f"n{k - 1}_{code >> (k - 1)}")
            else:
                sibling = (code >> (k - 1)) ^ 1
                assert lower == f"tap{(sibling << (k - 1)) | (code & ((1 << (k - 1)) - 1))}"
        # one wire capacitor on each path node
        assert len(nodes) == 6


@pytest.mark.parametrize("code", [64, -1, 3.0, True, None, "7"])
def test_garbled_code_raises(tree, code):
    with pytest.raises(ValueError, match="tap code"):
        tap_path.cut(tree, code)
    with pytest.raises(ValueError, match="tap code"):
        tap_path.block_text("rdac64", {"code_s": code, "code_r": 0}, tree)
    with pytest.raises(ValueError, match="tap code"):
        tap_path.block_text("vref_dac", {"vref_code": code}, tree)


def test_missing_code_raises(tree):
    with pytest.raises(ValueError, match="tap code"):
        tap_path.block_text("rdac64", {"code_s": 5}, tree)


def test_block_files_keep_the_strings_and_ports(tree, tmp_path):
    written = tap_path.write(tmp_path, {"code_s": 28, "code_r": 30, "vref_code": 23}, tree)
    assert set(written) == {"rdac64", "vref_dac"}
    for block, resistors in (("rdac64", 65), ("vref_dac", 66)):
        text = written[block].read_text()
        source = (spice.LEVELS / f"{block}.sp").read_text()
        header = re.search(rf"^\.subckt {block} .*$", source, re.M).group(0)
        assert header in text
        strings = [line for line in text.splitlines() if re.match(r"^r(bot|top|\d+)\s", line)]
        assert len(strings) == resistors
        assert strings == [line for line in source.splitlines() if re.match(r"^r(bot|top|\d+)\s", line)]
        assert text.startswith("* ---")
        assert " rdac_tap" not in text.replace(" rdac_tap tree", "")
    vref, _ = subckt(written["vref_dac"].read_text(), "vref_dac_tap_xta")
    assert {"Npb1_11", "Npa1_11"} <= set(vref)
    line_r, _ = subckt(written["rdac64"].read_text(), "rdac64_tap_xra")
    assert {"Npb1_15", "Npa1_15"} <= set(line_r)


def test_every_device_line_says_why_it_is_there(tree):
    text = tap_path.block_text("vref_dac", {"vref_code": 0}, tree)
    body = re.search(r"^\.subckt vref_dac_tap_xta .*?^\.ends", text, re.M | re.S).group(0)
    for line in body.splitlines():
        if line[:1] in ("N", "C"):
            assert " ; " in line and len(line.split(" ; ")[1]) > 10, line


def test_levels_take_the_written_files(tmp_path):
    written = {"rdac64": tmp_path / "rdac64_path.sp"}
    levels = tap_path.levels(("channel1", "rdac64", "vernier_line"), written)
    assert levels == ("channel1", tmp_path / "rdac64_path.sp", "vernier_line")
    assert spice.level_path(levels[1]) == tmp_path / "rdac64_path.sp"
    assert spice.level_path("channel1") == spice.LEVELS / "channel1.sp"


def test_a_tree_that_reaches_two_taps_is_refused():
    # the case file has one leaf gate on code0 instead of codeb0
    tree = tap_path.read_tree(CASES / "rdac_tap_swapped.spice")
    bad = [code for code in range(64) if _fails(tree, code)]
    assert bad


def _fails(tree, code):
    try:
        tap_path.cut(tree, code)
    except ValueError:
        return True
    return False


def test_missing_netlist_raises():
    with pytest.raises(FileNotFoundError, match="make netlist"):
        tap_path.read_tree(CASES / "no_such_tree.spice")


def test_a_whole_tree_stays_beside_a_cut_one(tree):
    text = tap_path.block_text("rdac64", {"code_s": tap_path.WHOLE, "code_sb": 31, "code_r": 32}, tree)
    assert re.search(r"^xsa t0 .*", text, re.M)
    assert "rdac64_tap_xsa" not in text
    joined = " ".join(tap_path.statements(text))
    assert re.search(r"xsa t0 t1 .* csa5 outsa vdd vss rdac_tap", joined)
    assert re.search(r"xsb t0 t1 .* csb5 outsb vdd vss rdac64_tap_xsb", joined)
    assert re.search(r"xra t0 t1 .* cra5 outra vdd vss rdac64_tap_xra", joined)
    assert "xsa whole" in text and "xra code 32" in text and "xsb code 31" in text
    line_r, _ = subckt(text, "rdac64_tap_xra")
    assert len(line_r) < 20


def test_an_idle_tree_holds_its_own_code_or_its_driving_tree_s(tree):
    # tree B takes code_sb where it is given and code_s where it is not
    text = tap_path.block_text("rdac64", {"code_s": 31, "code_sb": 32, "code_r": 7}, tree)
    assert "xsa code 31" in text and "xsb code 32" in text
    assert "xra code 7" in text and "xrb code 7" in text
    line_sb, _ = subckt(text, "rdac64_tap_xsb")
    assert set(line_sb) == KNOWN[32][0] | set(KNOWN[32][1])
    vref = tap_path.block_text("vref_dac", {"vref_code": 23}, tree)
    assert "xta code 23" in vref and "xtb code 23" in vref
    with pytest.raises(ValueError, match="tap code"):
        tap_path.block_text("rdac64", {"code_s": 31, "code_sb": 64, "code_r": 7}, tree)


def test_every_tree_whole_is_refused(tree):
    with pytest.raises(ValueError, match="whole"):
        tap_path.block_text("vref_dac", {"vref_code": tap_path.WHOLE}, tree)
