# ----------------------------------------------------------------------------
# test_trained_margins.py : both margins at the codes training found
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from nairn import model
from nairn.model import budget
from nairn.model.pda import ModelError

UI_PS = 1000.0 / 12.0

FIGURES = {"slicer_sensitivity_mv": 3.0, "slicer_offset_3sigma_mv": 30.0, "vref_step_mv": 4.4,
           "pd_sample_b_ps": 40.0, "slicer_aperture_ps": 10.0, "strobe_even_odd_ps": 2.0,
           "vernier_step_max_ps": 3.0}


def eyes(centre_ps=0.0):
    # worst-case eye centred at centre_ps after the bit start, ones falling
    # and zeros rising by 2 mV a ps away from it; the PRBS7 eye's centre lies
    # 30 ps after a mean crossing 30 ps before the bit start, at 0 ps
    phase = np.arange(-60.0, 60.1, 0.5) + centre_ps
    worst = SimpleNamespace(ui_ps=UI_PS, phase_ps=phase, one_mv=500.0 - 2.0 * np.abs(phase - centre_ps),
                            zero_mv=100.0 + 2.0 * np.abs(phase - centre_ps), centre_ps=centre_ps, width_ps=60.0)
    found = SimpleNamespace(centre_ps=30.0, mean_crossing_ps=-30.0)
    return {"worst": worst, "found": found, "zone_ps": 1.0}


def params(even_ps=20.0, odd_ps=25.0, vref_mv=280.0):
    curve = [float(code) for code in range(64)]
    taps = [vref_mv + 4.4 * (code - 32) for code in range(64)]
    return SimpleNamespace(vernier_curves_ps=[curve] * 4, vernier_fall_curves_ps=[curve] * 4, strobe_skew_ps=0.0,
                           strobe_s_fixed_ps={"even": even_ps, "odd": odd_ps}, vref_mv=taps)


CODES = {"code_s": 10, "trim": 1, "vref_code": 32}


def test_voltage_margin_is_the_distance_to_the_nearer_boundary_less_the_items():
    # even samples at the centre (500 / 100 mV), odd 5 ps late (490 / 110 mV);
    # VREF 280 mV is 170 mV from the odd slicer's zero
    out = model.trained_margins(FIGURES, eyes(), params(), CODES)
    assert out["budget_vref_distance_mv"] == pytest.approx(170.0)
    assert out["budget_eye_zero_mv"] == pytest.approx(110.0)
    assert out["pda_margin_mv"] == pytest.approx(170.0 - 3.0 - 30.0 - 4.4)


def test_voltage_margin_picks_the_worse_slicer_in_both_orders():
    early = model.trained_margins(FIGURES, eyes(), params(even_ps=25.0, odd_ps=20.0), CODES)
    late = model.trained_margins(FIGURES, eyes(), params(even_ps=20.0, odd_ps=25.0), CODES)
    assert early["pda_margin_mv"] == pytest.approx(late["pda_margin_mv"])


def test_a_high_vref_is_charged_against_the_ones():
    # VREF 360 mV: 130 mV below the odd slicer's lowest one of 490 mV
    out = model.trained_margins(FIGURES, eyes(), params(vref_mv=360.0), CODES)
    assert out["budget_vref_distance_mv"] == pytest.approx(130.0)
    # a VREF outside the eye gives a negative distance, never a zero
    out = model.trained_margins(FIGURES, eyes(), params(vref_mv=520.0), CODES)
    assert out["budget_vref_distance_mv"] < 0 and out["pda_margin_mv"] < 0


def test_timing_margin_charges_the_trained_centring():
    out = model.trained_margins(FIGURES, eyes(), params(), CODES)
    assert out["budget_centring_ps"] == pytest.approx(5.0)
    assert "budget_rounding_ps" not in out
    items = 5.0 + 1.0 + 1.0 + 3.5 + 50.0 * 0.05
    assert out["pda_margin_ui"] == pytest.approx((30.0 - items) / UI_PS)
    # an early sample is charged alike
    early = model.trained_margins(FIGURES, eyes(), params(even_ps=15.0, odd_ps=20.0), CODES)
    assert early["budget_centring_ps"] == pytest.approx(5.0)


def test_eyes_framed_whole_ui_apart_give_the_same_margin():
    shifted = model.trained_margins(FIGURES, eyes(centre_ps=UI_PS), params(), CODES)
    plain = model.trained_margins(FIGURES, eyes(), params(), CODES)
    assert shifted["pda_margin_mv"] == pytest.approx(plain["pda_margin_mv"])


def test_garbled_inputs_fail():
    with pytest.raises(ModelError):
        budget.voltage_at_vref(float("nan"), 100.0, 280.0, FIGURES)
    with pytest.raises(ModelError):
        budget.timing(30.0, 1.0, FIGURES, UI_PS, centring_ps=float("inf"))
    with pytest.raises(ModelError):
        budget.voltage_at_vref(500.0, 100.0, 280.0, {})
    with pytest.raises(KeyError):
        model.trained_margins(FIGURES, eyes(), params(), {"code_s": 10, "trim": 1})
