# ----------------------------------------------------------------------------
# test_logic_wake.py : idle and wake of the trained logic on the model
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from nairn.logic import LogicError, wake
from nairn.logic.train import TrainingFailed
from nairn.model import params as model_params

CASES = Path(__file__).parent / "cases"
WAKE_TIMEOUT = 55


def test_wake_on_the_tt_hand_set(tmp_path):
    out = wake(model_params.load(CASES / "logic_tt.json"), seed=1, workdir=tmp_path)
    assert out["wake_done"] and not out["wake_failed"]
    assert not out["wake_timed_out"] and not out["wake_misaligned"]
    # static word, preamble, two markers, three words of receive latency,
    # the logic's register and the checker: eleven words
    assert out["wake_words"] == 11
    assert out["data_aligned"] and out["codes_held"]
    assert out["words_late_before_idle"] == 0
    assert out["gate_hazards"] == 0 and out["fifo_underflows"] == 0
    assert out["restart_settling"] == "not recorded, taken as zero"


def test_wake_with_the_made_up_settling(tmp_path):
    # the preamble's eight cycles cover a settling of four
    params = model_params.with_restart(model_params.load(CASES / "logic_tt.json"), CASES / "restart_made_up.json")
    out = wake(params, workdir=tmp_path)
    assert out["restart_settling"] == "recorded"
    assert out["wake_done"] and out["data_aligned"]
    assert out["wake_words"] == 11


def test_wake_time_out_gives_its_flag_and_count(tmp_path):
    # a time-out shorter than the wake itself ends it with the flag, not zero
    out = wake(CASES / "logic_tt.json", workdir=tmp_path, registers={WAKE_TIMEOUT: 6})
    assert out["wake_timed_out"] and out["wake_failed"] and not out["wake_done"]
    assert out["wake_words"] == 6


def test_wake_raises_on_a_failed_training(tmp_path):
    with pytest.raises(TrainingFailed, match="calibration_fail"):
        wake(CASES / "logic_tt_closed.json", workdir=tmp_path)


def test_wake_raises_on_a_missing_set(tmp_path):
    with pytest.raises(model_params.ParamError, match="no parameter set"):
        wake(CASES / "logic_absent.json", workdir=tmp_path)


def test_wake_raises_on_a_garbled_set(tmp_path):
    with pytest.raises(model_params.ParamError):
        wake(CASES / "logic_garbled.json", workdir=tmp_path)


def test_wake_raises_when_training_never_ends(tmp_path):
    with pytest.raises(LogicError, match="never ended within 500 words"):
        wake(CASES / "logic_tt.json", workdir=tmp_path, word_limit=500)
