# ----------------------------------------------------------------------------
# test_phase_det_flag.py : edge flag cleared every word by the clr pulse train
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from nairn import spice
from nairn.blocks import phase_det

PS = 1e-12
VDD = 0.7
WORD = phase_det.WORD
BOUNDS, CLEAR_EDGES, DATA, EDGED = phase_det.clear_segment(phase_det.FLAG_START)
T = np.arange(0.0, BOUNDS[-1] + 10 * PS, 0.5 * PS)
RAMP = 10 * PS

# clr at the detector's pin: the clr buffer's delay after each source edge
BUFFER = 8 * PS
CLEAR_RISE = BOUNDS[:-1] + phase_det.CLEAR_AFTER + BUFFER
CLEAR_FALL = BOUNDS[:-1] + WORD / 2 + phase_det.CLEAR_AFTER + BUFFER

# the cell clears the flag this long after clr rises, and sets it this long
# after a data edge
CLEARS_AFTER = 15 * PS
SETS_AFTER = 30 * PS


def levels(start, events, t=T):
    """Piecewise-linear waveform from start, ramping to each (time, level)."""
    v = np.full(t.size, float(start))
    level = float(start)
    for when, new in sorted(events):
        ramp = np.clip((t - when) / RAMP, 0, 1)
        v = np.where(t >= when, level + (new - level) * ramp, v)
        level = new
    return v


def clr_pulses(rises=CLEAR_RISE, falls=CLEAR_FALL):
    return levels(0.0, [(r, VDD) for r in rises] + [(f, 0.0) for f in falls])


def good_flag(clear_levels=(0.0, 0.0)):
    """Flag set before the words, cleared in words 1 and 3, set again by the
    data edges of words 2 and 4."""
    events = [(CLEAR_RISE[0] + CLEARS_AFTER, clear_levels[0]), (DATA[0] + SETS_AFTER, VDD),
              (CLEAR_RISE[2] + CLEARS_AFTER, clear_levels[1]), (DATA[1] + SETS_AFTER, VDD)]
    return levels(VDD, events)


def read(clr, flag, edged=EDGED, t=T, bounds=BOUNDS):
    return phase_det.flag_clears(t, clr, flag, VDD, bounds, edged)


# ----------------------------------------------------------------------------
# Words of the check
# ----------------------------------------------------------------------------
def pwl_points(text):
    values = [float(x.rstrip("p")) for x in re.fullmatch(r"PWL\((.*)\)", text).group(1).split()]
    return np.array(values[0::2]) * PS, np.array(values[1::2])


def test_clear_segment_words_and_pulse_train():
    assert BOUNDS.size == len(phase_det.FLAG_WORDS) + 1
    assert np.allclose(np.diff(BOUNDS), 1 / 750e6, rtol=0, atol=1e-15)
    assert list(EDGED) == [place is not None for place in phase_det.FLAG_WORDS]
    # the clr source, inverted by the clr buffer, is low (clr high) for the
    # first half of each word and high (clr low) for the second
    when, source = pwl_points(phase_det.pwl(CLEAR_EDGES, VDD, start_high=True))
    for begin in BOUNDS[:-1]:
        assert np.interp(begin + 5 * PS, when, source) == pytest.approx(VDD)
        assert np.interp(begin + WORD / 4, when, source) == pytest.approx(0.0)
        assert np.interp(begin + 3 * WORD / 4, when, source) == pytest.approx(VDD)


def test_clear_segment_edges_test_both_halves_and_each_clear_has_a_set_flag():
    words = phase_det.FLAG_WORDS
    assert words[0] is None
    assert all(a is not None or b is not None for a, b in zip(words, words[1:]))
    places = [p for p in words if p is not None]
    clear_high = (phase_det.CLEAR_AFTER / WORD, 0.5 + phase_det.CLEAR_AFTER / WORD)
    assert any(clear_high[0] < p < clear_high[1] for p in places)
    assert any(p > clear_high[1] for p in places)
    inside = [BOUNDS[k] < edge < BOUNDS[k + 1] for k, edge in zip(np.flatnonzero(EDGED), DATA)]
    assert len(DATA) == np.count_nonzero(EDGED) and all(inside)


# ----------------------------------------------------------------------------
# Readout: known answers
# ----------------------------------------------------------------------------
def test_flag_that_clears_every_word():
    figures, lows, reads = read(clr_pulses(), good_flag((0.005, 0.012)))
    assert figures == {"pd_flag_clear_words": 4.0, "pd_flag_clear_errors": 0.0,
                       "pd_flag_clear_low_mv": pytest.approx(12.0, abs=1e-6)}
    assert np.allclose(lows, [0.005, 0.005, 0.012, 0.012], rtol=0, atol=1e-9)
    assert np.allclose(reads, [0.005, VDD, 0.012, VDD], rtol=0, atol=1e-9)


def test_flag_cleared_only_the_first_time_gives_an_error():
    # the old fault: word 3's pulse leaves the flag set
    events = [(CLEAR_RISE[0] + CLEARS_AFTER, 0.0), (DATA[0] + SETS_AFTER, VDD)]
    figures, lows, reads = read(clr_pulses(), levels(VDD, events))
    assert figures["pd_flag_clear_words"] == 4
    assert figures["pd_flag_clear_errors"] == 1
    assert figures["pd_flag_clear_low_mv"] == pytest.approx(VDD * 1e3)
    assert lows[2] == pytest.approx(VDD)


def test_clr_held_high_reads_as_errors_not_as_an_exception():
    # the old level: clr rises in word 1 and stays high
    held = levels(0.0, [(CLEAR_RISE[0], VDD)])
    events = [(CLEAR_RISE[0] + CLEARS_AFTER, 0.0), (DATA[0] + SETS_AFTER, VDD)]
    figures, lows, _ = read(held, levels(VDD, events))
    assert figures["pd_flag_clear_errors"] == 1
    assert figures["pd_flag_clear_low_mv"] == pytest.approx(VDD * 1e3)
    assert lows[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("dip", [0.49, 0.51])
def test_weak_clear_that_falls_back_reads_its_dip(dip):
    # word 3's clear lifts the latch to just short of, or just past, its trip
    # point for 40 ps after clr rises, and the flag returns high
    dip_start = CLEAR_RISE[2] + CLEARS_AFTER
    events = [(CLEAR_RISE[0] + CLEARS_AFTER, 0.0), (DATA[0] + SETS_AFTER, VDD),
              (dip_start, dip * VDD), (dip_start + 40 * PS, VDD),
              (CLEAR_RISE[3] + CLEARS_AFTER, 0.0), (DATA[1] + SETS_AFTER, VDD)]
    figures, lows, reads = read(clr_pulses(), levels(VDD, events))
    assert figures["pd_flag_clear_low_mv"] == pytest.approx(dip * VDD * 1e3, abs=1e-6)
    assert figures["pd_flag_clear_errors"] == 1
    assert reads[2] == pytest.approx(VDD)


def test_weak_clear_left_at_half_level_is_an_error():
    flag = good_flag((0.0, 0.49 * VDD))
    figures, _, reads = read(clr_pulses(), flag)
    assert reads[2] == pytest.approx(0.49 * VDD)
    assert figures["pd_flag_clear_errors"] == 1
    assert figures["pd_flag_clear_low_mv"] == pytest.approx(0.49 * VDD * 1e3, abs=1e-6)


def test_low_level_is_read_after_the_clear_not_from_the_word_start():
    # the flag is low when word 1 starts, an edge sets it just before the
    # clear, and the clear fails: the low at the word's start must not count
    events = [(BOUNDS[0] + 5 * PS, VDD), (CLEAR_RISE[2] + CLEARS_AFTER, 0.0), (DATA[1] + SETS_AFTER, VDD)]
    figures, lows, _ = read(clr_pulses(), levels(0.0, events))
    assert lows[0] == pytest.approx(VDD)
    assert figures["pd_flag_clear_low_mv"] == pytest.approx(VDD * 1e3)
    assert figures["pd_flag_clear_errors"] == 1


def test_clear_on_the_falling_clr_edge_loses_the_edge_made_while_clr_is_high():
    # a swapped edge in the cell: each clear comes after clr falls, and
    # wipes word 2's edge, which came while clr was high
    events = [(CLEAR_FALL[0] + CLEARS_AFTER, 0.0), (DATA[0] + SETS_AFTER, VDD),
              (CLEAR_FALL[1] + CLEARS_AFTER, 0.0), (DATA[1] + SETS_AFTER, VDD)]
    figures, _, reads = read(clr_pulses(), levels(VDD, events))
    assert reads[1] == pytest.approx(0.0, abs=1e-12)
    assert figures["pd_flag_clear_errors"] == 1


def test_clear_on_the_clr_level_loses_the_edge_made_while_clr_is_high():
    # a clear held as long as clr is high keeps word 2's edge from setting it
    events = [(CLEAR_RISE[0] + CLEARS_AFTER, 0.0), (CLEAR_RISE[2] + CLEARS_AFTER, 0.0),
              (DATA[1] + SETS_AFTER, VDD)]
    figures, _, reads = read(clr_pulses(), levels(VDD, events))
    assert reads[1] == pytest.approx(0.0, abs=1e-12)
    assert figures["pd_flag_clear_errors"] == 1


def test_edged_words_expect_a_high_flag():
    # the good flag against the words' kinds swapped reads wrong in each
    figures, _, _ = read(clr_pulses(), good_flag(), edged=~EDGED)
    assert figures["pd_flag_clear_errors"] == 4


@pytest.mark.parametrize("word, level, wrong", [
    (2, 0.25, True), (2, 0.15, False),
    (1, 0.75, True), (1, 0.85, False),
])
def test_end_level_thresholds(word, level, wrong):
    flag = good_flag()
    end = (T > BOUNDS[word + 1] - 200 * PS) & (T < BOUNDS[word + 1] + 5 * PS)
    flag = np.where(end, level * VDD, flag)
    figures, _, _ = read(clr_pulses(), flag)
    assert figures["pd_flag_clear_errors"] == float(wrong)


# ----------------------------------------------------------------------------
# Readout: missing or garbled input
# ----------------------------------------------------------------------------
def garble(**change):
    args = {"t": T, "clr": clr_pulses(), "flag": good_flag(), "vdd": VDD, "bounds": BOUNDS, "edged": EDGED}
    args.update(change)
    return args


@pytest.mark.parametrize("args, message", [
    (garble(clr=None), "clr is missing"),
    (garble(flag=good_flag()[:-3]), "flag has"),
    (garble(flag=np.where(T > 1e-9, np.nan, good_flag())), "NaN"),
    (garble(t=T[::-1]), "increase strictly"),
    (garble(flag=np.vstack([good_flag(), good_flag()])), "one row"),
    (garble(flag=["high"] * T.size), "not numeric"),
    (garble(vdd=float("nan")), "vdd"),
    (garble(vdd=None), "vdd"),
    (garble(bounds=BOUNDS + 1e-9), "outside the waveform"),
    (garble(bounds=BOUNDS[::-1]), "do not increase"),
    (garble(edged=EDGED[:-1]), "each of the 4 words"),
    (garble(edged=EDGED.astype(int)), "true or false"),
    (garble(edged=np.ones(4, dtype=bool)), "no word without edges"),
])
def test_flag_clears_rejects_missing_or_garbled_input(args, message):
    with pytest.raises(ValueError, match=message):
        phase_det.flag_clears(**args)


def test_flag_figures_reports_a_missing_vector_as_a_sim_error():
    wave = {"time": T, "v(clr)": clr_pulses()}
    with pytest.raises(spice.SimError, match="clear deck"):
        phase_det.flag_figures(wave, VDD, BOUNDS, EDGED)


def test_flag_figures_of_a_good_run():
    wave = {"time": T, "v(clr)": clr_pulses(), "v(flag)": good_flag()}
    assert phase_det.flag_figures(wave, VDD, BOUNDS, EDGED)["pd_flag_clear_errors"] == 0


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_flag_deck_drives_the_cell_as_the_detector_does():
    from types import SimpleNamespace
    text = phase_det.flag_body(SimpleNamespace(vdd=VDD), "PWL(0 0 1n 0)", "PWL(0 0 1n 0)", 6e-9)
    assert re.search(r"^Xf late clr flag vdd vss edge_flag$", text, re.M)
    assert re.search(r"^Xc vss vdd clr0 clr INVx2_ASAP7_75t_R$", text, re.M)
    assert re.search(r"^\.tran 1p 6000\.0p 0 1p uic$", text, re.M)
    assert {"v(clr)", "v(flag)"} <= set(phase_det.FLAG_VECTORS.split())
