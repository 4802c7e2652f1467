# ----------------------------------------------------------------------------
# test_phase_det_dead_zone.py : vote, dead zone and edge counting
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from nairn import spice
from nairn.blocks import dead_zone

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = dead_zone.UI

# P(UP) at which a 12-of-16 vote fires with probability one half
P_HALF = 0.714114


# ----------------------------------------------------------------------------
# Vote
# ----------------------------------------------------------------------------
def test_vote_probability_known_values():
    assert dead_zone.vote_probability(0.5) == pytest.approx(2517 / 65536, rel=1e-12)
    assert dead_zone.vote_probability(0.75) == pytest.approx(0.630186, abs=1e-6)
    assert dead_zone.vote_probability(1.0) == pytest.approx(1.0)
    assert dead_zone.vote_probability(0.0) == pytest.approx(0.0)
    assert dead_zone.vote_probability(P_HALF) == pytest.approx(0.5, abs=1e-5)


def test_vote_probability_follows_the_threshold():
    assert dead_zone.vote_probability(0.5, 16, 8) == pytest.approx(39203 / 65536, rel=1e-12)


@pytest.mark.parametrize("p", [1.2, -0.1, np.nan])
def test_vote_probability_rejects_impossible_probabilities(p):
    with pytest.raises(ValueError, match="0 to 1"):
        dead_zone.vote_probability(p)


def test_vote_probability_rejects_an_impossible_threshold():
    with pytest.raises(ValueError, match="not possible"):
        dead_zone.vote_probability(0.5, 16, 17)


# ----------------------------------------------------------------------------
# Dead zone
# ----------------------------------------------------------------------------
PHASES = np.arange(-16, 16.1, 2) * PS


def test_dead_zone_of_a_linear_ramp():
    p_up = np.clip((10 * PS - PHASES) / (20 * PS), 0, 1)
    half, middle = dead_zone.dead_zone(PHASES, p_up)
    assert half == pytest.approx(10 * (2 * P_HALF - 1) * PS, abs=0.02 * PS)
    assert middle == pytest.approx(0, abs=0.02 * PS)


@pytest.mark.parametrize("shift", [-4, 6])
def test_dead_zone_middle_follows_the_ramp(shift):
    p_up = np.clip((10 * PS - PHASES + shift * PS) / (20 * PS), 0, 1)
    half, middle = dead_zone.dead_zone(PHASES, p_up)
    assert half == pytest.approx(10 * (2 * P_HALF - 1) * PS, abs=0.02 * PS)
    assert middle == pytest.approx(shift * PS, abs=0.02 * PS)


def test_dead_zone_grows_with_the_spread():
    narrow = np.clip((10 * PS - PHASES) / (20 * PS), 0, 1)
    wide = np.clip((15 * PS - PHASES) / (30 * PS), 0, 1)
    assert dead_zone.dead_zone(PHASES, wide)[0] == pytest.approx(1.5 * dead_zone.dead_zone(PHASES, narrow)[0],
                                                                 rel=0.01)


def test_dead_zone_fails_where_a_window_caps_the_vote():
    # a window narrower than the spread caps P(UP) below the vote's need
    capped = np.minimum(np.clip((10 * PS - PHASES) / (20 * PS), 0, 1), 0.7)
    with pytest.raises(ValueError, match="do not reach"):
        dead_zone.dead_zone(PHASES, capped)


def test_dead_zone_of_a_sharp_step_is_zero():
    p_up = (PHASES < 0).astype(float)
    half, middle = dead_zone.dead_zone(PHASES, p_up)
    assert half == pytest.approx(0, abs=1.1 * PS)
    assert middle == pytest.approx(-1 * PS, abs=1.1 * PS)


def test_dead_zone_rejects_a_swapped_direction():
    p_up = np.clip((PHASES + 10 * PS) / (20 * PS), 0, 1)
    with pytest.raises(ValueError, match="inverted"):
        dead_zone.dead_zone(PHASES, p_up)


def test_dead_zone_must_be_bracketed():
    p_up = np.clip((40 * PS - PHASES) / (80 * PS), 0, 1)
    with pytest.raises(ValueError, match="do not reach"):
        dead_zone.dead_zone(PHASES, p_up)


@pytest.mark.parametrize("phases, p_up, message", [
    (PHASES[:2], np.array([1.0, 0.0]), "three or more"),
    (PHASES[::-1], np.linspace(1, 0, PHASES.size), "rise strictly"),
    (PHASES, np.full(PHASES.size - 1, 0.5), "matching"),
])
def test_dead_zone_rejects_garbled_input(phases, p_up, message):
    with pytest.raises(ValueError, match=message):
        dead_zone.dead_zone(phases, p_up)


# ----------------------------------------------------------------------------
# Crossing spread
# ----------------------------------------------------------------------------
def test_crossing_spread_known_answer():
    offsets = np.array([-5, -1, 0, 2, 5]) * PS
    times = 30 * PS + offsets + np.arange(offsets.size) * 3 * UI
    spread, centre = dead_zone.crossing_spread(times)
    assert spread == pytest.approx(10 * PS, abs=1e-15)
    assert centre == pytest.approx(30.2 * PS, abs=0.1 * PS)


def test_crossing_spread_across_the_ui_boundary():
    times = np.array([UI - 2 * PS, 2 * UI + 3 * PS, 5 * UI + 1 * PS])
    spread, centre = dead_zone.crossing_spread(times)
    assert spread == pytest.approx(5 * PS, abs=1e-15)
    assert min(centre, UI - centre) < 2 * PS


@pytest.mark.parametrize("times, message", [
    (np.array([1 * PS]), "two or more"),
    (np.array([1 * PS, np.nan]), "finite"),
    (np.arange(8) * (UI + UI / 8), "most of a UI"),
])
def test_crossing_spread_rejects_garbled_input(times, message):
    with pytest.raises(ValueError, match=message):
        dead_zone.crossing_spread(times)


# ----------------------------------------------------------------------------
# Edge counting
# ----------------------------------------------------------------------------
def synthetic_run(decisions, vdd=0.7, late_delay=60 * PS):
    """Pad toggling at the given edge times, late edges after each, and dec
    set late_delay + 15 ps after each late edge."""
    edges = 20 * PS + np.arange(len(decisions)) * UI
    t = np.arange(0, edges[-1] + 3 * UI, 0.5 * PS)

    def toggles(times, levels):
        out = np.zeros_like(t)
        for when, level in zip(times, levels):
            out[t >= when] = level
        return out

    pad = toggles(edges, [vdd * ((k + 1) % 2) for k in range(len(edges))])
    late = toggles(edges + late_delay, [vdd * ((k + 1) % 2) for k in range(len(edges))])
    dec = toggles(edges + late_delay + 15 * PS, [vdd * d for d in decisions])
    return t, {"v(pad)": pad, "v(xpd.late)": late, "v(dec)": dec}, edges


def test_count_up_per_step():
    decisions = [1, 1, 0, 1, 0, 0, 1, 0]
    t, wave, edges = synthetic_run(decisions)
    starts = np.array([edges[0], edges[4]]) - 1 * PS
    ends = np.array([edges[4], edges[-1] + UI]) - 1 * PS
    ups, totals, _ = dead_zone.count_up(t, wave, 0.7, 0.35, starts, ends)
    # the guard of three UI leaves the last edge of each step of four
    assert list(totals) == [1, 1]
    assert list(ups) == [1, 0]


def test_count_up_counts_every_edge_after_the_guard():
    decisions = [0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
    t, wave, edges = synthetic_run(decisions)
    starts = np.array([edges[0] - 1 * PS - dead_zone.GUARD_UI * UI])
    ends = np.array([edges[-1] + 1 * PS])
    ups, totals, _ = dead_zone.count_up(t, wave, 0.7, 0.35, starts, ends)
    assert totals[0] == len(decisions)
    assert ups[0] == sum(decisions)


def test_count_up_rejects_a_lost_late_edge():
    t, wave, edges = synthetic_run([1, 0, 1, 0])
    wave["v(xpd.late)"] = np.where(t > edges[2], wave["v(xpd.late)"][np.searchsorted(t, edges[2])], wave["v(xpd.late)"])
    with pytest.raises(spice.SimError, match="late edges"):
        dead_zone.count_up(t, wave, 0.7, 0.35, np.array([0.0]), np.array([t[-1]]))


def test_count_up_rejects_a_run_without_late_edges():
    wave = spice.read_wave(CASES / "pd_dead_zone_no_late.dat")
    with pytest.raises(spice.SimError, match="no v\\(xpd.late\\)"):
        dead_zone.count_up(wave["time"], wave, 0.7, 0.35, np.array([0.0]), np.array([1e-9]))


def test_count_up_fails_on_unresolved_decisions():
    decisions = [1, 0, 1, 0, 1, 1, 0, 1]
    t, wave, edges = synthetic_run(decisions)
    # one decision left half way between the rails when read
    stuck = (t > edges[5] + 70 * PS) & (t < edges[6] + 80 * PS)
    wave["v(dec)"] = np.where(stuck, 0.35, wave["v(dec)"])
    with pytest.raises(spice.SimError, match="not at a rail"):
        dead_zone.count_up(t, wave, 0.7, 0.35, np.array([0.0]), np.array([t[-1]]))


# ----------------------------------------------------------------------------
# Pad period
# ----------------------------------------------------------------------------
def nrz(bits, start, t, edge=20 * PS, high=0.6):
    """Smooth NRZ of bits from start, one UI each."""
    bits = [int(b) for b in bits]
    v = np.full_like(t, high * bits[0])
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            step = (bits[k] - bits[k - 1]) * high
            v += step * 0.5 * (1 + np.tanh((t - start - k * UI) / (edge / 2)))
    return v


def test_period_of_a_repeating_pad():
    from nairn import prbs, txsource
    bits = prbs.prbs7(3 * dead_zone.PERIOD_BITS)
    start = txsource.bit_start_ps(0, dead_zone.T0_PS) * PS
    t = np.arange(0, start + len(bits) * UI, 1 * PS)
    wave = {"time": t, "v(rx_dq)": nrz(bits, start, t)}
    times, volts = dead_zone.period(wave, 0.3)
    # exactly one period, since the detector deck repeats these points: a
    # grid step off by a fraction drifts the data against the strobe
    assert times[-1] == pytest.approx(dead_zone.PERIOD_BITS * UI, abs=1e-16)
    steps = np.diff(times)
    assert np.ptp(steps) < 1e-18 and steps[0] == pytest.approx(dead_zone.RESAMPLE, rel=1e-3)
    assert abs(volts[-1] - volts[0]) < 1e-3
    # crossings sit on the bit grid, so their spread is near zero
    spread, _ = dead_zone.crossing_spread(measure_crossings(times, volts, 0.3))
    assert spread < 0.5 * PS


def test_period_rejects_a_pad_that_does_not_repeat():
    from nairn import prbs, txsource
    bits = prbs.prbs7(3 * dead_zone.PERIOD_BITS)
    start = txsource.bit_start_ps(0, dead_zone.T0_PS) * PS
    t = np.arange(0, start + len(bits) * UI, 1 * PS)
    wave = {"time": t, "v(rx_dq)": nrz(bits, start, t) + 0.05 * t / t[-1]}
    with pytest.raises(spice.SimError, match="does not repeat"):
        dead_zone.period(wave, 0.3)


def measure_crossings(t, v, level):
    from nairn.measure import crossings
    return crossings(t, v, level)


# ----------------------------------------------------------------------------
# Record read by the blocks bench
# ----------------------------------------------------------------------------
def test_record_round_trip_by_corner_and_wire_load(tmp_path):
    path = tmp_path / "dead_zone.json"
    figures = {"dz_half_width_ps": 6.5, "dz_middle_ps": 11.0}
    dead_zone.write_record(path, "ss_hot", 1.0, figures, np.array([0, 4e-12]), "tree of abc")
    dead_zone.write_record(path, "tt", 1.0, {"dz_half_width_ps": 2.0, "dz_middle_ps": 1.0}, np.array([0.0]), "x")
    assert dead_zone.recorded_half_width(path, "ss_hot", 1.0) == 6.5
    assert dead_zone.recorded_half_width(path, "tt", 1.0) == 2.0
    assert dead_zone.recorded_half_width(path, "ss_hot", 2.0) is None
    assert dead_zone.recorded_half_width(path, "ff_cold", 1.0) is None
    assert "generated" in path.read_text()


def test_missing_or_garbled_record_raises(tmp_path):
    with pytest.raises(ValueError, match="no dead-zone record"):
        dead_zone.recorded_half_width(tmp_path / "none.json", "ss_hot", 1.0)
    bad = tmp_path / "bad.json"
    bad.write_text('{"corners": {"ss_hot": {"wire_scale": 1}}}')
    with pytest.raises(ValueError, match="not a dead-zone record"):
        dead_zone.recorded_half_width(bad, "ss_hot", 1.0)
    bad.write_text('{"corners": {"ss_hot": {"wire_scale": 1, "half_width_ps": "nan"}}}')
    with pytest.raises(ValueError, match="not a dead-zone record"):
        dead_zone.recorded_half_width(bad, "ss_hot", 1.0)
