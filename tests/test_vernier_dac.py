# ----------------------------------------------------------------------------
# test_vernier_dac.py : Vernier curve through rdac64, read on both edges
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from nairn.blocks import vernier
from nairn.blocks.vernier import CODES, EDGE_IN, FORCE_S, MARGIN, PERIOD, START
from nairn.spice import SimError

SETTLE = 110e-12
VDD = 0.7


def fall_entry(edge):
    return START + edge * PERIOD + PERIOD / 2 + EDGE_IN


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
def test_each_code_changes_settle_before_its_falling_edge():
    changes, falls, rises, stop = vernier.dac_plan([150e-12] * 3, SETTLE)
    assert changes[0] == 0.0
    for change, fall in zip(changes[1:], falls[1:]):
        assert fall - change == pytest.approx(SETTLE)
    # the rising edge read is the one half a period after the falling one
    assert np.allclose(np.array(rises) - np.array(falls), PERIOD / 2)
    assert falls[0] == pytest.approx(fall_entry(2))
    assert stop == pytest.approx(rises[-1] + 150e-12 + 2 * MARGIN)


def test_next_code_waits_for_the_rising_edge_to_leave():
    # 110 + 83 + 150 + 15 ps fit in two periods, 110 + 83 + 300 + 15 in four
    short = vernier.dac_plan([150e-12] * 2, SETTLE)
    long = vernier.dac_plan([300e-12] * 2, SETTLE)
    assert short[1][1] - short[1][0] == pytest.approx(3 * PERIOD)
    assert long[1][1] - long[1][0] == pytest.approx(4 * PERIOD)
    for changes, _, rises, _ in (short, long):
        transit = 150e-12 if changes is short[0] else 300e-12
        assert changes[1] >= rises[0] + transit + MARGIN - 1e-15


def test_plan_follows_each_codes_own_transit_in_either_order():
    up = vernier.dac_plan([150e-12, 300e-12], SETTLE)
    down = vernier.dac_plan([300e-12, 150e-12], SETTLE)
    assert up[1][1] < down[1][1]
    assert up[3] == pytest.approx(up[2][1] + 300e-12 + 2 * MARGIN)
    assert down[3] == pytest.approx(down[2][1] + 150e-12 + 2 * MARGIN)


# ----------------------------------------------------------------------------
# Edge delays
# ----------------------------------------------------------------------------
def square(edges_up, edges_down, t):
    """Piecewise-linear wave with 4 ps edges at the given mid-swing times."""
    v = np.zeros_like(t)
    events = sorted([(e, 1) for e in edges_up] + [(e, 0) for e in edges_down])
    level = 0.0
    for when, to in events:
        ramp = np.clip((t - when) / 4e-12 + 0.5, 0, 1)
        v = np.where(t >= when - 2e-12, level + (to * VDD - level) * ramp, v)
        level = to * VDD
    return v


def line_waves(rise_ps, fall_ps, edges=12, lose_from=None):
    t = np.arange(0.0, START + (edges + 4) * PERIOD, 0.5e-12)
    ups = START + EDGE_IN + np.arange(edges) * PERIOD
    downs = ups + PERIOD / 2
    vin = square(ups, downs, t)
    out_up = ups + rise_ps * 1e-12
    out_down = downs + fall_ps * 1e-12
    if lose_from is not None:
        # the line swallows a pulse: one rising and one falling edge vanish
        out_up = np.delete(out_up, lose_from)
        out_down = np.delete(out_down, lose_from)
    return t, vin, square(out_up, out_down, t), ups, downs


@pytest.mark.parametrize("rise_ps, fall_ps", [(140.0, 120.0), (120.0, 140.0)])
def test_known_delays_on_both_edges(rise_ps, fall_ps):
    t, vin, vout, ups, downs = line_waves(rise_ps, fall_ps)
    ends = [t[-1]] * 3
    rise = vernier.delays_at(t, vin, vout, VDD, ups[[3, 6, 9]], ends, "rise")
    fall = vernier.delays_at(t, vin, vout, VDD, downs[[3, 6, 9]], ends, "fall")
    assert rise * 1e12 == pytest.approx([rise_ps] * 3, abs=0.05)
    assert fall * 1e12 == pytest.approx([fall_ps] * 3, abs=0.05)


def test_edge_that_leaves_after_its_window_is_missing():
    t, vin, vout, ups, _ = line_waves(140.0, 120.0)
    ends = [ups[3] + 150e-12, ups[6] + 100e-12]
    rise = vernier.delays_at(t, vin, vout, VDD, ups[[3, 6]], ends, "rise")
    assert rise[0] * 1e12 == pytest.approx(140.0, abs=0.05)
    assert np.isnan(rise[1])


def test_swallowed_pulse_leaves_every_later_edge_missing():
    t, vin, vout, ups, downs = line_waves(140.0, 120.0, lose_from=5)
    ends = [u + 1.5 * PERIOD for u in ups[[3, 6, 9]]]
    rise = vernier.delays_at(t, vin, vout, VDD, ups[[3, 6, 9]], ends, "rise")
    assert rise[0] * 1e12 == pytest.approx(140.0, abs=0.05)
    assert np.all(np.isnan(rise[1:]))


def test_dead_line_reads_nothing():
    t, vin, _, ups, _ = line_waves(140.0, 120.0)
    rise = vernier.delays_at(t, vin, np.zeros_like(t), VDD, ups[[3, 6]], [t[-1]] * 2, "rise")
    assert np.all(np.isnan(rise))


def test_missing_source_edge_raises():
    t, vin, vout, ups, _ = line_waves(140.0, 120.0)
    with pytest.raises(SimError, match="no rise edge reached"):
        vernier.delays_at(t, np.zeros_like(t), vout, VDD, ups[[3]], [t[-1]], "rise")
    with pytest.raises(SimError, match="entered the line near"):
        vernier.delays_at(t, vin, vout, VDD, [ups[3] + PERIOD / 2], [t[-1]], "rise")


# ----------------------------------------------------------------------------
# Rows on both edges
# ----------------------------------------------------------------------------
def straight(range_ps, bump_at=None, bump_ps=0.0):
    """Straight curve over range_ps, every code from bump_at on bump_ps later."""
    curve = np.linspace(0.0, range_ps, CODES)
    if bump_at is not None:
        curve[bump_at:] += bump_ps
    return curve


BOUND = np.full(CODES, 400.0)


@pytest.mark.parametrize("swap", [False, True])
def test_rows_take_the_worse_edge_in_either_order(swap):
    # rising: 180 ps with a 6 ps step into code 40; falling: 170 ps, straight
    rise, fall = straight(180.0, 40, 3.15), straight(170.0)
    if swap:
        rise, fall = fall, rise
    figures = vernier.edge_figures(rise, fall, BOUND, BOUND)
    assert figures["vernier_range_ps"] == pytest.approx(170.0)
    assert figures["vernier_step_max_ps"] == pytest.approx(180.0 / 63 + 3.15)
    assert figures["vernier_reversals"] == 0
    assert figures["vernier_codes"] == CODES
    assert figures["vernier_rise_range_ps"] == pytest.approx(170.0 if swap else 183.15)
    assert figures["vernier_fall_range_ps"] == pytest.approx(183.15 if swap else 170.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_flat_step_on_either_edge_is_a_reversal(edge):
    curves = {"rise": straight(180.0), "fall": straight(170.0)}
    curves[edge][21] = curves[edge][20]
    figures = vernier.edge_figures(curves["rise"], curves["fall"], BOUND, BOUND)
    assert figures["vernier_reversals"] == 1
    assert figures[f"vernier_{edge}_reversals"] == 1


def test_lost_edges_stand_at_their_window_and_fail_the_rows():
    rise, fall = straight(180.0), straight(170.0)
    fall[30:] = np.nan
    figures = vernier.edge_figures(rise, fall, BOUND, BOUND)
    assert figures["vernier_codes"] == 30
    assert figures["vernier_edges_lost"] == 34
    # the jump to the 400 ps window is the largest step, and the flat
    # lower bounds after it count as reversals
    assert figures["vernier_step_max_ps"] == pytest.approx(400.0 - 170.0 * 29 / 63)
    assert figures["vernier_reversals"] == 33


def test_rows_need_whole_curves_and_finite_windows():
    with pytest.raises(ValueError, match="64 codes"):
        vernier.edge_figures(straight(180.0)[:63], straight(170.0), BOUND, BOUND)
    with pytest.raises(ValueError, match="finite read windows"):
        vernier.edge_figures(straight(180.0), straight(170.0), BOUND, np.full(CODES, np.nan))


# ----------------------------------------------------------------------------
# Bench switch
# ----------------------------------------------------------------------------
def pwl_points(text, name):
    line = next(l for l in text.splitlines() if l.startswith(name))
    pairs = re.findall(r"([-\d.]+)p ([-\d.]+)", line)
    return np.array([[float(a) * 1e-12, float(b)] for a, b in pairs])


def level_at(points, when):
    return float(np.interp(when, points[:, 0], points[:, 1]))


TAPS = 0.25 + 0.005 * np.arange(CODES)


@pytest.mark.parametrize("code", [0, 7, 8, 31, 32, 63])
def test_tree_levels_follow_the_code(code):
    levels = vernier.tree_levels(TAPS, code, VDD)
    assert levels["out"] == pytest.approx(TAPS[code])
    # the node of each level on the code's path passes the code's tap, and
    # its neighbour the tap of the same low bits one branch over
    for level in range(1, 6):
        i = code >> level
        assert levels[f"n{level}_{i}"] == pytest.approx(TAPS[code])
        other = i ^ 1
        assert levels[f"n{level}_{other}"] == pytest.approx(TAPS[(other << level) + code % 2 ** level])
    for bit in range(6):
        assert levels[f"codeb{bit}"] == pytest.approx(0.0 if (code >> bit) & 1 else VDD)
    assert len(levels) == 32 + 16 + 8 + 4 + 2 + 1 + 6


@pytest.mark.parametrize("code", [-1, 64])
def test_tree_levels_refuse_a_code_out_of_range(code):
    with pytest.raises(ValueError, match="not 0 to 63"):
        vernier.tree_levels(TAPS, code, VDD)


def levels_of(codes):
    return [vernier.tree_levels(TAPS, code, VDD) for code in codes]


def test_switches_close_at_each_change_for_the_force_time():
    changes = [0.0, 1.0e-9, 1.5e-9]
    text = vernier.force_sources(changes, 0.8e-9, levels_of(range(3)), VDD)
    control = pwl_points(text, "Vfctl")
    # closed through the first code's start, then FORCE_S after each change
    assert level_at(control, 0.5e-9) == pytest.approx(VDD)
    assert level_at(control, 0.9e-9) == pytest.approx(0.0)
    for change in changes[1:]:
        assert level_at(control, change + FORCE_S / 2) == pytest.approx(VDD)
        assert level_at(control, change + FORCE_S + 5e-12) == pytest.approx(0.0)
    # one switch for every tree node, complement bit and vctl, each driven
    # to that node's level at codes 0, 1 and 2 in turn
    switches = re.findall(r"^Sf(\d+) (\S+) vf\d+ fctl 0 swforce$", text, re.M)
    nodes = {node: int(k) for k, node in switches}
    assert len(nodes) == 63 + 6
    assert "vctl" in nodes and "xdac.xsa.n5_1" in nodes and "xdac.xsa.codeb0" in nodes
    k = nodes["vctl"]
    assert f"Ef{k} vf{k} 0 vol='v(held) + v(vstep)'" in text
    # the read starts at code 0's tap, and each code adds its step
    assert re.search(rf"^Chd held 0 100f IC={TAPS[0]:.6f}$", text, re.M)
    steps = pwl_points(text, "Vstep")
    assert [level_at(steps, t) for t in (0.5e-9, 1.2e-9, 1.7e-9)] == pytest.approx([0.0, TAPS[1] - TAPS[0], TAPS[2] - TAPS[1]])
    bit0 = pwl_points(text, f"Vf{nodes['xdac.xsa.codeb0']}")
    assert f"Ef{nodes['xdac.xsa.codeb0']} " not in text
    assert [level_at(bit0, t) for t in (0.5e-9, 1.2e-9, 1.7e-9)] == pytest.approx([VDD, 0.0, VDD])


def test_carried_ripple_is_read_one_period_before_each_release():
    changes = [0.0, 1.5e-9, 2.0e-9]
    text = vernier.force_sources(changes, 0.8e-9, levels_of(range(3)), VDD)
    read = pwl_points(text, "Vrd")
    # holds zero until the first release, so the first code starts at its tap
    assert level_at(read, 0.5e-9) == pytest.approx(0.0)
    assert level_at(read, 0.9e-9) == pytest.approx(VDD)
    for change in changes[1:]:
        release = change + FORCE_S
        assert level_at(read, release - PERIOD - 5e-12) == pytest.approx(VDD)
        assert level_at(read, release - PERIOD + 5e-12) == pytest.approx(0.0)
        assert level_at(read, release - 5e-12) == pytest.approx(0.0)
        assert level_at(read, release + 10e-12) == pytest.approx(VDD)


# ----------------------------------------------------------------------------
# Accuracy check
# ----------------------------------------------------------------------------
def test_compare_reads_each_curve_against_the_settled_one():
    settled = {"rise": straight(180.0), "fall": straight(170.0)}
    forced = {"rise": straight(180.0), "fall": straight(170.0)}
    forced["fall"][10] += 0.05
    ideal = {"rise": straight(180.0) - 1.2, "fall": straight(170.0) + 1.0}
    out = vernier.compare({"settled": settled, "forced": forced, "ideal": ideal})
    assert out["forced_fall_error_max_ps"] == pytest.approx(0.05)
    assert out["forced_rise_error_max_ps"] == pytest.approx(0.0)
    assert out["ideal_rise_error_mean_ps"] == pytest.approx(-1.2)
    assert out["ideal_fall_error_mean_ps"] == pytest.approx(1.0)
    assert out["settled_fall_range_ps"] == pytest.approx(170.0)
    assert "settled_rise_error_max_ps" not in out


def test_compare_refuses_a_curve_with_lost_edges():
    settled = {"rise": straight(180.0), "fall": straight(170.0)}
    forced = {"rise": straight(180.0), "fall": straight(170.0)}
    forced["rise"][5] = np.nan
    with pytest.raises(SimError, match="forced curve lost rise edges"):
        vernier.compare({"settled": settled, "forced": forced})
