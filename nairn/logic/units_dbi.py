# ----------------------------------------------------------------------------
# units_dbi.py : cocotb known-answer tests of DBI-AC and PRBS15
# ----------------------------------------------------------------------------
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from .runner import PERIOD_PS

PINS = 8
UIS = 16
DATA_BITS = PINS * UIS
WIRE_BITS = (PINS + 1) * UIS
DBI_LIMIT = 4
PRBS15_SEED = 0x7FFF
PRBS15_PERIOD = 32767


def check_width(value, bits, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if not 0 <= value < 1 << bits:
        raise ValueError(f"{name} {value:#x} does not fit {bits} bits")
    return value


# ----------------------------------------------------------------------------
# Bit order
# ----------------------------------------------------------------------------
def ui_bytes(data):
    """Byte of each UI of a data word, DQ pin p in bit p."""
    check_width(data, DATA_BITS, "data word")
    return [sum(((data >> (UIS * pin + ui)) & 1) << pin for pin in range(PINS)) for ui in range(UIS)]


def data_word(bytes_of_uis):
    """Data word of sixteen UI bytes, pin p at UI u in bit 16p + u."""
    if len(bytes_of_uis) != UIS:
        raise ValueError(f"a word is {UIS} UI bytes, not {len(bytes_of_uis)}")
    word = 0
    for ui, value in enumerate(bytes_of_uis):
        check_width(value, PINS, "UI byte")
        for pin in range(PINS):
            word |= ((value >> pin) & 1) << (UIS * pin + ui)
    return word


def ui_wires(wires):
    """Nine-wire value of each UI of a wire word, DBI in bit 8."""
    check_width(wires, WIRE_BITS, "wire word")
    return [sum(((wires >> (UIS * pin + ui)) & 1) << pin for pin in range(PINS + 1)) for ui in range(UIS)]


def dbi_of(wires):
    return check_width(wires, WIRE_BITS, "wire word") >> DATA_BITS


def pins(*words):
    """Data word of the sixteen-bit words of pins 0 upward."""
    return sum(check_width(word, UIS, "pin word") << (UIS * pin) for pin, word in enumerate(words))


# ----------------------------------------------------------------------------
# References
# ----------------------------------------------------------------------------
def dbi_encode_reference(words, enables=None):
    """Wire words of data words under DBI-AC, from pins parked low.

    A UI goes out inverted, with DBI high, when sending it as it is would
    toggle five or more of the nine wires against the UI sent before. A word
    whose enable is low goes out as it is.
    """
    enables = [1] * len(words) if enables is None else list(enables)
    if len(enables) != len(words):
        raise ValueError(f"{len(enables)} enables for {len(words)} words")
    sent_byte, sent_dbi = 0, 0
    out = []
    for data, enable in zip(words, enables):
        if enable not in (0, 1):
            raise ValueError(f"enable must be 0 or 1, not {enable!r}")
        sent, dbi = [], 0
        for ui, value in enumerate(ui_bytes(data)):
            toggles = bin(value ^ sent_byte).count("1") + sent_dbi
            invert = enable == 1 and toggles >= 5
            sent_byte, sent_dbi = (value ^ 0xFF, 1) if invert else (value, 0)
            sent.append(sent_byte)
            dbi |= sent_dbi << ui
        out.append(data_word(sent) | dbi << DATA_BITS)
    return out


def dbi_decode_reference(wires, enable=1):
    dbi = dbi_of(wires) if enable else 0
    return data_word([value ^ (0xFF if (dbi >> ui) & 1 else 0)
                      for ui, value in enumerate(value & 0xFF for value in ui_wires(wires))])


def wire_toggles(wire_words):
    """Wires that toggle at each UI against the UI before, from pins parked low."""
    last, counts = 0, []
    for wires in wire_words:
        for nine in ui_wires(wires):
            counts.append(bin(nine ^ last).count("1"))
            last = nine
    return counts


def prbs15_reference(count, seed=PRBS15_SEED, skip=0):
    """count words of x^15 + x^14 + 1 after skip bits, bit 0 sent first.

    Bit 0 of the seed is the bit sent just before the first output and bit 14
    the oldest; the seed itself is not sent.
    """
    check_width(seed, 15, "PRBS15 seed")
    if seed == 0:
        raise ValueError("a zero seed locks the PRBS15 register at zero")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"word count must be a whole number, not {count!r}")
    history = [(seed >> (14 - k)) & 1 for k in range(15)]
    for _ in range(skip + UIS * count):
        history.append(history[-15] ^ history[-14])
    bits = history[15 + skip:]
    return [sum(bit << k for k, bit in enumerate(bits[UIS * n:UIS * (n + 1)])) for n in range(count)]


def prbs15_check_reference(words):
    """Mismatching bits of each word, each bit predicted from the fifteen before."""
    history, counts = [0] * 15, []
    for word in words:
        check_width(word, UIS, "PRBS15 word")
        count = 0
        for k in range(UIS):
            bit = (word >> k) & 1
            count += bit != history[-15] ^ history[-14]
            history.append(bit)
        counts.append(count)
    return counts


# ----------------------------------------------------------------------------
# Clock and reset
# ----------------------------------------------------------------------------
async def reset(dut, **inputs):
    """Reset with the given inputs, released at a falling edge."""
    for name, value in inputs.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def stream(dut, port, words, output, **held):
    """The output read in the clock each word goes in, and in two more."""
    seen = []
    for n, word in enumerate(list(words) + [0, 0]):
        seen.append(int(getattr(dut, output).value))
        getattr(dut, port).value = word
        for name, values in held.items():
            getattr(dut, name).value = values[n] if n < len(values) else 1
        await FallingEdge(dut.clk)
    return seen


# ----------------------------------------------------------------------------
# DBI-AC encoder
# ----------------------------------------------------------------------------
def repeat(value):
    return data_word([value] * UIS)


def alternate(first, second):
    return data_word([first, second] * (UIS // 2))


# (data, enable, DBI wire word) worked by hand from pins parked low
HAND = [
    # first UI after reset: five ones against zero invert, and repeats stay
    # inverted
    (repeat(0x1F), 1, 0xFFFF),
    # five raw toggles with DBI 1 before keep the data
    (repeat(0x00), 1, 0x0000),
    # every UI the complement of the one before, DBI 0 before
    (alternate(0xFF, 0x00), 1, 0x5555),
    (repeat(0xFF), 1, 0xFFFF),
    # the same with DBI 1 before, both phases
    (alternate(0x00, 0xFF), 1, 0xAAAA),
    (alternate(0xFF, 0x00), 1, 0x5555),
    # 4 and 5 DQ toggles with DBI 0 before (UIs 1 and 3) and with DBI 1
    # before (UIs 4 and 5)
    (data_word([0x00, 0x0F, 0x00, 0x1F, 0x10, 0x0F] + [0xF0] * 10), 1, 0xFFD8),
    # UI 15 sent as 0x0F with DBI 1, so 0x0F next needs only DBI to fall,
    # where the raw byte 0xF0 would call for an inversion
    (repeat(0x0F), 1, 0x0000),
    # after a word sent as it is, the next is judged against the data sent
    (repeat(0xF0), 1, 0xFFFF),
    (repeat(0xF0), 0, 0x0000),
    (repeat(0xF0), 1, 0x0000),
]


def random_words(count, seed):
    """Random words, a tenth of them with enable low, from a fixed seed."""
    source = random.Random(seed)
    words = [source.getrandbits(DATA_BITS) for _ in range(count)]
    enables = [int(source.random() >= 0.1) for _ in range(count)]
    return words, enables


@cocotb.test()
async def dbi_encode_rule(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    random_data, random_enables = random_words(300, seed=2024)
    # a raw word of 0x1F last, so a reset that kept it would send the first
    # word after it plain
    words = [data for data, _, _ in HAND] + random_data + [repeat(0x1F)]
    enables = [enable for _, enable, _ in HAND] + random_enables + [0]
    expected = dbi_encode_reference(words, enables)
    assert [dbi_of(wires) for wires in expected[:len(HAND)]] == [dbi for _, _, dbi in HAND]

    await reset(dut, data=0, enable=1)
    seen = await stream(dut, "data", words, "wires", enable=enables)

    # two words of latency, nothing out before
    assert seen[:2] == [0, 0]
    for n, (wires, want) in enumerate(zip(seen[2:], expected)):
        assert wires == want, f"word {n}: wires {wires:#038x}, expected {want:#038x}"

    # enable low: DBI 0 and the wires are the data
    for data, enable, wires in zip(words, enables, seen[2:]):
        if not enable:
            assert wires == data

    # at most four of nine wires toggle in any UI of an enabled word,
    # across word boundaries and from the parked pins
    toggles = wire_toggles(seen[2:2 + len(words)])
    enabled = [toggles[UIS * n + ui] for n, enable in enumerate(enables) if enable for ui in range(UIS)]
    assert max(enabled) <= DBI_LIMIT
    assert enabled.count(DBI_LIMIT) > 100, "the words never reach the limit"

    # the first UI after a second reset is judged against zero again
    await reset(dut, data=0, enable=1)
    seen = await stream(dut, "data", [repeat(0x1F)], "wires")
    assert seen[2] == dbi_encode_reference([repeat(0x1F)])[0]
    assert dbi_of(seen[2]) == 0xFFFF


# ----------------------------------------------------------------------------
# DBI decoder
# ----------------------------------------------------------------------------
@cocotb.test()
async def dbi_decode_rule(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    await reset(dut, wires=0, enable=1)

    # DBI on UIs 0 to 7 turns 0x0F0F on every pin into 0x0FF0
    dut.wires.value = pins(*[0x0F0F] * PINS) | 0x00FF << DATA_BITS
    await Timer(1, unit="ps")
    assert int(dut.data.value) == 0, "the decoder is one register, not a wire"
    await FallingEdge(dut.clk)
    assert int(dut.data.value) == pins(*[0x0FF0] * PINS)

    # DBI on UI 15 alone: pin 3 at 0x8001 decodes to 0x0001, the others to 0x8000
    hand = pins(0, 0, 0, 0x8001) | 0x8000 << DATA_BITS
    dut.wires.value = hand
    await FallingEdge(dut.clk)
    assert int(dut.data.value) == pins(0x8000, 0x8000, 0x8000, 0x0001, 0x8000, 0x8000, 0x8000, 0x8000)

    # enable low: the data are the DQ wires
    dut.enable.value = 0
    await FallingEdge(dut.clk)
    assert int(dut.data.value) == pins(0, 0, 0, 0x8001)

    # round trip through the encoder's reference, enabled and not
    random_data, random_enables = random_words(200, seed=2025)
    words = [data for data, _, _ in HAND] + random_data
    enables = [enable for _, enable, _ in HAND] + random_enables
    wires = dbi_encode_reference(words, enables)
    seen = await stream(dut, "wires", wires, "data", enable=enables)
    assert seen[1:1 + len(words)] == words


# ----------------------------------------------------------------------------
# PRBS15
# ----------------------------------------------------------------------------
@cocotb.test()
async def prbs15_gen_rule(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    await reset(dut)
    count = PRBS15_PERIOD // UIS + 3
    words = []
    for _ in range(count):
        await FallingEdge(dut.clk)
        words.append(int(dut.word.value))

    # from fifteen ones, bit 14 of the first word is the first one
    assert words[0] == 0x4000
    expected = prbs15_reference(count)
    assert words[:64] == expected[:64]
    assert words == expected

    # period 32767 and no shorter one
    bits = "".join(format(word, "016b")[::-1] for word in words)
    assert all(bits[k] == bits[k + PRBS15_PERIOD] for k in range(len(bits) - PRBS15_PERIOD))
    assert bits.find(bits[:15], 1) == PRBS15_PERIOD


async def check_stream(dut, words):
    """(error, errors) of each word, read in the clock after it."""
    out = []
    for word in words:
        dut.word.value = word
        await FallingEdge(dut.clk)
        out.append((int(dut.error.value), int(dut.errors.value)))
    return out


@cocotb.test()
async def prbs15_check_rule(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    await reset(dut, word=0)

    # clean, from a point of the sequence no word boundary of the generator
    # marks: clean from the second word on
    clean = prbs15_reference(40, skip=37)
    seen = await check_stream(dut, clean)
    counts = prbs15_check_reference(clean)
    assert [errors for _, errors in seen] == counts
    assert seen[0][0] == 1
    assert all(result == (0, 0) for result in seen[1:])

    # One flipped bit at n spoils the predictions at n, n + 14 and n + 15.
    # Each run starts elsewhere in the sequence, and is clean again from its
    # second word.
    fed = clean
    for bit, hand in ((0, (3, 0, 0)), (1, (2, 1, 0)), (5, (1, 2, 0)), (15, (1, 2, 0))):
        words = prbs15_reference(6, skip=100 * bit + 3)
        words[2] ^= 1 << bit
        seen = await check_stream(dut, words)
        model = prbs15_check_reference(fed[-1:] + words)[1:]
        fed = words
        assert model[1] == 0 and model[2:5] == list(hand) and sum(model[2:]) == 3
        assert [errors for _, errors in seen] == model
        assert [error for error, _ in seen] == [int(count > 0) for count in model]

    # a word of zeros after a clean stream
    words = prbs15_reference(4, skip=999)
    seen = await check_stream(dut, words + [0])
    model = prbs15_check_reference(words + [0])
    assert seen[-1][0] == 1
    assert seen[-1][1] == model[-1] > 0
