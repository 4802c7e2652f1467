# ----------------------------------------------------------------------------
# test_track_step.py : line S edges and code steps of make track_step
# ----------------------------------------------------------------------------
import json
import re

import numpy as np
import pytest

from nairn import lane, track_step
from nairn.corners import ROOT
from nairn.track_step import StepError

PS = 1e-12
T = track_step.PERIOD_PS * PS
BEFORE, AFTER = 205.0, 207.4
STEP = 20.3 * T
END = 40 * T


def line_edges(kicks=None, lost=(), extra=()):
    """Pad edges every period and clock edges behind them: BEFORE until the
    step, AFTER from it, with kicks {edge after the step: ps} on top."""
    pads = np.arange(2, 42) * T
    delays = np.where(pads < STEP, BEFORE, AFTER) * PS
    after = np.flatnonzero(pads >= STEP)
    for k, ps in (kicks or {}).items():
        delays[after[k]] += ps * PS
    clocks = pads + delays
    clocks = np.delete(clocks, [after[k] for k in lost])
    clocks = np.sort(np.append(clocks, extra))
    return pads, clocks


def read(pads, clocks):
    delays, extra = track_step.pair(pads, clocks, 200 * PS, T)
    return track_step.step_excursion(pads, delays, STEP, END, T), delays, extra


# ----------------------------------------------------------------------------
# Excursion outside the band
# ----------------------------------------------------------------------------
def test_a_known_excursion_reads_within_five_hundredths():
    found, _, extra = read(*line_edges({0: 13.7, 1: 5.0}))
    assert found["before"] / PS == pytest.approx(BEFORE, abs=0.05)
    assert found["after"] / PS == pytest.approx(AFTER, abs=0.05)
    assert found["worst"] / PS == pytest.approx(13.7, abs=0.05)
    assert found["worst_at"] == pytest.approx(21 * T - STEP)
    assert found["late"] == found["worst"] and found["early"] == 0.0
    assert found["spread"] == pytest.approx(0.0, abs=1e-16)
    assert found["lost"].size == 0 and extra.size == 0


def test_an_early_edge_reads_negative():
    found, _, _ = read(*line_edges({1: -13.7}))
    assert found["worst"] / PS == pytest.approx(AFTER - 13.7 - BEFORE, abs=0.05)
    assert found["worst"] < 0 and found["early"] == found["worst"] and found["late"] == 0.0


def test_inside_the_band_reads_zero_and_settles_at_once():
    found, _, _ = read(*line_edges({0: -1.0}))
    assert found["worst"] == 0.0
    assert found["settle"] == pytest.approx(21 * T - STEP)


def test_pads_and_clocks_exchanged_change_the_answer():
    pads, clocks = line_edges({0: 13.7})
    try:
        found, _, _ = read(clocks[:pads.size], pads)
    except StepError:
        return
    assert abs(found["worst"] / PS - 13.7) > 1.0


def test_a_lost_clock_edge_is_lost_not_paired_with_the_next():
    pads, clocks = line_edges({1: 13.7}, lost=(0,))
    found, delays, _ = read(pads, clocks)
    assert found["lost"].size == 1
    assert np.isnan(delays).sum() == 1
    assert found["worst"] / PS == pytest.approx(13.7, abs=0.05)


def test_an_extra_clock_edge_is_reported():
    _, _, extra = read(*line_edges(extra=(STEP + 40 * PS,)))
    assert extra.size == 1


# ----------------------------------------------------------------------------
# Edges read from waveforms
# ----------------------------------------------------------------------------
def ramp_wave(pads, clock_e, vdd=0.7, edge=15 * PS, step=1 * PS):
    """rx_sp and rx_sn crossing at the pad edges (rising at even ones) and
    clk_e, clk_o rising at the given instants, linear edges."""
    t = np.arange(0, pads[-1] + 400 * PS, step)

    def square(rises, falls, low, high):
        level = np.full(t.size, low)
        for r, f in zip(rises, np.append(falls, np.inf)):
            up = np.clip((t - r) / edge + 0.5, 0, 1)
            down = np.clip((t - f) / edge + 0.5, 0, 1) if np.isfinite(f) else 0
            level = level + (high - low) * (up - down)
        return level

    diff = square(pads[::2], pads[1::2], -0.2, 0.2)
    wave = {"time": t, "v(rx_sp)": 0.35 + diff / 2, "v(rx_sn)": 0.35 - diff / 2,
            "v(xrx.clk_e)": square(clock_e, clock_e + T / 2, 0.0, vdd),
            "v(xrx.clk_o)": square(clock_e + T / 2, clock_e + T, 0.0, vdd)}
    return wave


def test_edges_from_waveforms_read_the_excursion():
    pads, clocks = line_edges({0: 13.7})
    all_pads = np.sort(np.concatenate([pads, pads + T / 2]))
    wave = ramp_wave(all_pads, clocks)
    pad_e, clk_e = track_step.strobe_edges(wave, 0.7)["clk_e"]
    found, _, _ = read(pad_e[pad_e > T], clk_e)
    assert found["worst"] / PS == pytest.approx(13.7, abs=0.05)


def test_swapped_pad_legs_change_the_answer():
    pads, clocks = line_edges({0: 13.7})
    all_pads = np.sort(np.concatenate([pads, pads + T / 2]))
    wave = ramp_wave(all_pads, clocks)
    wave["v(rx_sp)"], wave["v(rx_sn)"] = wave["v(rx_sn)"], wave["v(rx_sp)"]
    pad_e, clk_e = track_step.strobe_edges(wave, 0.7)["clk_e"]
    found, _, _ = read(pad_e[pad_e > T], clk_e)
    assert found["before"] / PS == pytest.approx(BEFORE - track_step.PERIOD_PS / 2, abs=0.05)


def test_a_missing_clock_vector_raises():
    pads, clocks = line_edges()
    wave = ramp_wave(np.sort(np.concatenate([pads, pads + T / 2])), clocks)
    del wave["v(xrx.clk_o)"]
    with pytest.raises(StepError, match="clk_o"):
        track_step.strobe_edges(wave, 0.7)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_garbled_edges_raise():
    pads, clocks = line_edges()
    with pytest.raises(StepError, match="not numbers"):
        track_step.pair(np.append(pads, np.nan), clocks, 200 * PS, T)
    with pytest.raises(StepError, match="time order"):
        track_step.pair(pads, clocks[::-1], 200 * PS, T)
    with pytest.raises(StepError, match="no pad"):
        track_step.pair([], clocks, 200 * PS, T)
    with pytest.raises(StepError, match="no clock edge follows"):
        track_step.pair(pads, clocks - 100 * T, 200 * PS, T)


def test_a_lost_edge_in_a_settled_window_raises():
    pads, clocks = line_edges(lost=(14,))
    delays, _ = track_step.pair(pads, clocks, 200 * PS, T)
    with pytest.raises(StepError, match="lost in the settled window"):
        track_step.step_excursion(pads, delays, STEP, END, T)


def test_a_short_hold_or_wrong_length_raises():
    pads, clocks = line_edges()
    delays, _ = track_step.pair(pads, clocks, 200 * PS, T)
    with pytest.raises(StepError, match="too short"):
        track_step.step_excursion(pads, delays, STEP, STEP + 5 * T, T)
    with pytest.raises(StepError, match="delays"):
        track_step.step_excursion(pads, delays[:-1], STEP, END, T)


# ----------------------------------------------------------------------------
# vctl and the code bits
# ----------------------------------------------------------------------------
def test_vctl_spike_reads_outside_the_band():
    t = np.arange(0, END, 1 * PS)
    v = np.where(t < STEP, 0.530, 0.533)
    v = v + 0.090 * np.exp(-((t - STEP - 100 * PS) / (30 * PS)) ** 2)
    found = track_step.vctl_excursion(t, v, STEP, END, T)
    assert found["worst"] * 1e3 == pytest.approx(90.0, abs=0.1)
    found = track_step.vctl_excursion(t, 1.063 - v, STEP, END, T)
    assert found["worst"] * 1e3 == pytest.approx(-90.0, abs=0.1)
    with pytest.raises(StepError, match="not a number"):
        track_step.vctl_excursion(t, np.full(t.size, np.nan), STEP, END, T)


def edges_of(line):
    """Middle of each ramp of a PWL line, in ps."""
    points = re.findall(r"([\d.]+)p", line)
    times = [float(p) for p in points][1:]
    return [(a + b) / 2 for a, b in zip(times[::2], times[1::2])]


def test_the_idle_tree_takes_each_code_and_sel_swaps_a_word_later():
    edges = [track_step.word_edge_ps(n) for n in (2, 5, 8)]
    word = track_step.WORD_CLOCK_PS
    text, nets = track_step.pingpong_sources("s", [30, 31, 32, 31], edges, track_step.ARRIVAL_PS)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # 30 -> 31 into tree B: bit 0 alone rises
    assert edges_of(lines["Vcsb0"]) == pytest.approx([edges[0] + 77])
    assert all(edges_of(lines[f"Vcsb{bit}"]) == [] for bit in range(1, 6))
    # 31 -> 32 into tree A, which holds 30: bits 1 to 4 fall, bit 5 rises early
    assert edges_of(lines["Vcsa5"]) == pytest.approx([edges[1] + 40])
    for bit in range(1, 5):
        assert edges_of(lines[f"Vcsa{bit}"]) == pytest.approx([edges[1] + 77])
    assert edges_of(lines["Vcsa0"]) == []
    # 32 -> 31: tree B holds 31 already, so only sel moves; sel flips a word
    # after each write, at SEL_PS
    assert edges_of(lines["Vssel"]) == pytest.approx([e + word + track_step.SEL_PS for e in edges])
    assert "PWL(0 0 50p 0 " in lines["Vssel"]
    assert "Rcsb0 csb0_src csb0 1000" in text
    assert nets == [f"csa{b}" for b in range(6)] + [f"csb{b}" for b in range(6)] + ["ssel"]
    assert track_step.word_edge_ps(1) - track_step.word_edge_ps(0) == pytest.approx(1333.333, abs=1e-3)


def test_bad_steps_raise():
    edges = [track_step.word_edge_ps(n) for n in (2, 5, 8)]
    with pytest.raises(StepError, match="six"):
        track_step.pingpong_sources("s", [30, 31, 32, 31], edges, (77, 40))
    with pytest.raises(StepError, match="two words apart"):
        track_step.pingpong_sources("s", [30, 31, 32, 31], [edges[0], edges[0] + 1400, edges[2]],
                                    track_step.ARRIVAL_PS)
    with pytest.raises(StepError, match="0 to 63"):
        track_step.pingpong_sources("s", [62, 63, 64, 63], edges, track_step.ARRIVAL_PS)
    with pytest.raises(StepError, match="neither"):
        track_step.pingpong_sources("q", [30, 31, 32, 31], edges, track_step.ARRIVAL_PS)
    with pytest.raises(StepError, match="outside the word"):
        track_step.pingpong_sources("s", [30, 31, 32, 31], edges, track_step.ARRIVAL_PS, sel_ps=1400)


def test_the_deck_steps_both_lines_and_records_vctl():
    plan = track_step.Plan("ff_hot", 29, 31, 2, 25, [30, 31, 32, 31], [2, 5, 8], list(track_step.ARRIVAL_PS))
    assert plan.path_r == [28, 29, 30, 29]
    body, control, _, bits, stop = track_step.build(plan, 0.335)
    assert "Vcsb0 csb0_src 0 PWL(0 0 50p 0 " in body and "Vcra0 cra0_src 0 PWL(0 0 50p 0)" in body
    # line R writes and swaps a word before line S
    rsel = re.search(r"^Vrsel .*$", body, re.M).group(0)
    ssel = re.search(r"^Vssel .*$", body, re.M).group(0)
    assert edges_of(rsel)[0] == pytest.approx(edges_of(ssel)[0] - track_step.WORD_CLOCK_PS)
    assert "+ csa0 csa1 csa2 csa3 csa4 csa5 csb0 csb1 csb2 csb3 csb4 csb5 ssel cra0" in body
    assert "v(xrx.xstrobe.vctl_s)" in control and "v(ssel)" in control and len(bits) == 8 * track_step.WORDS
    held = lane.deck({"code_s": 31, "code_r": 29, "trim": 2, "vref_code": 25}, vref_v=0.335)
    assert stop <= 1.5 * held[4]
    assert lane.VCTL_S in held[1] and "vctl_r" not in held[1] and "v(ssel)" not in held[1]


def test_vref_tap_from_the_string_matches_the_model_set():
    taps = track_step.string_taps("vref_dac", 0.735)
    model = json.loads((ROOT / "tests" / "cases" / "model_ff_hot.json").read_text())
    assert taps[25] * 1e3 == pytest.approx(model["vref_mv"][25], abs=0.01)
