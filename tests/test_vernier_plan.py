# ----------------------------------------------------------------------------
# test_vernier_plan.py : code changes of the Vernier curve run
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nairn.blocks import vernier
from nairn.blocks.vernier import EDGE_IN, MARGIN, PERIOD, SETTLE, START

LEAD = 50e-12


def entry(edge):
    return START + edge * PERIOD + EDGE_IN


def test_short_transits_take_one_period_each():
    # 100 ps + 15 ps margin + 50 ps lead fits in one 166.7 ps period
    changes, windows, stop = vernier.edge_plan([100e-12] * 3, LEAD)
    assert changes[0] == 0.0
    assert changes[1:] == pytest.approx([entry(3) - LEAD, entry(4) - LEAD])
    assert windows[0][0] == pytest.approx(entry(2) - LEAD + SETTLE)
    assert stop == pytest.approx(entry(4) + 100e-12 + 2 * MARGIN)


def test_long_transits_take_two_periods():
    # 200 ps does not fit in one period, so every second edge is measured
    changes, _, _ = vernier.edge_plan([200e-12] * 3, LEAD)
    assert changes[1:] == pytest.approx([entry(4) - LEAD, entry(6) - LEAD])


def test_each_slot_follows_its_own_transit_in_either_order():
    up = vernier.edge_plan([100e-12, 200e-12], LEAD)
    down = vernier.edge_plan([200e-12, 100e-12], LEAD)
    assert up[0][1] == pytest.approx(entry(3) - LEAD)
    assert down[0][1] == pytest.approx(entry(4) - LEAD)
    assert up[2] == pytest.approx(entry(3) + 200e-12 + 2 * MARGIN)
    assert down[2] == pytest.approx(entry(4) + 100e-12 + 2 * MARGIN)


def test_measured_edge_enters_and_leaves_inside_its_window():
    transits = np.linspace(90e-12, 300e-12, 64)
    changes, windows, _ = vernier.edge_plan(transits, LEAD)
    edges = START + np.arange(400) * PERIOD + EDGE_IN
    for k, ((start, end), transit) in enumerate(zip(windows, transits)):
        inside = edges[(edges >= start) & (edges + transit < end)]
        assert inside.size >= 1
        # the change comes lead before the first edge of the window
        if k:
            assert inside[0] - changes[k] == pytest.approx(LEAD)


def test_lead_shorter_than_settle_is_refused():
    with pytest.raises(ValueError, match="shorter than SETTLE"):
        vernier.edge_plan([100e-12], SETTLE / 2)
