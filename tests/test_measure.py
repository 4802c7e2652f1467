# ----------------------------------------------------------------------------
# test_measure.py : waveform measurements against known answers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from nairn import measure, spice
from nairn.prbs import prbs7

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = 1 / 12e9


def uneven_grid(stop, seed=7, smallest=0.3 * PS, largest=1.5 * PS, keep=()):
    """Time points with random steps, like an ngspice transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.union1d(t[t < stop], np.concatenate(([stop], keep)))
    return t


def square(t, period, shift, rise, fall, low=0.0, high=0.7):
    """Trapezoid clock, rising edge starting at shift, 50 % duty."""
    count = int(t[-1] / period) + 2
    starts = shift + period * np.arange(-1, count)
    corners = np.column_stack((starts, starts + rise, starts + period / 2, starts + period / 2 + fall))
    levels = np.tile([low, high, high, low], starts.size)
    return np.interp(t, corners.ravel(), levels)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_crossings_of_sine():
    t = uneven_grid(3e-9)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    np.testing.assert_allclose(rises, [1e-9, 2e-9], atol=0.05 * PS)
    np.testing.assert_allclose(falls, [0.5e-9, 1.5e-9, 2.5e-9], atol=0.05 * PS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.35, "both"),
                               np.sort(np.concatenate((rises, falls))))

    # above the midline: rise before the peak, fall after it
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    np.testing.assert_allclose(rises[0], 1 / 12 * 1e-9, atol=0.1 * PS)
    np.testing.assert_allclose(falls[0], 5 / 12 * 1e-9, atol=0.1 * PS)


def test_crossings_of_wrdata_ramp():
    wave = spice.read_wave(CASES / "ramp.dat")
    np.testing.assert_allclose(measure.crossings(wave["time"], wave["v(a)"], 0.35, "rise"),
                               [20 * PS], atol=1e-3 * PS)
    np.testing.assert_allclose(measure.crossings(wave["time"], wave["v(a)"], 0.35, "fall"),
                               [70 * PS], atol=1e-3 * PS)


def test_crossings_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
    v = np.array([0.0, 0.35, 0.7, 0.35, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.35, "rise"), [1 * PS])
    np.testing.assert_allclose(measure.crossings(t, v, 0.35, "fall"), [3 * PS])


def test_crossings_none_is_empty():
    t = np.linspace(0, 10 * PS, 11)
    assert measure.crossings(t, np.zeros(11), 0.35).size == 0


def test_crossings_of_garbled_wrdata():
    with pytest.raises((ValueError, spice.SimError)):
        spice.read_wave(CASES / "ramp_truncated.dat")
    wave = spice.read_wave(CASES / "ramp_nan.dat")
    with pytest.raises(ValueError, match="NaN"):
        measure.crossings(wave["time"], wave["v(a)"], 0.35)


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------
def test_delay_of_shifted_square():
    t = uneven_grid(1e-9)
    a = square(t, 200 * PS, 20 * PS, 15 * PS, 15 * PS)
    b = square(t, 200 * PS, 32.5 * PS, 15 * PS, 15 * PS)
    assert measure.delay(t, a, b, 0.35) == pytest.approx(12.5 * PS, abs=0.01 * PS)
    assert measure.delay(t, a, b, 0.35, edge_a="fall") == pytest.approx(12.5 * PS, abs=0.01 * PS)

    # rising a to falling b is half a period more
    assert measure.delay(t, a, b, 0.35, edge_a="rise", edge_b="fall") == \
        pytest.approx(112.5 * PS, abs=0.01 * PS)

    start, delays = measure.delay_pairs(t, a, b, 0.35)
    assert start.size == 5
    np.testing.assert_allclose(delays, 12.5 * PS, atol=0.01 * PS)


def test_delay_when_b_leads():
    t = uneven_grid(1e-9)
    a = square(t, 200 * PS, 32.5 * PS, 15 * PS, 15 * PS)
    b = square(t, 200 * PS, 20 * PS, 15 * PS, 15 * PS)
    assert measure.delay(t, b, a, 0.35) == pytest.approx(12.5 * PS, abs=0.01 * PS)
    assert measure.delay(t, a, b, 0.35) == pytest.approx(187.5 * PS, abs=0.01 * PS)
    assert measure.delay(t, a, b, 0.35, earliest=-100 * PS) == pytest.approx(-12.5 * PS, abs=0.01 * PS)


def test_delay_levels_apply_to_their_own_signal():
    t = uneven_grid(300 * PS)
    a = square(t, 400 * PS, 20 * PS, 20 * PS, 20 * PS)
    b = square(t, 400 * PS, 50 * PS, 20 * PS, 20 * PS, high=1.4)
    # a at 25 % is 25 ps, b at 75 % is 65 ps
    assert measure.delay(t, a, b, 0.175, 1.05) == pytest.approx(40 * PS, abs=0.01 * PS)


def test_delay_without_pairs_raises():
    t = uneven_grid(300 * PS)
    a = square(t, 400 * PS, 100 * PS, 15 * PS, 15 * PS)
    b = square(t, 400 * PS, 50 * PS, 15 * PS, 15 * PS)
    with pytest.raises(ValueError):
        measure.delay(t, a, b, 0.35)
    with pytest.raises(ValueError):
        measure.delay(t, a, np.zeros_like(t), 0.35)
    with pytest.raises(ValueError):
        measure.delay(t, a, b, 0.35, edge_a="up")


# ----------------------------------------------------------------------------
# Sampling and edges
# ----------------------------------------------------------------------------
def test_sample_at_instants():
    t = uneven_grid(100 * PS)
    v = 0.01 * (t / PS)
    np.testing.assert_allclose(measure.sample(t, v, [12.3 * PS, 50 * PS]), [0.123, 0.5], atol=1e-9)
    assert measure.sample(t, v, 77 * PS) == pytest.approx(0.77)
    with pytest.raises(ValueError):
        measure.sample(t, v, [50 * PS, 101 * PS])
    with pytest.raises(ValueError):
        measure.sample(t, v, [])
    with pytest.raises(ValueError):
        measure.sample(t, v, [np.nan])


def test_edge_rate_rise_and_fall():
    t = uneven_grid(1e-9)
    v = square(t, 200 * PS, 20 * PS, 20 * PS, 30 * PS)
    np.testing.assert_allclose(measure.edge_rate(t, v, 0, 0.7, "rise"), 12 * PS, atol=0.01 * PS)
    np.testing.assert_allclose(measure.edge_rate(t, v, 0, 0.7, "fall"), 18 * PS, atol=0.01 * PS)
    np.testing.assert_allclose(measure.edge_rate(t, v, 0, 0.7, "rise", (0.1, 0.9)), 16 * PS,
                               atol=0.01 * PS)
    both = measure.edge_rate(t, v, 0, 0.7, "both")
    np.testing.assert_allclose(both[:4], [12 * PS, 18 * PS, 12 * PS, 18 * PS], atol=0.01 * PS)


def test_edge_rate_counts_ringing_once():
    t = np.array([0, 10, 20, 25, 30, 40]) * PS
    v = np.array([0.0, 0.7, 0.5, 0.5, 0.7, 0.7])
    np.testing.assert_allclose(measure.edge_rate(t, v, 0, 0.7, "rise"), [6 * PS])


def test_edge_rate_without_edges_raises():
    t = uneven_grid(100 * PS)
    with pytest.raises(ValueError):
        measure.edge_rate(t, np.full_like(t, 0.3), 0, 0.7)
    with pytest.raises(ValueError):
        measure.edge_rate(t, np.full_like(t, 0.3), 0.7, 0)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------
T0 = 30 * PS
BITS = np.concatenate((prbs7(127), prbs7(20, seed=0x15)))


def bowed_nrz(t, isi, centre=0.4 * UI, drop=0.2):
    """Ones at 0.6 V and zeros at 0.1 V, moved by isi V toward the other
    rail after a change, each bowing away from its rail by drop V at the
    UI start and least at centre."""
    k = np.clip(np.floor((t - T0) / UI).astype(int), 0, BITS.size - 1)
    phase = t - T0 - k * UI
    bit = BITS[k]
    previous = BITS[np.maximum(k - 1, 0)]
    toward = np.where(bit == 1, -1.0, 1.0)
    moved = np.where(bit == previous, -isi, isi)
    bow = drop * ((phase - centre) / centre) ** 2
    return np.where(bit == 1, 0.6, 0.1) + toward * (moved + bow)


def trapezoid_nrz(t, edge=20 * PS, high=0.7):
    """Linear edges of edge centred on each bit boundary."""
    boundaries = T0 + UI * np.arange(BITS.size + 1)
    before = np.concatenate(([BITS[0]], BITS))
    after = np.concatenate((BITS, [BITS[-1]]))
    corners = np.column_stack((boundaries - edge / 2, boundaries + edge / 2)).ravel()
    levels = np.column_stack((before, after)).ravel() * high
    return np.interp(t, corners, levels)


def test_eye_height_at_known_phase():
    t = uneven_grid(T0 + (BITS.size + 1) * UI)
    v = bowed_nrz(t, isi=0.05)
    result = measure.eye(t, v, UI, T0, BITS, 0.35)
    assert result.height == pytest.approx(0.4, abs=2e-3)
    assert result.best_phase_ui == pytest.approx(0.4, abs=0.01)
    assert result.best_phase == pytest.approx(0.4 * UI, abs=1 * PS)
    best = np.argmin(np.abs(result.phase - result.best_phase))
    assert result.one_low[best] == pytest.approx(0.55, abs=2e-3)
    assert result.zero_high[best] == pytest.approx(0.15, abs=2e-3)
    assert result.opening.max() == pytest.approx(result.height)


def test_eye_closed_is_negative():
    t = uneven_grid(T0 + (BITS.size + 1) * UI)
    v = bowed_nrz(t, isi=0.3)
    result = measure.eye(t, v, UI, T0, BITS, 0.35)
    assert result.height == pytest.approx(-0.1, abs=2e-3)
    assert result.best_phase_ui == pytest.approx(0.4, abs=0.01)
    assert result.width == 0.0


def test_eye_width_of_trapezoid():
    t = uneven_grid(T0 + (BITS.size + 1) * UI)
    v = trapezoid_nrz(t, edge=20.5 * PS)
    # at 75 % and 25 % of the swing each edge takes 5.125 ps of the UI
    for threshold in (0.525, 0.175):
        result = measure.eye(t, v, UI, T0, BITS, threshold)
        assert result.width == pytest.approx(1 - 10.25 * PS / UI, abs=1e-4)
    assert result.height == pytest.approx(0.7, abs=1e-6)
    assert result.best_phase_ui == pytest.approx(0.5, abs=0.01)


def test_eye_centre_follows_the_grid():
    t = uneven_grid(T0 + (BITS.size + 2) * UI)
    v = trapezoid_nrz(t, edge=20.5 * PS)
    # at 75 % of the swing each edge takes 5.125 ps inside the UI
    centred = measure.eye(t, v, UI, T0, BITS, 0.525)
    assert centred.centre == pytest.approx(0.5 * UI, abs=0.1 * PS)
    # a grid started 4 ps early sees the eye 4 ps later in its UI
    early = measure.eye(t, v, UI, T0 - 4 * PS, BITS, 0.525)
    assert early.centre == pytest.approx(0.5 * UI + 4 * PS, abs=0.1 * PS)
    closed = measure.eye(t, bowed_nrz(t, isi=0.3), UI, T0, BITS, 0.35)
    assert np.isnan(closed.centre)


def test_eye_rejects_bad_input():
    t = uneven_grid(T0 + (BITS.size + 1) * UI)
    v = trapezoid_nrz(t)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, -10 * PS, BITS, 0.35)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0, np.concatenate((BITS, [0, 1])), 0.35)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0, np.ones(20), 0.35)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0, BITS * 2, 0.35)
    with pytest.raises(ValueError):
        measure.eye(t, v, -UI, T0, BITS, 0.35)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0, [], 0.35)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0, BITS, np.nan)


# ----------------------------------------------------------------------------
# Centring
# ----------------------------------------------------------------------------
def test_centre_error_offsets():
    t0 = 5 * PS
    late = t0 + (3 + 0.7) * UI
    early = t0 + 0.2 * UI
    assert measure.centre_error(late, t0, UI) == pytest.approx(0.2)
    assert measure.centre_error(early, t0, UI) == pytest.approx(-0.3)
    np.testing.assert_allclose(measure.centre_error([late, early, t0 - 0.3 * UI], t0, UI),
                               [0.2, -0.3, 0.2])


def test_centre_error_wraps_at_boundary():
    t0 = 5 * PS
    np.testing.assert_allclose(
        measure.centre_error([t0 + 0.95 * UI, t0 + 1.05 * UI, t0 + 9.999 * UI], t0, UI),
        [0.45, -0.45, 0.499], atol=1e-9)


def test_worst_in_both_orders():
    for values in ([0.2, -0.3], [-0.3, 0.2]):
        assert measure.worst(values, "absmax") == pytest.approx(-0.3)
        assert measure.worst(values, "max") == pytest.approx(0.2)
        assert measure.worst(values, "min") == pytest.approx(-0.3)
    for values in ([0.25, -0.1], [-0.1, 0.25]):
        assert measure.worst(values, "absmax") == pytest.approx(0.25)
    with pytest.raises(ValueError):
        measure.worst([0.1, 0.2], "mean")


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def test_energy_of_constant_current():
    wave = spice.read_wave(CASES / "ramp.dat")
    # 0.7 V source into 700 ohm: ngspice reads -1 mA
    assert wave["i(vs)"][0] == pytest.approx(-1e-3)
    full = measure.energy(wave["time"], wave["i(vs)"], 0.7, 0, 100 * PS)
    assert full == pytest.approx(70e-15, rel=1e-6, abs=0)
    assert measure.energy(wave["time"], wave["i(vs)"], 0.7, 10 * PS, 90 * PS, sign=1) == \
        pytest.approx(-56e-15, rel=1e-6, abs=0)
    assert measure.energy_per_bit(wave["time"], wave["i(vs)"], 0.7, 0, 100 * PS, 7) == \
        pytest.approx(10e-15, rel=1e-6, abs=0)


def test_energy_of_triangle_pulse():
    t = uneven_grid(60 * PS, keep=[20 * PS, 30 * PS, 40 * PS])
    current = -np.interp(t, [20 * PS, 30 * PS, 40 * PS], [0, 2e-3, 0])
    # 0.5 x 20 ps x 2 mA x 0.7 V
    assert measure.energy(t, current, 0.7, 10 * PS, 50 * PS) == pytest.approx(14e-15, rel=1e-9, abs=0)
    assert measure.energy(t, current, 0.7, 30 * PS, 50 * PS) == pytest.approx(7e-15, rel=1e-9, abs=0)
    # less two 5 ps corners of 1 mA
    assert measure.energy(t, current, 0.7, 25 * PS, 35 * PS) == pytest.approx(10.5e-15, rel=1e-9, abs=0)
    supply = np.full_like(t, 0.7)
    assert measure.energy(t, current, supply, 10 * PS, 50 * PS) == pytest.approx(14e-15, rel=1e-9, abs=0)


def test_energy_rejects_bad_window():
    t = uneven_grid(60 * PS)
    current = np.full_like(t, -1e-3)
    for start, stop in ((-1 * PS, 50 * PS), (10 * PS, 70 * PS), (30 * PS, 30 * PS), (40 * PS, 20 * PS)):
        with pytest.raises(ValueError):
            measure.energy(t, current, 0.7, start, stop)
    with pytest.raises(ValueError):
        measure.energy(t, current, 0.7, 10 * PS, 50 * PS, sign=0)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 0.7, 10 * PS, 50 * PS, 0)
    with pytest.raises(ValueError):
        measure.energy(t, current, None, 10 * PS, 50 * PS)


# ----------------------------------------------------------------------------
# Bad waveforms, every function
# ----------------------------------------------------------------------------
GOOD_T = np.linspace(0, 100 * PS, 101)
GOOD_V = 0.35 + 0.35 * np.sin(2 * np.pi * 20e9 * GOOD_T)

CALLS = {
    "crossings":      lambda t, v: measure.crossings(t, v, 0.35),
    "delay":          lambda t, v: measure.delay(t, v, GOOD_V[:len(v)] if v is not None else None, 0.35),
    "delay_b":        lambda t, v: measure.delay(t, GOOD_V[:len(t)] if t is not None else None, v, 0.35),
    "delay_pairs":    lambda t, v: measure.delay_pairs(t, v, v, 0.35),
    "sample":         lambda t, v: measure.sample(t, v, [10 * PS]),
    "edge_rate":      lambda t, v: measure.edge_rate(t, v, 0, 0.7),
    "eye":            lambda t, v: measure.eye(t, v, 20 * PS, 0, [0, 1, 0, 1], 0.35),
    "energy":         lambda t, v: measure.energy(t, v, 0.7, 10 * PS, 20 * PS),
    "energy_per_bit": lambda t, v: measure.energy_per_bit(t, v, 0.7, 10 * PS, 20 * PS, 1),
}

with_nan = GOOD_V.copy()
with_nan[40] = np.nan
backwards = GOOD_T.copy()
backwards[[40, 41]] = backwards[[41, 40]]
repeated = GOOD_T.copy()
repeated[41] = repeated[40]

BAD = {
    "missing":     (GOOD_T, None),
    "no_time":     (None, GOOD_V),
    "empty":       ([], []),
    "one_sample":  (GOOD_T[:1], GOOD_V[:1]),
    "nan":         (GOOD_T, with_nan),
    "infinite":    (GOOD_T, np.where(GOOD_T > 50 * PS, np.inf, GOOD_V)),
    "text":        (GOOD_T, ["v"] * GOOD_T.size),
    "ragged":      (GOOD_T, [[0.1, 0.2]] * GOOD_T.size),
    "lengths":     (GOOD_T, GOOD_V[:-3]),
    "backwards":   (backwards, GOOD_V),
    "repeated":    (repeated, GOOD_V),
}


def test_good_waveform_passes():
    for call in CALLS.values():
        call(GOOD_T, GOOD_V)


@pytest.mark.parametrize("call", CALLS, ids=list(CALLS))
@pytest.mark.parametrize("case", BAD, ids=list(BAD))
def test_bad_waveform_raises(call, case):
    t, v = BAD[case]
    with pytest.raises(ValueError):
        CALLS[call](t, v)


@pytest.mark.parametrize("values", [None, [], [np.nan, 0.1], ["x"]])
def test_centre_error_and_worst_reject_bad_values(values):
    with pytest.raises(ValueError):
        measure.centre_error(values, 0, UI)
    with pytest.raises(ValueError):
        measure.worst(values, "absmax")
