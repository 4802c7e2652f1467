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
    steps = [(STEP_AT, 32, STEP_AT, STEP_AT)]
    held = {31: {"rise": 170.0, "fall": 170.0}, 32: {"rise": 172.0, "fall": 172.0}}
    rows = code_step.step_readout(wave, VDD, 31, steps, held)
    assert rows[0]["lost"] == 1 and rows[0]["excursion_ps"] == code_step.FAIL_PS
    assert code_step.combine(rows)["code_step_excursion_ps"] == code_step.FAIL_PS


def test_an_edge_lost_in_mid_run_fails_the_step_by_its_end():
    wave, _ = line(bump(0.0), drop=30)
    steps = [(STEP_AT, 32, STEP_AT, STEP_AT)]
    held = {31: {"rise": 170.0, "fall": 170.0}, 32: {"rise": 172.0, "fall": 172.0}}
    rows = code_step.step_readout(wave, VDD, 31, steps, held)
    assert rows[0]["end_error_ps"] > 100
    assert code_step.combine(rows)["code_step_excursion_ps"] == code_step.FAIL_PS


def test_step_readout_takes_the_worse_edge_of_each_step():
    wave, _ = line(bump(4.0))
    steps = [(STEP_AT, 32, STEP_AT, STEP_AT)]
    held = {31: {"rise": 170.0, "fall": 170.0}, 32: {"rise": 172.0, "fall": 172.0}}
    rows = code_step.step_readout(wave, VDD, 31, steps, held)
    assert rows[0]["excursion_ps"] == pytest.approx(4.0, abs=0.05)
    assert (rows[0]["from"], rows[0]["to"]) == (31, 32)
    # a falling band that the bump stays inside reads less
    held[32]["fall"] = 180.0
    rows = code_step.step_readout(wave, VDD, 31, steps, held)
    assert rows[0]["excursion_ps"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(1.5, 3.5), (3.5, 1.5)])
def test_combine_takes_the_largest_in_either_order(first, second):
    rows = [{"excursion_ps": first, "end_error_ps": 0.01, "lost": 0},
            {"excursion_ps": second, "end_error_ps": 0.02, "lost": 0}]
    figures = code_step.combine(rows)
    assert figures["code_step_excursion_ps"] == 3.5
    assert figures["code_step_end_error_ps"] == 0.02
    assert figures["code_step_unsettled"] == 0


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
        code_step.step_readout(wave, VDD, 31, [(STEP_AT, 32, STEP_AT, STEP_AT)],
                               {31: {"rise": 1, "fall": 1}, 32: {"rise": 1, "fall": 1}})


# ----------------------------------------------------------------------------
# Deck timing
# ----------------------------------------------------------------------------
def pwl_of(text, name):
    body = re.search(rf"^{name} \S+ 0 PWL\((.*)\)$", text, re.M).group(1).split()
    return [(float(a.rstrip("p")) * PS, float(b)) for a, b in zip(body[0::2], body[1::2])]


def test_bit_five_and_the_others_land_at_opposite_ends_of_the_window_both_ways():
    steps = code_step.plan([(32, "early"), (31, "late")])
    (first, code, bit5, others), (second, back, bit5_b, others_b) = steps
    assert code == 32 and back == 31
    assert others - bit5 == pytest.approx(code_step.WINDOW[1] - code_step.WINDOW[0])
    assert bit5_b - others_b == pytest.approx(code_step.WINDOW[1] - code_step.WINDOW[0])
    assert first == bit5 and second == others_b
    assert second - first == pytest.approx(code_step.HOLD_WORDS * code_step.WORD)
    text = code_step.bit_sources(31, steps, VDD)
    # 31 -> 32: bit 5 rises at its arrival, bits 0 to 4 fall at theirs
    assert pwl_of(text, "Vcs5")[1:3] == [(pytest.approx(bit5), 0.0), (pytest.approx(bit5 + 15 * PS), VDD)]
    for bit in range(5):
        assert pwl_of(text, f"Vcs{bit}")[1:3] == [(pytest.approx(others), VDD),
                                                   (pytest.approx(others + 15 * PS), 0.0)]
    # and back: bit 5 late this time
    assert pwl_of(text, "Vcs5")[3][0] == pytest.approx(bit5_b)
    assert pwl_of(text, "Vcs0")[3][0] == pytest.approx(others_b)


def test_unknown_order_raises():
    with pytest.raises(ValueError, match="early or late"):
        code_step.plan([(32, "sideways")])


def test_start_conditions_name_the_tree_string_and_output():
    levels = {"n1_0": 0.31, "codeb0": 0.0, "out": 0.5, "t5": 0.29}
    text = code_step.start_conditions(levels, 31, VDD)
    assert ".ic v(xdac.xs.n1_0)=0.310000" in text
    assert ".ic v(xdac.xs.codeb0)=0.000000" in text
    assert ".ic v(vctl)=0.500000" in text
    assert ".ic v(xdac.t5)=0.290000" in text
    assert ".ic v(cs5)=0.0000" in text and ".ic v(cs0)=0.7000" in text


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
