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


def blocks_figures():
    figures = ramp_figures()
    figures.update(strobe_figures(skew=-3.0))
    figures.update({
        "vernier_trim": 1.0,
        "vernier_range_trim0_ps": 100.0,
        "vernier_range_trim1_ps": 126.0,
        "vernier_range_trim2_ps": 189.0,
        "vernier_range_trim3_ps": 252.0,
        "pd_sample_a_ps": 12.0,
        "pd_sample_b_ps": 52.0,
        "pd_clk_a_rise_ps": 20.0,
        "pd_clk_a_fall_ps": 21.0,
        "vref_taps_mv": (210.0 + 4.4 * np.arange(64)).tolist(),
        "slicer_offset_3sigma_mv": 33.0,
    })
    return figures


def test_builder_fills_every_field():
    built = params.from_figures(blocks_figures(), "ss_hot", generator="test")
    assert built.corner == "ss_hot"
    assert built.vdd == pytest.approx(0.665) and built.temp == 125
    assert built.slicer_offset_3sigma_mv == 33.0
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


def test_missing_offset_raises():
    figures = blocks_figures()
    del figures["slicer_offset_3sigma_mv"]
    with pytest.raises(ParamError, match="slicer_offset_3sigma_mv is missing"):
        params.from_figures(figures, "tt")


@pytest.mark.parametrize("name", ["vref_taps_mv", "edge_right_fall_mv", "pd_sample_b_ps",
                                  "vernier_range_trim2_ps", "strobe_skew_ps"])
def test_missing_figures_raise_with_their_name(name):
    figures = blocks_figures()
    del figures[name]
    with pytest.raises(ParamError, match=name):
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
