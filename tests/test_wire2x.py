# ----------------------------------------------------------------------------
# test_wire2x.py : doubled-load report from blocks outputs
# ----------------------------------------------------------------------------
import math

import pytest

from nairn import wire2x
from nairn.model.pda import ModelError


def figures(mv, ui, dead_zone=2.0, rounding=1.6):
    out = {"vernier_step_max_ps": 3.3, "vernier_range_ps": 171.6, "centre_error_signed_ui": -0.02,
           "pda_margin_mv": mv, "pda_margin_ui": ui, "slicer_resolve_ps": 18.7,
           "budget_half_eye_ps": 35.2, "budget_rounding_ps": rounding, "budget_dead_zone_ps": dead_zone,
           "budget_dead_zone_model_ps": dead_zone,
           "budget_duty_ps": 1.5, "budget_jitter_ps": 3.5, "budget_drift_ps": 2.5}
    return out


def write(folder, corner, scale, values, layout="local"):
    text = "".join(f"{k} = {v}\n" for k, v in values.items())
    if layout == "local":
        path = folder / f"blocks_{corner}_w{scale}.out"
    else:
        name = corner if scale == 1 else f"{corner}_wire_scale_{scale}"
        path = folder / "spec" / "blocks" / name / "command.log"
        path.parent.mkdir(parents=True)
    path.write_text("bench blocks at somewhere: 1 CPU s\n" + text)


def test_scale_at_limit_known_answer():
    # 180 mV falling 40 mV a unit of scale meets 80 mV at scale 3.5
    assert wire2x.scale_at_limit(180.0, 140.0, 80.0) == pytest.approx(3.5)
    assert math.isinf(wire2x.scale_at_limit(140.0, 180.0, 80.0))


def test_the_margin_nearer_its_limit_runs_out_first_in_both_orders():
    # voltage meets 80 mV at 3.5; timing meets 0.15 UI at 1.5
    one, two = figures(180.0, 0.30), figures(140.0, 0.00)
    assert wire2x.runs_out_first(one, two) == ("timing", pytest.approx(1.5))
    one, two = figures(180.0, 0.30), figures(40.0, 0.25)
    assert wire2x.runs_out_first(one, two) == ("voltage", pytest.approx(1 + 100 / 140))


def test_growing_item_picks_the_largest_growth_either_way():
    assert wire2x.growing_item(figures(1, 1), figures(1, 1, dead_zone=4.0))[0] == "dead_zone"
    item, growth = wire2x.growing_item(figures(1, 1), figures(1, 1, rounding=3.0))
    assert item == "rounding" and growth == pytest.approx(1.4)


@pytest.mark.parametrize("layout", ["local", "signoff"])
def test_reads_six_runs_and_writes_the_report(tmp_path, layout):
    for corner in wire2x.CORNERS:
        write(tmp_path, corner, 1, figures(185.0, 0.30), layout)
        write(tmp_path, corner, 2, figures(175.0, 0.25), layout)
    runs = wire2x.read_runs(tmp_path)
    text = wire2x.table(runs, "test run")
    assert "test run" in text and text.count("* - ss_hot") == 3
    assert "timing" in text


def test_missing_run_fails(tmp_path):
    for corner in wire2x.CORNERS:
        write(tmp_path, corner, 1, figures(185.0, 0.30))
    with pytest.raises(ModelError):
        wire2x.read_runs(tmp_path)


def test_missing_figure_fails(tmp_path):
    for corner in wire2x.CORNERS:
        for scale in wire2x.SCALES:
            values = figures(185.0, 0.30)
            if corner == "ss_hot" and scale == 2:
                del values["pda_margin_ui"]
            write(tmp_path, corner, scale, values)
    with pytest.raises(ModelError, match="pda_margin_ui"):
        wire2x.read_runs(tmp_path)


def test_a_scan_at_one_scale_only_is_judged_on_the_derived_dead_zone():
    # scale 1 budgets a 4.0 ps scan against a derived 1.0 ps; scale 2 the
    # derived 1.0 ps, so its margin reads 3 ps (0.036 UI) wider; a little
    # more at scale 2 is no loss
    one, two = figures(180.0, 0.20, dead_zone=4.0), figures(180.0, 0.24, dead_zone=1.0)
    one["budget_dead_zone_model_ps"] = 1.0
    assert wire2x.derived_margin_ui(one) == pytest.approx(0.236)
    assert wire2x.runs_out_first(one, two)[1] == math.inf
    two["budget_dead_zone_model_ps"] = 2.0
    two["budget_dead_zone_ps"] = 2.0
    assert wire2x.growing_item(one, two) == ("dead_zone", pytest.approx(1.0))
