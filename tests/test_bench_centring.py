# ----------------------------------------------------------------------------
# test_bench_centring.py : centring at the trained codes
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from nairn import bench

UI_PS = bench.UI_PS


def params(even_ps, odd_ps, skew_ps=0.0, fall_per_code=2.0):
    curve = [2.0 * code for code in range(64)]
    fall = [fall_per_code * code for code in range(64)]
    return SimpleNamespace(vernier_curves_ps=[curve] * 4, vernier_fall_curves_ps=[fall] * 4,
                           strobe_skew_ps=skew_ps, strobe_s_fixed_ps={"even": even_ps, "odd": odd_ps})


def trained(code_s=10, trim=2):
    return {"code_s": code_s, "trim": trim}


def test_late_sample_reads_positive():
    # 100 + 20 ps lands 120 - 83.3 = 36.7 ps after the crossing, 5 ps past a 31.7 ps centre
    error = bench.centring_ui(params(100.0, 100.0), trained(), 120.0 - UI_PS - 5.0)
    assert error == pytest.approx(5.0 / UI_PS)


def test_early_sample_reads_negative():
    error = bench.centring_ui(params(100.0, 100.0), trained(), 120.0 - UI_PS + 6.0)
    assert error == pytest.approx(-6.0 / UI_PS)


def test_worse_slicer_in_both_orders():
    centre = 120.0 - UI_PS
    assert bench.centring_ui(params(100.0, 93.0), trained(), centre) == pytest.approx(-7.0 / UI_PS)
    assert bench.centring_ui(params(93.0, 100.0), trained(), centre) == pytest.approx(-7.0 / UI_PS)
    assert bench.centring_ui(params(103.0, 99.0), trained(), centre) == pytest.approx(3.0 / UI_PS)


def test_code_moves_the_instant():
    centre = 120.0 - UI_PS
    assert bench.centring_ui(params(100.0, 100.0), trained(code_s=12), centre) == pytest.approx(4.0 / UI_PS)


def test_odd_slicer_rides_the_falling_curve():
    # at code 10 the falling curve gives 10 ps where the rising one gives 20,
    # so the odd slicer samples 10 ps earlier and is the worse one
    centre = 120.0 - UI_PS
    error = bench.centring_ui(params(100.0, 100.0, fall_per_code=1.0), trained(), centre)
    assert error == pytest.approx(-10.0 / UI_PS)


def test_missing_side_fails():
    broken = params(100.0, 100.0)
    del broken.strobe_s_fixed_ps["odd"]
    with pytest.raises(KeyError):
        bench.centring_ui(broken, trained(), 0.0)


# ----------------------------------------------------------------------------
# A training that the logic fails
# ----------------------------------------------------------------------------
def test_failed_training_keeps_the_model_figures(monkeypatch, tmp_path):
    from nairn import model, logic
    from nairn.logic.train import TrainingFailed
    from nairn.model import params as model_params

    def failing(*args, **kwargs):
        raise TrainingFailed(2, ["ui_fail"])

    monkeypatch.setattr(model, "evaluate", lambda figures: ({"pda_margin_ui": 0.12, "model_eye_centre_ps": 40.0}, {}))
    monkeypatch.setattr(model_params, "from_figures", lambda *a, **k: "set")
    monkeypatch.setattr(model_params, "save", lambda *a, **k: None)
    monkeypatch.setattr(logic, "train", failing)
    corner = SimpleNamespace(name="tt", seed=1, workdir=tmp_path)
    out, codes = bench.model_and_training(corner, {})
    assert codes is None
    assert out["pda_margin_ui"] == 0.12
    assert out["training_failed"] == 1 and out["training_fail_step"] == 2
    assert "centre_error_ui" not in out


def test_a_crashed_training_is_not_a_failed_one(monkeypatch, tmp_path):
    from nairn import model, logic
    from nairn.logic.runner import LogicError
    from nairn.model import params as model_params

    def crashing(*args, **kwargs):
        raise LogicError("Icarus build failed")

    monkeypatch.setattr(model, "evaluate", lambda figures: ({"model_eye_centre_ps": 40.0}, {}))
    monkeypatch.setattr(model_params, "from_figures", lambda *a, **k: "set")
    monkeypatch.setattr(model_params, "save", lambda *a, **k: None)
    monkeypatch.setattr(logic, "train", crashing)
    corner = SimpleNamespace(name="tt", seed=1, workdir=tmp_path)
    with pytest.raises(LogicError, match="Icarus"):
        bench.model_and_training(corner, {})


def test_failed_training_takes_the_margins_at_the_end_codes(monkeypatch, tmp_path):
    from nairn import model, logic
    from nairn.logic.train import TrainingFailed
    from nairn.model import params as model_params

    ended = {"code_c": 30, "offset": -2, "code_s": 10, "trim": 2, "vref_code": 32, "vref_line_s": 0,
             "vref_centre_error_mv": -40.0}

    def failing(*args, **kwargs):
        raise TrainingFailed(6, ["vref_unbounded"], ended)

    seen = {}

    def margins(figures, eyes, params, codes):
        seen.update(codes)
        return {"pda_margin_mv": 31.0, "pda_margin_ui": 0.11}

    monkeypatch.setattr(model, "evaluate", lambda figures: ({"model_eye_centre_ps": 120.0 - UI_PS,
                                                             "budget_rounding_ps": 1.7}, {}))
    monkeypatch.setattr(model, "trained_margins", margins)
    monkeypatch.setattr(model_params, "from_figures", lambda *a, **k: params(100.0, 100.0))
    monkeypatch.setattr(model_params, "save", lambda *a, **k: None)
    monkeypatch.setattr(logic, "train", failing)
    corner = SimpleNamespace(name="tt", seed=1, workdir=tmp_path)
    out, codes = bench.model_and_training(corner, {})
    assert codes is None and seen["code_s"] == 10 and seen["vref_code"] == 32
    assert out["training_failed"] == 1 and out["training_fail_step"] == 6
    assert out["pda_margin_mv"] == 31.0 and out["pda_margin_ui"] == 0.11
    assert out["vref_centre_error_mv"] == 40.0 and out["vref_centre_error_signed_mv"] == -40.0
    assert out["centre_error_ui"] == pytest.approx(0.0, abs=1e-12)
    assert "budget_rounding_ps" not in out
