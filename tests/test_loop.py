# ----------------------------------------------------------------------------
# test_loop.py : loop model decisions, received bits and checks
# ----------------------------------------------------------------------------
import dataclasses
import math
import json
from pathlib import Path

import pytest

from nairn.model import loop
from nairn.model import params as model_params

CASES = Path(__file__).parent / "cases"
UI = 1000.0 / 12.0
# the lag of the hand-made sets, the low end of the five corners'
LAG_PS = 350.0


def raw_set(name):
    """A stored set as parsed JSON, with a line lag added where it holds none."""
    raw = json.loads((CASES / name).read_text())
    raw.setdefault("line_lag_ps", LAG_PS)
    return raw


def simple(**changes):
    """tt hand-written set made linear, one crossing and no dead zone."""
    base = model_params.validate(raw_set("logic_tt.json"))
    values = dict(
        vernier_curves_ps=[[2.0 * code for code in range(64)] for _ in range(4)],
        vernier_fall_curves_ps=[[2.0 * code for code in range(64)] for _ in range(4)],
        strobe_s_fixed_ps={"even": 100.0, "odd": 100.0},
        strobe_r_fixed_ps=0.0, pd_sample_a_ps=20.0, pd_sample_b_ps=60.0,
        dead_zone_ps=0.0, data_crossings_ps=[0.0], strobe_skew_ps=0.0, line_lag_ps=LAG_PS,
    )
    values.update(changes)
    return dataclasses.replace(base, **values)


def one_edge_word():
    # bits 0 to 7 low, 8 to 15 high, so one rising edge at bit 8
    return 0xFF00


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, expected", [
    (5, 0),     # edge 10 ps after the crossing, before flop A samples
    (15, 1),    # 30 ps, inside the 20 to 60 ps window
    (29, 1),    # 58 ps, just inside
    (31, 0),    # 62 ps, past flop B
    (45, 0),    # 90 ps, 6.7 ps after the next crossing, before A again
    (55, 1),    # 110 ps, 26.7 ps after the next crossing
])
def test_decision_known_answer(code, expected):
    model = loop.LoopModel(simple())
    dec, flag, _ = model.step(one_edge_word(), code, 0, 0, 32)
    assert flag == 1
    assert dec == expected


def test_decision_window_not_swapped():
    # the window runs from A to B, so a strobe 10 ps before A is DOWN
    model = loop.LoopModel(simple(strobe_r_fixed_ps=10.0))
    assert model.step(one_edge_word(), 0, 0, 0, 32)[0] == 0
    model = loop.LoopModel(simple(strobe_r_fixed_ps=30.0))
    assert model.step(one_edge_word(), 0, 0, 0, 32)[0] == 1


def test_missing_strobe_is_down():
    model = loop.LoopModel(simple(), strobe_missing=True)
    assert model.step(one_edge_word(), 15, 0, 0, 32)[:2] == (0, 1)


def test_flag_follows_edges_and_clear():
    model = loop.LoopModel(simple())
    assert model.step(one_edge_word(), 15, 0, 0, 32)[1] == 1
    # no edge and no clear: the flag stays set
    assert model.step(0xFFFF, 15, 0, 0, 32)[1] == 1
    # cleared, still no edge
    assert model.step(0xFFFF, 15, 0, 0, 32, flag_clr=True)[1] == 0


def test_flag_clears_only_on_a_rising_clear():
    # a clear held high clears once: the next edge sets the flag for good
    model = loop.LoopModel(simple())
    assert model.step(one_edge_word(), 15, 0, 0, 32)[1] == 1
    assert model.step(0xFFFF, 15, 0, 0, 32, flag_clr=True)[1] == 0
    assert model.step(one_edge_word(), 15, 0, 0, 32, flag_clr=True)[1] == 1
    assert model.step(0xFFFF, 15, 0, 0, 32, flag_clr=True)[1] == 1
    assert model.step(0xFFFF, 15, 0, 0, 32, flag_clr=True, clr_before=True)[1] == 1


def test_flag_clears_every_word_with_a_pulse():
    # clr high in each word's first half and low at its end: a rising clear every word
    model = loop.LoopModel(simple())
    for word in (one_edge_word(), 0xFFFF, one_edge_word(), 0xFFFF, 0xFFFF):
        expected = 1 if word != 0xFFFF else 0
        assert model.step(word, 15, 0, 0, 32, flag_clr=True, clr_before=False)[1] == expected


def test_static_data_sets_no_flag():
    model = loop.LoopModel(simple(), data_static=True)
    for _ in range(4):
        assert model.step(0x5A5A, 15, 0, 0, 32, flag_clr=True)[1] == 0


def test_dead_zone_draws_both_ways():
    # edge exactly on flop B's instant, inside a 2 ps dead zone
    model = loop.LoopModel(simple(dead_zone_ps=2.0, strobe_r_fixed_ps=60.0), seed=3)
    decisions = {model.step(0xFF00 if k % 2 else 0x00FF, 0, 0, 0, 32)[0] for k in range(64)}
    assert decisions == {0, 1}


def test_decisions_repeat_with_seed():
    def run(seed):
        model = loop.LoopModel(simple(dead_zone_ps=5.0, strobe_r_fixed_ps=58.0), seed=seed)
        return [model.step(0xFF00 if k % 2 else 0x00FF, 0, 0, 0, 32)[0] for k in range(40)]
    assert run(5) == run(5)


# ----------------------------------------------------------------------------
# Received bits
# ----------------------------------------------------------------------------
def received(model, words, code_s=0, vref=32):
    out = []
    for word in words:
        out.append(model.step(word, 0, code_s, 0, vref)[2])
    return out


def bits(words):
    return [(word >> i) & 1 for word in words for i in range(16)]


def test_bits_pass_inside_the_eye():
    # slicers 100 + 2*c ps after the strobe: code 12 puts them at 1.5 UI,
    # in the middle of the bit one UI later
    words = [0x1234, 0xBEEF, 0x0F0F, 0xA5A5, 0x3C3C, 0x9999, 0x7E81]
    model = loop.LoopModel(simple())
    out = received(model, words, code_s=12)
    sent = bits(words)
    got = bits(out[loop.LATENCY_WORDS:])
    # word w returns strobe edges of word w - 3, each a bit one UI later
    assert got == sent[1:1 + len(got)]


def test_bits_flip_outside_the_eye():
    words = [0x1234, 0xBEEF, 0x0F0F, 0xA5A5, 0x3C3C, 0x9999, 0x7E81] * 4
    model = loop.LoopModel(simple(strobe_s_fixed_ps={"even": 83.0, "odd": 83.0}))
    out = received(model, words, code_s=0)
    sent = bits(words)
    got = bits(out[loop.LATENCY_WORDS:])
    wrong = sum(a != b for a, b in zip(got, sent))
    # sampled on the crossing: about half of the bits flip
    assert 0.3 * len(got) < wrong < 0.7 * len(got)


def test_vref_outside_eye_flips_in_the_middle():
    # an eye 100 mV high about 354 mV, VREF code 0 at 210 mV below it
    words = [0x1234, 0xBEEF, 0x0F0F, 0xA5A5, 0x3C3C, 0x9999] * 4
    base = simple()
    params = simple(eye_top_mv=[404.0] * len(base.eye_phase_ps), eye_bottom_mv=[304.0] * len(base.eye_phase_ps))
    assert params.vref_mv[0] < 304.0 < params.vref_mv[32] < 404.0
    inside = received(loop.LoopModel(params), words, code_s=12, vref=32)
    assert bits(inside[loop.LATENCY_WORDS:]) == bits(words)[1:1 + 16 * (len(words) - 3)]
    model = loop.LoopModel(params)
    out = received(model, words, code_s=12, vref=0)
    got = bits(out[loop.LATENCY_WORDS:])
    assert sum(a != b for a, b in zip(got, bits(words)[1:])) > 0.3 * len(got)


def test_slip_moves_words_one_bit():
    words = [0x1234, 0xBEEF, 0x0F0F, 0xA5A5, 0x3C3C, 0x9999, 0x7E81, 0x4242]
    plain = received(loop.LoopModel(simple()), words, code_s=12)
    model = loop.LoopModel(simple())
    slipped = []
    for k, word in enumerate(words):
        slipped.append(model.step(word, 0, 12, 0, 32, slip=(k == 0))[2])
    # one slip takes each word one bit earlier
    assert bits(slipped[4:])[1:] == bits(plain[4:])[:-1]


def test_even_and_odd_swap_with_one_ui():
    # a strobe one UI later moves every word by one bit
    words = [0x1234, 0xBEEF, 0x0F0F, 0xA5A5, 0x3C3C, 0x9999, 0x7E81]
    early = received(loop.LoopModel(simple()), words, code_s=12)
    late = received(loop.LoopModel(simple(), skew_ps=UI), words, code_s=12)
    assert bits(late[3:])[:-1] == bits(early[3:])[1:]


# ----------------------------------------------------------------------------
# Lag of a line after its code changes
# ----------------------------------------------------------------------------
# Line R's edge is 2 ps a code after the crossing and flop A samples 20 ps
# after it, flop B 60 ps: code 5 (10 ps) is DOWN, code 15 (30 ps) UP.
DOWN_CODE, UP_CODE = 5, 15
# Line S samples 100 + 2 ps a code after the strobe: code 12 (124 ps) takes
# each edge's bit one UI later, code 54 (208 ps) two UI later, both near
# the eye's middle.
ONE_UI_CODE, TWO_UI_CODE = 12, 54
# The last bit of a word that enters a line before SEL_LATE_PS + lag:
# bit b enters at b UI after the word's edge, and 350 ps is 4.2 UI.
LAGS = [(0.0, 4),      # 350 ps, bits 0 to 4 (333 ps) old, bit 5 (417 ps) new
        (350.0, 8),    # 700 ps, bit 8 (667 ps) old, bit 9 (750 ps) new
        (521.0, 10)]   # 871 ps, bit 10 (833 ps) old, bit 11 (917 ps) new
WORDS = [0x1234, 0xBEEF, 0x0F0F, 0xA5A5, 0x3C3C, 0x9999, 0x7E81, 0x4242, 0x5AC3]


def last_edge_at(bit):
    """After a word that ends high: low below bit, high from it, so the word's last data edge is at bit."""
    return (0xFFFF << bit) & 0xFFFF


def decisions(lag, codes_r, last_bits, codes_s=None):
    """Decision of each word, line R at its code and the word's last data edge at its bit."""
    model = loop.LoopModel(simple(line_lag_ps=lag))
    codes_s = codes_s or [0] * len(codes_r)
    # a first word ending high, with line R at the first code
    model.step(0xFF00, codes_r[0], codes_s[0], 0, 32)
    return [model.step(last_edge_at(bit), code_r, code_s, 0, 32)[0]
            for code_r, code_s, bit in zip(codes_r, codes_s, last_bits)]


def test_in_lag_known_answers():
    assert loop.SEL_LATE_PS == 350.0
    for lag, last_old in LAGS:
        params = simple(line_lag_ps=lag)
        assert [loop.LoopModel.in_lag(params, bit) for bit in range(16)] == [bit <= last_old for bit in range(16)]


@pytest.mark.parametrize("lag, last_old", LAGS)
@pytest.mark.parametrize("old, new", [(DOWN_CODE, UP_CODE), (UP_CODE, DOWN_CODE)])
def test_line_r_decides_with_the_old_code_through_its_lag(lag, last_old, old, new):
    decision = {DOWN_CODE: 0, UP_CODE: 1}
    # the step lands at the second word's edge: a last data edge within the
    # lag is decided at the old code, one after it at the new
    assert decisions(lag, [old, new], [1, last_old]) == [decision[old], decision[old]]
    assert decisions(lag, [old, new], [1, last_old + 1]) == [decision[old], decision[new]]
    # the word after the step is at the new code from its first bit
    assert decisions(lag, [old, new, new], [1, last_old, 1]) == [decision[old], decision[old], decision[new]]
    # and a code that steps back at once lags behind the code of the word before
    assert decisions(lag, [old, new, old], [1, 15, last_old]) == [decision[old], decision[new], decision[new]]


def test_line_r_without_a_change_has_no_lag():
    # the same code held, or only line S's code changed: every bit at line R's code
    assert decisions(LAG_PS, [UP_CODE, UP_CODE], [1, 1]) == [1, 1]
    assert decisions(LAG_PS, [DOWN_CODE, DOWN_CODE], [1, 1]) == [0, 0]
    assert decisions(LAG_PS, [UP_CODE, UP_CODE], [1, 1], codes_s=[ONE_UI_CODE, TWO_UI_CODE]) == [1, 1]
    # the first word of a model has no code before it
    model = loop.LoopModel(simple(line_lag_ps=900.0))
    assert model.step(last_edge_at(8) ^ 0xFFFF, UP_CODE, 0, 0, 32)[0] == 1


def received_bits(lag, codes_s, codes_r=None):
    """Bits received over WORDS, line S at each word's code; the edges of word w
    come back in word w + 3."""
    model = loop.LoopModel(simple(line_lag_ps=lag))
    codes_r = codes_r or [0] * len(codes_s)
    out = [model.step(word, code_r, code_s, 0, 32)[2] for word, code_r, code_s in zip(WORDS, codes_r, codes_s)]
    return bits(out[loop.LATENCY_WORDS:])


def expected_bits(later):
    """Sent bit of each edge, later(ui) UI after the edge's own."""
    sent = bits(WORDS)
    return [sent[ui + later(ui)] for ui in range(16 * (len(WORDS) - loop.LATENCY_WORDS))]


@pytest.mark.parametrize("lag, last_old", LAGS)
def test_line_s_samples_with_the_old_code_through_its_lag(lag, last_old):
    change = 3
    codes = [ONE_UI_CODE] * change + [TWO_UI_CODE] * (len(WORDS) - change)

    def later(ui):
        word, bit = divmod(ui, 16)
        return 1 if word < change or (word == change and bit <= last_old) else 2

    got = received_bits(lag, codes)
    assert got == expected_bits(later)
    # which differs from a step at the word's edge itself
    assert got != expected_bits(lambda ui: 1 if ui < 16 * change else 2)

    # and the other way, down from two UI to one
    codes = [TWO_UI_CODE] * change + [ONE_UI_CODE] * (len(WORDS) - change)
    assert received_bits(lag, codes) == expected_bits(lambda ui: 3 - later(ui))


def test_a_lag_that_outlasts_its_word_is_refused():
    # the model holds the old code within the word of the swap only
    with pytest.raises(model_params.ParamError, match="outlasts a word"):
        loop.LoopModel(simple(line_lag_ps=1000.0))


def test_line_s_without_a_change_has_no_lag():
    # line S held, with line R held or stepping: every edge at line S's code
    held = [TWO_UI_CODE] * len(WORDS)
    assert received_bits(900.0, held) == expected_bits(lambda ui: 2)
    steps_r = [DOWN_CODE] * 3 + [UP_CODE] * (len(WORDS) - 3)
    assert received_bits(900.0, held, codes_r=steps_r) == expected_bits(lambda ui: 2)
    # the first word of a model has no code before it
    assert received_bits(900.0, [ONE_UI_CODE] * len(WORDS)) == expected_bits(lambda ui: 1)


@pytest.mark.parametrize("lag, message", [(None, "missing line_lag_ps"), (-1.0, "line_lag_ps must not be negative"),
                                          ("slow", "line_lag_ps is not a finite number")])
def test_set_without_a_lag_or_with_a_negative_one_raises(tmp_path, lag, message):
    raw = raw_set("logic_tt.json")
    if lag is None:
        del raw["line_lag_ps"]
    else:
        raw["line_lag_ps"] = lag
    (tmp_path / "set.json").write_text(json.dumps(raw))
    with pytest.raises(model_params.ParamError, match=message):
        loop.from_file(tmp_path / "set.json")
    with pytest.raises(model_params.ParamError, match=message):
        model_params.validate(raw)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def test_eye_centre_code_known_answer():
    # eye middle at UI/2 = 41.7 ps; slicers at 100 + 2c ps land there at
    # c = (41.7 + 83.3 - 100) / 2 = 12.5, so 12 or 13
    params = simple()
    assert loop.eye_centre_code(params, 0.0, 0, 32, near=12) in (12, 13)
    assert abs(loop.centring_error_ps(params, 0.0, 0, 12, 32)) <= 1.0


def test_centring_error_takes_the_worse_slicer():
    params = simple(strobe_s_fixed_ps={"even": 100.0, "odd": 106.0})
    # even 1.0 ps early, odd 5.0 ps late at code 12, in either order
    assert loop.centring_error_ps(params, 0.0, 0, 12, 32) == pytest.approx(5.0, abs=0.3)
    params = simple(strobe_s_fixed_ps={"even": 106.0, "odd": 100.0})
    assert loop.centring_error_ps(params, 0.0, 0, 12, 32) == pytest.approx(5.0, abs=0.3)
    params = simple(strobe_s_fixed_ps={"even": 94.0, "odd": 100.0})
    assert loop.centring_error_ps(params, 0.0, 0, 12, 32) == pytest.approx(-7.0, abs=0.3)


def test_measured_ui_on_a_linear_curve():
    # 3 ps a code at the widest trim: one UI is 27.8 codes
    params = simple(vernier_curves_ps=[[2.0 * c for c in range(64)]] * 3 + [[3.0 * c for c in range(64)]])
    # one crossing makes the share a step, so each transition is good to half a code
    assert loop.measured_ui_codes(params, 0.0) == pytest.approx(UI / 3.0, abs=0.5)


def test_blend_halfway():
    first = simple()
    second = simple(strobe_r_fixed_ps=10.0, pd_sample_b_ps=70.0)
    half = loop.blend(first, second, 0.5)
    assert half.strobe_r_fixed_ps == pytest.approx(5.0)
    assert half.pd_sample_b_ps == pytest.approx(65.0)
    assert loop.blend(first, second, 1.0) is second


def test_move_blends_by_word():
    model = loop.LoopModel(simple())
    model.move(simple(strobe_r_fixed_ps=64.0), start_word=10, ramp_words=64)
    assert model.params_at(5).strobe_r_fixed_ps == 0.0
    assert model.params_at(42).strobe_r_fixed_ps == pytest.approx(32.0)
    assert model.params_at(200).strobe_r_fixed_ps == 64.0


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
def test_missing_set_raises():
    with pytest.raises(model_params.ParamError, match="no parameter set"):
        loop.from_file(CASES / "logic_absent.json")


def test_garbled_set_raises(tmp_path):
    (tmp_path / "garbled.json").write_text(json.dumps(raw_set("logic_garbled.json")))
    with pytest.raises(model_params.ParamError, match="64"):
        loop.from_file(tmp_path / "garbled.json")


def test_not_a_parameter_set_raises():
    with pytest.raises(model_params.ParamError, match="ModelParams"):
        loop.LoopModel({"corner": "tt"})


def test_window_wider_than_ui_raises():
    with pytest.raises(model_params.ParamError, match="UP window"):
        loop.LoopModel(simple(pd_sample_b_ps=120.0))


def test_code_out_of_range_raises():
    model = loop.LoopModel(simple())
    with pytest.raises(ValueError, match="code_r 64"):
        model.step(0, 64, 0, 0, 32)


def test_closed_eye_raises_for_centring():
    params = model_params.validate(raw_set("logic_tt_closed.json"))
    with pytest.raises(ValueError, match="closed"):
        loop.centring_error_ps(params, 0.0, 2, 20, 32)


# ----------------------------------------------------------------------------
# Idle and wake
# ----------------------------------------------------------------------------
DATA = [0x1234, 0xBEEF, 0x0F0F, 0xA5A5, 0x3C3C, 0x9999, 0x7E81, 0x4242, 0x5AC3, 0x0FF0, 0x6DB6, 0xC0DE]


def idle_run(model, flush=3, park=4, edge_error=0, code_s=12):
    """Data, flush, one static word, park, one static word, preamble, data.

    The gate given to a word is the one from the middle of the last word, so
    it closes in the middle of the first static word and opens in the middle
    of the second. Line S at code 12 takes each bit one UI after its edge, so
    one slip in the first word aligns the words. Returns (words sent, words received, index of the first
    word after the idle request, index of the first data word after wake).
    """
    model.wake_edge_error = edge_error
    plan = [("toggle", 1, False, False, word) for word in DATA]
    plan += [("toggle", 1, False, False, word) for word in DATA[:flush]]
    plan += [("static", 1, True, True, 0)]
    plan += [("park", 0, True, True, 0)] * park
    plan += [("static", 0, True, True, 0), ("toggle", 1, False, True, 0)]
    wake = len(plan)
    plan += [("toggle", 1, False, False, word) for word in DATA * 2]
    sent, got = [], []
    for index, (strobe, gate, hold, park_dq, word) in enumerate(plan):
        sent.append(0 if park_dq else word)
        got.append(model.step(word, 0, code_s, 0, 32, stb_en=gate, strobe=strobe, fifo_hold=hold,
                              dq_park=park_dq, slip=index == 0)[2])
    return sent, got, len(DATA), wake


def test_words_resume_on_the_held_phase():
    model = loop.LoopModel(simple())
    sent, got, _, wake = idle_run(model)
    # every data word after the preamble arrives as sent, three words later
    assert got[wake + 3:] == sent[wake:len(sent) - 3]
    assert model.gate_hazards == 0 and model.fifo_underflows == 0


def test_flush_words_read_the_last_word_out():
    # with three flush words the last data word is read before the hold
    sent, got, request, _ = idle_run(loop.LoopModel(simple()), flush=3)
    assert got[request - 1 + 3] == sent[request - 1]
    # with two it stays in the FIFO and comes out only after wake
    sent, got, request, wake = idle_run(loop.LoopModel(simple()), flush=2)
    assert got[request - 1 + 3] != sent[request - 1]
    assert sent[request - 1] in got[wake:]


@pytest.mark.parametrize("edge_error, shift", [(2, -2), (-2, 2), (1, -1)])
def test_wrong_edge_count_rotates_every_word(edge_error, shift):
    model = loop.LoopModel(simple())
    sent, got, _, wake = idle_run(model, edge_error=edge_error)
    received = bits(got[wake + 4:])
    data = bits(sent[wake + 1:])
    # every word is off by the edges added (earlier) or lost (later)
    assert got[wake + 3:] != sent[wake:len(sent) - 3]
    assert received[16:] == data[16 + shift:16 + shift + len(received) - 16]


def test_gate_moved_on_a_toggling_strobe_is_counted():
    model = loop.LoopModel(simple())
    for gate in (1, 1, 0, 0):
        model.step(0x1234, 0, 12, 0, 32, stb_en=gate, strobe="toggle")
    assert model.gate_hazards == 1
    model = loop.LoopModel(simple())
    for strobe, gate in (("toggle", 1), ("static", 1), ("static", 0), ("park", 0)):
        model.step(0x1234, 0, 12, 0, 32, stb_en=gate, strobe=strobe)
    assert model.gate_hazards == 0


def test_unknown_strobe_mode_raises():
    with pytest.raises(ValueError, match="strobe mode"):
        loop.LoopModel(simple()).step(0, 0, 0, 0, 32, strobe="half")


# ----------------------------------------------------------------------------
# Vernier settling after a restart
# ----------------------------------------------------------------------------
def test_restart_deviation_of_the_made_up_record():
    params = model_params.with_restart(simple(), CASES / "restart_made_up.json")
    assert loop.restart_deviation_ps(params, 0, 1) == pytest.approx(-33.0)
    assert loop.restart_deviation_ps(params, 0, 4) == pytest.approx(-2.0)
    assert loop.restart_deviation_ps(params, 0, 5) == 0.0
    # halfway from code 0 to 32 in cycle 1, and the other sign at code 63
    assert loop.restart_deviation_ps(params, 16, 1) == pytest.approx(-22.5)
    assert loop.restart_deviation_ps(params, 63, 1) == pytest.approx(6.0)
    assert loop.restart_deviation_ps(simple(), 0, 1) == 0.0


def test_restart_settling_moves_the_first_cycle_one_ui_early():
    # a line one UI faster in cycle 1 only: its two edges take the bit one
    # UI earlier, the next edges are on time again
    record = {"vernier_restart_codes": [0, 63], "vernier_restart_ps": [[-UI, 0.0], [-UI, 0.0]]}
    params = dataclasses.replace(simple(), vernier_restart_codes=record["vernier_restart_codes"],
                                 vernier_restart_ps=record["vernier_restart_ps"])
    words = [0x1234, 0xBEEF, 0x0F0F, 0xA5A5, 0x3C3C, 0x9999, 0x7E81]
    plain = bits(received(loop.LoopModel(simple()), words, code_s=12)[3:])
    early = bits(received(loop.LoopModel(params), words, code_s=12)[3:])
    sent = bits(words)
    assert early[2:] == plain[2:]
    assert early[:2] == sent[:2] != plain[:2]


def test_restart_record_round_trip(tmp_path):
    params = model_params.with_restart(simple(), CASES / "restart_made_up.json")
    model_params.save(params, tmp_path / "set.json")
    again = model_params.load(tmp_path / "set.json")
    assert again.vernier_restart_codes == [0, 32, 63]
    assert again.vernier_restart_ps[2] == [6.0, 3.0, 1.0, 0.0]
    # a set saved without a record leaves both fields out
    model_params.save(simple(), tmp_path / "plain.json")
    assert "vernier_restart_ps" not in (tmp_path / "plain.json").read_text()


@pytest.mark.parametrize("record, message", [
    ({"vernier_restart_codes": [0, 32]}, "go together"),
    ({"vernier_restart_codes": [32, 0], "vernier_restart_ps": [[1.0], [2.0]]}, "increase"),
    ({"vernier_restart_codes": [0, 70], "vernier_restart_ps": [[1.0], [2.0]]}, "whole codes"),
    ({"vernier_restart_codes": [0, 32], "vernier_restart_ps": [[1.0]]}, "one row"),
    ({"vernier_restart_codes": [0, 32], "vernier_restart_ps": [[1.0], [2.0, 3.0]]}, "same number"),
    ({"vernier_restart_codes": [0], "vernier_restart_ps": [["fast"]]}, "finite"),
])
def test_garbled_restart_record_raises(tmp_path, record, message):
    raw = raw_set("logic_tt.json")
    raw.update(record)
    (tmp_path / "set.json").write_text(json.dumps(raw))
    with pytest.raises(model_params.ParamError, match=message):
        model_params.load(tmp_path / "set.json")


def test_restart_file_missing_or_empty_raises(tmp_path):
    with pytest.raises(model_params.ParamError, match="no restart record"):
        model_params.with_restart(simple(), tmp_path / "absent.json")
    (tmp_path / "empty.json").write_text("{}")
    with pytest.raises(model_params.ParamError, match="holds no"):
        model_params.with_restart(simple(), tmp_path / "empty.json")


# ----------------------------------------------------------------------------
# VREF settling
# ----------------------------------------------------------------------------
def test_vref_follows_its_time_constant():
    # 10 ns everywhere: half a word after a step from code 0 to 63 VREF has
    # moved 1 - exp(-0.667/10) of the way, and the level at the word's end
    # is the start of the next word's lag
    params = simple(vref_tau_codes=[0.0, 63.0], vref_tau_ns=[10.0, 10.0])
    model = loop.LoopModel(params)
    model.step(0x5A5A, 0, 0, 0, 0)
    low, high = params.vref_mv[0], params.vref_mv[63]
    assert model.history[-1][3] == pytest.approx(low)
    model.step(0x5A5A, 0, 0, 0, 63)
    half = 16 * UI / 2000.0
    assert model.history[-1][3] == pytest.approx(high + (low - high) * math.exp(-half / 10.0), rel=1e-9)
    assert model.vref_level == pytest.approx(high + (low - high) * math.exp(-2 * half / 10.0), rel=1e-9)
    # a time constant twice as long moves half as far, near enough, in one step
    slow = loop.LoopModel(simple(vref_tau_codes=[0.0, 63.0], vref_tau_ns=[20.0, 20.0]))
    slow.step(0x5A5A, 0, 0, 0, 0)
    slow.step(0x5A5A, 0, 0, 0, 63)
    assert slow.history[-1][3] - low == pytest.approx((model.history[-1][3] - low) / 2, rel=0.05)


def test_vref_steps_at_once_without_a_measurement():
    model = loop.LoopModel(simple())
    model.step(0x5A5A, 0, 0, 0, 0)
    model.step(0x5A5A, 0, 0, 0, 63)
    assert model.history[-1][3] == pytest.approx(model.first.vref_mv[63])


def test_vref_tau_interpolates_in_code_and_rejects_a_half_record():
    params = simple(vref_tau_codes=[0.0, 31.5, 63.0], vref_tau_ns=[10.0, 40.0, 20.0])
    assert loop.vref_tau_ns(params, 0) == pytest.approx(10.0)
    assert loop.vref_tau_ns(params, 63) == pytest.approx(20.0)
    assert loop.vref_tau_ns(params, 47) == pytest.approx(40.0 - 20.0 * 15.5 / 31.5)
    with pytest.raises(model_params.ParamError):
        model_params.vref_settling([0.0, 63.0], None)
    with pytest.raises(model_params.ParamError):
        model_params.vref_settling([63.0, 0.0], [1.0, 1.0])
    with pytest.raises(model_params.ParamError):
        model_params.vref_settling([0.0, 63.0], [1.0, -1.0])


# ----------------------------------------------------------------------------
# VREF search judgement
# ----------------------------------------------------------------------------
def flat_eye(top_even, bottom_even, top_odd, bottom_odd):
    # even slicer samples at 100 ps + 2 ps a code, odd 40 ps later; each
    # half of the UI carries one flat eye
    params = simple(strobe_s_fixed_ps={"even": 100.0, "odd": 140.0})
    phase = [0.0, 41.0, 42.0, 83.0]
    # 100 ps folds to 16.7 ps, 140 ps to 56.7 ps
    return dataclasses.replace(params, eye_phase_ps=phase, eye_top_mv=[top_even, top_even, top_odd, top_odd],
                               eye_bottom_mv=[bottom_even, bottom_even, bottom_odd, bottom_odd])


def test_eye_at_code_takes_the_lower_top_and_the_higher_bottom():
    params = flat_eye(500.0, 100.0, 450.0, 150.0)
    assert loop.eye_at_code(params, 0.0, 0, 0) == pytest.approx((450.0, 150.0))
    params = flat_eye(450.0, 150.0, 500.0, 100.0)
    assert loop.eye_at_code(params, 0.0, 0, 0) == pytest.approx((450.0, 150.0))


def test_vref_centre_error_is_vref_less_the_middle():
    params = flat_eye(500.0, 100.0, 500.0, 200.0)
    middle = (500.0 + 200.0) / 2
    for code in (0, 40):
        assert loop.vref_centre_error_mv(params, 0.0, 0, 0, code) == pytest.approx(params.vref_mv[code] - middle)
    assert loop.vref_centre_error_mv(params, 0.0, 0, 0, 0) < 0 < loop.vref_centre_error_mv(params, 0.0, 0, 0, 63)


def test_taller_eye_keeps_the_middle_and_scales_the_height():
    params = flat_eye(500.0, 100.0, 450.0, 150.0)
    taller = model_params.taller_eye(params, 10.0)
    assert taller.eye_top_mv[0] == pytest.approx(300.0 + 10 * 200.0)
    assert taller.eye_bottom_mv[3] == pytest.approx(300.0 - 10 * 150.0)
    closed = flat_eye(100.0, 300.0, 100.0, 300.0)
    assert model_params.taller_eye(closed, 10.0).eye_top_mv[0] == pytest.approx(200.0 - 10 * 100.0)
    with pytest.raises(model_params.ParamError):
        model_params.taller_eye(params, 0.0)
    with pytest.raises(model_params.ParamError):
        model_params.taller_eye(params, float("nan"))
