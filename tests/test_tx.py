# ----------------------------------------------------------------------------
# test_tx.py : driver duty, resistance sweep and pattern figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nairn.blocks import tx
from nairn.spice import SimError

PERIOD_PS = 2 * 1e12 / 12e9
VDD = 0.7


def trapezoid(t_ps, rise_ps, fall_ps, shift_ps=20.0):
    """Clock of period PERIOD_PS whose rising edge starts at shift_ps."""
    count = int(t_ps[-1] / PERIOD_PS) + 2
    starts = shift_ps + PERIOD_PS * np.arange(count)
    half = PERIOD_PS / 2
    corners = np.column_stack((starts, starts + rise_ps, starts + half, starts + half + fall_ps))
    levels = np.tile([0.0, VDD, VDD, 0.0], starts.size)
    return np.interp(t_ps, corners.ravel(), levels)


# ----------------------------------------------------------------------------
# Duty
# ----------------------------------------------------------------------------
def test_slow_fall_lengthens_the_high_phase():
    # mid-level crossings at rise/2 and half + fall/2: high 10 ps longer, low 10 ps shorter
    t = np.arange(0.0, 2000.0, 0.25)
    assert tx.duty_error_ps(t, trapezoid(t, 10.0, 30.0), VDD / 2, 100.0) == pytest.approx(20.0, abs=0.1)


def test_slow_rise_shortens_the_high_phase():
    t = np.arange(0.0, 2000.0, 0.25)
    assert tx.duty_error_ps(t, trapezoid(t, 30.0, 10.0), VDD / 2, 100.0) == pytest.approx(-20.0, abs=0.1)


def test_equal_edges_give_no_duty_error():
    t = np.arange(0.0, 2000.0, 0.25)
    assert tx.duty_error_ps(t, trapezoid(t, 15.0, 15.0), VDD / 2, 100.0) == pytest.approx(0.0, abs=0.1)


def test_duty_of_a_stuck_pad_raises():
    t = np.arange(0.0, 2000.0, 0.25)
    with pytest.raises(SimError, match="not toggling"):
        tx.duty_error_ps(t, np.full(t.size, VDD), VDD / 2, 100.0)


# ----------------------------------------------------------------------------
# Resistance sweep
# ----------------------------------------------------------------------------
SETTLE, TOP, END = 200.0, 1200.0, 2200.0


def ramp(t_ps):
    return np.interp(t_ps, [0.0, SETTLE, TOP, END], [0.0, 0.0, VDD, 0.0])


def capacitive(t_ps, pad, farads):
    """Current into the forcing source's + node that a pad capacitance takes away."""
    return -farads * np.gradient(pad, t_ps * 1e-12)


def test_pullup_resistance_follows_the_pad():
    # 30 ohm near vss rising to 70 ohm at vdd, with 1 pF charged by the source
    t = np.arange(0.0, END + 1.0, 1.0)
    pad = ramp(t)
    ohms = 30.0 + 40.0 * pad / VDD
    current = (VDD - pad) / ohms + capacitive(t, pad, 1e-12)
    found = tx.sweep_resistance(t, pad, current, VDD, (0.25, 0.5, 0.75), SETTLE, TOP, "up")
    assert found == pytest.approx([40.0, 50.0, 60.0], rel=0.01)


def test_pulldown_resistance_has_its_own_sign():
    t = np.arange(0.0, END + 1.0, 1.0)
    pad = ramp(t)
    ohms = 60.0 - 40.0 * pad / VDD
    current = -pad / ohms + capacitive(t, pad, 1e-12)
    found = tx.sweep_resistance(t, pad, current, VDD, (0.25, 0.75), SETTLE, TOP, "down")
    assert found == pytest.approx([50.0, 30.0], rel=0.01)


def test_leg_driving_the_wrong_way_raises():
    t = np.arange(0.0, END + 1.0, 1.0)
    pad = ramp(t)
    with pytest.raises(SimError, match="wrong way"):
        tx.sweep_resistance(t, pad, -pad / 40.0, VDD, (0.5,), SETTLE, TOP, "up")


def test_sweep_outside_the_run_raises():
    t = np.arange(0.0, 500.0, 1.0)
    with pytest.raises(SimError, match="ramps"):
        tx.sweep_resistance(t, ramp(t), np.ones(t.size), VDD, (0.5,), SETTLE, TOP, "up")


def test_unknown_pull_raises():
    t = np.arange(0.0, END + 1.0, 1.0)
    with pytest.raises(ValueError, match="pull"):
        tx.sweep_resistance(t, ramp(t), np.ones(t.size), VDD, (0.5,), SETTLE, TOP, "sideways")


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------
def test_pattern_has_two_words_of_activity_one_quarter():
    # the pad sits low before the first bit
    bits = np.array([0] + tx.PATTERN)
    assert bits.size == 17
    assert int(np.sum((bits[1:] == 1) & (bits[:-1] == 0))) == 4


def test_pattern_holds_settled_and_alternating_edges():
    bits = tx.PATTERN
    settled = [k for k in range(3, len(bits)) if bits[k - 3] == bits[k - 2] == bits[k - 1] != bits[k]]
    assert {bits[k] for k in settled} == {0, 1}
    # a single-UI bit on the lumped load never reaches 80 %
    assert all(bits[k + 1] == bits[k] for k in settled)
    alternating = [k for k in range(tx.HISTORY, len(bits))
                   if all(bits[j] != bits[j - 1] for j in range(k - tx.HISTORY + 1, k + 1))]
    assert {bits[k] for k in alternating} == {0, 1}
