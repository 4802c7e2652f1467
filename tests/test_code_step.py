# ----------------------------------------------------------------------------
# test_code_step.py : code-step deck timing and excursion readout
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from nairn.blocks import code_step
from nairn.blocks.vernier import PERIOD, START

PS = 1e-12
VDD = 0.7
DT = 0.25 * PS
RAMP = 8 * PS


def square(edges, stop):
    """Rail-to-rail wave toggling at each edge time, starting low."""
    t = np.arange(0.0, stop, DT)
    v = np.zeros_like(t)
    level = 0.0
    for k, when in enumerate(edges):
        new = VDD if k % 2 == 0 else 0.0
        ramp = np.clip((t - when) / RAMP + 0.5, 0, 1)
        v = np.where(t >= when - RAMP / 2, level + (new - level) * ramp, v)
        level = new
    return t, v


def line(delay_of, periods=30, drop=None):
    """Input at 6 GHz from START and the output delayed by delay_of(input time) ps."""
    entries = START + np.arange(2 * periods) * PERIOD / 2
    exits = np.array([e + delay_of(e) * PS for e in entries])
    if drop is not None:
        exits = np.delete(exits, [drop, drop + 1])
    stop = entries[-1] + PERIOD
    t, vin = square(entries, stop)
    _, vout = square(exits[exits < stop - RAMP], stop)
    return {"time": t, "v(lin)": vin, "v(lout)": vout}, entries


STEP_AT = START + 12 * PERIOD


def bump(height, low=170.0, high=172.0, width=3):
    """Delay low before STEP_AT, high after, with height ps above the band for width edges."""
    def delay(entry):
        if entry < STEP_AT:
            return low
        k = int(round((entry - STEP_AT) / (PERIOD / 2)))
        return high + height if k < width else high
    return delay


# ----------------------------------------------------------------------------
# Readout: known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("height", [3.0, 6.0])
def test_excursion_above_the_band(height):
    wave, _ = line(bump(height))
    pairs = code_step.paired(wave["time"], wave["v(lin)"], wave["v(lout)"], VDD, "rise")
    moved, error, delays = code_step.step_figures(pairs, STEP_AT, wave["time"][-1], (170.0, 172.0), 172.0)
    assert moved == pytest.approx(height, abs=0.05)
    assert error == pytest.approx(0.0, abs=0.05)
    assert delays.max() == pytest.approx(172.0 + height, abs=0.05)


def test_excursion_below_the_band_and_either_band_order():
    wave, _ = line(bump(-7.0, low=172.0, high=170.0))
    pairs = code_step.paired(wave["time"], wave["v(lin)"], wave["v(lout)"], VDD, "fall")
    for band in ((172.0, 170.0), (170.0, 172.0)):
        moved, _, _ = code_step.step_figures(pairs, STEP_AT, wave["time"][-1], band, 170.0)
        assert moved == pytest.approx(7.0, abs=0.05)


def test_a_move_inside_the_band_reads_zero_and_an_end_off_the_new_code_reads_its_error():
    wave, _ = line(bump(0.0, low=170.0, high=171.0))
    pairs = code_step.paired(wave["time"], wave["v(lin)"], wave["v(lout)"], VDD, "rise")
    moved, error, _ = code_step.step_figures(pairs, STEP_AT, wave["time"][-1], (170.0, 172.0), 172.0)
    assert moved == 0.0
    assert error == pytest.approx(1.0, abs=0.05)


def test_held_delay_reads_the_edges_before_the_step():
    wave, _ = line(bump(5.0, low=168.5))
    pairs = code_step.paired(wave["time"], wave["v(lin)"], wave["v(lout)"], VDD, "rise")
    assert code_step.held_delay(pairs, STEP_AT) == pytest.approx(168.5, abs=0.05)


def test_an_edge_lost_at_the_end_is_refused_and_reads_one_ui():
    wave, entries = line(bump(0.0))
    cut = wave["time"] < entries[-8]
    wave["v(lout)"] = np.where(cut, wave["v(lout)"], wave["v(lout)"][cut][-1])
    with pytest.raises(code_step.LostEdge):
        code_step.paired(wave["time"], wave["v(lin)"], wave["v(lout)"], VDD, "rise")
    steps = [(STEP_AT, 32, STEP_AT, STEP_AT, STEP_AT)]
    held = {31: {"rise": 170.0, "fall": 170.0}, 32: {"rise": 172.0, "fall": 172.0}}
    rows = code_step.step_readout(wave, VDD, 31, steps, held)
    assert rows[0]["lost"] == 1 and rows[0]["excursion_ps"] == code_step.FAIL_PS
    assert code_step.combine(rows)["code_step_excursion_ps"] == code_step.FAIL_PS


def test_an_edge_lost_in_mid_run_fails_the_step_by_its_end():
    wave, _ = line(bump(0.0), drop=30)
    steps = [(STEP_AT, 32, STEP_AT, STEP_AT, STEP_AT)]
    held = {31: {"rise": 170.0, "fall": 170.0}, 32: {"rise": 172.0, "fall": 172.0}}
    rows = code_step.step_readout(wave, VDD, 31, steps, held)
    assert rows[0]["end_error_ps"] > 100
    assert code_step.combine(rows)["code_step_excursion_ps"] == code_step.FAIL_PS


def test_step_readout_takes_the_worse_edge_of_each_step():
    wave, _ = line(bump(4.0))
    steps = [(STEP_AT, 32, STEP_AT, STEP_AT, STEP_AT)]
    held = {31: {"rise": 170.0, "fall": 170.0}, 32: {"rise": 172.0, "fall": 172.0}}
    rows = code_step.step_readout(wave, VDD, 31, steps, held)
    assert rows[0]["excursion_ps"] == pytest.approx(4.0, abs=0.05)
    assert (rows[0]["from"], rows[0]["to"]) == (31, 32)
    # a falling band that the bump stays inside reads less
    held[32]["fall"] = 180.0
    rows = code_step.step_readout(wave, VDD, 31, steps, held)
    assert rows[0]["excursion_ps"] == pytest.approx(4.0, abs=0.05)


def test_lag_runs_from_the_swap_to_the_first_edge_of_the_settled_run():
    # three bumped edges after STEP_AT, then the new delay: the fourth edge
    # entering after STEP_AT is the first of the settled run
    wave, entries = line(bump(1.0, width=3))
    pairs = code_step.paired(wave["time"], wave["v(lin)"], wave["v(lout)"], VDD, "rise")
    swap = STEP_AT - 30 * PS
    lag = code_step.step_lag(pairs, swap, wave["time"][-1], 172.0)
    first = entries[entries >= STEP_AT - 1 * PS][3:][0]
    rising = entries[::2]
    expected = rising[rising >= first][0] - swap
    assert lag == pytest.approx(expected * 1e12, abs=0.5)
    # the same run judged against a delay it never reaches has no lag
    assert code_step.step_lag(pairs, swap, wave["time"][-1], 175.0) is None
    # and a lag is never read as negative
    assert code_step.step_lag(pairs, wave["time"][-1], wave["time"][-1], 172.0) == 0.0


@pytest.mark.parametrize("first, second", [(1.5, 3.5), (3.5, 1.5)])
def test_combine_takes_the_largest_in_either_order(first, second):
    rows = [{"excursion_ps": first, "end_error_ps": 0.01, "lost": 0, "lag_ps": 100 * first},
            {"excursion_ps": second, "end_error_ps": 0.02, "lost": 0, "lag_ps": 100 * second}]
    figures = code_step.combine(rows)
    assert figures["code_step_excursion_ps"] == 3.5
    assert figures["code_step_end_error_ps"] == 0.02
    assert figures["code_step_unsettled"] == 0
    assert figures["code_step_lag_ps"] == 350.0


@pytest.mark.parametrize("tau_ps", [100.0, 200.0])
def test_swap_tau_reads_the_time_constant_of_an_exponential_approach(tau_ps):
    swap = STEP_AT - 10 * PS

    def delay(entry):
        if entry < swap:
            return 170.0
        return 172.0 - 2.9 * np.exp(-(entry - swap) / (tau_ps * PS))
    wave, _ = line(delay, periods=40)
    for direction in ("rise", "fall"):
        pairs = code_step.paired(wave["time"], wave["v(lin)"], wave["v(lout)"], VDD, direction)
        assert code_step.swap_tau(pairs, swap, wave["time"][-1], 172.0) == pytest.approx(tau_ps, rel=0.05)
    # an approach that never starts gives no fit
    flat, _ = line(lambda entry: 172.0, periods=40)
    pairs = code_step.paired(flat["time"], flat["v(lin)"], flat["v(lout)"], VDD, "rise")
    assert code_step.swap_tau(pairs, swap, flat["time"][-1], 172.0) is None


def test_a_step_without_a_lag_leaves_the_lag_out():
    rows = [{"excursion_ps": 0.5, "end_error_ps": 0.01, "lost": 0, "lag_ps": 300.0},
            {"excursion_ps": 0.5, "end_error_ps": 0.3, "lost": 0, "lag_ps": None}]
    assert "code_step_lag_ps" not in code_step.combine(rows)


def test_a_step_that_never_settles_fails_the_row():
    rows = [{"excursion_ps": 0.5, "end_error_ps": 0.01, "lost": 0},
            {"excursion_ps": 0.5, "end_error_ps": 0.3, "lost": 0}]
    figures = code_step.combine(rows)
    assert figures["code_step_unsettled"] == 1
    assert figures["code_step_excursion_ps"] == code_step.FAIL_PS > 2
    assert figures["code_step_measured_ps"] == 0.5


def test_combine_of_nothing_raises():
    with pytest.raises(ValueError):
        code_step.combine([])


def test_vctl_excursion_both_signs():
    t = np.arange(0.0, 1e-9, 1 * PS)
    v = np.full(t.size, 0.500)
    v[(t > 0.4e-9) & (t < 0.5e-9)] = 0.520
    wave = {"time": t, "v(vctl)": v}
    assert code_step.vctl_excursion(wave, 0.2e-9, 1e-9, (495.0, 505.0)) == pytest.approx(15.0)
    v[(t > 0.4e-9) & (t < 0.5e-9)] = 0.470
    assert code_step.vctl_excursion(wave, 0.2e-9, 1e-9, (505.0, 495.0)) == pytest.approx(25.0)


def test_missing_vector_raises():
    wave, _ = line(bump(0.0))
    del wave["v(lout)"]
    with pytest.raises(KeyError):
        code_step.step_readout(wave, VDD, 31, [(STEP_AT, 32, STEP_AT, STEP_AT, STEP_AT)],
                               {31: {"rise": 1, "fall": 1}, 32: {"rise": 1, "fall": 1}})


# ----------------------------------------------------------------------------
# Deck timing
# ----------------------------------------------------------------------------
def pwl_of(text, name):
    body = re.search(rf"^{name} \S+ 0 PWL\((.*)\)$", text, re.M).group(1).split()
    return [(float(a.rstrip("p")) * PS, float(b)) for a, b in zip(body[0::2], body[1::2])]


@pytest.mark.parametrize("start, order", code_step.DECKS)
def test_the_idle_tree_takes_the_skewed_bits_and_sel_flips_a_word_later(start, order):
    (first, code, bit5, others, swap), = code_step.plan(start, order)
    assert code == (32 if start == 31 else 31)
    early, late = code_step.WINDOW
    assert (bit5, others) == pytest.approx((first, first + late - early) if order == "early" else (first + late - early, first))
    clock = first - early
    assert swap == pytest.approx(clock + code_step.WORD + code_step.SEL_AT)
    text = code_step.bit_sources(start, [(first, code, bit5, others, swap)], VDD)
    # tree A holds the start code, tree B's bits move at their arrivals
    for bit in range(6):
        assert re.search(rf"^Vca{bit} csa{bit} 0 {VDD * ((start >> bit) & 1):g}$", text, re.M)
        points = pwl_of(text, f"Vcb{bit}")
        when = bit5 if bit == 5 else others
        assert points[1:3] == [(pytest.approx(when), VDD * ((start >> bit) & 1)),
                               (pytest.approx(when + 15 * PS), VDD * ((code >> bit) & 1))]
    assert pwl_of(text, "Vsel")[1:3] == [(pytest.approx(swap), 0.0), (pytest.approx(swap + 15 * PS), VDD)]


def test_bit_five_and_the_others_swap_ends_with_the_order():
    (_, _, bit5_e, others_e, _), = code_step.plan(31, "early")
    (_, _, bit5_l, others_l, _), = code_step.plan(31, "late")
    assert others_e - bit5_e == pytest.approx(code_step.WINDOW[1] - code_step.WINDOW[0])
    assert bit5_l - others_l == pytest.approx(code_step.WINDOW[1] - code_step.WINDOW[0])
    assert code_step.SEL_AT == code_step.WINDOW[0]


def test_unknown_order_or_code_raises():
    with pytest.raises(ValueError, match="early or late"):
        code_step.plan(31, "sideways")
    with pytest.raises(ValueError, match="is not 31 or 32"):
        code_step.plan(30, "early")


def test_start_conditions_name_the_trees_string_and_output():
    levels = {"n1_15": 0.31, "n1_0": 0.33, "codeb0": 0.0, "out": 0.5, "t5": 0.29}
    text = code_step.start_conditions(levels, 31, VDD)
    assert ".ic v(xdac.xsb.n1_15)=0.310000" in text and ".ic v(xdac.xsb.n1_0)=0.330000" in text
    # tree A is cut to its path at 31: n1_15 is on it, n1_0 and codeb0 are not
    assert ".ic v(xdac.xsa.n1_15)=0.310000" in text
    assert "xsa.n1_0" not in text and "xsa.codeb0" not in text
    assert ".ic v(xdac.xsb.codeb0)=0.000000" in text
    for node in ("vctl", "xdac.outsa", "xdac.outsb"):
        assert f".ic v({node})=0.500000" in text
    assert ".ic v(xdac.t5)=0.290000" in text
    assert ".ic v(csb5)=0.0000" in text and ".ic v(csb0)=0.7000" in text
    assert ".ic v(ssel)=0.0000" in text


def test_a_tree_off_its_tap_reads_one_ui_without_running_the_decks(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from nairn.blocks import vernier
    op = SimpleNamespace(cpu_s=1.0)
    monkeypatch.setattr(vernier, "dac_op_levels", lambda corner, codes, title=None: op)
    monkeypatch.setattr(vernier, "op_off_codes", lambda op: {32: "vctl_s -3.10 mV from tap 32"})
    monkeypatch.setattr(code_step, "run_deck", lambda *args: pytest.fail("a deck ran"))
    corner = SimpleNamespace(name="tt", workdir=tmp_path, vdd=VDD)
    figures, runs = code_step.measure(corner, {"vernier_trim": 2})
    assert figures["code_step_excursion_ps"] == code_step.FAIL_PS
    assert figures["code_step_tree_off"] == 1 and runs == []
