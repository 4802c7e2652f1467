# ----------------------------------------------------------------------------
# test_dac_ports.py : decks instantiate the double-buffered DACs by their ports
# ----------------------------------------------------------------------------
# rdac64 and vref_dac have two tap trees and a mux an output, and the levels
# above them carry the extra code ports. Each deck that instantiates one of
# them must give every port a net; ngspice would otherwise shift the nets
# along the ports and fail only at run time, or not at all.
from types import SimpleNamespace

import pytest

from nairn import lane, spice
from nairn.blocks import strobe_gate, strobe_path, tap_path, tap_path_check, vref_settle


def ports(level):
    """Port names of a level's subckt of the same name."""
    lines = tap_path.statements((spice.LEVELS / f"{level}.sp").read_text())
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", level]:
            return fields[2:]
    raise AssertionError(f"no .subckt {level} in {level}.sp")


def instance(text, name, level):
    """Nets of instance name of level in a deck."""
    found = [line.split() for line in tap_path.statements(text) if line.split()[:1] == [name]]
    assert len(found) == 1, f"{len(found)} instances {name}"
    fields = found[0]
    assert fields[-1] == level
    return fields[1:-1]


def named(level, nets):
    got = ports(level)
    assert len(nets) == len(got), f"{len(nets)} nets for the {len(got)} ports of {level}"
    return dict(zip(got, nets))


def held(nets, a, b, sel, prefix):
    """Both trees of an output on the same nets, sel at ground."""
    assert [nets[f"{a}{i}"] for i in range(6)] == [f"{prefix}{i}" for i in range(6)]
    assert [nets[f"{b}{i}"] for i in range(6)] == [f"{prefix}{i}" for i in range(6)]
    assert nets[sel] in ("0", "vss")


def test_lane_holds_every_dac_on_tree_a():
    body = lane.deck({"code_s": 30, "code_r": 20, "trim": 1, "vref_code": 40}, vref_v=0.34)[0]
    nets = named("lane_rx", instance(body, "xrx", "lane_rx"))
    held(nets, "csa", "csb", "ssel", "cs")
    held(nets, "cra", "crb", "rsel", "cr")
    held(nets, "va", "vb", "vsel", "vr")
    assert nets["trim1"] == "trim1" and nets["q7"] == "q7" and nets["vss"] == "0"


def test_lane_takes_the_nets_of_a_run_that_steps_the_codes():
    stepped = ("csa0 csa1 csa2 csa3 csa4 csa5 csb0 csb1 csb2 csb3 csb4 csb5 ssel "
               "cra0 cra1 cra2 cra3 cra4 cra5 crb0 crb1 crb2 crb3 crb4 crb5 rsel")
    body = lane.deck({"code_s": 30, "code_r": 20, "trim": 1, "vref_code": 40}, vref_v=0.34,
                     code_lines="* stepped", strobe_ports=stepped)[0]
    nets = named("lane_rx", instance(body, "xrx", "lane_rx"))
    assert all(nets[port] == port for port in stepped.split())
    with pytest.raises(ValueError, match="26 nets"):
        lane.deck({"code_s": 30, "code_r": 20, "trim": 1, "vref_code": 40}, vref_v=0.34,
                  strobe_ports="cs0 cs1")


def test_strobe_path_holds_both_lines_at_its_code():
    body = strobe_path.deck(2, 0.35, 32, strobe_path.string_taps(0.7))[0]
    nets = named("rx_strobe", instance(body, "xrx", "rx_strobe"))
    held(nets, "csa", "csb", "ssel", "cs")
    held(nets, "cra", "crb", "rsel", "cs")
    assert nets["vref"] == "vref" and nets["trim0"] == "trim0"


def test_vref_settle_steps_by_sel():
    body = vref_settle.body(SimpleNamespace(vdd=0.7), 31, 32)
    nets = named("vref_dac", instance(body, "Xdac", "vref_dac"))
    assert [nets[f"va{i}"] for i in range(6)] == [f"va{i}" for i in range(6)]
    assert [nets[f"vb{i}"] for i in range(6)] == [f"vb{i}" for i in range(6)]
    assert nets["vsel"] == "vsel" and nets["vref"] == "vref"


def test_tap_path_check_holds_vref_on_tree_a():
    body = tap_path_check.vref_body(32, 1000.0)
    nets = named("vref_dac", instance(body, "Xdac", "vref_dac"))
    held(nets, "va", "vb", "vsel", "v")


def test_strobe_gate_dac_steps_line_s_and_holds_line_r():
    text = strobe_gate.control_voltages([0] * 40 + [32] * 40, strobe_gate.string_taps(0.7), 32, dac=True)
    nets = named("rdac64", instance(text, "xdac", "rdac64"))
    held(nets, "cra", "crb", "rsel", "cr")
    assert nets["ssel"] == "ssel"
    assert [nets[f"csb{i}"] for i in range(6)] == [f"csb{i}" for i in range(6)]
