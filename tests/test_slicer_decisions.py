# ----------------------------------------------------------------------------
# test_slicer_decisions.py : clock edges, decisions and resolve times of a run
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from nairn.blocks import slicer
from nairn.spice import SimError

VDD = 0.7
T = np.arange(0, 700e-12, 0.5e-12)


def clock(glitch=False):
    """Rises at each edge_time, high for half a period; a mid-rail blip while
    the supply ramps where glitch is set."""
    v = np.zeros_like(T)
    for k in range(4):
        edge = slicer.edge_time(k)
        v[(T >= edge) & (T < edge + slicer.PERIOD / 2)] = VDD
    if glitch:
        v[(T > 15e-12) & (T < 25e-12)] = 0.4
    return v


def wave(decided, delays_ps, glitch=False):
    """q and both outputs: the loser falls delays_ps after each clock edge."""
    q = np.zeros_like(T)
    outp = np.full_like(T, VDD)
    outn = np.full_like(T, VDD)
    for k, (high, delay) in enumerate(zip(decided, delays_ps)):
        edge = slicer.edge_time(k)
        stop = edge + slicer.PERIOD
        span = (T >= edge) & (T < stop)
        q[span] = VDD if high else 0.0
        loser = outn if high else outp
        fall = edge + delay * 1e-12
        loser[(T >= fall) & (T < edge + slicer.PERIOD / 2)] = 0.0
    return {"time": T, "v(clk)": clock(glitch), "v(q)": q, "v(outp)": outp, "v(outn)": outn}


CORNER = SimpleNamespace(vdd=VDD)


def test_resolve_delays_read_back_per_cycle():
    out = slicer.decisions(CORNER, wave([0, 1, 1, 0], [10, 30, 12, 45]), 4)
    assert [q for _, q, _ in out] == [False, True, True, False]
    assert [round(d * 1e12) for _, _, d in out] == [10, 30, 12, 45]


def test_crossing_while_the_supply_ramps_is_not_an_edge():
    out = slicer.decisions(CORNER, wave([0, 1, 1, 0], [10, 30, 12, 45], glitch=True), 4)
    assert len(out) == 4
    assert out[0][0] == pytest.approx(slicer.edge_time(0), abs=1e-12)


def test_missing_clock_edge_fails():
    w = wave([0, 1, 1, 0], [10, 30, 12, 45])
    w["v(clk)"] = np.zeros_like(T)
    with pytest.raises(SimError):
        slicer.decisions(CORNER, w, 4)


# ----------------------------------------------------------------------------
# Resolve figures
# ----------------------------------------------------------------------------
VALUES = (-slicer.PRIOR_V, slicer.RESOLVE_V, slicer.PRIOR_V, -slicer.RESOLVE_V)


def cycle(value, delay):
    # edge time unused; q is the decision the latch shows at the read
    return (0.0, value > 0, delay)


def test_resolve_takes_the_worse_small_input():
    cycles = [cycle(v, d) for v, d in zip(VALUES, (5e-12, 19e-12, 6e-12, 23e-12))]
    assert slicer.resolve_figures(VALUES, cycles) == (pytest.approx(23e-12), 0, 0)
    cycles = [cycle(v, d) for v, d in zip(VALUES, (5e-12, 23e-12, 6e-12, 19e-12))]
    assert slicer.resolve_figures(VALUES, cycles)[0] == pytest.approx(23e-12)


def test_an_unresolved_cycle_reads_the_window_before_its_stale_decision():
    # the latch still shows the prior decision, which is wrong for this input
    cycles = [cycle(v, d) for v, d in zip(VALUES, (5e-12, 19e-12, 6e-12, None))]
    cycles[3] = (0.0, True, None)
    worst, unresolved, wrong = slicer.resolve_figures(VALUES, cycles)
    assert worst == pytest.approx(slicer.READ_WINDOW)
    assert (unresolved, wrong) == (1, 0)
    assert worst * 1e12 > 70


def test_a_wrong_decision_reads_the_window():
    cycles = [cycle(v, d) for v, d in zip(VALUES, (5e-12, 19e-12, 6e-12, 20e-12))]
    cycles[1] = (0.0, False, 19e-12)
    worst, unresolved, wrong = slicer.resolve_figures(VALUES, cycles)
    assert worst == pytest.approx(slicer.READ_WINDOW) and (unresolved, wrong) == (0, 1)


def test_an_unresolved_prior_cycle_is_counted_but_not_timed():
    cycles = [cycle(v, d) for v, d in zip(VALUES, (None, 19e-12, 6e-12, 20e-12))]
    worst, unresolved, wrong = slicer.resolve_figures(VALUES, cycles)
    assert worst == pytest.approx(20e-12) and unresolved == 1


def test_resolve_figures_refuse_garbled_input():
    with pytest.raises(ValueError):
        slicer.resolve_figures(VALUES, [cycle(VALUES[0], 5e-12)])
    with pytest.raises(ValueError):
        slicer.resolve_figures((), [])
    with pytest.raises(ValueError):
        slicer.resolve_figures((slicer.PRIOR_V,), [cycle(slicer.PRIOR_V, 5e-12)])
