# ----------------------------------------------------------------------------
# test_drift.py : codes held after the DR-7 tracking job
# ----------------------------------------------------------------------------
import pytest

from nairn.drift import held_codes
from nairn.logic.runner import LogicError


def result(track, fail=False, trim=2, vref=30):
    return {"ended": True, "flags": {"fail": fail}, "track": track,
            "registers": {"trim": trim, "vref_code": vref}}


def record(word, c, s, error, flag=False):
    return {"word": word, "code_c": c, "code_s": s, "error_ps": error, "track_flag": flag}


def test_codes_are_the_last_record_not_the_first():
    codes, model = held_codes(result([record(0, 30, 33, -1.5), record(16, 31, 34, 2.5, True)]))
    assert codes == {"code_c": 31, "code_s": 34, "trim": 2, "vref_code": 30}
    assert model["model_centre_error_end_ps"] == 2.5
    assert model["model_centre_error_start_ps"] == -1.5
    assert model["trained_code_s_tt"] == 33
    assert model["track_flag_end"] == 1


@pytest.mark.parametrize("bad", [
    result([], fail=False),
    result([record(0, 30, 33, 1.0)], fail=True),
    result([record(0, 30, 64, 1.0)]),
    result([record(0, 30, 33, None)]),
    result([record(0, 30, 33, 1.0)], trim=4),
])
def test_no_codes_to_hold_fails(bad):
    with pytest.raises(LogicError):
        held_codes(bad)


def test_unended_training_fails():
    bad = result([record(0, 30, 33, 1.0)])
    bad["ended"] = False
    with pytest.raises(LogicError):
        held_codes(bad)
