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
    for _ in range(80):
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            return dut
    raise AssertionError("scan never finished within 80 clocks")


# ----------------------------------------------------------------------------
# Eye centre
# ----------------------------------------------------------------------------
@cocotb.test()
async def eye_centre_rule(dut):
    await start_clock(dut)

    # one bounded run, 11 to 32: middle 21.5 rounds to 22
    out = await scan(dut, error_map((5, 10), (33, 39)), ui_codes=30)
    assert (int(out.found.value), int(out.fallback.value), int(out.centre.value)) == (1, 0, 22)

    # two bounded runs, 4 to 19 and 26 to 49: the second is nearer mid-range
    out = await scan(dut, error_map((0, 3), (20, 25), (50, 55)), ui_codes=30)
    assert (int(out.fallback.value), int(out.centre.value)) == (0, 38)

    # the same runs swapped about mid-range, so the choice is not by order
    out = await scan(dut, error_map((8, 13), (38, 43), (60, 63)), ui_codes=30)
    assert int(out.centre.value) == 26

    # no bounded run: error run 20 to 35, middle 27.5, half a UI is 15,
    # so 12 (room 12) or 42 (room 21), and 42 has more room
    out = await scan(dut, error_map((20, 35)), ui_codes=30)
    assert (int(out.fallback.value), int(out.centre.value)) == (1, 42)

    # error run 30 to 45, middle 37.5: 22 (room 22) against 52 (room 11)
    out = await scan(dut, error_map((30, 45)), ui_codes=30)
    assert (int(out.fallback.value), int(out.centre.value)) == (1, 22)

    # error run 40 to 63: 36 lies in range, 66 does not
    out = await scan(dut, error_map((40, 63)), ui_codes=30)
    assert (int(out.fallback.value), int(out.centre.value)) == (1, 36)

    # no error at all, and errors everywhere
    out = await scan(dut, 0, ui_codes=30)
    assert (int(out.found.value), int(out.centre.value)) == (1, 32)
    out = await scan(dut, (1 << 64) - 1, ui_codes=30)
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
    limits = {"limit0": 16, "limit1": 21, "limit2": 26}
    scales = {"scale0": 122, "scale1": 91, "scale2": 76, "scale3": 64}
    for name, value in {**limits, **scales}.items():
        getattr(dut, name).value = value
    # (widest UI, trim, UI at that trim): 16*122/64 = 30.5, 17*91/64 = 24.2
    for ui_wide, trim, ui_codes in ((16, 0, 31), (17, 1, 24), (21, 1, 30), (26, 2, 31), (27, 3, 27)):
        dut.ui_wide.value = ui_wide
        await Timer(1, unit="ps")
        assert (int(dut.trim.value), int(dut.ui_codes.value)) == (trim, ui_codes), ui_wide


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
