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
