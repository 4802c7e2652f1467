# ----------------------------------------------------------------------------
# test_slicer_offset.py : slicer mismatch loop arithmetic and inputs
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from nairn.blocks import slicer

CASES = Path(__file__).parent / "cases"
MV = 1e-3


def search(offsets, steps=slicer.OFFSET_STEPS, span=slicer.OFFSET_SPAN):
    """The bench's bisection against ideal slicers with the given offsets."""
    offsets = np.asarray(offsets, dtype=float)
    low, high = np.full(offsets.size, -span), np.full(offsets.size, span)
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = slicer.bisect(low, high, middle, middle > offsets)
    return slicer.settled(low, high, span)


# ----------------------------------------------------------------------------
# Search arithmetic
# ----------------------------------------------------------------------------
def test_search_finds_offsets_of_both_signs():
    truth = np.array([17.3, -5.1, 0.2, -41.7, 33.9]) * MV
    found = search(truth)
    resolution = 2 * slicer.OFFSET_SPAN / 2 ** slicer.OFFSET_STEPS
    assert resolution <= 2.0 * MV
    assert np.all(np.abs(found - truth) <= resolution / 2 + 1e-12)


def test_search_brackets_halve_each_step():
    low, high = np.array([-8.0]), np.array([8.0])
    low, high = slicer.bisect(low, high, np.array([0.0]), np.array([True]))
    assert (low[0], high[0]) == (-8.0, 0.0)
    low, high = slicer.bisect(low, high, np.array([-4.0]), np.array([False]))
    assert (low[0], high[0]) == (-4.0, 0.0)


def test_offset_at_the_end_of_the_search_raises():
    with pytest.raises(ValueError, match="end of the"):
        search(np.array([3.0, 70.0]) * MV)
    with pytest.raises(ValueError, match="end of the"):
        search(np.array([-70.0, 3.0]) * MV)


def test_bisect_refuses_garbled_input():
    with pytest.raises(ValueError, match="shape"):
        slicer.bisect([0.0, 0.0], [1.0, 1.0], [0.5], [True])
    with pytest.raises(ValueError, match="outside"):
        slicer.bisect([0.0], [1.0], [2.0], [True])
    with pytest.raises(ValueError, match="empty"):
        slicer.settled([1.0], [1.0])


# ----------------------------------------------------------------------------
# Seeds and draws
# ----------------------------------------------------------------------------
def test_seed_list_is_fixed_and_distinct():
    seeds = slicer.OFFSET_SEEDS
    assert isinstance(seeds, tuple)
    assert len(seeds) == 30
    assert len({name for name, _ in seeds}) == 30
    assert len({seed for _, seed in seeds}) == 30
    assert all(isinstance(seed, int) and not isinstance(seed, bool) for _, seed in seeds)
    assert seeds[0] == ("alder", 4211) and seeds[-1] == ("willow", 2521)
    assert sum(seed for _, seed in seeds) == 161644


def test_draws_repeat_for_a_seed():
    text = (CASES / "slicer_no_nfin.spice").read_text().replace("nmos_lvt\n", "nmos_lvt nfin=16\n")
    first = slicer.seed_cells(text, text)
    assert first == slicer.seed_cells(text, text)
    assert first.count("delvtrand=") == 30 * 2 * 2 * 4


def test_draw_sigma_scales_with_fins():
    text = ".subckt one a b\nNn1 a b b b nmos_lvt nfin=8\n.ends\n"
    rng = np.random.default_rng(5)
    draws = [float(re.search(r"delvtrand=(\S+)", slicer.mismatched(text, "one", rng)).group(1))
             for _ in range(4000)]
    # 20 mV at two fins, so 10 mV at eight
    assert np.std(draws) == pytest.approx(10 * MV, rel=0.05)
    assert abs(np.mean(draws)) < 0.6 * MV


def test_missing_fin_count_raises():
    text = (CASES / "slicer_no_nfin.spice").read_text()
    with pytest.raises(ValueError, match="no fin count on Nn1"):
        slicer.mismatched(text, "strongarm_even_alder", np.random.default_rng(1))


def test_device_without_draw_raises():
    text = ".subckt two a b\nM1 a b b b nmos nfin=2\n.ends\n"
    with pytest.raises(ValueError, match="M1"):
        slicer.mismatched(text, "two", np.random.default_rng(1))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_three_sigma_of_known_sample():
    sample = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * MV
    # mean 3 mV, sigma 1.5811 mV with ddof 1
    assert slicer.three_sigma(sample) == pytest.approx(7.7434 * MV, rel=1e-4)
    assert slicer.three_sigma(-sample) == pytest.approx(7.7434 * MV, rel=1e-4)


def test_worse_slicer_rules_in_either_order():
    narrow = np.array([-1.0, 0.0, 1.0, 0.5, -0.5]) * MV
    wide = np.array([-10.0, 2.0, 12.0, 4.0, -6.0]) * MV
    expected = slicer.three_sigma(wide) * 1e3
    for even, odd in ((narrow, wide), (wide, narrow)):
        figures = slicer.pair_figures({"even": even, "odd": odd})
        assert figures["slicer_offset_3sigma_mv"] == pytest.approx(expected)
        assert figures["slicer_offset_mean_mv"] == pytest.approx(0.4)
        assert figures["slicer_offset_sigma_mv"] == pytest.approx(np.std(wide, ddof=1) * 1e3)
        assert figures["slicer_offset_worst_mv"] == pytest.approx(12.0)


def test_figures_refuse_bad_offsets():
    with pytest.raises(ValueError, match="even, odd"):
        slicer.pair_figures({"even": np.zeros(5)})
    with pytest.raises(ValueError, match="not a number"):
        slicer.three_sigma([1e-3, float("nan"), 2e-3])
    with pytest.raises(ValueError, match="at least three"):
        slicer.three_sigma([1e-3, 2e-3])


# ----------------------------------------------------------------------------
# Reference level
# ----------------------------------------------------------------------------
def test_vref_code_32_is_mid_supply():
    assert slicer.vref_fraction() == pytest.approx(0.5)


def test_vref_fraction_of_unequal_string():
    assert slicer.vref_fraction(CASES / "slicer_vref_short.sp", 2) == pytest.approx(500 / 1600)
    assert slicer.vref_fraction(CASES / "slicer_vref_short.sp", 0) == pytest.approx(200 / 1600)


def test_vref_string_with_a_gap_raises():
    with pytest.raises(ValueError, match="does not run from vss to vdd at t1"):
        slicer.vref_fraction(CASES / "slicer_vref_broken.sp", 2)
    with pytest.raises(ValueError, match="no tap t9"):
        slicer.vref_fraction(CASES / "slicer_vref_short.sp", 9)
    with pytest.raises(ValueError, match="missing"):
        slicer.vref_fraction(CASES / "no_such_string.sp", 2)
    with pytest.raises(ValueError, match="does not reach vdd"):
        slicer.vref_fraction(CASES / "slicer_vref_loop.sp", 1)


# ----------------------------------------------------------------------------
# Trial timing
# ----------------------------------------------------------------------------
def test_trial_changes_input_while_the_slicer_precharges():
    shape, change, prior_read, read, stop = slicer.offset_times()
    times = [t for t, _ in shape]
    assert times == sorted(times)
    fall = shape[4][0] - slicer.OFFSET_CLOCK_EDGE / 2
    test = shape[-1][0] - slicer.OFFSET_CLOCK_EDGE / 2
    assert test - fall == pytest.approx(slicer.PERIOD / 2)
    assert fall < change - slicer.INPUT_RAMP / 2 and change + slicer.INPUT_RAMP / 2 < test - slicer.OFFSET_CLOCK_EDGE
    assert fall < prior_read < test
    assert read == pytest.approx(test + 50e-12)
    assert read < stop


def test_deck_needs_one_trial_per_slicer():
    body, tags = slicer.offset_deck(0.7, 0.35, np.zeros(60))
    assert len(tags) == 60 and len(set(tags)) == 60
    assert body.count("sr_latch_") == 60
    with pytest.raises(ValueError, match="59 trial inputs for 60"):
        slicer.offset_deck(0.7, 0.35, np.zeros(59))
