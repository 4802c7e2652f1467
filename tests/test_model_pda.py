# ----------------------------------------------------------------------------
# test_model_pda.py : peak distortion against known worst cases
# ----------------------------------------------------------------------------
import itertools

import numpy as np
import pytest

from nairn.model import pda
from nairn.model.pda import Edges, ModelError, Wire

UI = pda.UI_PS
PHASE = 40.0


def step_through(samples, phase=PHASE, ui=UI, first=-2):
    """Edges whose rising response passes samples[j] at phase + (first + j) UI.

    The response is linear between those instants, zero before and flat
    after, and the falling response is its negative, so the pulse cursors
    at the phase are the differences of the samples.
    """
    times = phase + (first + np.arange(len(samples))) * ui
    start = times[0] - ui
    step = ui / 100
    grid = start + step * np.arange(100 * (len(samples) + 1) + 1)
    rise = np.interp(grid, np.concatenate(([start], times)), np.concatenate(([0.0], samples)))
    return Edges(start, step, rise, -rise)


# step samples at k = -2, -1, 0, 1, 2, 3: pulse cursors 0, 50, 450, 150, -70, 20
SAMPLES = [0.0, 50.0, 500.0, 650.0, 580.0, 600.0]


# ----------------------------------------------------------------------------
# Known worst case
# ----------------------------------------------------------------------------
def test_pulse_cursors_of_a_known_step():
    edges = step_through(SAMPLES)
    got = pda.cursors(edges, PHASE, first=-2, last=4)
    want = {-2: 0.0, -1: 50.0, 0: 450.0, 1: 150.0, 2: -70.0, 3: 20.0, 4: 0.0}
    for k, value in want.items():
        assert got[k] == pytest.approx(value, abs=1e-6), k


def test_worst_one_and_zero_of_a_known_pulse():
    wire = Wire(step_through(SAMPLES), 0.0, 600.0)
    one = pda.worst_level([wire], [PHASE], 1)[0]
    zero = pda.worst_level([wire], [PHASE], 0)[0]
    # a one meets only the negative cursor, a zero every positive one
    assert one == pytest.approx(450.0 - 70.0, abs=1e-6)
    assert zero == pytest.approx(50.0 + 150.0 + 20.0, abs=1e-6)


@pytest.mark.parametrize("order", [(150.0, -70.0), (-70.0, 150.0)])
def test_unequal_cursors_found_in_either_order(order):
    first, second = order
    samples = np.cumsum([0.0, 0.0, 500.0, first, second]).tolist() + [600.0]
    samples[-1] = samples[-2] + (600.0 - samples[-2])
    wire = Wire(step_through(samples), 0.0, 600.0)
    cursors = pda.cursors(wire.edges, PHASE, first=-2, last=3)
    one = pda.worst_level([wire], [PHASE], 1)[0]
    zero = pda.worst_level([wire], [PHASE], 0)[0]
    assert one == pytest.approx(cursors[0] + sum(min(0, v) for k, v in cursors.items() if k), abs=1e-6)
    assert zero == pytest.approx(sum(max(0, v) for k, v in cursors.items() if k), abs=1e-6)
    assert one == pytest.approx(500.0 - 70.0 + min(0.0, 600.0 - 500.0 - first - second), abs=1e-6)


# ----------------------------------------------------------------------------
# Unequal edges against every sequence
# ----------------------------------------------------------------------------
def random_edges(seed, scale, length=5):
    rng = np.random.default_rng(seed)
    start, step = -UI, 2.0
    count = int((length + 1) * UI / step)
    rise = np.cumsum(rng.normal(0, scale, count))
    fall = -np.cumsum(rng.normal(0, scale, count)) * 0.8
    return Edges(start, step, rise, fall)


def brute(wires, tau, cursor_bit, limit, ui=UI):
    """Every bit sequence of every wire over the bits that reach tau."""
    first, last = pda.cursor_range(wires, [tau], ui)
    length = last - first + 2
    best = None
    for pattern in itertools.product((0, 1), repeat=length * len(wires)):
        rows = np.array(pattern).reshape(len(wires), length)
        if rows[0, -first + 1] != cursor_bit:
            continue
        if np.any(np.sum(rows[:, 1:] != rows[:, :-1], axis=0) > limit):
            continue
        total = 0.0
        for wire, row in zip(wires, rows):
            total += pda.superpose(wire, row[1:], tau - (first) * ui, ui, initial=row[0])
        total = float(total)
        if best is None or (total < best if cursor_bit else total > best):
            best = total
    return best


@pytest.mark.parametrize("cursor_bit", [0, 1])
def test_unequal_edges_match_every_sequence(cursor_bit):
    victim = Wire(random_edges(3, 30.0, 2), -5.0, 40.0)
    tau = 1.3 * UI
    got = pda.worst_level([victim], [tau], cursor_bit)[0]
    assert got == pytest.approx(brute([victim], tau, cursor_bit, 9), abs=1e-6)


def test_toggle_limit_binds_when_the_search_is_joint():
    # The victim's one is lowest when it has just risen, and the aggressor
    # pushes it down only by rising in the same UI, which a limit of one
    # toggle a UI forbids.
    victim = Wire(step_through([0.0, 0.0, 80.0, 100.0]), 0.0, 100.0)
    aggressor = Wire(step_through([0.0, 0.0, -40.0, 0.0]))
    both = pda.worst_level([victim, aggressor], [PHASE], 1, limit=2)[0]
    one = pda.worst_level([victim, aggressor], [PHASE], 1, limit=1)[0]
    assert both == pytest.approx(40.0, abs=1e-6)
    assert one == pytest.approx(60.0, abs=1e-6)
    assert both == pytest.approx(brute([victim, aggressor], PHASE, 1, 2), abs=1e-6)
    assert one == pytest.approx(brute([victim, aggressor], PHASE, 1, 1), abs=1e-6)


def test_unequal_edges_with_an_aggressor_match_every_sequence():
    victim = Wire(random_edges(5, 20.0, 1), 0.0, 30.0)
    aggressor = Wire(random_edges(6, 15.0, 1), 0.0, 0.0, 7.0)
    tau = 1.1 * UI
    for limit in (1, 2):
        for bit in (0, 1):
            got = pda.worst_level([victim, aggressor], [tau], bit, limit=limit)[0]
            assert got == pytest.approx(brute([victim, aggressor], tau, bit, limit), abs=1e-6)


# ----------------------------------------------------------------------------
# Crosstalk
# ----------------------------------------------------------------------------
def crosstalk(peak):
    grid = np.arange(-40.0, 400.0, 1.0)
    # a narrow lobe and a smaller opposite one exactly a UI later
    lobe = peak * np.exp(-0.5 * ((grid - 40.0) / 8.0) ** 2) - 0.3 * peak * np.exp(-0.5 * ((grid - 40.0 - UI) / 8.0) ** 2)
    return Edges(-40.0, 1.0, lobe, -lobe)


def figures_with(left, right):
    victim = step_through(SAMPLES)
    grid_size = victim.rise.size
    figures = {"edge_start_ps": victim.start_ps, "edge_step_ps": victim.step_ps,
               "edge_low_mv": 0.0, "edge_high_mv": 600.0,
               "edge_victim_rise_mv": victim.rise.tolist(), "edge_victim_fall_mv": victim.fall.tolist()}
    for side, peak in (("left", left), ("right", right)):
        lobe = crosstalk(peak)
        rise = np.interp(victim.start_ps + victim.step_ps * np.arange(grid_size),
                         lobe.start_ps + lobe.step_ps * np.arange(lobe.rise.size), lobe.rise, left=0, right=0)
        figures[f"edge_{side}_rise_mv"] = rise.tolist()
        figures[f"edge_{side}_fall_mv"] = (-rise).tolist()
    return figures


@pytest.mark.parametrize("left,right", [(40.0, 10.0), (10.0, 40.0)])
def test_worst_aligned_crosstalk_of_unequal_neighbours(left, right):
    channel = pda.channel_from_figures(figures_with(left, right))
    alone = pda.channel_from_figures(figures_with(0.0, 0.0))
    eye = pda.worst_eye(channel)
    clean = pda.worst_eye(alone)
    # each lobe pair adds both lobes once at its worst alignment
    for side, peak in (("left", left), ("right", right)):
        assert eye.crosstalk_low_mv[side] == pytest.approx(-1.3 * peak, rel=0.03)
        assert eye.crosstalk_high_mv[side] == pytest.approx(1.3 * peak, rel=0.03)
    assert clean.height_mv - eye.height_mv == pytest.approx(2 * 1.3 * (left + right), rel=0.03)


def test_a_narrow_lobe_is_found_at_any_alignment():
    grid = np.arange(-40.0, 300.0, 1.0)
    lobe = 30.0 * np.exp(-0.5 * ((grid - 20.0) / 5.0) ** 2)
    low, high, _, _ = pda.worst_aligned(Wire(Edges(-40.0, 1.0, lobe, -0.5 * lobe)))
    # a fall pushes down by half the lobe, a rise up by all of it
    assert low == pytest.approx(-15.0, abs=0.05)
    assert high == pytest.approx(30.0, abs=0.05)


@pytest.mark.parametrize("kind", ["low", "high"])
def test_free_bits_match_every_sequence(kind):
    wire = Wire(random_edges(21, 10.0, 1))
    tau = 0.7 * UI
    got = pda.worst_level([wire], [tau], None, kind=kind)[0]
    every = []
    first, last = pda.cursor_range([wire], [tau], UI)
    length = last - first + 2
    for pattern in itertools.product((0, 1), repeat=length):
        every.append(float(pda.superpose(wire, pattern[1:], tau - first * UI, UI, initial=pattern[0])))
    assert got == pytest.approx(min(every) if kind == "low" else max(every), abs=1e-6)


def test_aligned_crosstalk_is_no_worse_than_worst_aligned():
    channel = pda.channel_from_figures(figures_with(30.0, 30.0))
    assert pda.worst_eye(channel, aligned=True).height_mv >= pda.worst_eye(channel).height_mv - 1e-6


# ----------------------------------------------------------------------------
# DBI-AC
# ----------------------------------------------------------------------------
def test_dbi_ac_on_a_hand_made_byte():
    words = [[1, 1, 1, 1, 1, 0, 0, 0],   # five toggles from all low: sent inverted
             [1, 1, 1, 1, 1, 0, 0, 0],   # same word again: no toggle
             [0, 0, 0, 0, 0, 0, 0, 0],   # five toggles back: sent plain
             [1, 1, 1, 1, 0, 0, 0, 0]]   # four toggles: sent plain
    pattern = pda.dbi_ac(words)
    assert pattern.tolist() == [[0, 0, 0, 0, 0, 1, 1, 1, 1],
                                [0, 0, 0, 0, 0, 1, 1, 1, 1],
                                [0, 0, 0, 0, 0, 0, 0, 0, 0],
                                [1, 1, 1, 1, 0, 0, 0, 0, 0]]
    counts = pda.check_toggles(pattern)
    assert counts.tolist() == [4, 0, 4, 4]
    assert counts.max() <= pda.TOGGLE_LIMIT


def test_five_toggles_in_one_ui_raise():
    pattern = np.zeros((3, 9), dtype=int)
    pattern[1, :3] = 1
    pattern[2, 3:8] = 1
    pattern[2, :3] = 1
    with pytest.raises(ModelError, match="5 wires toggle in UI 2"):
        pda.check_toggles(pattern)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def test_missing_nan_and_garbled_responses_raise():
    figures = figures_with(20.0, 20.0)
    missing = dict(figures)
    del missing["edge_left_fall_mv"]
    with pytest.raises(ModelError, match="edge_left_fall_mv is missing"):
        pda.channel_from_figures(missing)
    nan = dict(figures, edge_victim_rise_mv=figures["edge_victim_rise_mv"][:-1] + [float("nan")])
    with pytest.raises(ModelError, match="NaN"):
        pda.channel_from_figures(nan)
    garbled = dict(figures, edge_right_rise_mv=["0.1", "x"] * 20)
    with pytest.raises(ModelError, match="edge_right_rise_mv"):
        pda.channel_from_figures(garbled)
    short = dict(figures, edge_right_rise_mv=figures["edge_right_rise_mv"][:100])
    with pytest.raises(ModelError, match="differ in length"):
        pda.channel_from_figures(short)


def test_swapped_victim_edges_raise():
    figures = figures_with(20.0, 20.0)
    swapped = dict(figures, edge_victim_rise_mv=figures["edge_victim_fall_mv"],
                   edge_victim_fall_mv=figures["edge_victim_rise_mv"])
    with pytest.raises(ModelError, match="swapped"):
        pda.channel_from_figures(swapped)


# ----------------------------------------------------------------------------
# Edges after each history
# ----------------------------------------------------------------------------
def history_edges(seed, bits=2):
    base = random_edges(seed, 20.0, 1)
    rng = np.random.default_rng(seed + 100)
    found = {key: (base.rise if key[0] == "rise" else base.fall) + np.cumsum(rng.normal(0, 4.0, base.rise.size))
             for key in pda.histories(bits)}
    return Edges(base.start_ps, base.step_ps, base.rise, base.fall, bits, found)


@pytest.mark.parametrize("cursor_bit", [0, 1])
def test_history_responses_match_every_sequence(cursor_bit):
    victim = Wire(history_edges(11), 0.0, 30.0)
    aggressor = Wire(random_edges(12, 10.0, 1), 0.0, 0.0, 5.0)
    tau = 1.2 * UI
    for wires in ([victim], [victim, aggressor]):
        got = pda.worst_level(wires, [tau], cursor_bit)[0]
        assert got == pytest.approx(brute(wires, tau, cursor_bit, 9), abs=1e-6)


def test_superposition_takes_the_response_of_each_history():
    edges = history_edges(13)
    wire = Wire(edges, 0.0, 30.0)
    tau = np.array([3.4 * UI])
    # bits 0 1 0 1: rise after 00, fall after 01, rise after 10
    want = (edges.at("rise", tau) + edges.at("fall", tau - UI, "01") + edges.at("rise", tau - 2 * UI, "10"))
    assert pda.superpose(wire, [1, 0, 1], tau)[0] == pytest.approx(want[0])


def test_history_lists_without_their_depth_raise():
    figures = figures_with(20.0, 20.0)
    figures["edge_victim_rise_h10_mv"] = figures["edge_victim_rise_mv"]
    with pytest.raises(ModelError, match="without edge_history_bits"):
        pda.channel_from_figures(figures)
    figures["edge_history_bits"] = 2.0
    with pytest.raises(ModelError, match="edge_victim_fall_h01_mv is missing"):
        pda.channel_from_figures(figures)


def test_joint_alignment_search_under_a_binding_limit():
    channel = pda.channel_from_figures(figures_with(30.0, 30.0))
    tau = np.array([PHASE, PHASE + 10.0])
    free = pda.worst_level(channel.wires(), tau, 1)
    one, zero = pda.aligned_search(channel, tau, UI, limit=1, steps=4)
    # one toggle a UI keeps the neighbours from adding to the victim's own edge
    assert np.all(one >= free - 1e-9)
    assert np.all(one <= pda.worst_level([channel.victim], tau, 1) + 1e-9)
    assert np.all(zero >= pda.worst_level([channel.victim], tau, 0) - 1e-9)
