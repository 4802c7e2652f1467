# ----------------------------------------------------------------------------
# units_dac.py : cocotb tests of the DAC ping-pong and the vote's discard
# ----------------------------------------------------------------------------
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from .runner import PERIOD_PS

RESET_CODE = 32
CODES = 64

# loop_regs addresses
THRESHOLD = 16
SETTLE_WORDS = 19
DISCARD_WORDS = 63
DISCARD_DEFAULT = 6


# ----------------------------------------------------------------------------
# Ping-pong
# ----------------------------------------------------------------------------
def trees(dut):
    """(code_a, code_b, sel, settled) of a ping-pong."""
    return (int(dut.code_a.value), int(dut.code_b.value), int(dut.sel.value), int(dut.settled.value))


def active(state):
    code_a, code_b, sel = state[:3]
    return code_b if sel else code_a


def start_clock(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()


async def pingpong_reset(dut, code=RESET_CODE):
    """Reset held over two edges with code at its input, released on a falling edge."""
    dut.rst_n.value = 0
    dut.code.value = code
    await Timer(10, unit="ps")
    held = trees(dut)
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    held_later = trees(dut)
    dut.rst_n.value = 1
    return held, held_later


async def word(dut, code=None):
    """One word clock with code at the input from its start, the trees read after the edge."""
    if code is not None:
        dut.code.value = code
    await FallingEdge(dut.clk)
    return trees(dut)


def check_edge(before, after, code_in):
    """The rule at one edge; an assertion names the first broken part."""
    a0, b0, sel0, _ = before
    a1, b1, sel1, _ = after
    # neither tree selected before or after the edge changes at it
    for tree, (old, new), chosen in (("A", (a0, a1), (sel0 == 0 or sel1 == 0)),
                                     ("B", (b0, b1), (sel0 == 1 or sel1 == 1))):
        assert not (chosen and old != new), \
            f"tree {tree} changed from {old} to {new} at an edge where it was selected (sel {sel0} to {sel1})"
    # a swap never comes at the edge that writes the idle tree
    if sel1 != sel0:
        assert (a0, b0) == (a1, b1), "the trees swapped at the edge that wrote one of them"
    # a write goes into the idle tree and carries the code at the input
    if (a0, b0) != (a1, b1):
        written = a1 if sel0 == 1 else b1
        assert written == code_in, f"the idle tree took {written}, not the input {code_in}"


@cocotb.test()
async def pingpong_reset_values(dut):
    # both trees at the reset code and tree A selected, in reset and after
    start_clock(dut)
    held, held_later = await pingpong_reset(dut)
    assert held[:3] == (RESET_CODE, RESET_CODE, 0), held
    assert held_later[:3] == (RESET_CODE, RESET_CODE, 0), held_later
    assert held_later[3] == 1, "reset at the reset code must read settled"

    # with the input at the reset code nothing moves
    for _ in range(4):
        state = await word(dut, RESET_CODE)
        assert state == (RESET_CODE, RESET_CODE, 0, 1), state

    # a code at the input in reset is taken only after release
    held, held_later = await pingpong_reset(dut, code=5)
    assert held_later[:3] == (RESET_CODE, RESET_CODE, 0) and held_later[3] == 0


@cocotb.test()
async def pingpong_step(dut):
    start_clock(dut)
    await pingpong_reset(dut)
    await word(dut, RESET_CODE)

    # 32 to 33: tree B takes 33 at the first edge with A still selected, and
    # the select moves at the second
    first = await word(dut, 33)
    assert first == (32, 33, 0, 0), first
    second = await word(dut)
    assert second == (32, 33, 1, 1), second
    for _ in range(3):
        assert await word(dut) == (32, 33, 1, 1)

    # 33 to 31, several bits: tree A is now the idle one
    first = await word(dut, 31)
    assert first == (31, 33, 1, 0), first
    second = await word(dut)
    assert second == (31, 33, 0, 1), second

    # a step of every bit, 31 to 32, and a step of many codes, 32 to 5: the
    # line goes straight from one code to the next, two edges after the
    # input, and each is the sel edge alone
    for new in (32, 5, 63, 0):
        before = trees(dut)
        first = await word(dut, new)
        check_edge(before, first, new)
        assert active(first) == active(before) and first[2] == before[2]
        second = await word(dut)
        check_edge(first, second, new)
        assert active(second) == new and second[2] != first[2] and second[3] == 1


@cocotb.test()
async def pingpong_random(dut):
    # Codes from a fixed seed: runs of held codes, codes that change every
    # word and steps of many codes. At every edge neither selected tree
    # changes, a swap never meets a write, and a code held for two words
    # reaches the output.
    rng = random.Random(20261221)
    start_clock(dut)
    await pingpong_reset(dut)
    before = trees(dut)
    code = RESET_CODE
    held = 0
    swaps = 0
    every_word = 0
    for count in range(3000):
        phase = (count // 200) % 3
        if phase == 0:
            new = rng.randrange(CODES)
        elif phase == 1:
            new = code if rng.random() < 0.6 else rng.randrange(CODES)
        else:
            new = code + rng.choice((-1, 1)) if 0 < code < CODES - 1 else rng.randrange(CODES)
        held = held + 1 if new == code else 0
        every_word += new != code
        code = new
        after = await word(dut, code)
        check_edge(before, after, code)
        swaps += after[2] != before[2]
        if held >= 2:
            assert active(after) == code and after[3] == 1, \
                f"word {count}: code {code} held two words, the output at {active(after)}"
        before = after
    assert swaps > 500 and every_word > 1000, (swaps, every_word)


# ----------------------------------------------------------------------------
# Vote discard
# ----------------------------------------------------------------------------
async def vote_start(dut, threshold=12, discard=DISCARD_DEFAULT):
    for name, value in (("rst_n", 0), ("clear", 0), ("fresh", 0), ("decision", 0), ("threshold", threshold),
                        ("step", 0), ("discard", discard)):
        getattr(dut, name).value = value
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def decide(dut, decisions, step_at=None, clear_at=None, gaps=()):
    """Feed decisions, one a word, words without one at the given places; the (word, up, down) of each result.

    step_at and clear_at are the words (counted over the decisions fed, gaps
    included) at whose edge C steps and the window is cleared.
    """
    results = []
    feed = list(decisions)
    count = 0
    while feed:
        fresh = count not in gaps
        dut.fresh.value = int(fresh)
        dut.decision.value = feed.pop(0) if fresh else 0
        dut.step.value = int(count == step_at)
        dut.clear.value = int(count == clear_at)
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            results.append((count, int(dut.up.value), int(dut.down.value)))
        count += 1
    dut.fresh.value = 0
    dut.step.value = 0
    dut.clear.value = 0
    return results


@cocotb.test()
async def vote_discard(dut):
    # threshold 16: a window is up only where all sixteen decisions it counts are up
    start_clock(dut)
    for discard in (1, 3, 6, 9):
        await vote_start(dut, threshold=16, discard=discard)
        # N downs from the step's own edge on, then sixteen ups: exactly
        # those N are dropped, and the window of the ups ends at the last
        results = await decide(dut, [0] * discard + [1] * 16, step_at=0)
        assert results == [(discard + 15, 1, 0)], (discard, results)

        # one more down than the discard reaches the window, which then holds
        await vote_start(dut, threshold=16, discard=discard)
        results = await decide(dut, [0] * (discard + 1) + [1] * 15, step_at=0)
        assert results == [(discard + 15, 0, 0)], (discard, results)

    # words without a decision are not counted: a discard of 6 over 9 words
    await vote_start(dut, threshold=16, discard=6)
    results = await decide(dut, [0] * 6 + [1] * 16, step_at=0, gaps=(1, 3, 4))
    assert results == [(6 + 3 + 15, 1, 0)], results

    # a step halfway through a window restarts it after the discard
    await vote_start(dut, threshold=16, discard=4)
    results = await decide(dut, [0] * 10 + [0] * 4 + [1] * 16, step_at=10)
    assert results == [(10 + 4 + 15, 1, 0)], results

    # a clear in the discard restarts the window but drops no fewer
    await vote_start(dut, threshold=16, discard=6)
    results = await decide(dut, [0] * 6 + [1] * 16, step_at=0, clear_at=3)
    assert results == [(6 + 15, 1, 0)], results

    # a discard of 0 drops none and a step leaves the window as it was:
    # 8 ups, a step, 8 ups
    await vote_start(dut, threshold=16, discard=0)
    results = await decide(dut, [1] * 16, step_at=8)
    assert results == [(15, 1, 0)], results


# ----------------------------------------------------------------------------
# The discard against line R's ping-pong, through loop_top
# ----------------------------------------------------------------------------
async def write_register(dut, address, value):
    dut.reg_address.value = address
    dut.reg_write_data.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def sweep_votes(dut, discard, votes=6):
    """Votes of the first codes of training's step 2 against a detector that follows line R's tree.

    The detector's decision of a word is UP where line R has held an odd
    code since the word before (the line settled after its swap), and DOWN
    otherwise: at an even code, and in the word of a swap. With the vote's
    threshold at 16 and no settle wait, each vote is then the code's own
    (down at even codes, up at odd ones) only where the discard drops every
    decision made before the line settled at the new code.
    """
    for name in ("rst_n", "train_start", "idle_request", "wake_request", "dec", "flag", "rx_word",
                 "reg_address", "reg_write_data", "reg_write"):
        getattr(dut, name).value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk)
    await write_register(dut, THRESHOLD, 16)
    await write_register(dut, SETTLE_WORDS, 0)
    if discard is not None:
        await write_register(dut, DISCARD_WORDS, discard)
    dut.train_start.value = 1
    await FallingEdge(dut.clk)
    dut.train_start.value = 0

    seen = []
    last = None
    for _ in range(votes * 40 + 100):
        line_r = int(dut.code_r_b.value) if int(dut.code_r_sel.value) else int(dut.code_r_a.value)
        settled = line_r == last
        last = line_r
        dut.flag.value = 1
        dut.dec.value = int(settled and line_r % 2 == 1)
        await RisingEdge(dut.clk)
        await Timer(1, unit="ps")
        if int(dut.vote.done.value) and int(dut.sequencer.step.value) == 2:
            seen.append((int(dut.code_c.value), int(dut.vote.up.value), int(dut.vote.down.value)))
            if len(seen) == votes:
                break
        await FallingEdge(dut.clk)
    return seen


@cocotb.test()
async def discard_covers_line_r(dut):
    # The register's default, the count through the RTL, makes every vote
    # of the sweep the code's own; a discard of one fewer lets the decision
    # of the swap's word into each window, and the odd codes then hold.
    start_clock(dut)
    seen = await sweep_votes(dut, None)
    assert len(seen) == 6, seen
    assert all((up, down) == ((1, 0) if code % 2 else (0, 1)) for code, up, down in seen), seen

    seen = await sweep_votes(dut, DISCARD_DEFAULT - 1)
    assert len(seen) == 6, seen
    assert any(code % 2 and (up, down) == (0, 0) for code, up, down in seen), seen
