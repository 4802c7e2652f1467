# ----------------------------------------------------------------------------
# test_logic_train.py : RTL training entry point around the model
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from nairn.logic import LogicError, train
from nairn.logic.cases import narrowest_trim
from nairn.model import loop
from nairn.model import params as model_params

CASES = Path(__file__).parent / "cases"


def test_train_on_the_tt_set(tmp_path):
    # the generated set, whose trim ratios the register defaults are made
    # from; the hand-written set keeps the first cell's ratios
    params = model_params.load(CASES / "model_tt.json")
    out = train(params, skew_ps=0.0, seed=1, workdir=tmp_path)
    assert out["trim"] == narrowest_trim(params)
    assert out["flags"]["done"] and not out["flags"]["fail"]
    assert out["code_s"] == max(0, min(63, out["code_c"] + out["offset"]))
    assert abs(out["code_s"] - out["model_eye_code"]) <= 2
    assert abs(out["ui_wide"] - loop.measured_ui_codes(params, 0.0)) <= 1.5
    # the same UI through the step table, in mean codes of the widest trim
    assert abs(out["ui_mean"] - loop.codes_per_ui(params, 3)) <= 1.0
    # the VREF search alone is two sweeps of 64 codes at about 18 words (a
    # dwell of 9 and a check of 8) and three waits of 384 words, 4.61 us;
    # the steps before it take about 4.5 us
    assert 4.3 < out["training_time_us"] < 10.0
    assert 0 < out["lock_time_us"] < 1.4
    # VREF centred on the eye at the line S code it searched, within two steps
    assert abs(out["vref_centre_error_mv"]) <= 9.0
    assert 0 < out["vref_line_s"] < out["code_s"]


def test_train_raises_on_a_closed_eye(tmp_path):
    with pytest.raises(LogicError, match="calibration_fail"):
        train(CASES / "logic_tt_closed.json", workdir=tmp_path)


def test_train_raises_on_a_missing_set(tmp_path):
    with pytest.raises(model_params.ParamError, match="no parameter set"):
        train(CASES / "logic_absent.json", workdir=tmp_path)


def test_train_raises_on_a_garbled_set(tmp_path):
    with pytest.raises(model_params.ParamError):
        train(CASES / "logic_garbled.json", workdir=tmp_path)


def test_train_raises_when_words_run_out(tmp_path):
    with pytest.raises(LogicError, match="never ended within 500 words"):
        train(CASES / "logic_tt.json", workdir=tmp_path, word_limit=500)
