# ----------------------------------------------------------------------------
# test_vref_error.py : VREF error at the sampling instants
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from nairn import measure, spice
from nairn.vref_error import ripple, sampling_error

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = 1 / 12e9
PERIOD = 2 * UI
EDGE = 15 * PS
APERTURE = 3 * PS
VDD = 0.7
SETTLED = 0.35


def grid(stop, seed=11, smallest=0.3 * PS, largest=1.5 * PS, keep=()):
    """Uneven time points, like an ngspice transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.union1d(t[t < stop], np.concatenate(([stop], keep)))


def clock(t, shift):
    """Trapezoid clock rising from shift, mid-rail EDGE / 2 later."""
    count = int(t[-1] / PERIOD) + 2
    starts = shift + PERIOD * np.arange(-1, count)
    corners = np.column_stack((starts, starts + EDGE, starts + PERIOD / 2, starts + PERIOD / 2 + EDGE))
    return np.interp(t, corners.ravel(), np.tile([0.0, VDD, VDD, 0.0], starts.size))


def kicks(t, instants, height, flat=1 * PS, ramp=1 * PS):
    """Flat-topped pulses of height centred on each instant."""
    corners = np.column_stack((instants - flat - ramp, instants - flat, instants + flat, instants + flat + ramp))
    levels = np.tile([0.0, height, height, 0.0], instants.size)
    return np.interp(t, corners.ravel(), levels, left=0.0, right=0.0)


def case(even_kick=-6e-3, odd_kick=2e-3, stop=4e-9):
    """VREF kicked at the even and odd instants, with its exact settled value."""
    shift_e, shift_o = 40 * PS, 40 * PS + UI
    count = int(stop / PERIOD) + 1
    even = shift_e + EDGE / 2 + APERTURE + PERIOD * np.arange(count)
    odd = shift_o + EDGE / 2 + APERTURE + PERIOD * np.arange(count)
    even, odd = even[even < stop - 5 * PS], odd[odd < stop - 5 * PS]
    t = grid(stop, keep=np.concatenate((even, odd)))
    vref = SETTLED + kicks(t, even, even_kick) + kicks(t, odd, odd_kick)
    # each pulse has an area of height times 3 ps, one of each kind a period
    settled = SETTLED + (even_kick + odd_kick) * 3 * PS / PERIOD
    return t, vref, clock(t, shift_e), clock(t, shift_o), settled


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_kicks_at_both_slicers():
    t, vref, clk_e, clk_o, settled = case()
    found = sampling_error(t, vref, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    assert found.settled_mv == pytest.approx(settled * 1e3, abs=1e-3)
    assert found.even_mv == pytest.approx(6 + (settled - SETTLED) * 1e3, abs=0.01)
    assert found.odd_mv == pytest.approx(2 - (settled - SETTLED) * 1e3, abs=0.01)
    assert found.worst_mv == pytest.approx(found.even_mv)


def test_worse_slicer_in_both_orders():
    t, vref, clk_e, clk_o, _ = case(even_kick=-2e-3, odd_kick=5e-3)
    found = sampling_error(t, vref, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    assert found.odd_mv > 4.9 and found.even_mv < 2.2
    assert found.worst_mv == pytest.approx(found.odd_mv)


def test_swapped_clocks_swap_the_slicers():
    t, vref, clk_e, clk_o, _ = case()
    right = sampling_error(t, vref, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    swapped = sampling_error(t, vref, clk_o, clk_e, VDD / 2, APERTURE, 0.5e-9)
    assert swapped.even_mv == pytest.approx(right.odd_mv, abs=0.05)
    assert swapped.odd_mv == pytest.approx(right.even_mv, abs=0.05)


def test_falling_edge_reads_the_other_slicer():
    t, vref, clk_e, clk_o, _ = case()
    inverted = sampling_error(t, vref, VDD - clk_e, VDD - clk_o, VDD / 2, APERTURE, 0.5e-9)
    assert inverted.even_mv == pytest.approx(2.07, abs=0.05)
    assert inverted.odd_mv == pytest.approx(5.93, abs=0.05)


def test_without_aperture_misses_the_kicks():
    t, vref, clk_e, clk_o, _ = case()
    early = sampling_error(t, vref, clk_e, clk_o, VDD / 2, 0.0, 0.5e-9)
    assert early.worst_mv < 0.2


def test_drift_counts_as_error():
    t, vref, clk_e, clk_o, _ = case(even_kick=0.0, odd_kick=0.0)
    ramp = 10e-3 * (t - 0.5e-9) / (t[-1] - 0.5e-9)
    found = sampling_error(t, vref + ramp, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    assert 4.5 < found.worst_mv < 5.5


# ----------------------------------------------------------------------------
# Inputs that cannot be measured
# ----------------------------------------------------------------------------
def test_missing_clock_column_raises():
    wave = spice.read_wave(CASES / "vref_no_clk_o.dat")
    with pytest.raises(ValueError, match="clk_o is missing"):
        sampling_error(wave["time"], wave["v(xrx.vref_bit)"], wave["v(xrx.clk_e)"],
                       wave.get("v(xrx.clk_o)"), VDD / 2, APERTURE, 0.2e-9)


def test_garbled_inputs_raise():
    t, vref, clk_e, clk_o, _ = case()
    with pytest.raises(ValueError, match="vref is missing"):
        sampling_error(t, None, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    with pytest.raises(ValueError, match="NaN"):
        sampling_error(t, np.where(t > 1e-9, np.nan, vref), clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    with pytest.raises(ValueError, match="samples"):
        sampling_error(t, vref[:-3], clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    with pytest.raises(ValueError, match="clk_o gives 0"):
        sampling_error(t, vref, clk_e, np.zeros_like(t), VDD / 2, APERTURE, 0.5e-9)
    with pytest.raises(ValueError, match="not inside"):
        sampling_error(t, vref, clk_e, clk_o, VDD / 2, APERTURE, 5e-9)
    with pytest.raises(ValueError, match="negative"):
        sampling_error(t, vref, clk_e, clk_o, VDD / 2, -APERTURE, 0.5e-9)
    with pytest.raises(ValueError, match="fewer than"):
        sampling_error(t, vref, clk_e, clk_o, VDD / 2, APERTURE, 3.7e-9)


# ----------------------------------------------------------------------------
# Ripple apart from drift
# ----------------------------------------------------------------------------
def test_ripple_leaves_the_drift_apart():
    t, vref, clk_e, clk_o, _ = case(even_kick=-6e-3, odd_kick=2e-3)
    ramp = 10e-3 * (t - 0.5e-9) / (t[-1] - 0.5e-9)
    found = ripple(t, vref + ramp, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    # the even kick against the local mean, which holds both kicks' area
    assert found.ripple_mv == pytest.approx(6.0 - 4.0 * 3 * PS / PERIOD, abs=0.05)
    # the ramp between the first and the last whole-window centres
    edges = measure.crossings(t, clk_e, VDD / 2, "rise")
    edges = edges[edges >= 0.5e-9]
    slope = 10.0 / (t[-1] - 0.5e-9)
    assert found.drift_mv == pytest.approx(slope * (edges[-3] - edges[2]), abs=0.05)


def test_ripple_without_drift_matches_the_window_error():
    t, vref, clk_e, clk_o, _ = case(even_kick=2e-3, odd_kick=-5e-3)
    whole = sampling_error(t, vref, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    local = ripple(t, vref, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    assert local.ripple_mv == pytest.approx(whole.worst_mv, abs=0.05)
    assert abs(local.drift_mv) < 0.05
    # the worse slicer in the other order
    swapped = ripple(t, vref, clk_o, clk_e, VDD / 2, APERTURE, 0.5e-9)
    assert swapped.ripple_mv == pytest.approx(local.ripple_mv, abs=0.05)


def test_ripple_needs_whole_periods_and_an_even_count():
    t, vref, clk_e, clk_o, _ = case(stop=0.9e-9)
    with pytest.raises(ValueError, match="periods between"):
        ripple(t, vref, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
    t, vref, clk_e, clk_o, _ = case()
    with pytest.raises(ValueError, match="even count"):
        ripple(t, vref, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9, periods=3)
    with pytest.raises(ValueError, match="vref is missing"):
        ripple(t, None, clk_e, clk_o, VDD / 2, APERTURE, 0.5e-9)
