# ----------------------------------------------------------------------------
# test_model_eye.py : PRBS7 eye by superposition and eye-centre code
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nairn.model import eye, pda
from nairn.model.pda import ModelError

UI = pda.UI_PS


def ramp_figures(rise_at=20.0, ramp=20.0, swing=600.0, fall_late=0.0, crosstalk=0.0):
    """Straight edges crossing mid-swing at rise_at, the fall fall_late later."""
    grid = -40.0 + np.arange(400)
    rise = swing * np.clip((grid - rise_at + ramp / 2) / ramp, 0, 1)
    fall = -swing * np.clip((grid - rise_at - fall_late + ramp / 2) / ramp, 0, 1)
    lobe = crosstalk * np.exp(-0.5 * ((grid - rise_at) / 10.0) ** 2)
    figures = {"edge_start_ps": -40.0, "edge_step_ps": 1.0, "edge_low_mv": 0.0, "edge_high_mv": swing,
               "edge_victim_rise_mv": rise.tolist(), "edge_victim_fall_mv": fall.tolist()}
    for side in pda.SIDES:
        figures[f"edge_{side}_rise_mv"] = lobe.tolist()
        figures[f"edge_{side}_fall_mv"] = (-lobe).tolist()
    return figures


def test_clean_edges_give_a_full_eye():
    found = eye.lane_eye(ramp_figures())
    assert found.height_mv == pytest.approx(600.0, abs=1.0)
    assert found.width_ui == pytest.approx(1.0, abs=0.01)
    assert found.mean_crossing_ps == pytest.approx(20.0, abs=0.3)
    assert found.centre_ps == pytest.approx(UI / 2, abs=0.5)
    assert np.ptp(found.crossings_ps) < 0.5


def test_late_falling_edges_narrow_the_eye_and_move_the_crossing():
    found = eye.lane_eye(ramp_figures(fall_late=10.0))
    # rising crossings at 20 ps, falling ones at 30 ps
    assert found.width_ui == pytest.approx(1.0 - 10.0 / UI, abs=0.01)
    assert found.mean_crossing_ps == pytest.approx(25.0, abs=0.5)
    assert found.crossings_ps[found.rising].mean() == pytest.approx(-5.0, abs=0.3)
    assert found.crossings_ps[~found.rising].mean() == pytest.approx(5.0, abs=0.3)


def test_crosstalk_at_the_crossing_leaves_the_height_of_a_slow_edge():
    clean = eye.lane_eye(ramp_figures(ramp=40.0))
    noisy = eye.lane_eye(ramp_figures(ramp=40.0, crosstalk=50.0))
    assert noisy.width_ui < clean.width_ui
    assert noisy.height_mv == pytest.approx(clean.height_mv, abs=5.0)


def test_lane_patterns_are_the_lane_deck_patterns():
    from nairn import lane, prbs
    patterns = eye.lane_patterns()
    assert patterns["victim"].tolist() == prbs.prbs7(8 * lane.WORDS).tolist()
    assert patterns["left"].tolist() == prbs.prbs7(8 * lane.WORDS + 8, seed=0x35)[8:].tolist()
    assert len(patterns["right"]) == 8 * lane.WORDS


# ----------------------------------------------------------------------------
# Eye-centre code
# ----------------------------------------------------------------------------
def strobe_figures(skew=0.0, even_at_zero=120.0, odd_extra=0.0, fall_scale=1.0):
    """Strobe-path figures on a straight curve; the odd side rides the falling
    curve, fall_scale times the rising one."""
    curve = np.linspace(0.0, 126.0, 64)
    fall = fall_scale * curve
    figures = {"vernier_curve_ps": curve.tolist(), "vernier_fall_curve_ps": fall.tolist(),
               "slicer_aperture_ps": 4.0, "strobe_skew_ps": skew}
    for code in (0, 32, 63):
        figures[f"strobe_even_code{code}_ps"] = even_at_zero + curve[code]
        figures[f"strobe_odd_code{code}_ps"] = even_at_zero + odd_extra + fall[code]
        figures[f"strobe_replica_code{code}_ps"] = even_at_zero - 5.0 + curve[code]
    return figures


class Centre:
    ui_ps = UI
    centre_ps = UI / 2


def test_eye_centre_code_of_known_delays():
    # instant = 124 + 2 ps a code, so code 42 samples 1/3 ps before the
    # centre one UI on and codes 0 and 1 miss it by 1 ps
    code, error = eye.eye_centre_code(strobe_figures(), Centre)
    assert code == 42
    assert error == pytest.approx(1.0 / 3.0, abs=0.01)


@pytest.mark.parametrize("odd_extra", [6.0, -6.0])
def test_eye_centre_code_takes_the_worse_slicer(odd_extra):
    code, error = eye.eye_centre_code(strobe_figures(odd_extra=odd_extra), Centre)
    codes = np.arange(64)
    even = np.abs(eye.wrap(124.0 + 2.0 * codes - UI / 2))
    odd = np.abs(eye.wrap(124.0 + odd_extra + 2.0 * codes - UI / 2))
    worse = np.maximum(even, odd)
    assert error == pytest.approx(worse[code])
    assert worse[code] >= 3.0 - 1e-9
    assert worse[code] <= worse.min() + 1.0 + 1e-9


def test_strobe_skew_moves_the_code():
    early, _ = eye.eye_centre_code(strobe_figures(skew=-10.0), Centre)
    base, _ = eye.eye_centre_code(strobe_figures(), Centre)
    assert (early - base) * 2.0 == pytest.approx(10.0, abs=2.0)


def test_strobe_fixed_is_the_mean_less_the_curve():
    figures = strobe_figures()
    figures["strobe_even_code32_ps"] += 3.0
    assert eye.strobe_fixed_ps(figures, "even") == pytest.approx(121.0)


def test_missing_strobe_figures_raise():
    figures = strobe_figures()
    for code in (32, 63):
        del figures[f"strobe_odd_code{code}_ps"]
    with pytest.raises(ModelError, match="strobe_odd_code"):
        eye.strobe_fixed_ps(figures, "odd")
    with pytest.raises(ModelError, match="vernier_curve_ps"):
        eye.strobe_fixed_ps(dict(strobe_figures(), vernier_curve_ps=[1.0] * 63), "even")


def test_odd_side_rides_the_falling_curve():
    # the falling curve rises half as fast; the odd side's fixed part stays
    # 120 ps only when its delays are taken against that curve
    figures = strobe_figures(fall_scale=0.5)
    assert eye.strobe_fixed_ps(figures, "odd") == pytest.approx(120.0)
    assert eye.strobe_fixed_ps(figures, "even") == pytest.approx(120.0)
    odd = eye.sampling_instants(figures, "odd")
    even = eye.sampling_instants(figures, "even")
    assert odd[63] - odd[0] == pytest.approx(63.0)
    assert even[63] - even[0] == pytest.approx(126.0)


def test_missing_falling_curve_raises():
    figures = strobe_figures()
    del figures["vernier_fall_curve_ps"]
    with pytest.raises(Exception, match="vernier_fall_curve_ps"):
        eye.strobe_fixed_ps(figures, "odd")
