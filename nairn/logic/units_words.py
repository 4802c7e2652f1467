# ----------------------------------------------------------------------------
# units_words.py : cocotb known-answer tests of the word stages and FIFO
# ----------------------------------------------------------------------------
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from .. import prbs
from .runner import PERIOD_PS
from .units_dbi import check_width

PINS = 9
WORD_BITS = 16
HALF_BITS = 8
WIDTH = WORD_BITS * PINS
# clk_tx and rx_clk: 667 ps, 333 high and 334 low, two to a word
FAST_PS = PERIOD_PS // 2
FAST_HIGH_PS = FAST_PS // 2
PRBS7_PERIOD = 127
# pin p carries the PRBS7 stream PIN_LAG * p bits on
PIN_LAG = 19
DEPTH = 4


def now():
    return round(get_sim_time("ps"))


def check_count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    return value


# ----------------------------------------------------------------------------
# Bit order
# ----------------------------------------------------------------------------
def pack(bits):
    """Integer of a list of bits, the first bit in bit 0."""
    if not isinstance(bits, (list, tuple)) or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise ValueError(f"bits must be a list of 0 and 1, not {bits!r}")
    return sum(bit << k for k, bit in enumerate(bits))


def pin_field(value, pin, bits):
    """Pin p's field of a flat bus, bits wide at bits * p."""
    check_width(pin, 8, "pin")
    if pin >= PINS:
        raise ValueError(f"pin {pin} of {PINS}")
    return (check_width(value, bits * PINS, "bus") >> (bits * pin)) & ((1 << bits) - 1)


def flat(fields, bits):
    """Flat bus of one field a pin, pin 0 lowest."""
    if not isinstance(fields, (list, tuple)) or len(fields) != PINS:
        raise ValueError(f"a bus holds a field for each of {PINS} pins, not {fields!r}")
    return sum(check_width(field, bits, "pin field") << (bits * pin) for pin, field in enumerate(fields))


def halves_of(word):
    """(first half, second half) of a flat word bus: bits 0 to 7 of each pin, then 8 to 15."""
    fields = [pin_field(word, pin, WORD_BITS) for pin in range(PINS)]
    return flat([field & 0xFF for field in fields], HALF_BITS), flat([field >> 8 for field in fields], HALF_BITS)


# ----------------------------------------------------------------------------
# PRBS7 streams
# ----------------------------------------------------------------------------
PERIOD = prbs.prbs7(PRBS7_PERIOD).tolist()
# a 16-bit window of PRBS7 is unique within the period
OFFSETS = {pack([PERIOD[(start + k) % PRBS7_PERIOD] for k in range(WORD_BITS)]): start
           for start in range(PRBS7_PERIOD)}


def stream_bits(pin, first, count):
    """count bits of pin p's stream from bit first."""
    check_count(first, "first bit")
    check_count(count, "bit count")
    if not 0 <= check_count(pin, "pin") < PINS:
        raise ValueError(f"pin {pin} of {PINS}")
    return [PERIOD[(first + PIN_LAG * pin + k) % PRBS7_PERIOD] for k in range(count)]


def word_start(word):
    """Stream bit, modulo the period, where every pin's word of a flat bus begins."""
    starts = set()
    for pin in range(PINS):
        field = pin_field(word, pin, WORD_BITS)
        if field not in OFFSETS:
            raise ValueError(f"pin {pin} word {field:#06x} is no PRBS7 window")
        starts.add((OFFSETS[field] - PIN_LAG * pin) % PRBS7_PERIOD)
    if len(starts) != 1:
        raise ValueError(f"pins begin at different stream bits {sorted(starts)}")
    return starts.pop()


# ----------------------------------------------------------------------------
# 16:8 transmit stage
# ----------------------------------------------------------------------------
@cocotb.test()
async def stage_16to8_rule(dut):
    # clk_tx rises with every rising edge of clk and again in the middle of
    # each word; both start together at time 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    Clock(dut.clk_tx, FAST_PS, unit="ps", period_high=FAST_HIGH_PS).start()
    source = random.Random(1608)

    # reset released in the first half of a word, then in the second, so a
    # free-running half select would be wrong in one of them
    for release in (200, 900):
        dut.rst_n.value = 0
        dut.word.value = 0
        await RisingEdge(dut.clk)
        await Timer(release, unit="ps")
        dut.rst_n.value = 1

        # words driven at falling edges, each registered at the next rising edge
        words = [source.getrandbits(WIDTH) for _ in range(24)]
        registered = {}
        halves = {}

        async def watch():
            while True:
                await FallingEdge(dut.clk_tx)
                halves[now()] = int(dut.half.value)

        watcher = cocotb.start_soon(watch())
        for word in words:
            await FallingEdge(dut.clk)
            dut.word.value = word
            await RisingEdge(dut.clk)
            registered[now()] = word
        for _ in range(3):
            await FallingEdge(dut.clk)
        watcher.cancel()

        # a word registered at edge t leaves bits 0 to 7 on the transmit cycle
        # from t + 667 and bits 8 to 15 on the one from t + 1334, each seen in
        # the middle of its cycle
        for edge, word in registered.items():
            first, second = halves_of(word)
            assert halves[edge + FAST_PS + FAST_HIGH_PS] == first, (release, edge, "bits 0 to 7")
            assert halves[edge + PERIOD_PS + FAST_HIGH_PS] == second, (release, edge, "bits 8 to 15")


# ----------------------------------------------------------------------------
# 8:16 receive stage
# ----------------------------------------------------------------------------
class Receiver:
    """Halves fed on rx_clk from each pin's stream, and the words seen."""

    def __init__(self, dut):
        self.dut = dut
        self.fed = 0
        self.cycle = 0
        self.words = []
        self.positions = []

    def feed(self):
        self.dut.half.value = flat([pack(stream_bits(pin, self.fed, HALF_BITS)) for pin in range(PINS)],
                                   HALF_BITS)
        self.fed += HALF_BITS

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.rx_clk)
            if int(dut.word_valid.value):
                self.words.append((self.cycle, word_start(int(dut.word.value)), int(dut.position.value)))
            self.positions.append(int(dut.position.value))
            self.feed()
            self.cycle += 1


async def word_clock_fall(count=1):
    """Wait for the count-th falling edge of the word clock from now.

    The stage has no word clock, so the word clock's time is kept here:
    rising edges at whole words from time 0, as the Clock of clk would give.
    """
    for _ in range(check_count(count, "edge count")):
        time = now()
        fall = ((time - PERIOD_PS // 2) // PERIOD_PS + 1) * PERIOD_PS + PERIOD_PS // 2
        await Timer(fall - time, unit="ps")


async def toggle(dut, name, count):
    """Flip a slip toggle on count consecutive word clocks."""
    if name not in ("slip_toggle", "slip_back_toggle"):
        raise ValueError(f"no slip toggle {name!r}")
    for _ in range(check_count(count, "slip count")):
        await word_clock_fall()
        getattr(dut, name).value = 1 - int(getattr(dut, name).value)


def check_words(words, position, direction):
    """Each word 16 stream bits after the one before, plus or minus one a slip.

    A word one bit later that takes the boundary across an eight-bit step
    comes three cycles after the word before. A word one bit earlier across
    one comes one cycle after it, or, when the slip back meets the cycle the
    word is written, two cycles after it, and the next word one cycle later.
    Every other word comes two cycles on. Returns the position after the
    words and the bits moved.
    """
    if direction not in (1, -1) or isinstance(direction, bool):
        raise ValueError(f"direction must be 1 or -1, not {direction!r}")
    if not 0 <= check_count(position, "position") < 16:
        raise ValueError(f"position {position} outside 0 to 15")
    if not isinstance(words, list) or any(not isinstance(word, tuple) or len(word) != 3 for word in words):
        raise ValueError("words must be a list of (cycle, stream bit, position)")
    moved, owed = 0, 0
    for (cycle, start, _), (next_cycle, next_start, _) in zip(words, words[1:]):
        step = (next_start - start) % PRBS7_PERIOD - WORD_BITS
        assert step in (0, direction), (next_cycle, step)
        before, position = position, (position + step) % 16
        moved += step
        gap = next_cycle - cycle
        if step == 1 and position % 8 == 0:
            assert gap == 3, (next_cycle, before, position, gap)
        elif step == -1 and before % 8 == 0:
            assert not owed and gap in (1, 2), (next_cycle, before, position, gap)
            owed = gap - 1
            continue
        else:
            assert gap == 2 - owed, (next_cycle, before, position, gap)
        owed = 0
    assert not owed, "a slip back across the boundary kept its word slot"
    return position, moved


@cocotb.test()
async def word_alignment_slips(dut):
    dut.rx_clk.value = 0
    dut.half.value = 0
    dut.slip_toggle.value = 0
    dut.slip_back_toggle.value = 0

    # reset released while rx_clk stands still; rx_clk then starts with its
    # rising edges 421 ps after those of the word clock
    dut.rx_rst_n.value = 0
    await Timer(100, unit="ps")
    dut.rx_rst_n.value = 1
    await Timer(321, unit="ps")
    receiver = Receiver(dut)
    receiver.feed()
    Clock(dut.rx_clk, FAST_PS, unit="ps", period_high=FAST_HIGH_PS).start()
    cocotb.start_soon(receiver.run())
    await word_clock_fall(12)

    # settled words two cycles apart and 16 bits apart
    assert len(receiver.words) >= 8
    position, moved = check_words(receiver.words[2:], 0, 1)
    assert (position, moved) == (0, 0)
    assert receiver.words[-1][2] == 0

    # Bursts of slips on consecutive word clocks, through all 16 positions
    # forward and back; across 7 to 8 and 15 to 0 forward, and back across
    # 0 to 15 and 8 to 7. Each burst must move the words by its own count of
    # bits, no more, with the write phase moved only at those crossings.
    for name, direction, bursts in (("slip_toggle", 1, (1, 3, 4, 2, 5, 1)),
                                    ("slip_back_toggle", -1, (1, 6, 2, 4, 3))):
        visited = {position}
        for burst in bursts:
            mark = len(receiver.words) - 1
            cycle = len(receiver.positions)
            await toggle(dut, name, burst)
            await word_clock_fall(10)
            expected = (position + direction * burst) % 16
            position, moved = check_words(receiver.words[mark:], position, direction)
            assert moved == direction * burst, (name, burst, moved)
            assert position == expected
            assert int(dut.position.value) == expected, (name, burst, int(dut.position.value))
            assert all(seen == expected for _, _, seen in receiver.words[-3:])

            # position steps by one a slip, never two at once
            for before, after in zip(receiver.positions[cycle - 1:], receiver.positions[cycle:]):
                assert (after - before) % 16 in (0, direction % 16), (name, before, after)
                visited.add(after)
        assert visited == set(range(16)), (name, sorted(visited))
    assert position == 0

    # a slip and a slip back on the same word clock cancel
    mark = len(receiver.words) - 1
    await word_clock_fall()
    dut.slip_toggle.value = 1 - int(dut.slip_toggle.value)
    dut.slip_back_toggle.value = 1 - int(dut.slip_back_toggle.value)
    await word_clock_fall(10)
    assert check_words(receiver.words[mark:], 0, 1) == (0, 0)
    assert int(dut.position.value) == 0


# ----------------------------------------------------------------------------
# Mesochronous FIFO
# ----------------------------------------------------------------------------
def fifo_words(count, seed=44):
    """count distinct random words and the index of each."""
    source = random.Random(check_count(seed, "seed"))
    words = []
    while len(words) < check_count(count, "word count"):
        word = source.getrandbits(WIDTH)
        if word not in words:
            words.append(word)
    return words, {word: index for index, word in enumerate(words)}


WORDS, INDEX = fifo_words(6000)


def fifo_delay(phase):
    """Write edge to read edge, ps, of a write edge phase ps after a clk rising edge.

    The write pointer is taken by the first clk edge after the write (a
    coincident edge takes the old value), by the second flop a word later,
    and read from on the edge after that.
    """
    check_count(phase, "phase")
    if phase >= PERIOD_PS:
        raise ValueError(f"phase {phase} ps outside the {PERIOD_PS} ps word")
    return 2 * PERIOD_PS + (PERIOD_PS - phase if phase else PERIOD_PS)


class Writer:
    """rx_clk from Python, with a word written on every other rising edge.

    drift holds a step in ps for each cycle: a step s makes that cycle
    667 + s ps, so a positive step lets rx_clk fall behind clk. After the
    last step the cycles are 667 ps.
    """

    def __init__(self, dut, first_edge, drift=()):
        drift = list(drift)
        if any(isinstance(step, bool) or not isinstance(step, int) or abs(step) > 2 for step in drift):
            raise ValueError("drift steps are whole ps from -2 to 2")
        self.dut = dut
        self.edge = check_count(first_edge, "first edge")
        self.drift = iter(drift)
        self.shift = 0
        self.writing = True
        self.count = 0
        self.writes = {}
        self.stop_after_write = False
        self.stopped = False

    def drive(self):
        self.dut.write.value = int(self.writing)
        self.dut.write_data.value = WORDS[self.count] if self.writing else 0

    async def run(self):
        dut = self.dut
        self.stopped = False
        self.drive()
        while True:
            await Timer(self.edge - now(), unit="ps")
            dut.rx_clk.value = 1
            wrote = self.writing
            if wrote:
                self.writes[self.count] = (self.edge, self.shift)
                self.count += 1
            await Timer(FAST_HIGH_PS, unit="ps")
            dut.rx_clk.value = 0
            if wrote and self.stop_after_write:
                dut.write.value = 0
                self.stopped = True
                return
            step = next(self.drift, 0)
            self.shift += step
            self.edge += FAST_PS + step
            self.writing = not wrote
            self.drive()

    def restart(self, first_write_edge):
        """Start rx_clk again, a cycle before the next write."""
        if check_count(first_write_edge, "write edge") - FAST_PS <= now():
            raise ValueError(f"rx_clk cannot start again in the past, at {first_write_edge} ps")
        self.stop_after_write = False
        self.edge = first_write_edge - FAST_PS
        self.writing = False
        return cocotb.start_soon(self.run())


class Reader:
    """What the word clock reads, edge by edge."""

    def __init__(self, dut):
        self.dut = dut
        self.reads = []
        self.flag_edges = {"underflow": None, "overflow": None}
        self.levels = []

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            edge = now() - PERIOD_PS // 2
            flags = (int(dut.underflow.value), int(dut.overflow.value))
            for name, flag in zip(("underflow", "overflow"), flags):
                if flag and self.flag_edges[name] is None:
                    self.flag_edges[name] = edge
            self.levels.append(int(dut.level.value))
            if int(dut.read_valid.value):
                # every read resolves, never X
                self.reads.append((edge, INDEX.get(int(dut.read_data.value)), flags))


async def fifo_start(dut, phase, drift=()):
    """Reset both sides while rx_clk stands still, then write from that phase.

    The first write edge falls phase ps after a rising edge of clk.
    """
    fifo_delay(phase)
    for name in ("rst_n", "rx_rst_n", "hold", "clear", "write", "rx_clk"):
        getattr(dut, name).value = 0
    dut.write_data.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.rx_rst_n.value = 1
    await RisingEdge(dut.clk)
    writer = Writer(dut, now() + 2 * PERIOD_PS + phase, drift)
    reader = Reader(dut)
    runs = [cocotb.start_soon(writer.run()), cocotb.start_soon(reader.run())]
    return writer, reader, runs


def in_order(reads, first=0):
    """The word indices read run on from first, none lost, doubled or foreign."""
    check_count(first, "first word")
    indices = [index for _, index, _ in reads]
    for place, index in enumerate(indices):
        assert index == first + place, (place, indices[max(place - 3, 0):place + 3])
    return first + len(indices)


def clean(reads):
    return all(flags == (0, 0) for _, _, flags in reads)


@cocotb.test()
async def fifo_phase_limits(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()

    # write edges 1 ps before, at and 1 ps after the rising edge of clk and
    # its falling edge, and between; the idle rx_clk edges fall half a word on
    for phase in (1333, 0, 1, 200, 333, 666, 667, 668, 1000, 1167):
        writer, reader, runs = await fifo_start(dut, phase)
        while writer.count < 40:
            await FallingEdge(dut.clk)
        for _ in range(4):
            await FallingEdge(dut.clk)
        for run in runs:
            run.cancel()

        # in order, unflagged, and each word read a fixed delay after its write
        assert len(reader.reads) >= 34, (phase, len(reader.reads))
        in_order(reader.reads)
        assert clean(reader.reads) and reader.flag_edges == {"underflow": None, "overflow": None}, phase
        delays = {edge - writer.writes[index][0] for edge, index, _ in reader.reads}
        assert delays == {fifo_delay(phase)}, (phase, sorted(delays))

        # between reads the synchronised write pointer shows just the word
        # due next, whatever the phase
        assert reader.levels[-30:] == [1] * 30, (phase, reader.levels[-30:])


async def drift_run(dut, phase, drift, until=None):
    """Writes through a drift of rx_clk, then (writer, reader)."""
    if until not in (None, "underflow", "overflow"):
        raise ValueError(f"no flag {until!r}")
    writer, reader, runs = await fifo_start(dut, phase, drift)
    cycles = len(drift) // 2 + 16
    for _ in range(cycles):
        await FallingEdge(dut.clk)
        if until and reader.flag_edges[until] is not None:
            for _ in range(8):
                await FallingEdge(dut.clk)
            break
    for run in runs:
        run.cancel()
    return writer, reader


def shift_at(writer, edge):
    """Drift of the last write before an edge, ps."""
    check_count(edge, "edge")
    return max((write for write in writer.writes.values() if write[0] <= edge), default=(0, 0))[1]


@cocotb.test()
async def fifo_drift(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    room = PERIOD_PS - 34

    # Less than a word each way, from write edges 1 ps after a clk edge
    # (read three words on, a word from overflow) and 1 ps before it (read
    # two words on, a word from underflow): behind and back, then ahead and
    # back, 1 ps a cycle.
    for phase in (1, 1333):
        drift = [1] * room + [-1] * room + [-1] * room + [1] * room
        writer, reader = await drift_run(dut, phase, drift)
        assert len(reader.reads) > len(drift) // 2 - 8
        in_order(reader.reads)
        assert clean(reader.reads) and reader.flag_edges == {"underflow": None, "overflow": None}, phase
        shifts = [shift for _, shift in writer.writes.values()]
        assert min(shifts) <= 1 - room and max(shifts) >= room - 1, (min(shifts), max(shifts))

    # Three words behind at 2 ps a cycle: underflow and no overflow. From the
    # middle phase the first word is read 2.5 words after its write, and the
    # flag is due once that falls below a word; every word read before it is
    # whole and in order.
    writer, reader = await drift_run(dut, 667, [2] * 2001, until="underflow")
    assert reader.flag_edges["underflow"] is not None and reader.flag_edges["overflow"] is None
    assert PERIOD_PS < shift_at(writer, reader.flag_edges["underflow"]) <= 2 * PERIOD_PS
    in_order([read for read in reader.reads if read[2] == (0, 0)])

    # Three words ahead: overflow and no underflow, due once the writer is
    # four words ahead of the read. A writer gaining steadily is seen two
    # words on, so up to two words read just before the flag may be those
    # written four on, never anything else.
    writer, reader = await drift_run(dut, 667, [-2] * 2001, until="overflow")
    assert reader.flag_edges["overflow"] is not None and reader.flag_edges["underflow"] is None
    assert -2 * PERIOD_PS <= shift_at(writer, reader.flag_edges["overflow"]) < -PERIOD_PS
    unflagged = [read for read in reader.reads if read[2] == (0, 0)]
    in_order(unflagged[:-2])
    for place, (_, index, _) in enumerate(unflagged[-2:], len(unflagged) - 2):
        assert index in (place, place + DEPTH), (place, index)


@cocotb.test()
async def fifo_hold(dut):
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    phase = 400
    writer, reader, runs = await fifo_start(dut, phase)
    while writer.count < 20:
        await FallingEdge(dut.clk)

    # hold from the next rising edge of clk; rx_clk stops after its next
    # write, the gate closing within a word of the hold
    dut.hold.value = 1
    writer.stop_after_write = True
    held_from = now() + PERIOD_PS // 2
    while not writer.stopped:
        await FallingEdge(dut.clk)
    last_write = writer.writes[writer.count - 1][0]
    reads_before = len(reader.reads)
    for _ in range(6):
        await FallingEdge(dut.clk)

    # no reads, and the pointers kept: the level is every word not yet read
    assert len(reader.reads) == reads_before
    assert reader.levels[-1] == writer.count - reads_before
    assert reader.levels[-4:] == [reader.levels[-1]] * 4

    # Both sides start again twenty words on: rx_clk from the write edge it
    # stopped before, the reads from the edge the hold stopped
    words_stopped = 20
    runs.append(writer.restart(last_write + (words_stopped + 1) * PERIOD_PS))
    while now() < held_from + words_stopped * PERIOD_PS - PERIOD_PS // 2:
        await FallingEdge(dut.clk)
    dut.hold.value = 0
    while writer.count < 50:
        await FallingEdge(dut.clk)
    for _ in range(4):
        await FallingEdge(dut.clk)

    # the next word read is the next word written, and every word at the
    # same delay once the stop, the same on both sides, is taken out
    assert reader.reads[reads_before][0] == held_from + words_stopped * PERIOD_PS
    in_order(reader.reads)
    assert clean(reader.reads)
    delays = set()
    for edge, index, _ in reader.reads:
        written = writer.writes[index][0]
        stop = words_stopped * PERIOD_PS if written <= last_write and edge >= held_from else 0
        delays.add(edge - written - stop)
    assert delays == {fifo_delay(phase)}, sorted(delays)

    # rx_clk stopped without a hold: the reads run past the writes and flag
    # an underflow; clear drops it while held, and a read past the writes
    # sets it again
    writer.stop_after_write = True
    while reader.flag_edges["underflow"] is None:
        await FallingEdge(dut.clk)
    assert reader.flag_edges["overflow"] is None
    dut.hold.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk)
        assert int(dut.underflow.value) == 0
    dut.hold.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert (int(dut.underflow.value), int(dut.overflow.value)) == (1, 0)
    for run in runs:
        run.cancel()
