# ----------------------------------------------------------------------------
# units.py : cocotb known-answer tests of single loop blocks
# ----------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from .runner import PERIOD_PS


def error_map(*runs):
    """64-bit error map with every code of the given (first, last) runs set."""
    value = 0
    for first, last in runs:
        for code in range(first, last + 1):
            value |= 1 << code
    return value


async def start_clock(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def scan(dut, errors, **inputs):
    """Run one scan and return the block's outputs at done."""
    dut.errors.value = errors
    for name, value in inputs.items():
        getattr(dut, name).value = value
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for _ in range(160):
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            return dut
    raise AssertionError("scan never finished within 160 clocks")


# ----------------------------------------------------------------------------
# Eye centre
# ----------------------------------------------------------------------------
def step_vector(steps):
    """256-bit step table, the step after code c in bits 4c+3:4c."""
    if len(steps) != 63 or not all(0 <= step < 16 for step in steps):
        raise ValueError("a step table is 63 steps of 0 to 15")
    return sum(step << (4 * code) for code, step in enumerate(steps))


# even steps, 8 units a code, so delay middles are code middles
EVEN = step_vector([8] * 63)
# 4 units a step below code 32 and 12 above, and the mirror of that
SLOW_LOW = step_vector([4] * 32 + [12] * 31)
SLOW_HIGH = step_vector([12] * 31 + [4] * 32)


def centre_of(out):
    """(found, fallback, code, centre in 1/16 code)."""
    return (int(out.found.value), int(out.fallback.value), int(out.centre.value), int(out.centre_fine.value))


@cocotb.test()
async def eye_centre_rule(dut):
    await start_clock(dut)
    even = {"steps": EVEN, "ui_units": 240}

    # one bounded run, 11 to 32: middle 21.5, 344 sixteenths, and the code
    # rounds up to 22
    out = await scan(dut, error_map((5, 10), (33, 39)), **even)
    assert centre_of(out) == (1, 0, 22, 344)

    # two bounded runs, 4 to 19 and 26 to 49: the second is nearer mid-range
    out = await scan(dut, error_map((0, 3), (20, 25), (50, 55)), **even)
    assert centre_of(out)[1:] == (0, 38, 600)

    # the same runs swapped about mid-range, so the choice is not by order
    out = await scan(dut, error_map((8, 13), (38, 43), (60, 63)), **even)
    assert centre_of(out)[2:] == (26, 408)

    # Run 11 to 39 with steps of 4 below code 32 and 12 above: edges at
    # delays 42 and 218, middle 130, a sixth of a step above code 32 (128),
    # where the middle in codes would be 25. The mirrored steps and errors
    # give 30 and 10/12 (370 against 360 at code 30), so neither edge nor
    # direction is swapped.
    out = await scan(dut, error_map((5, 10), (40, 45)), steps=SLOW_LOW, ui_units=240)
    assert centre_of(out) == (1, 0, 32, 32 * 16 + 3)
    out = await scan(dut, error_map((18, 23), (53, 58)), steps=SLOW_HIGH, ui_units=240)
    assert centre_of(out) == (1, 0, 31, 30 * 16 + 13)

    # no bounded run: error run 20 to 35, middle 27.5, half a UI is 15,
    # so 12.5 (room 12.5) or 42.5 (room 20.5), and 42.5 has more room
    out = await scan(dut, error_map((20, 35)), **even)
    assert centre_of(out) == (1, 1, 43, 680)

    # error run 30 to 45, middle 37.5: 22.5 (room 22.5) against 52.5 (room 10.5)
    out = await scan(dut, error_map((30, 45)), **even)
    assert centre_of(out)[1:] == (1, 23, 360)

    # error run 40 to 63: 36.5 lies in range, 66.5 does not
    out = await scan(dut, error_map((40, 63)), **even)
    assert centre_of(out)[1:] == (1, 37, 584)

    # the fallback in delay: error run 20 to 27 on steps of 4 then 12 is
    # delays 80 to 108, middle 94; half a UI of 120 units aims at 214, a
    # sixth of a step above code 39 (212), where half a UI in codes would
    # give 38.5
    out = await scan(dut, error_map((20, 27)), steps=SLOW_LOW, ui_units=240)
    assert centre_of(out) == (1, 1, 39, 39 * 16 + 3)

    # no error at all, and errors everywhere
    out = await scan(dut, 0, **even)
    assert centre_of(out)[:3] == (1, 0, 32)
    out = await scan(dut, (1 << 64) - 1, **even)
    assert int(out.found.value) == 0


# ----------------------------------------------------------------------------
# VREF run
# ----------------------------------------------------------------------------
@cocotb.test()
async def run_middle_rule(dut):
    await start_clock(dut)

    # clean 10 to 20 and 30 to 55: the longer gives 42
    out = await scan(dut, error_map((0, 9), (21, 29), (56, 63)))
    assert (int(out.found.value), int(out.middle.value)) == (1, 42)

    # the longer run first this time, and an open run at the top end
    out = await scan(dut, error_map((0, 1), (40, 44)))
    assert int(out.middle.value) == 20
    out = await scan(dut, error_map((0, 30)))
    assert int(out.middle.value) == 47

    out = await scan(dut, (1 << 64) - 1)
    assert int(out.found.value) == 0


# ----------------------------------------------------------------------------
# Trim, division and alignment
# ----------------------------------------------------------------------------
@cocotb.test()
async def trim_select_rule(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    dut.rst_n.value = 0
    limits = {"limit0": 16, "limit1": 21, "limit2": 26}
    scales = {"scale0": 122, "scale1": 91, "scale2": 76, "scale3": 64}
    for name, value in {**limits, **scales}.items():
        getattr(dut, name).value = value
    dut.ui_wide.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # (widest UI, trim, UI at that trim, the same in 1/8 code):
    # 16*122/64 = 30.5 and 244 eighths, 17*91/64 = 24.2 and 193.4; the
    # outputs are registered, so they follow one clock later
    for ui_wide, trim, ui_codes, ui_units in ((16, 0, 31, 244), (17, 1, 24, 193), (21, 1, 30, 239),
                                             (26, 2, 31, 247), (27, 3, 27, 216)):
        before = (int(dut.trim.value), int(dut.ui_codes.value), int(dut.ui_units.value))
        dut.ui_wide.value = ui_wide
        await Timer(1, unit="ps")
        assert (int(dut.trim.value), int(dut.ui_codes.value), int(dut.ui_units.value)) == before
        await FallingEdge(dut.clk)
        found = (int(dut.trim.value), int(dut.ui_codes.value), int(dut.ui_units.value))
        assert found == (trim, ui_codes, ui_units), (ui_wide, found)


@cocotb.test()
async def skew_divide_rule(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    # code 26 at 29 codes a UI is 28.7/32 UI, and code 63 at 25 is 80.6/32
    for code, ui_codes, expected in ((26, 29, 28), (63, 25, 80), (0, 30, 0)):
        dut.dividend.value = code * 32
        dut.divisor.value = ui_codes
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
        for _ in range(16):
            await FallingEdge(dut.clk)
            if int(dut.done.value):
                break
        else:
            raise AssertionError("division never finished")
        assert int(dut.quotient.value) == expected, (code, ui_codes)


@cocotb.test()
async def word_align_rule(dut):
    pattern = 0x00FF
    dut.pattern.value = pattern
    for shift in (0, 1, 5, 15):
        # word[i] = pattern[(i + shift) mod 16]
        word = sum(((pattern >> ((i + shift) % 16)) & 1) << i for i in range(16))
        dut.word.value = word
        await Timer(1, unit="ps")
        assert (int(dut.found.value), int(dut.shift.value)) == (1, shift)
    dut.word.value = 0x1234
    await Timer(1, unit="ps")
    assert int(dut.found.value) == 0


# ----------------------------------------------------------------------------
# Idle and wake
# ----------------------------------------------------------------------------
# (strobe toggling, strobe parked, data parked, gate, FIFO read held, marker
# on the next word, loop held) of each state
RUN_LANE    = (0, 0, 0, 1, 0, 0, 0)
FLUSH       = (1, 0, 0, 1, 0, 0, 0)
STOP_STATIC = (0, 0, 1, 0, 1, 0, 1)
PARK        = (0, 1, 1, 0, 1, 0, 1)
WAKE_STATIC = (0, 0, 1, 1, 1, 0, 1)
PREAMBLE    = (1, 0, 1, 1, 0, 1, 1)
MARKER      = (1, 0, 0, 1, 0, 1, 1)
MARKER_TWO  = (1, 0, 0, 1, 0, 0, 1)
CHECK       = (1, 0, 0, 1, 0, 0, 1)


def lane_of(dut):
    return tuple(int(getattr(dut, name).value) for name in
                 ("strobe_toggle", "strobe_park", "data_park", "gate", "fifo_hold", "marker", "loop_hold"))


async def idle_inputs(dut, code_c=32, code_s=30, guard_flag=0, flush=3, timeout=40):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    values = {"rst_n": 0, "start": 0, "idle_request": 0, "wake_request": 0, "trained": 1,
              "guard_flag": guard_flag, "guard": 4, "code_c": code_c, "code_s": code_s, "ui_codes": 28,
              "lines_settled": 1, "word_error": 1, "align_found": 0, "align_shift": 0, "flush_words": flush,
              "wake_timeout": timeout}
    for name, value in values.items():
        getattr(dut, name).value = value
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


async def to_park(dut):
    """Idle request, then the lane of each word up to the second parked word."""
    seen = [lane_of(dut)]
    await pulse(dut, "idle_request")
    for _ in range(5):
        seen.append(lane_of(dut))
        await FallingEdge(dut.clk)
    seen.append(lane_of(dut))
    return seen


@cocotb.test()
async def idle_wake_rule(dut):
    await idle_inputs(dut)

    # three flush words, one static word, then parked
    assert await to_park(dut) == [RUN_LANE, FLUSH, FLUSH, FLUSH, STOP_STATIC, PARK, PARK]
    assert int(dut.parked.value) == 1 and int(dut.c_load.value) == 0

    # wake: static, preamble, two markers, then the check
    await pulse(dut, "wake_request")
    seen = []
    for _ in range(5):
        seen.append(lane_of(dut))
        await FallingEdge(dut.clk)
    assert seen == [WAKE_STATIC, PREAMBLE, MARKER, MARKER_TWO, CHECK]

    # marker found unrotated, then the marker, the second marker and the
    # first data word check in error, the second data word clean
    dut.align_found.value = 1
    await FallingEdge(dut.clk)
    dut.align_found.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
        assert int(dut.wake_done.value) == 0
    dut.word_error.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    # counted from the word that takes the request: static, preamble, two
    # markers, the marker found on word 6, the errors of the marker, the
    # second marker and the first data word on words 7 to 9, the clean
    # word's on word 10
    assert (int(dut.wake_done.value), int(dut.wake_words.value)) == (1, 10)
    assert lane_of(dut) == RUN_LANE
    assert int(dut.wake_timed_out.value) == 0 and int(dut.wake_misaligned.value) == 0


@cocotb.test()
async def idle_wake_failures(dut):
    # a rotated marker on the first check word (word 5 from the request) ends
    # the wake with its flag and that count
    await idle_inputs(dut)
    await to_park(dut)
    await pulse(dut, "wake_request")
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.align_found.value = 1
    dut.align_shift.value = 2
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert (int(dut.wake_misaligned.value), int(dut.wake_done.value)) == (1, 0)
    assert int(dut.wake_words.value) == 5
    assert lane_of(dut) == CHECK

    # no marker at all times out at the register's count, never zero
    dut.rst_n.value = 0
    dut.align_found.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.wake_timeout.value = 9
    await FallingEdge(dut.clk)
    await to_park(dut)
    await pulse(dut, "wake_request")
    for _ in range(12):
        await FallingEdge(dut.clk)
    assert (int(dut.wake_timed_out.value), int(dut.wake_done.value)) == (1, 0)
    assert int(dut.wake_words.value) == 9


async def idle_loads(dut, code_c, code_s):
    """(C loaded, slip, slip back) of each load in the first words of an idle."""
    await idle_inputs(dut, code_c=code_c, code_s=code_s, guard_flag=1)
    await pulse(dut, "idle_request")
    loads = []
    for _ in range(6):
        if int(dut.c_load.value):
            loads.append((int(dut.c_load_value.value), int(dut.slip.value), int(dut.slip_back.value)))
        await FallingEdge(dut.clk)
    return loads


@cocotb.test()
async def idle_wake_move(dut):
    # lines near the top move down one UI with a backward slip
    assert await idle_loads(dut, code_c=50, code_s=52) == [(22, 0, 1)]
    assert (int(dut.moved_down.value), int(dut.moved_up.value)) == (1, 0)

    # near the bottom they move up with a forward slip
    assert await idle_loads(dut, code_c=10, code_s=6) == [(38, 1, 0)]
    assert (int(dut.moved_down.value), int(dut.moved_up.value)) == (0, 1)

    # no flag, no move
    await idle_inputs(dut, code_c=10, code_s=6, guard_flag=0)
    await pulse(dut, "idle_request")
    for _ in range(6):
        assert int(dut.c_load.value) == 0
        await FallingEdge(dut.clk)


@cocotb.test()
async def idle_wake_waits_for_lines(dut):
    # A wake asked for while the lines' ping-pongs are still moving stays
    # parked, and the gate stays shut, until both have been settled for a
    # word; the words it waits count in the wake.
    await idle_inputs(dut, code_c=50, code_s=52, guard_flag=1)
    await pulse(dut, "idle_request")
    for _ in range(4):
        await FallingEdge(dut.clk)
    assert lane_of(dut) == PARK
    dut.lines_settled.value = 0
    await pulse(dut, "wake_request")
    for _ in range(5):
        assert lane_of(dut) == PARK and int(dut.gate.value) == 0
        await FallingEdge(dut.clk)
    dut.lines_settled.value = 1
    await FallingEdge(dut.clk)
    assert lane_of(dut) == WAKE_STATIC

    # the rest of the wake as ever, counted from the word that took the
    # request: six parked words, then the ten of idle_wake_rule
    for _ in range(5):
        await FallingEdge(dut.clk)
    dut.align_found.value = 1
    await FallingEdge(dut.clk)
    dut.align_found.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.word_error.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert (int(dut.wake_done.value), int(dut.wake_words.value)) == (1, 16)

    # settled lines let a wake through at once, as before
    await idle_inputs(dut)
    await to_park(dut)
    await pulse(dut, "wake_request")
    assert lane_of(dut) == WAKE_STATIC

