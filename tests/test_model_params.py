# ----------------------------------------------------------------------------
# test_model_params.py : parameter sets built from blocks figures
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from nairn.corners import CORNERS
from nairn.model import params
from nairn.model.params import ParamError

from test_model_eye import ramp_figures, strobe_figures

CASES = Path(__file__).parent / "cases"


def linear_points(ranges, edge="rise"):
    """Point figures of trims whose curves rise straight from 0 over their ranges."""
    name = "vernier_point_trim{t}_code{k}_ps" if edge == "rise" else "vernier_point_fall_trim{t}_code{k}_ps"
    return {name.format(t=t, k=k): span * k / 63 for t, span in ranges.items() for k in params.POINT_CODES}


def blocks_figures():
    figures = ramp_figures()
    figures.update(strobe_figures(skew=-3.0))
    figures.update({
        "vernier_trim": 1.0,
        "vernier_range_trim0_ps": 100.0,
        "vernier_range_trim1_ps": 126.0,
        "vernier_range_trim2_ps": 189.0,
        "vernier_range_trim3_ps": 252.0,
        **linear_points({0: 100.0, 2: 189.0, 3: 252.0}),
        **linear_points({0: 90.0, 2: 170.0, 3: 230.0}, "fall"),
        "pd_sample_a_ps": 12.0,
        "pd_sample_b_ps": 52.0,
        "pd_clk_a_rise_ps": 20.0,
        "pd_clk_a_fall_ps": 21.0,
        "vref_taps_mv": (210.0 + 4.4 * np.arange(64)).tolist(),
        "slicer_offset_3sigma_mv": 33.0,
        "code_step_lag_ps": 437.0,
    })
    return figures


def test_builder_fills_every_field():
    built = params.from_figures(blocks_figures(), "ss_hot", generator="test")
    assert built.corner == "ss_hot"
    assert built.vdd == pytest.approx(0.665) and built.temp == 125
    assert built.slicer_offset_3sigma_mv == 33.0
    assert built.line_lag_ps == 437.0
    assert built.strobe_skew_ps == -3.0
    # strobe pad to sampling instant is the fixed part, aperture and curve
    assert built.strobe_s_fixed_ps["even"] == pytest.approx(124.0)
    assert built.strobe_r_fixed_ps == pytest.approx(115.0)
    assert built.vref_mv[32] == pytest.approx(210.0 + 4.4 * 32)
    assert len(built.data_crossings_ps) > 50
    assert params.validate({name: getattr(built, name) for name in built.__dataclass_fields__}) == built


def test_other_trims_scale_the_measured_curve():
    built = params.from_figures(blocks_figures(), "tt")
    measured = np.linspace(0.0, 126.0, 64)
    assert built.vernier_curves_ps[1] == pytest.approx(measured.tolist())
    assert built.vernier_curves_ps[3] == pytest.approx((2.0 * measured).tolist())
    assert built.vernier_curves_ps[0][-1] == pytest.approx(100.0)


def test_other_trims_pass_through_their_points():
    # trim 3 starts 2 ps late and bows 6 ps low at code 32; the curve in use
    # is straight, so between points the correction is a straight line
    figures = blocks_figures()
    figures["vernier_point_trim3_code0_ps"] = 2.0
    figures["vernier_point_trim3_code32_ps"] = 2.0 * 126.0 * 32 / 63 - 6.0
    curve = np.asarray(params.vernier_curves(figures)[3])
    assert curve[0] == pytest.approx(2.0)
    assert curve[32] == pytest.approx(2.0 * 126.0 * 32 / 63 - 6.0)
    assert curve[63] == pytest.approx(252.0)
    scaled = 2.0 + (252.0 - 2.0) * np.array([16, 24, 32]) / 63
    off_16, off_32 = 2.0 * 126.0 * 16 / 63 - scaled[0], curve[32] - scaled[2]
    assert curve[24] == pytest.approx(scaled[1] + (off_16 + off_32) / 2)
    # the trim in use keeps its measured curve whatever the points say
    assert params.vernier_curves(figures)[1] == pytest.approx(np.linspace(0.0, 126.0, 64).tolist())


def test_a_trim_that_does_not_rise_raises():
    figures = blocks_figures()
    figures["vernier_point_trim2_code63_ps"] = -1.0
    with pytest.raises(ParamError, match="trim 2 does not rise"):
        params.vernier_curves(figures)


def test_missing_offset_raises():
    figures = blocks_figures()
    del figures["slicer_offset_3sigma_mv"]
    with pytest.raises(ParamError, match="slicer_offset_3sigma_mv is missing"):
        params.from_figures(figures, "tt")


@pytest.mark.parametrize("name", ["vref_taps_mv", "edge_right_fall_mv", "pd_sample_b_ps",
                                  "vernier_point_trim2_code32_ps", "strobe_skew_ps", "code_step_lag_ps"])
def test_missing_figures_raise_with_their_name(name):
    figures = blocks_figures()
    del figures[name]
    with pytest.raises(ParamError, match=name):
        params.from_figures(figures, "tt")


def raw_of(built):
    return {name: getattr(built, name) for name in built.__dataclass_fields__}


def test_line_lag_is_required_and_not_negative():
    built = params.from_figures(blocks_figures(), "tt")
    raw = raw_of(built)
    del raw["line_lag_ps"]
    with pytest.raises(ParamError, match="missing line_lag_ps"):
        params.validate(raw)
    for bad, message in ((-0.5, "line_lag_ps must not be negative"), (None, "line_lag_ps is not a finite number"),
                         (float("nan"), "line_lag_ps is not a finite number")):
        raw["line_lag_ps"] = bad
        with pytest.raises(ParamError, match=message):
            params.validate(raw)
    # a lag of zero is allowed
    raw["line_lag_ps"] = 0.0
    assert params.validate(raw).line_lag_ps == 0.0
    # a negative figure from the blocks bench is refused where the set is built
    figures = blocks_figures()
    figures["code_step_lag_ps"] = -20.0
    with pytest.raises(ParamError, match="line_lag_ps must not be negative"):
        params.from_figures(figures, "tt")


def test_unknown_corner_raises():
    with pytest.raises(ParamError, match="unknown corner"):
        params.from_figures(blocks_figures(), "xx_warm")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_generated_sets_load(corner):
    built = params.load(CASES / f"model_{corner}.json")
    assert built.corner == corner
    assert "nairn.model.cases" in built.generator
    assert 0 < built.pd_sample_b_ps - built.pd_sample_a_ps < built.ui_ps


def test_falling_curves_come_from_the_falling_figures():
    figures = blocks_figures()
    figures["vernier_fall_curve_ps"] = np.linspace(0.0, 110.0, 64).tolist()
    built = params.from_figures(figures, "tt")
    # the trim in use takes the measured falling curve, the others their points
    assert built.vernier_fall_curves_ps[1][63] == pytest.approx(110.0)
    assert built.vernier_fall_curves_ps[3][63] == pytest.approx(230.0)
    assert built.vernier_curves_ps[3][63] == pytest.approx(252.0)
    # even rides the rising curve and odd the falling one
    assert params.side_curve(built, 1, "even")[63] == pytest.approx(126.0)
    assert params.side_curve(built, 1, "odd")[63] == pytest.approx(110.0)
    with pytest.raises(ValueError, match="neither even nor odd"):
        params.side_curve(built, 1, "replica")


def test_set_without_falling_curves_is_refused():
    built = params.from_figures(blocks_figures(), "tt")
    raw = {name: getattr(built, name) for name in built.__dataclass_fields__}
    del raw["vernier_fall_curves_ps"]
    with pytest.raises(ParamError, match="vernier_fall_curves_ps"):
        params.validate(raw)
    raw["vernier_fall_curves_ps"] = built.vernier_fall_curves_ps[:3]
    with pytest.raises(ParamError, match="vernier_fall_curves_ps needs 4 trims"):
        params.validate(raw)
