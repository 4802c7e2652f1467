# ----------------------------------------------------------------------------
# test_strobe_path.py : one held code a run, its start and its read window
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from nairn.blocks import strobe_path as sp
from nairn.blocks import tap_path

VDD = 0.7


def ic_values(line):
    assert line.startswith(".ic ")
    return {name: float(value) for name, value in re.findall(r"v\(([^)]+)\)=([-\d.]+)", line)}


@pytest.mark.parametrize("code", [0, 32, 63])
def test_cut_trees_start_on_their_path_at_the_code_tap(code):
    taps = sp.string_taps(VDD)
    values = ic_values(sp.start_levels(code, taps))
    _, path = tap_path.cut(tap_path.read_tree(), code)
    inner = [node for node in path if node != tap_path.TOP]
    assert len(inner) == 5
    # the string, each tree's path, each tree's output and both lines
    assert len(values) == 64 + 4 * len(inner) + 4 + 2
    for k in range(64):
        assert values[f"xrx.xdac.t{k}"] == pytest.approx(taps[k], abs=1e-5)
    for tree in sp.TREES:
        for node in inner:
            assert values[f"xrx.xdac.{tree}.{node}"] == pytest.approx(taps[code], abs=1e-5)
    for name in ("xrx.xdac.outsa", "xrx.xdac.outsb", "xrx.xdac.outra", "xrx.xdac.outrb",
                 "xrx.vctl_s", "xrx.vctl_r"):
        assert values[name] == pytest.approx(taps[code], abs=1e-5)


def test_whole_trees_start_every_inner_node_at_the_tap_it_passes():
    taps = [0.3 + 0.001 * k for k in range(64)]
    values = ic_values(sp.start_levels(37, taps, cut=False))
    assert len(values) == 64 + 4 * 62 + 6
    # n3_2 joins taps 16 to 23 and passes the one of 37's three low bits, 5
    assert values["xrx.xdac.xsb.n3_2"] == pytest.approx(taps[21])
    assert values["xrx.xdac.xra.n5_1"] == pytest.approx(taps[37])
    assert values["xrx.xdac.xrb.n1_0"] == pytest.approx(taps[1])


def test_start_needs_64_taps_and_a_code():
    with pytest.raises(ValueError, match="64"):
        sp.start_levels(3, [0.4] * 10)
    with pytest.raises(ValueError, match="tap code"):
        sp.start_levels(64, sp.string_taps(VDD))


def test_deck_holds_its_code_from_the_start():
    body = sp.deck(2, 0.35, 5, sp.string_taps(VDD))[0]
    # the code bits rise with the supply and never move again
    sources = [line for line in body.splitlines() if re.match(r"Vcs\d ", line)]
    assert len(sources) == 6
    for bit, line in enumerate(sources):
        assert line.endswith("PWL(0 0 50p {vdd})" if (5 >> bit) & 1 else " 0")
    assert body.count("\n.ic ") == 1
    assert re.search(r"^\.tran .* uic$", body, re.M)


def test_read_window_lies_in_the_run_with_the_strobe_running():
    start, stop = sp.read_window()
    assert start * 1e12 == pytest.approx(sp.first_edge_ps() + sp.READ_FROM_UI * sp.UI_PS)
    assert (stop - start) * 1e12 == pytest.approx(sp.READ_UI * sp.UI_PS)
    # the clock edges of the last pads read come out before the end
    assert sp.stop_ps() - stop * 1e12 >= 5 * sp.UI_PS
    bits = sp.strobe_bits()
    assert bits[:sp.IDLE_UI] == [0] * sp.IDLE_UI
    assert sp.START_PS + len(bits) * sp.UI_PS >= sp.stop_ps()


def square(t, first, period, vdd, delay=0.0):
    """A strobe of rising edges at first + k * period (plus delay), high half a period."""
    phase = ((t - first - delay) % period) / period
    return np.where((t >= first + delay) & (phase < 0.5), vdd, 0.0)


def test_measure_wave_known_delays():
    t = np.arange(0, sp.stop_ps() * 1e-12, 0.1e-12)
    period = 2 * sp.UI_PS * 1e-12
    first = sp.first_edge_ps() * 1e-12
    pad = square(t, first, period, 0.4) - 0.2
    wave = {"time": t, "v(rx_sp)": pad, "v(rx_sn)": np.zeros_like(t),
            "v(clk_e)": square(t, first, period, VDD, 210e-12),
            # the odd clock rises a delay after the pads fall, half a period in
            "v(clk_o)": square(t, first, period, VDD, period / 2 + 205e-12),
            "v(stb_r)": square(t, first, period, VDD, 212e-12)}
    found = sp.measure_wave(wave, VDD)
    assert found["even"] == [pytest.approx(210.0, abs=0.2)]
    assert found["odd"] == [pytest.approx(205.0, abs=0.2)]
    assert found["replica"] == [pytest.approx(212.0, abs=0.2)]
