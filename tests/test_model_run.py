# ----------------------------------------------------------------------------
# test_model_run.py : model entry on a clean channel of known answer
# ----------------------------------------------------------------------------
import pytest

import nairn.model as model
from nairn.model import ModelError

from test_model_params import blocks_figures

UI = model.UI_PS


def figures():
    out = blocks_figures()
    out.update({"vernier_step_max_ps": 3.0, "strobe_even_odd_ps": 3.0, "slicer_sensitivity_mv": 2.0,
                "vref_step_mv": 4.4})
    return out


def test_clean_channel_gives_the_whole_swing_and_ui():
    out = model.run(figures())
    # straight 20 ps edges with no crosstalk leave a 600 mV eye one UI wide
    assert out["pda_eye_height_mv"] == pytest.approx(600.0, abs=1.0)
    assert out["pda_eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert out["pda_margin_mv"] == pytest.approx(300.0 - 2.0 - 33.0 - 4.4, abs=0.6)
    items = 1.5 + 1.5 + 3.5 + (52.0 + 4.0) * 0.05 + out["budget_dead_zone_ps"]
    # the edge receiver's rise and fall differ by 1 ps, so edges sit 0.5 ps either side
    assert out["budget_dead_zone_ps"] == pytest.approx(0.5, abs=0.11)
    assert out["pda_margin_ui"] == pytest.approx((UI / 2 - items) / UI, abs=0.01)
    assert out["margin_14g_ui"] == pytest.approx((model.UI_14G_PS / 2 - items) / model.UI_14G_PS, abs=0.01)
    assert out["cursor_0_mv"] == pytest.approx(600.0, abs=1.0)
    assert out["cursor_p1_mv"] == pytest.approx(0.0, abs=1.0)
    assert out["xtalk_left_low_mv"] == pytest.approx(0.0, abs=1e-9)
    for value in out.values():
        assert isinstance(value, float)


def test_crosstalk_narrows_the_margin_by_both_neighbours():
    from test_model_eye import ramp_figures
    noisy = figures()
    noisy.update({k: v for k, v in ramp_figures(crosstalk=30.0).items() if k.startswith("edge_left") or
                  k.startswith("edge_right")})
    clean, dirty = model.run(figures()), model.run(noisy)
    pushed = -dirty["xtalk_left_low_mv"] - dirty["xtalk_right_low_mv"]
    assert pushed == pytest.approx(60.0, abs=1.0)
    assert clean["pda_eye_height_mv"] - dirty["pda_eye_height_mv"] == pytest.approx(120.0, abs=2.0)


def test_missing_block_figure_raises():
    broken = figures()
    del broken["strobe_even_odd_ps"]
    with pytest.raises(ModelError, match="strobe_even_odd_ps is missing"):
        model.run(broken)


# ----------------------------------------------------------------------------
# Dead zone measured on transistors
# ----------------------------------------------------------------------------
def test_a_wider_measured_dead_zone_takes_its_place_in_the_budget():
    plain = model.run(figures())
    wide = model.run({**figures(), "dz_transistor_half_width_ps": 7.0})
    assert wide["budget_dead_zone_model_ps"] == pytest.approx(plain["budget_dead_zone_ps"])
    assert wide["budget_dead_zone_ps"] == pytest.approx(7.0)
    assert wide["dz_transistor_half_width_ps"] == 7.0
    lost = (7.0 - plain["budget_dead_zone_ps"]) / UI
    assert wide["pda_margin_ui"] == pytest.approx(plain["pda_margin_ui"] - lost, abs=1e-9)
    # the 14 Gb/s estimate keeps the derived zone, since the scan ran at 12 Gb/s
    assert wide["margin_14g_ui"] == pytest.approx(plain["margin_14g_ui"], abs=1e-9)


def test_a_narrower_measured_dead_zone_leaves_the_derived_one():
    plain = model.run(figures())
    narrow = model.run({**figures(), "dz_transistor_half_width_ps": 0.1})
    assert narrow["budget_dead_zone_ps"] == pytest.approx(plain["budget_dead_zone_ps"])
    assert narrow["pda_margin_ui"] == pytest.approx(plain["pda_margin_ui"])


def test_a_garbled_measured_dead_zone_raises():
    with pytest.raises(ModelError):
        model.run({**figures(), "dz_transistor_half_width_ps": float("nan")})
