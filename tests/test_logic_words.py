# ----------------------------------------------------------------------------
# test_logic_words.py : word stages and word FIFO in Icarus
# ----------------------------------------------------------------------------
import asyncio

import pytest

from nairn.logic import runner, units_words


@pytest.mark.parametrize("top, testcase", [
    ("stage_16to8", "stage_16to8_rule"),
    ("stage_8to16", "word_alignment_slips"),
    ("word_fifo",   "fifo_phase_limits"),
    ("word_fifo",   "fifo_drift"),
    ("word_fifo",   "fifo_hold"),
])
def test_block(tmp_path, top, testcase):
    runner.run_unit(tmp_path, top, testcase, module="nairn.logic.units_words")


GARBLED = [
    (units_words.pack, ([0, 2, 1],)),
    (units_words.pack, ([True, 0],)),
    (units_words.pack, ("0101",)),
    (units_words.pin_field, (1 << units_words.WIDTH, 0, 16)),
    (units_words.pin_field, (0, 9, 16)),
    (units_words.flat, ([0] * 8, 16)),
    (units_words.flat, ([0x10000] + [0] * 8, 16)),
    (units_words.flat, (7, 16)),
    (units_words.halves_of, (-1,)),
    (units_words.halves_of, (0.5,)),
    (units_words.stream_bits, (9, 0, 8)),
    (units_words.stream_bits, (0, -1, 8)),
    (units_words.stream_bits, (0, 0, 2.0)),
    (units_words.word_start, (0,)),
    (units_words.check_words, ([], 16, 1)),
    (units_words.check_words, ([], 0, 2)),
    (units_words.check_words, ([(0, 1)], 0, -1)),
    (units_words.fifo_words, (-3,)),
    (units_words.fifo_delay, (1334,)),
    (units_words.fifo_delay, (-1,)),
    (units_words.in_order, ([], -1)),
    (units_words.Writer, (None, -1)),
    (units_words.Writer, (None, 0, [0, 3])),
    (units_words.Writer, (None, 0, [0.5])),
]

GARBLED_WAITS = [
    (units_words.word_clock_fall, (-1,)),
    (units_words.toggle, (None, "slip", 1)),
    (units_words.toggle, (None, "slip_toggle", -2)),
    (units_words.fifo_start, (None, 1334)),
    (units_words.drift_run, (None, 0, [], "overrun")),
]


@pytest.mark.parametrize("helper, arguments", GARBLED)
def test_helpers_refuse_garbled_input(helper, arguments):
    with pytest.raises(ValueError):
        helper(*arguments)


@pytest.mark.parametrize("helper, arguments", GARBLED_WAITS)
def test_waits_refuse_garbled_input(helper, arguments):
    with pytest.raises(ValueError):
        asyncio.run(helper(*arguments))


def test_helpers_agree():
    # a word carries bits 0 to 7 of every pin first
    word = units_words.flat([0xA55A] * units_words.PINS, 16)
    assert units_words.halves_of(word) == (units_words.flat([0x5A] * 9, 8), units_words.flat([0xA5] * 9, 8))

    # each pin's stream found again where it was cut, one pin a step apart
    for start in (0, 5, 126, 300):
        fields = [units_words.pack(units_words.stream_bits(pin, start, 16)) for pin in range(units_words.PINS)]
        assert units_words.word_start(units_words.flat(fields, 16)) == start % 127

    # one bit later on a single pin is refused
    fields[3] = units_words.pack(units_words.stream_bits(3, 301, 16))
    with pytest.raises(ValueError):
        units_words.word_start(units_words.flat(fields, 16))

    # words two cycles and 16 bits apart, then a slip across bit 8 a cycle
    # late, and a slip back across it a cycle early
    words = [(0, 0, 7), (2, 16, 7), (5, 33, 8), (7, 49, 8), (8, 64, 7)]
    assert units_words.check_words(words[:4], 7, 1) == (8, 1)
    with pytest.raises(AssertionError):
        units_words.check_words([(0, 0, 7), (2, 16, 7), (4, 33, 8)], 7, 1)
    assert units_words.check_words(words[3:], 8, -1) == (7, -1)

    # read two words on, three from a coincident edge
    assert units_words.fifo_delay(1333) == 2 * 1334 + 1
    assert units_words.fifo_delay(0) == 3 * 1334
