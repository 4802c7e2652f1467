# ----------------------------------------------------------------------------
# budget.py : voltage and timing margins with their items
# ----------------------------------------------------------------------------
from math import comb

import numpy as np

from .pda import ModelError, number

# random jitter at an estimated 1e-12
JITTER_RMS_PS = 0.5
Q_1E12 = 7.0

# Drift of the unmatched paths for a supply move after training. A gate's
# delay near 0.7 V on these cards moves about in proportion to the supply,
# the figure under which about 70 ps drifts 3.5 ps for 5 %.
SUPPLY_MOVE = 0.05
DELAY_PER_SUPPLY = 1.0

# counter vote: a step needs 12 of 16 fresh decisions
VOTE_NEEDED = 12
VOTE_COUNT = 16
# a dead-zone edge is where a vote steps toward lock with probability one half
STEP_PROBABILITY = 0.5
SCAN_STEP_PS = 0.1


# ----------------------------------------------------------------------------
# Voltage
# ----------------------------------------------------------------------------
def voltage(eye_height_mv, figures):
    """Half the eye less the slicer and VREF items, each printed.

    The VREF error at the sampling instants is a lane figure. Where it is
    not given, the budget's allowance of one step is assumed, which takes
    nothing off, and budget_vref_error_measured reads 0.
    """
    step = number(figures, "vref_step_mv")
    items = {
        "budget_sensitivity_mv": number(figures, "slicer_sensitivity_mv"),
        "budget_offset_mv": number(figures, "slicer_offset_3sigma_mv"),
        "budget_vref_step_mv": step,
    }
    if "vref_error_mv" in figures:
        items["budget_vref_error_mv"] = max(0.0, number(figures, "vref_error_mv") - step)
        measured = 1.0
    else:
        items["budget_vref_error_mv"] = 0.0
        measured = 0.0
    for name, value in items.items():
        if value < 0:
            raise ModelError(f"{name} is negative: {value}")
    out = dict(items)
    out["budget_vref_error_measured"] = measured
    out["budget_half_eye_mv"] = eye_height_mv / 2
    out["budget_voltage_items_mv"] = sum(items.values())
    out["margin_mv"] = eye_height_mv / 2 - sum(items.values())
    return out


def voltage_at_vref(one_mv, zero_mv, vref_mv, figures):
    """Distance from the trained VREF to the nearer boundary of the
    worst-case eye at the trained instant, less the slicer and VREF items.

    one_mv and zero_mv are the worst-case eye's lowest one and highest zero
    at the instant. A VREF outside the eye gives a negative distance.
    """
    for name, value in (("one_mv", one_mv), ("zero_mv", zero_mv), ("vref_mv", vref_mv)):
        if not np.isfinite(value):
            raise ModelError(f"{name} is not a finite number: {value}")
    out = voltage(2 * min(one_mv - vref_mv, vref_mv - zero_mv), figures)
    out["budget_vref_trained_mv"] = vref_mv
    out["budget_eye_one_mv"] = one_mv
    out["budget_eye_zero_mv"] = zero_mv
    out["budget_vref_distance_mv"] = min(one_mv - vref_mv, vref_mv - zero_mv)
    del out["budget_half_eye_mv"]
    return out


# ----------------------------------------------------------------------------
# Dead zone
# ----------------------------------------------------------------------------
def vote_probability(p):
    """Probability that at least 12 of 16 decisions agree, each with p."""
    p = np.asarray(p, dtype=float)
    return sum(comb(VOTE_COUNT, k) * p ** k * (1 - p) ** (VOTE_COUNT - k)
               for k in range(VOTE_NEEDED, VOTE_COUNT + 1))


def up_probability(strobe_ps, crossings_ps, sample_a_ps, sample_b_ps, ui_ps):
    """Share of data edges whose two samples straddle a strobe edge.

    A strobe edge comes every UI, and an edge crossing at c is sampled at
    c + a by flop A and c + b by flop B; A and B differ (UP) when a strobe
    edge falls between.
    """
    strobe = np.atleast_1d(np.asarray(strobe_ps, dtype=float))
    late = (strobe[:, None] - crossings_ps[None, :] - sample_a_ps) % ui_ps
    return np.mean((late > 0) & (late < sample_b_ps - sample_a_ps), axis=1)


def dead_zone(crossings_ps, sample_a_ps, sample_b_ps, ui_ps):
    """Half width of the phases around lock where the counter rests.

    The loop locks with the strobe near the B sampling instant. Below it
    the vote steps UP and above it DOWN, each with a probability set by the
    spread of the data crossings. Returns (half width, centre less b,
    bounded). Where a side never reaches the step probability within one
    UI the zone is taken as half a UI, and bounded is False.
    """
    crossings = np.asarray(crossings_ps, dtype=float)
    if crossings.ndim != 1 or crossings.size < 8 or not np.all(np.isfinite(crossings)):
        raise ModelError("the dead zone needs at least 8 finite data crossings")
    window = sample_b_ps - sample_a_ps
    if not 0 < window < ui_ps:
        raise ModelError(f"detector window {window:.1f} ps is not within one UI of {ui_ps:.1f} ps")

    below = sample_b_ps - np.arange(0.0, window, SCAN_STEP_PS)
    above = sample_b_ps + np.arange(0.0, ui_ps - window, SCAN_STEP_PS)
    up = vote_probability(up_probability(below, crossings, sample_a_ps, sample_b_ps, ui_ps))
    down = vote_probability(1 - up_probability(above, crossings, sample_a_ps, sample_b_ps, ui_ps))
    reach_up = np.flatnonzero(up >= STEP_PROBABILITY)
    reach_down = np.flatnonzero(down >= STEP_PROBABILITY)
    if reach_up.size == 0 or reach_down.size == 0:
        return ui_ps / 2, 0.0, False
    low = below[reach_up[0]]
    high = above[reach_down[0]]
    return float((high - low) / 2), float((high + low) / 2 - sample_b_ps), True


def detector_crossings(crossings_ps, rising, figures):
    """Data crossings as the detector's flops see them.

    The edge receiver's rising and falling delays differ, and the window
    figures are their mean, so each edge moves by half the difference.
    """
    rise = number(figures, "pd_clk_a_rise_ps")
    fall = number(figures, "pd_clk_a_fall_ps")
    shift = np.where(np.asarray(rising, dtype=bool), (rise - fall) / 2, (fall - rise) / 2)
    return np.asarray(crossings_ps, dtype=float) + shift


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def timing(half_eye_ps, dead_zone_ps, figures, ui_ps, centring_ps=None):
    """Worst-case half eye less every timing item, each printed.

    The duty-cycle item is half the largest difference between the even and
    odd strobe-path delays, pad to clock: training centres the pair, so each
    slicer then sits that far from the centre. Where training has found its
    codes, centring_ps is the trained centring (the worse slicer's instant
    at those codes against the eye centre) and is charged in place of half
    the largest step.
    """
    unmatched = number(figures, "pd_sample_b_ps") + number(figures, "slicer_aperture_ps")
    if centring_ps is None:
        centring = {"budget_rounding_ps": number(figures, "vernier_step_max_ps") / 2}
    elif not np.isfinite(centring_ps):
        raise ModelError(f"the trained centring is not a finite number: {centring_ps}")
    else:
        centring = {"budget_centring_ps": abs(float(centring_ps))}
    items = {
        **centring,
        "budget_dead_zone_ps": dead_zone_ps,
        "budget_duty_ps": number(figures, "strobe_even_odd_ps") / 2,
        "budget_jitter_ps": JITTER_RMS_PS * Q_1E12,
        "budget_drift_ps": unmatched * SUPPLY_MOVE * DELAY_PER_SUPPLY,
    }
    for name, value in items.items():
        if value < 0:
            raise ModelError(f"{name} is negative: {value}")
    out = dict(items)
    out["budget_unmatched_ps"] = unmatched
    out["budget_half_eye_ps"] = half_eye_ps
    out["budget_timing_items_ps"] = sum(items.values())
    out["margin_ps"] = half_eye_ps - sum(items.values())
    out["margin_ui"] = out["margin_ps"] / ui_ps
    return out
