# ----------------------------------------------------------------------------
# test_logic_cases.py : logic bench judges and run checks
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from nairn.logic import cases, runner
from nairn.model import params as model_params

CASES = Path(__file__).parent / "cases"

FLAG_NAMES = ("ui_fail", "restarted", "second_saturation", "missing_data", "missing_strobe",
              "calibration_fail", "vref_fail", "skew_window", "track_guard", "track_saturation",
              "eye_fallback")


def result(name="run", fail=False, codes=(20,), eye=20, track=None, **flags):
    out = {name: False for name in FLAG_NAMES}
    out.update(flags)
    out.update(done=True, fail=fail, timed_out_steps=[])
    registers = {"code_s": codes[-1], "c_lock": 30, "step": 7, "total_skew": 90, "trim": 2,
                 "ui_wide": 25, "offset": 1, "vref_code": 31, "slips": 2, "c_eye": eye,
                 "lock_words": 300, "train_words": 4000}
    if track is None:
        track = [{"code_s": code} for code in codes]
    return {"name": name, "ended": True, "flags": out, "registers": registers, "track": track,
            "model_eye_code": eye, "words": 4000, "edge_words": 4000, "gate_hazards": 0}


def judged(judge, results):
    case = cases.Case("case", [], judge, results=results)
    judge(case)
    return case


# ----------------------------------------------------------------------------
# Skew sweep
# ----------------------------------------------------------------------------
def test_sweep_passes_on_resting_code():
    # S dithers 20 and 21 about a centre of 20: mean 20.5, within a code
    case = judged(cases.judge_sweep, [result(codes=(20, 21, 20, 21), eye=20)])
    assert case.passed
    assert "0.50 codes" in case.detail


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sweep_takes_the_worst_in_either_order(order):
    # 2.0 codes off (a miss) beside 0.25 off, listed both ways
    runs = [result("near", codes=(20, 20, 20, 21), eye=20), result("far", codes=(22, 22), eye=20)]
    case = judged(cases.judge_sweep, [runs[k] for k in order])
    assert not case.passed
    assert "worst |C+offset-C_eye| 2.00 codes" in case.detail
    assert "far S 22.0" in case.detail


def test_sweep_counts_a_failed_training():
    case = judged(cases.judge_sweep, [result(fail=True, missing_strobe=True)])
    assert not case.passed
    assert "missing_strobe" in case.detail


def test_sweep_counts_a_raised_flag():
    case = judged(cases.judge_sweep, [result(restarted=True)])
    assert not case.passed


def test_resting_code_without_held_words_raises():
    with pytest.raises(ValueError, match="no words held"):
        cases.resting_s(result(track=[]))


# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------
def record(word, error, flag):
    return {"word": word, "code_c": 30, "code_s": 31, "track_flag": flag, "error_ps": error,
            "step_ps": 2.5, "offset_ps": 2.5}


def test_tracking_flag_before_the_limit_passes():
    track = [record(0, 1.0, 0), record(16, 5.0, 1), record(32, 9.0, 1)]
    assert judged(cases.judge_tracking, [result(track=track)]).passed


def test_tracking_limit_before_the_flag_misses():
    track = [record(0, 1.0, 0), record(16, -9.0, 0), record(32, 9.5, 1)]
    case = judged(cases.judge_tracking, [result(track=track)])
    assert not case.passed
    assert "0.1 UI passed at word 16" in case.detail


def test_tracking_within_the_limit_passes_without_flag():
    track = [record(0, 1.0, 0), record(16, -8.0, 0), record(32, 8.3, 0)]
    case = judged(cases.judge_tracking, [result(track=track)])
    assert case.passed
    assert "flag not raised" in case.detail


def test_tracking_with_a_closed_eye_misses():
    track = [record(0, 1.0, 0), record(16, None, 0)]
    assert not judged(cases.judge_tracking, [result(track=track)]).passed


# ----------------------------------------------------------------------------
# Flags and sides
# ----------------------------------------------------------------------------
def test_flag_case_needs_its_own_flag():
    judge = cases.judge_flag("skew_window")
    assert judged(judge, [result(fail=True, skew_window=True)]).passed
    assert not judged(judge, [result(fail=True, calibration_fail=True)]).passed
    assert not judged(judge, [result(skew_window=False)]).passed


def test_missing_strobe_must_not_read_as_saturation():
    assert judged(cases.judge_missing_strobe, [result(fail=True, missing_strobe=True)]).passed
    assert not judged(cases.judge_missing_strobe,
                      [result(fail=True, missing_strobe=True, second_saturation=True)]).passed


def test_strobe_lost_must_stop_in_step_3_on_the_strobe():
    def lost(step=3, **flags):
        out = result(fail=True, **flags)
        out["registers"]["step"] = step
        return out
    judge = cases.judge_strobe_lost
    assert judged(judge, [lost(missing_strobe=True, restarted=True), lost(missing_strobe=True)]).passed
    # a second saturation, a stop in another step or no flag at all is a miss, in either order
    for bad in (lost(missing_strobe=True, second_saturation=True), lost(step=2, missing_strobe=True),
                lost(second_saturation=True)):
        assert not judged(judge, [lost(missing_strobe=True), bad]).passed
        assert not judged(judge, [bad, lost(missing_strobe=True)]).passed
    assert not judged(judge, []).passed


def test_both_sides_needs_one_lock_from_each():
    below, above = result("below", codes=(40,), eye=40), result("above", codes=(24,), eye=24)
    below["registers"]["c_lock"], above["registers"]["c_lock"] = 40, 24
    assert judged(cases.judge_sides, [below, above]).passed
    assert judged(cases.judge_sides, [above, below]).passed
    assert not judged(cases.judge_sides, [below, below]).passed


def test_lock_time_takes_the_slowest():
    source = cases.Case("sweep", [], None, results=[result(), result()])
    source.results[1]["registers"]["lock_words"] = 1100
    case = judged(cases.judge_lock_time(source), [])
    # 1100 words of 1.334 ns is 1.47 us, past 1.4 us
    assert not case.passed
    assert "1.47 us" in case.detail


def test_reset_phases_must_agree():
    first, second = result("a"), result("b")
    assert judged(cases.judge_reset_phases, [first, second]).passed
    second["registers"]["slips"] = 3
    assert not judged(cases.judge_reset_phases, [first, second]).passed


# ----------------------------------------------------------------------------
# Sets and runs
# ----------------------------------------------------------------------------
def test_narrowest_trim_of_a_hand_set():
    # tt hand set: 49, 38, 30 and 26 codes a UI by trim
    assert cases.narrowest_trim(model_params.load(CASES / "logic_tt.json")) == 2


def test_missing_corner_raises():
    with pytest.raises(runner.LogicError, match="no parameter set for nowhere"):
        runner.parameter_set("nowhere")


def test_results_file_missing_raises(tmp_path):
    with pytest.raises(runner.LogicError, match="no results file"):
        runner.failed_tests(tmp_path / "absent.xml")


def test_results_file_with_a_failure_is_read(tmp_path):
    xml = tmp_path / "run.xml"
    xml.write_text('<testsuites><testsuite><testcase name="run_jobs">'
                   '<failure message="boom"/></testcase></testsuite></testsuites>')
    assert runner.failed_tests(xml) == ["run_jobs: boom"]


def test_results_file_without_a_test_raises(tmp_path):
    xml = tmp_path / "run.xml"
    xml.write_text("<testsuites></testsuites>")
    with pytest.raises(runner.LogicError, match="holds no test"):
        runner.failed_tests(xml)


def test_block_case_lists_its_failure():
    assert judged(cases.judge_unit, [{"name": "eye_centre_rule"}]).passed
    case = judged(cases.judge_unit, [{"name": "eye_centre_rule", "failure": "assert 21 == 22"}])
    assert not case.passed and "21 == 22" in case.detail
    # a block case that never ran cannot pass
    assert not judged(cases.judge_unit, []).passed


# ----------------------------------------------------------------------------
# Idle and wake
# ----------------------------------------------------------------------------
def cycle(name="plain", **changes):
    out = {"name": name, "hung": False, "parked": False, "wake_done": True, "wake_timed_out": False,
           "wake_misaligned": False, "moved_up": False, "moved_down": False, "wake_words": 11,
           "aligned_after": True, "gate_hazards": 0, "fifo_underflows": 0, "restart_record": False,
           "first_good_word": 8, "latency_before": 3, "words_checked": 24, "words_late": 0, "late_words": [],
           "late_words_after_wake": [], "codes_parked": {"code_c": 30, "code_s": 28}, "word": 100}
    out.update(changes)
    return out


def woken(name, *cycles):
    out = result(name)
    out["idles"] = list(cycles)
    return out


def test_wake_judge_takes_the_slowest_in_either_order():
    runs = [woken("tt wake", cycle(wake_words=11)), woken("ss_hot wake", cycle(wake_words=70))]
    for order in (runs, runs[::-1]):
        case = judged(cases.judge_wakes, order)
        assert not case.passed
        assert "worst 70 against 64" in case.detail
    assert judged(cases.judge_wakes, [runs[0]]).passed


def test_wake_judge_misses_each_fault():
    for bad in (cycle(wake_timed_out=True, wake_done=False), cycle(wake_misaligned=True, wake_done=False),
                cycle(aligned_after=False), cycle(gate_hazards=1), cycle(fifo_underflows=2),
                cycle(hung=True, stage="never parked"), cycle(wake_words=0)):
        assert not judged(cases.judge_wakes, [woken("tt wake", bad)]).passed
    assert not judged(cases.judge_wakes, []).passed


def test_wake_judge_says_when_the_settling_is_absent():
    case = judged(cases.judge_wakes, [woken("tt wake", cycle())])
    assert "not recorded in tt wake, taken as zero" in case.detail
    case = judged(cases.judge_wakes, [woken("tt wake", cycle(restart_record=True))])
    assert "taken as zero" not in case.detail


def test_flush_judge_needs_the_short_flush_to_trap_the_last_word():
    source = cases.Case("wakes", [], None)
    good = woken("tt wake", cycle(), cycle("flush one short", words_late=1, late_words=[1],
                                           late_words_after_wake=[1]))
    source.results = [good]
    assert judged(cases.judge_flush(source, "tt"), []).passed
    # a word lost with the default flush, or none trapped by the short one
    for plain, short in ((cycle(words_late=1, late_words=[1]), good["idles"][1]),
                         (cycle(), cycle("flush one short"))):
        source.results = [woken("tt wake", plain, short)]
        assert not judged(cases.judge_flush(source, "tt"), []).passed


def test_edge_error_judge_needs_a_flag_and_an_end():
    source = cases.Case("wakes", [], None)
    flagged = cycle("one strobe cycle lost", wake_done=False, wake_misaligned=True, wake_words=6,
                    aligned_after=False)
    judge = cases.judge_edge_errors(source, (("ss_hot", "one strobe cycle lost"),))
    source.results = [woken("ss_hot wake", cycle(), flagged)]
    assert judged(judge, []).passed
    timed_out = dict(flagged, wake_misaligned=False, wake_timed_out=True, wake_words=128)
    source.results = [woken("ss_hot wake", cycle(), timed_out)]
    assert judged(judge, []).passed
    # no flag, a hang, or words that were never rotated
    for bad in (dict(flagged, wake_misaligned=False), dict(flagged, hung=True),
                dict(flagged, aligned_after=True)):
        source.results = [woken("ss_hot wake", cycle(), bad)]
        assert not judged(judge, []).passed


def test_move_judge_needs_a_move_and_the_centring_after():
    def run(after_errors, held=2.0, **changes):
        out = result("move")
        out["track"] = ([record(w, held if w >= 64 else 2.0, 1 if w >= 64 else 0) for w in (0, 32, 64, 96)]
                        + [record(200 + 16 * k, e, 0) for k, e in enumerate(after_errors)])
        out["idles"] = [cycle("after the tracking flag", **{"moved_up": True, **changes})]
        return out
    assert judged(cases.judge_move_at_idle, [run([1.0, -4.0, 3.0])]).passed
    # 8.5 ps after the wake is past 0.1 UI, in either place
    assert not judged(cases.judge_move_at_idle, [run([8.5, 1.0])]).passed
    assert not judged(cases.judge_move_at_idle, [run([1.0, -8.5])]).passed
    assert not judged(cases.judge_move_at_idle, [run([1.0], moved_up=False)]).passed
    assert not judged(cases.judge_move_at_idle, [run([1.0], aligned_after=False)]).passed
    # between the flag and the move the centring must hold too
    case = judged(cases.judge_move_at_idle, [run([1.0], held=-8.6)])
    assert not case.passed and "between the flag and the move" in case.detail
    no_idle = run([1.0])
    no_idle["idles"] = []
    assert not judged(cases.judge_move_at_idle, [no_idle]).passed


def test_reset_phases_must_keep_the_gate_in_static_words():
    first, second = result("a"), result("b")
    first["gate_hazards"], second["gate_hazards"] = 0, 1
    assert not judged(cases.judge_reset_phases, [first, second]).passed


def test_missing_idle_cycle_raises():
    with pytest.raises(ValueError, match="no idle cycle 'plain'"):
        cases.cycle_of(woken("tt wake"), "plain")
