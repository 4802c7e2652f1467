# ----------------------------------------------------------------------------
# test_model_budget.py : margins, items and the detector's dead zone
# ----------------------------------------------------------------------------
from math import comb

import numpy as np
import pytest

from nairn.model import budget
from nairn.model.pda import ModelError

UI = 1e12 / 12e9

BLOCKS = {
    "vref_step_mv": 4.4,
    "slicer_sensitivity_mv": 5.0,
    "slicer_offset_3sigma_mv": 40.0,
    "vernier_step_max_ps": 3.6,
    "strobe_even_odd_ps": 6.0,
    "pd_sample_a_ps": 10.0,
    "pd_sample_b_ps": 60.0,
    "slicer_aperture_ps": 10.0,
}


def vote_edge():
    """Decision probability at which 12 of 16 agree half the time."""
    low, high = 0.5, 1.0
    for _ in range(60):
        p = (low + high) / 2
        tail = sum(comb(16, k) * p ** k * (1 - p) ** (16 - k) for k in range(12, 17))
        low, high = (p, high) if tail < 0.5 else (low, p)
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Voltage
# ----------------------------------------------------------------------------
def test_voltage_margin_subtracts_each_item():
    out = budget.voltage(300.0, BLOCKS)
    assert out["margin_mv"] == pytest.approx(150.0 - 5.0 - 40.0 - 4.4)
    assert out["budget_vref_error_measured"] == 0.0


def test_vref_error_counts_only_beyond_one_step():
    small = budget.voltage(300.0, dict(BLOCKS, vref_error_mv=3.0))
    large = budget.voltage(300.0, dict(BLOCKS, vref_error_mv=10.0))
    assert small["budget_vref_error_mv"] == 0.0
    assert large["budget_vref_error_mv"] == pytest.approx(5.6)
    assert large["margin_mv"] == pytest.approx(small["margin_mv"] - 5.6)
    assert large["budget_vref_error_measured"] == 1.0


def test_missing_or_garbled_offset_raises():
    figures = dict(BLOCKS)
    del figures["slicer_offset_3sigma_mv"]
    with pytest.raises(ModelError, match="slicer_offset_3sigma_mv is missing"):
        budget.voltage(300.0, figures)
    with pytest.raises(ModelError, match="slicer_offset_3sigma_mv"):
        budget.voltage(300.0, dict(BLOCKS, slicer_offset_3sigma_mv=float("nan")))
    with pytest.raises(ModelError, match="not a number"):
        budget.voltage(300.0, dict(BLOCKS, slicer_offset_3sigma_mv="40"))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def test_timing_items_of_known_figures():
    out = budget.timing(30.0, 2.0, BLOCKS, UI)
    assert out["budget_rounding_ps"] == pytest.approx(1.8)
    assert out["budget_dead_zone_ps"] == pytest.approx(2.0)
    assert out["budget_duty_ps"] == pytest.approx(3.0)
    assert out["budget_jitter_ps"] == pytest.approx(3.5)
    # 60 ps of detector path and 10 ps of aperture drift 5 %
    assert out["budget_drift_ps"] == pytest.approx(3.5)
    assert out["margin_ps"] == pytest.approx(30.0 - 1.8 - 2.0 - 3.0 - 3.5 - 3.5)
    assert out["margin_ui"] == pytest.approx(out["margin_ps"] / UI)


# ----------------------------------------------------------------------------
# Dead zone
# ----------------------------------------------------------------------------
def test_dead_zone_of_a_uniform_spread():
    crossings = np.linspace(-20.0, 20.0, 4001)
    half, centre, bounded = budget.dead_zone(crossings, 10.0, 50.0, UI)
    assert bounded
    assert half == pytest.approx(40.0 * vote_edge() - 20.0, abs=0.15)
    assert half == pytest.approx(8.8, abs=0.3)
    assert centre == pytest.approx(0.0, abs=0.15)


def test_dead_zone_follows_a_skewed_spread_in_either_direction():
    early = np.concatenate((np.full(300, -12.0), np.zeros(700)))
    late = -early
    early_zone = budget.dead_zone(early, 10.0, 50.0, UI)
    late_zone = budget.dead_zone(late, 10.0, 50.0, UI)
    assert early_zone[0] == pytest.approx(late_zone[0], abs=0.11)
    assert early_zone[1] == pytest.approx(-late_zone[1], abs=0.11)
    assert early_zone[1] < 0 < late_zone[1]


def test_no_spread_leaves_no_dead_zone():
    half, _, bounded = budget.dead_zone(np.zeros(100), 10.0, 50.0, UI)
    assert bounded and half < 0.2


def test_a_down_window_narrower_than_the_spread_is_unbounded():
    crossings = np.linspace(-20.0, 20.0, 401)
    # DOWN window UI - 70 = 13 ps against a 40 ps spread
    half, _, bounded = budget.dead_zone(crossings, 5.0, 75.0, UI)
    assert not bounded
    assert half == pytest.approx(UI / 2)


def test_dead_zone_inputs_raise():
    with pytest.raises(ModelError, match="8 finite"):
        budget.dead_zone([1.0, 2.0], 10.0, 50.0, UI)
    with pytest.raises(ModelError, match="8 finite"):
        budget.dead_zone([0.0] * 9 + [float("nan")], 10.0, 50.0, UI)
    with pytest.raises(ModelError, match="window"):
        budget.dead_zone(np.zeros(10), 50.0, 10.0, UI)


def test_edge_receiver_skew_moves_rising_and_falling_apart():
    figures = {"pd_clk_a_rise_ps": 24.0, "pd_clk_a_fall_ps": 20.0}
    moved = budget.detector_crossings([0.0, 0.0], [True, False], figures)
    assert moved.tolist() == [2.0, -2.0]
