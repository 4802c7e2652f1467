# ----------------------------------------------------------------------------
# phase_det.py : phase detector delays, decisions and edge flag
# ----------------------------------------------------------------------------
import numpy as np

from .. import kitcells, spice
from ..measure import _array, crossings, sample

UI = 1 / 12e9
RAMP = 20e-12
STROBE_RAMP = 12e-12
KIT = ("INVxp67_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R")
HIGH, LOW = 0.8, 0.2
SUPPLY_RAMP = 30e-12

# the B clock is the data edge inverted, and the late chain inverts it again
B_INVERTS = True
LATE_INVERTS = True

# dec is read this long after the next late edge, before that edge can move it
READ_AFTER = 2e-12

# strobe offsets from each flop clock, short check and full scan. The check
# takes rising and falling data in turn, each on its own every other offset,
# because the sampling instant moves by a few ps with polarity.
CHECK_OFFSETS = np.arange(-6e-12, 20.1e-12, 2e-12)
SCAN = np.arange(-10e-12, 10.1e-12, 1.25e-12)

# The lane logic pulses clr in every word: clr rises a clock-to-output after
# the word clock's rising edge and falls as late after its falling edge, so
# it is high for the first half of the word.
WORD = 1 / 750e6
CLEAR_AFTER = 30e-12

# Words of the clear deck, each the place in the word of its one edge of
# the flag's clock (a data edge, as the late edge carries it), or None for a
# word without edges. A word without edges follows each word with an edge, so
# that each has a set flag to clear and a clear that works only once fails
# the second. The first edge comes while clr is still high, which a clear on
# the falling edge or on the level would lose; the second comes after clr
# fell.
FLAG_WORDS = (None, 0.25, None, 0.6)

# The flag is set once before the words, after the supply ramp and the first
# clear, and the words start when it has settled at every corner.
FLAG_SET = 120e-12
FLAG_START = 300e-12


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def pwl(edges, vdd, start_high=False, ramp=RAMP):
    """PWL points toggling at each edge midpoint, 0 to vdd."""
    edges = np.asarray(sorted(edges), dtype=float)
    if edges.size and np.any(np.diff(edges) < ramp):
        raise ValueError("source edges closer than their ramp")
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for when in edges:
        if when - ramp / 2 <= 0:
            raise ValueError("source edge before time zero")
        points.append((when - ramp / 2, level))
        level = vdd - level
        points.append((when + ramp / 2, level))
    return "PWL(" + " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points) + ")"


def body(corner, data, strobe, clear, stop):
    vdd = corner.vdd
    return f"""
.include "kitcells.spice"

* the deck starts from zero and ramps the supply, since the operating point
* of five bistable stages is found only by source stepping
Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})
Vss vss 0 0

* data pad behind the far-end pad capacitance
Vpad padsrc 0 {pwl(data, vdd)}
Rpad padsrc pad 45
Cpad pad vss '150f*cap_scale'

* reference
Vref refsrc 0 {vdd / 2}
Rref refsrc vref 1k
Cref vref vss 20f

* replica strobe, as strong as a split output
Vstb stbsrc 0 {pwl(strobe, vdd, ramp=STROBE_RAMP)}
Rstb stbsrc stb0 50
Xs vss vdd stb0 strobe INVx4_ASAP7_75t_R

* clear from the logic
Vclr clrsrc 0 {clear}
Rclr clrsrc clr0 50
Xc vss vdd clr0 clr INVx2_ASAP7_75t_R

Xpd pad vref strobe clr dec flag vdd vss phase_det

* retiming flop inputs
Xl1 vss vdd dec decl INVxp67_ASAP7_75t_R
Xl2 vss vdd flag flagl INVxp67_ASAP7_75t_R

.tran 1p {stop * 1e12:.1f}p 0 1p uic
"""


VECTORS = ("v(padsrc) v(pad) v(stbsrc) v(strobe) v(clr) v(xpd.edge) v(xpd.clkb) v(xpd.rclk) v(xpd.late) "
           "v(xpd.qa) v(xpd.qb) v(xpd.qbd) v(xpd.qr) v(xpd.up) v(xpd.xc.ck) v(dec) v(flag)")


def simulate(corner, title, data, strobe, clear, stop):
    control = f"run\nwrdata {title}.dat {VECTORS}"
    result = spice.run(corner, title, body(corner, data, strobe, clear, stop),
                       control, levels=("phase_det",))
    return result, result.wave(title)


# ----------------------------------------------------------------------------
# Edge timing
# ----------------------------------------------------------------------------
def follow(t, source, target, level, direction, count, inverting=False):
    """Delay from each crossing of source to the next crossing of target."""
    start = crossings(t, source, level, direction)
    if start.size != count:
        raise spice.SimError(f"expected {count} {direction} crossings, found {start.size}")
    stop = crossings(t, target, level, {"rise": "fall", "fall": "rise"}[direction] if inverting else direction)
    index = np.searchsorted(stop, start)
    if np.any(index >= stop.size):
        raise spice.SimError(f"an edge ({direction}) never arrived")
    delays = stop[index] - start
    if np.any(delays > 3 * UI) or np.any(np.diff(index) == 0):
        raise spice.SimError(f"edges ({direction}) lost or out of order")
    return delays


def timing(corner):
    """Insertion delays from the pad and the strobe source, rising and
    falling, and the bench's own source delays for placing the strobe."""
    data = [100e-12, 100e-12 + 1.5 * UI]
    strobe = [110e-12, 110e-12 + UI]
    clear = pwl([20e-12, 80e-12], corner.vdd, start_high=True)
    stop = data[-1] + 3 * UI
    _, wave = simulate(corner, "pd_timing", data, strobe, clear, stop)
    t, half = wave["time"], corner.vdd / 2

    figures, bench = {}, {}
    for direction in ("rise", "fall"):
        for name, node, inverting in (("clk_a", "edge", False), ("clk_b", "clkb", B_INVERTS),
                                      ("clk_late", "late", B_INVERTS != LATE_INVERTS)):
            delay = follow(t, wave["v(pad)"], wave[f"v(xpd.{node})"], half, direction, 1, inverting)
            figures[f"pd_{name}_{direction}_ps"] = delay[0] * 1e12
        bench[f"pad_{direction}"] = follow(t, wave["v(padsrc)"], wave["v(pad)"], half, direction, 1)[0]
        bench[f"strobe_{direction}"] = follow(t, wave["v(stbsrc)"], wave["v(strobe)"], half, direction, 1,
                                              inverting=True)[0]
    for name in ("clk_a", "clk_b", "clk_late"):
        figures[f"pd_{name}_ps"] = (figures[f"pd_{name}_rise_ps"] + figures[f"pd_{name}_fall_ps"]) / 2
    figures["pd_half_ui_ps"] = figures["pd_clk_b_ps"] - figures["pd_clk_a_ps"]
    figures["pd_late_after_b_ps"] = figures["pd_clk_late_ps"] - figures["pd_clk_b_ps"]
    return figures, bench


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------
class Pattern:
    """Data and strobe source edges, built segment by segment."""

    def __init__(self, start, pad_delay, strobe_delay):
        self.now = start
        self.pad_delay = pad_delay
        self.strobe_delay = strobe_delay
        self.data, self.strobe, self.segments = [], [], []

    def _strobe_at(self, when):
        # a phase jump between segments may leave a runt pulse
        if self.strobe and when - self.strobe[-1] < UI / 3:
            return
        self.strobe.append(when)

    def segment(self, name, length, data_steps, phase, expect, settle=2):
        """Strobe edges every UI at phase(step) after the pad crossing of
        that UI, and data edges at the given UI steps."""
        first = len(self.data)
        for step in range(length):
            pad = self.now + step * UI + self.pad_delay
            self._strobe_at(pad + phase(step) - self.strobe_delay)
        self.data += [self.now + step * UI for step in data_steps]
        phases = [phase(step) for step in data_steps]
        self.segments.append((name, first, len(self.data), expect, settle, phases))
        self.now += length * UI

    def sampling(self, name, clock, offsets):
        """Data toggling every UI, with one strobe edge a data edge at each
        offset from a flop clock, so the strobe moves as a clock would."""
        first = len(self.data)
        for index, offset in enumerate(offsets):
            edge = self.now + index * UI
            self.strobe.append(edge + self.pad_delay + clock + offset - self.strobe_delay)
            self.data.append(edge)
        self.segments.append((name, first, len(self.data), None, 0, list(offsets)))
        self.now += len(offsets) * UI


# ----------------------------------------------------------------------------
# Readout
# ----------------------------------------------------------------------------
def late_edges(t, wave, vdd, count, first):
    """Late edge times after the first data edge, one a data edge."""
    late = crossings(t, wave["v(xpd.late)"], vdd / 2)
    late = late[late > first]
    if late.size != count:
        raise spice.SimError(f"{count} data edges gave {late.size} late edges")
    return late


def read_instants(late):
    """Instant at which each decision is read: just after the next late edge,
    or one UI after the last, when dec has settled and not yet moved on."""
    late = np.asarray(late, dtype=float)
    if late.size == 0 or np.any(np.diff(late) <= 0):
        raise ValueError("late edges missing or out of order")
    following = np.append(late[1:], late[-1] + UI)
    return np.minimum(following, late + UI) + READ_AFTER


def steady(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise spice.SimError("empty decision window")
    return v[inside].min(), v[inside].max()


def slack(t, up, late, level):
    """Least time from a change of the pair's XOR to the late edge, and from
    the late edge to the next change."""
    change = crossings(t, up, level)
    before = np.searchsorted(change, late) - 1
    after = before + 1
    setup = [late[k] - change[i] for k, i in enumerate(before) if i >= 0]
    hold = [change[i] - late[k] for k, i in enumerate(after) if i < change.size]
    if not setup or not hold:
        raise spice.SimError("the pair's XOR never changed around the late edges")
    return min(setup), min(hold)


def retime_slack(a_clock, qa_change, r_clock, ui=UI):
    """Least time from flop A's output change after each A clock to the
    first clock of flop R after that A clock, in s. Negative where qa moved
    after R's clock. A change counts until the next A clock, or one UI after
    the last; A clocks after which qa did not move are passed over.
    """
    arrays = []
    for name, values in (("A clock", a_clock), ("qa change", qa_change), ("R clock", r_clock)):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} times missing or not finite")
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} times out of order")
        arrays.append(values)
    a_clock, qa_change, r_clock = arrays
    following = np.append(a_clock[1:], a_clock[-1] + ui)
    slacks = []
    for start, stop in zip(a_clock, following):
        moved = qa_change[(qa_change > start) & (qa_change < stop)]
        taken = r_clock[r_clock > start]
        if moved.size == 0:
            continue
        if taken.size == 0:
            raise ValueError("an A clock has no R clock after it")
        slacks.append(taken[0] - moved[-1])
    if not slacks:
        raise ValueError("qa never moved after an A clock")
    return min(slacks)


def sample_instant(offsets, took_new):
    """Strobe offset at which a flop samples, from a scan.

    took_new[k] is true when the flop stored the strobe level after its edge
    at offsets[k], that is when the edge came before the sampling instant.
    The scan must run from early to late and hold exactly one change from
    taken to missed.
    """
    offsets = np.asarray(offsets, dtype=float)
    took = np.asarray(took_new)
    if offsets.ndim != 1 or offsets.size < 2 or took.shape != offsets.shape:
        raise ValueError("a sampling scan needs matching offsets and results, two or more")
    if not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise ValueError("scan offsets must rise strictly")
    if took.dtype != bool:
        raise ValueError("scan results must be true or false")
    change = np.flatnonzero(took[:-1] != took[1:])
    if change.size != 1:
        raise ValueError(f"the scan changed {change.size} times, not once")
    k = change[0]
    if not took[k]:
        raise ValueError("a late strobe edge was taken and an early one missed")
    return (offsets[k] + offsets[k + 1]) / 2


def late_position(pair_clock, up_change, late, late_clock, ui=UI):
    """Where the late edges fall in the window from the settling of the pair's
    XOR after a pair clock to the next pair clock one UI later, 0 at the start
    and 1 at the end, and the window start in s after the pair clock. The pair
    clock is flop R's clock, which retimed A and delayed B both follow.

    late_clock holds the pair clock of the same data edge as each late edge.
    """
    arrays = []
    for name, values in (("pair clock", pair_clock), ("XOR change", up_change), ("late edge", late),
                         ("pair clock of each late edge", late_clock)):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} times missing or not finite")
        arrays.append(values)
    pair_clock, up_change, late, late_clock = arrays
    if late.shape != late_clock.shape:
        raise ValueError("each late edge needs its own pair clock")
    index = np.searchsorted(pair_clock, up_change) - 1
    if np.any(index < 0):
        raise ValueError("an XOR change comes before any pair clock")
    settle = np.max(up_change - pair_clock[index])
    after = late - late_clock
    if np.any(after <= 0):
        raise ValueError("a late edge comes before its own pair clock")
    if not 0 < settle < ui:
        raise ValueError(f"the XOR settles {settle * 1e12:.1f} ps after the pair clock, outside one UI")
    return (np.mean(after) - settle) / (ui - settle), settle


# ----------------------------------------------------------------------------
# Edge flag under the word clock's clear
# ----------------------------------------------------------------------------
def clear_segment(start, words=FLAG_WORDS):
    """Word clock rising edges (one more than the words), clr source edges,
    flag clock edges and which words hold one, for words from start.

    The clr source reaches the detector through an inverter, and pwl()
    toggles at each edge from a high start, so its falls are clr's rises.
    """
    bounds = start + WORD * np.arange(len(words) + 1)
    clear = [edge for begin in bounds[:-1] for edge in (begin + CLEAR_AFTER, begin + WORD / 2 + CLEAR_AFTER)]
    data = [bounds[k] + place * WORD for k, place in enumerate(words) if place is not None]
    edged = np.array([place is not None for place in words])
    return bounds, clear, data, edged


def _waveform(values, name, size=None):
    array = _array(values, name)
    if array.size < 2:
        raise ValueError(f"{name} must be one row of two or more samples")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} samples and time {size}")
    return array


def flag_clears(t, clr, flag, vdd, bounds, edged):
    """The edge flag over words that each begin with a clear pulse.

    bounds holds the word clock's rising edges, one more than the words:
    word k runs from bounds[k] to bounds[k + 1], where the flag is read,
    before the next word's clear acts. edged[k] is true where a data edge
    follows word k's clear, so the flag must read above HIGH there, and
    below LOW in a word without edges, cleared by its pulse and not set
    again; anything else, a half level too, is an error.

    A word's clear starts at clr's first rise through half swing inside
    it; a word without one is taken from its start, so that a clr held high
    reads as flags not cleared rather than as no reading. The flag's lowest
    level from there to the word's end is how far that clear pulled it down:
    a weak clear that leaves the latch near its trip point and lets it fall
    back shows as a level near or above half swing. The level is read after
    the clear and not from the word's start, where an edge just before the
    clear may have found the flag low.

    Returns the figures pd_flag_clear_words, pd_flag_clear_errors and
    pd_flag_clear_low_mv (the highest of those lowest levels over the words
    without edges), and the lowest level and end level of each word, in V.
    ValueError only where the waveforms or words are missing or garbled.
    """
    t = _waveform(t, "time")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase strictly")
    clr = _waveform(clr, "clr", t.size)
    flag = _waveform(flag, "flag", t.size)
    try:
        vdd = float(vdd)
    except (TypeError, ValueError) as err:
        raise ValueError(f"vdd is not a number: {vdd!r}") from err
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd is {vdd}")
    bounds = _waveform(bounds, "word bounds")
    if np.any(np.diff(bounds) <= 0):
        raise ValueError("word bounds do not increase strictly")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError(f"words reach outside the waveform, {t[0]:.4g} s to {t[-1]:.4g} s")
    edged = np.asarray(edged)
    if edged.dtype != bool or edged.shape != (bounds.size - 1,):
        raise ValueError(f"edged must be true or false for each of the {bounds.size - 1} words")
    if np.all(edged):
        raise ValueError("no word without edges to read the clear from")

    rises = crossings(t, clr, vdd / 2, "rise")
    lows, reads = [], []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        cleared = rises[(rises >= begin) & (rises < end)]
        start = cleared[0] if cleared.size else begin
        inside = flag[(t > start) & (t < end)]
        ends = np.interp([start, end], t, flag)
        lows.append(min(ends.min(), inside.min()) if inside.size else ends.min())
        reads.append(ends[1])
    lows, reads = np.array(lows), np.array(reads)
    wrong = np.where(edged, reads <= HIGH * vdd, reads >= LOW * vdd)
    figures = {
        "pd_flag_clear_words": float(edged.size),
        "pd_flag_clear_errors": float(np.count_nonzero(wrong)),
        "pd_flag_clear_low_mv": float(lows[~edged].max() * 1e3),
    }
    return figures, lows, reads


def flag_figures(wave, vdd, bounds, edged):
    """flag_clears() on a run, as figures."""
    try:
        figures, _, _ = flag_clears(wave["time"], wave["v(clr)"], wave["v(flag)"], vdd, bounds, edged)
    except (KeyError, ValueError) as err:
        raise spice.SimError(f"clear deck: {err}") from err
    return figures


def flag_body(corner, late, clear, stop):
    """Deck of the edge flag alone, between the drivers and loads it has in
    the detector. At a 1 ps step limit the CPU goes with the devices, about
    a fifth of the detector's here, and the words of the clear check are
    long and mostly quiet."""
    vdd = corner.vdd
    return f"""
.include "kitcells.spice"

Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})
Vss vss 0 0

* late edge, one for each data edge, from the detector's last two 2-fin
* inverters, loaded by flop C's clock pin (two inverters of 2 and 2 fins),
* here dummy gates of 4 and 4 fins
Vlate latesrc 0 {late}
Rlate latesrc late0 50
Nnl6  l6   late0 vss vss nmos_lvt nfin=2
Npl6  l6   late0 vdd vdd pmos_lvt nfin=2
Nnl7  late l6    vss vss nmos_lvt nfin=2
Npl7  late l6    vdd vdd pmos_lvt nfin=2
Nlcn  vss  late  vss vss nmos_lvt nfin=4
Nlcp  vdd  late  vdd vdd pmos_lvt nfin=4
Cw10  l6   vss '0.15f*cap_scale*wire_scale'
Cw11  late vss '0.15f*cap_scale*wire_scale'

* clear from the logic, as in the detector's deck
Vclr clrsrc 0 {clear}
Rclr clrsrc clr0 50
Xc vss vdd clr0 clr INVx2_ASAP7_75t_R

Xf late clr flag vdd vss edge_flag

* retiming flop input
Xl2 vss vdd flag flagl INVxp67_ASAP7_75t_R

.tran 1p {stop * 1e12:.1f}p 0 1p uic
"""


FLAG_VECTORS = "v(latesrc) v(late) v(clr) v(flag) v(xf.rst) v(xf.sb)"


def flag_run(corner, title="pd_flag", words=FLAG_WORDS):
    """Clear deck run: the flag set once, then words with clr pulsing in
    each. Returns the waveform, the word bounds and the edged words."""
    vdd = corner.vdd
    bounds, clear_edges, data, edged = clear_segment(FLAG_START, words)
    # the bench's first clear, during the supply ramp, as in the detector's deck
    clear = pwl([20e-12, 80e-12] + clear_edges, vdd, start_high=True)
    late = pwl([FLAG_SET] + data, vdd)
    result = spice.run(corner, title, flag_body(corner, late, clear, bounds[-1] + 5e-12),
                       f"run\nwrdata {title}.dat {FLAG_VECTORS}")
    return result.wave(title), bounds, edged


def flag_check(corner):
    """pd_flag_clear_words, pd_flag_clear_errors and pd_flag_clear_low_mv
    on transistors, clr pulsing every word as the lane logic drives it."""
    wave, bounds, edged = flag_run(corner)
    return flag_figures(wave, corner.vdd, bounds, edged)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def place(edges, bench):
    clock_a = edges["pd_clk_a_ps"] * 1e-12
    clock_b = edges["pd_clk_b_ps"] * 1e-12
    pad_delay = (bench["pad_rise"] + bench["pad_fall"]) / 2
    strobe_delay = (bench["strobe_rise"] + bench["strobe_fall"]) / 2
    return clock_a, clock_b, pad_delay, strobe_delay


def judge(t, wave, vdd, pattern, reads, figures):
    """UP and DOWN figures of the segments that expect one."""
    for name, first, last, expect, settle, _ in pattern.segments:
        if expect is None:
            continue
        low_v, high_v = steady(t, wave["v(dec)"], reads[first + settle] - READ_AFTER, reads[last - 1])
        values = sample(t, wave["v(dec)"], reads[first + settle:last])
        if expect == 1:
            ok = low_v > HIGH * vdd and np.all(values > HIGH * vdd)
            key = "pd_up_correct"
        else:
            ok = high_v < LOW * vdd and np.all(values < LOW * vdd)
            key = "pd_down_correct"
        if not ok:
            figures[key] = 0.0


def window_figures(t, wave, vdd, late, first, toggled):
    """Late edge position and the decision flop's slacks, data toggling
    every UI. Flop C samples when its own buffered clock switches, so the
    slacks run from the XOR's last change to that instant and from it to the
    XOR's next change, a UI on, and pd_late_position places it between them.
    The window closed at the next pair clock (flop R's) gives
    pd_late_position_to_clock."""
    half = vdd / 2
    rclk = crossings(t, wave["v(xpd.rclk)"], half)
    rclk = rclk[rclk > first]
    if rclk.size != late.size:
        raise spice.SimError(f"{late.size} late edges against {rclk.size} pair clocks")
    inner = crossings(t, wave["v(xpd.xc.ck)"], half)
    inner = inner[inner > first]
    if inner.size != late.size:
        raise spice.SimError(f"{late.size} late edges against {inner.size} clocks inside flop C")
    up = crossings(t, wave["v(xpd.up)"], half)
    start, stop = late[toggled[0]] - 2 * UI, late[toggled[-1]]
    up = up[(up > start) & (up < stop)]
    if up.size == 0:
        raise spice.SimError("the pair's XOR never changed while the data toggled")
    try:
        position, settle = late_position(rclk, up, late[toggled], rclk[toggled])
    except ValueError as err:
        raise spice.SimError(f"late edge window: {err}") from err
    setup, hold = slack(t, wave["v(xpd.up)"], inner[toggled], half)
    return {
        "pd_late_position": setup / (setup + hold),
        "pd_late_position_to_clock": position,
        "pd_xor_settle_ps": settle * 1e12,
        "pd_dec_clock_ps": np.mean(inner[toggled] - late[toggled]) * 1e12,
        "pd_dec_setup_ps": setup * 1e12,
        "pd_dec_hold_ps": hold * 1e12,
    }


def check(corner, edges, bench):
    """Sampling instants of A and B with data toggling every UI, and the
    decisions made meanwhile: UP exactly where A and B differ. The edge flag
    is checked in its own short deck, flag_check()."""
    vdd = corner.vdd
    clock_a, clock_b, pad_delay, strobe_delay = place(edges, bench)
    pattern = Pattern(150e-12, pad_delay, strobe_delay)

    pattern.sampling("sample_a", clock_a, CHECK_OFFSETS)
    pattern.sampling("sample_b", clock_b, CHECK_OFFSETS)
    stop = pattern.data[-1] + pad_delay + edges["pd_clk_late_ps"] * 1e-12 + 1.5 * UI

    clear = pwl([20e-12, 80e-12], vdd, start_high=True)
    _, wave = simulate(corner, "pd_check", pattern.data, pattern.strobe, clear, stop)
    t = wave["time"]
    late = late_edges(t, wave, vdd, len(pattern.data), pattern.data[0])
    reads = read_instants(late)

    figures = {"pd_up_correct": 1.0, "pd_down_correct": 1.0}
    figures.update(sampling_figures(t, wave, vdd, pattern))

    # Each decision must be the XOR of retimed A and delayed B as they stand
    # until the next pair clock. A pair still resolving may go either way, so
    # it is left out; the first decision of each scan follows a jump of the
    # strobe.
    scanned = [k for name, first, last, *_ in pattern.segments if name.startswith("sample")
               for k in range(first + 1, last)]
    rclk = crossings(t, wave["v(xpd.rclk)"], vdd / 2)
    rclk = rclk[rclk > pattern.data[0]]
    if rclk.size != len(pattern.data):
        raise spice.SimError(f"{len(pattern.data)} data edges gave {rclk.size} pair clocks")
    following = np.append(rclk[1:], rclk[-1] + UI)[scanned]
    pair = [sample(t, wave[f"v(xpd.{node})"], following) for node in ("qr", "qbd")]
    railed = np.all([(level < LOW * vdd) | (level > HIGH * vdd) for level in pair], axis=0)
    expect_up = ((pair[0] > vdd / 2) != (pair[1] > vdd / 2))[railed]
    levels = sample(t, wave["v(dec)"], reads[scanned])[railed]
    if np.any((levels > LOW * vdd) & (levels < HIGH * vdd)):
        raise spice.SimError("a scan decision is not at a rail")
    if np.count_nonzero(railed) < len(scanned) - 4:
        raise spice.SimError(f"{len(scanned) - np.count_nonzero(railed)} decisions met an unresolved pair")
    if np.any(levels[expect_up] < HIGH * vdd) or not np.any(expect_up):
        figures["pd_up_correct"] = 0.0
    if np.any(levels[~expect_up] > LOW * vdd) or np.all(expect_up):
        figures["pd_down_correct"] = 0.0

    # retimed A must be the A of the same data edge, steady at flop R's clock
    early = sample(t, wave["v(xpd.qa)"], rclk[scanned] + 5e-12)
    steady_a = ((early < LOW * vdd) | (early > HIGH * vdd))[railed]
    if np.any((early[railed] > vdd / 2)[steady_a] != (pair[0][railed] > vdd / 2)[steady_a]):
        figures["pd_up_correct"] = figures["pd_down_correct"] = 0.0
    figures.update(window_figures(t, wave, vdd, late, pattern.data[0], scanned))
    figures.update(flag_check(corner))
    return figures


def sampling_figures(t, wave, vdd, pattern):
    """pd_sample_a_ps and pd_sample_b_ps, the strobe offsets from the pad
    crossing at which A and B sample, each the mean of the two data
    polarities, and the polarity skews."""
    half = vdd / 2
    begin = pattern.data[0] - UI / 2
    pad = crossings(t, wave["v(pad)"], half)
    strobe = crossings(t, wave["v(strobe)"], half)
    pad, strobe = pad[pad > begin], strobe[strobe > begin]
    count = len(pattern.data)
    if pad.size != count:
        raise spice.SimError(f"{count} data edges gave {pad.size} pad crossings")
    scanned = sum(last - first for name, first, last, *_ in pattern.segments if name.startswith("sample"))
    if strobe.size < scanned:
        raise spice.SimError("the sampling scans lost strobe edges")
    stored = {}
    for node, clock in (("a", "edge"), ("b", "clkb")):
        clocks = crossings(t, wave[f"v(xpd.{clock})"], half)
        clocks = clocks[clocks > begin]
        if clocks.size != count:
            raise spice.SimError(f"{count} data edges gave {clocks.size} {clock} edges")
        # the stored level, read just before the flop's next clock
        until = np.append(clocks[1:], clocks[-1] + UI) - 1e-12
        stored[node] = sample(t, wave[f"v(xpd.q{node})"], until) > half
    figures = {}
    for node in ("a", "b"):
        name, first, last, _, _, _ = next(seg for seg in pattern.segments if seg[0] == f"sample_{node}")
        phases, took = [], []
        for k in range(first, last):
            near = strobe[k]
            strobe_rose = sample(t, wave["v(strobe)"], near + 5e-12) > sample(t, wave["v(strobe)"], near - 5e-12)
            phases.append(near - pad[k])
            took.append(stored[node][k] == strobe_rose)
        instants = []
        for parity, polarity in ((0, "rising"), (1, "falling")):
            start = (parity - first) % 2
            try:
                instants.append(sample_instant(phases[start::2], np.array(took[start::2])))
            except ValueError as err:
                raise spice.SimError(f"flop {node.upper()} sampling scan, {polarity} data: "
                                     f"{err}") from err
        figures[f"pd_sample_{node}_ps"] = np.mean(instants) * 1e12
        # falling less rising data; rising edges have even indices
        figures[f"pd_sample_{node}_skew_ps"] = (instants[1] - instants[0]) * 1e12
    figures["pd_window_ps"] = figures["pd_sample_b_ps"] - figures["pd_sample_a_ps"]
    return figures


def measure(corner):
    """The blocks bench's part: delays, sampling instants and a short check."""
    return _measure(corner)[0]


def _measure(corner):
    kitcells.write(corner.workdir, KIT)
    figures, bench = timing(corner)
    figures.update(check(corner, figures, bench))
    return figures, bench


# ----------------------------------------------------------------------------
# Full scan
# ----------------------------------------------------------------------------
def scan(corner, edges, bench):
    """DOWN with toggling data, UP and DOWN with isolated edges and the edge
    flag, then a strobe scan across both sampling instants with toggling data.
    The strobe is placed from the sampling instants that check() found."""
    vdd = corner.vdd
    _, _, pad_delay, strobe_delay = place(edges, bench)
    sample_a = edges["pd_sample_a_ps"] * 1e-12
    sample_b = edges["pd_sample_b_ps"] * 1e-12
    inside = (sample_a + sample_b) / 2
    outside = inside + UI / 2
    pattern = Pattern(150e-12, pad_delay, strobe_delay)

    # trained link, strobe away from the window
    pattern.segment("toggle_down", 5, range(5), lambda step: outside, 0, settle=1)

    # cleared with no edge, then two edges in one word
    clear_at = [pattern.now + 2 * UI]
    flag_reads = [pattern.now + 3.2 * UI, pattern.now + 9.3 * UI]
    pattern.segment("sparse_up", 8, (4, 6), lambda step: inside, 1, settle=0)

    # cleared again after two more edges
    clear_at.append(pattern.now + 5.8 * UI)
    flag_reads.append(pattern.now + 7.4 * UI)
    pattern.segment("sparse_down", 8, (1, 3), lambda step: outside, 0, settle=0)

    # strobe sliding across each sampling instant, data toggling
    phases = sorted([instant + step for instant in (sample_a, sample_b) for step in SCAN]
                    + [inside - UI / 12, inside + UI / 12])
    pattern.segment("scan", len(phases), range(len(phases)), lambda step: phases[step], None, settle=0)
    stop = pattern.data[-1] + pad_delay + edges["pd_clk_late_ps"] * 1e-12 + 1.5 * UI

    clear = pwl([20e-12, 80e-12] + [edge for at in clear_at for edge in (at, at + 2 * UI)], vdd,
                start_high=True)
    _, wave = simulate(corner, "pd_scan", pattern.data, pattern.strobe, clear, stop)
    t = wave["time"]
    late = late_edges(t, wave, vdd, len(pattern.data), pattern.data[0])
    reads = read_instants(late)

    figures = {"pd_scan_up_correct": 1.0, "pd_scan_down_correct": 1.0}
    checked = {"pd_up_correct": 1.0, "pd_down_correct": 1.0}
    judge(t, wave, vdd, pattern, reads, checked)
    figures["pd_scan_up_correct"] = checked["pd_up_correct"]
    figures["pd_scan_down_correct"] = checked["pd_down_correct"]

    # scan: for each data polarity one run of UP decisions, steady inside,
    # DOWN on both sides. Its ends are the strobe offsets from the pad
    # crossing at which A and B sample; the polarities are taken apart
    # because the sampling instants move with polarity.
    _, first, last, _, _, phases = pattern.segments[3]
    phases = np.asarray(phases)
    levels = sample(t, wave["v(dec)"], reads[first:last])
    if np.any((levels > LOW * vdd) & (levels < HIGH * vdd)):
        raise spice.SimError("a scan decision is not at a rail")
    ends = []
    # rising data edges have even indices, since the pad starts low
    for parity in (0, 1):
        chosen = np.arange((parity - first) % 2, levels.size, 2)
        up = np.flatnonzero(levels[chosen] > vdd / 2)
        if up.size < 2 or up[0] == 0 or up[-1] == chosen.size - 1:
            raise spice.SimError("the scan did not cross the detection window")
        if np.any(np.diff(up) != 1):
            figures["pd_scan_up_correct"] = 0.0
        if not phases[chosen[up[0]]] <= inside <= phases[chosen[up[-1]]]:
            figures["pd_scan_up_correct"] = 0.0
        ends.append(((phases[chosen[up[0] - 1]] + phases[chosen[up[0]]]) / 2,
                     (phases[chosen[up[-1]]] + phases[chosen[up[-1] + 1]]) / 2))
    start, end = np.mean(ends, axis=0)
    figures["pd_scan_sample_a_ps"] = start * 1e12
    figures["pd_scan_sample_b_ps"] = end * 1e12
    figures["pd_scan_sample_a_skew_ps"] = (ends[1][0] - ends[0][0]) * 1e12
    figures["pd_scan_sample_b_skew_ps"] = (ends[1][1] - ends[0][1]) * 1e12
    figures["pd_scan_window_ps"] = (end - start) * 1e12

    # decision flop timing, data toggling every UI
    toggled = [k for name, first, last, *_ in pattern.segments if name in ("toggle_down", "scan")
               for k in range(first + 1, last)]
    figures.update({f"pd_scan_{key[3:]}": value
                    for key, value in window_figures(t, wave, vdd, late, pattern.data[0], toggled).items()})

    # race of flop R against flop A's output, at R's clock pin
    _, scan_first, scan_last, *_ = pattern.segments[3]
    scanned = np.arange(scan_first, scan_last)
    clock_a = crossings(t, wave["v(xpd.edge)"], vdd / 2)
    clock_r = crossings(t, wave["v(xpd.rclk)"], vdd / 2)
    clock_a, clock_r = clock_a[clock_a > pattern.data[0]], clock_r[clock_r > pattern.data[0]]
    if clock_a.size != len(pattern.data) or clock_r.size != len(pattern.data):
        raise spice.SimError(f"{len(pattern.data)} data edges gave {clock_a.size} A clocks "
                             f"and {clock_r.size} R clocks")
    try:
        retime = retime_slack(clock_a[scanned], crossings(t, wave["v(xpd.qa)"], vdd / 2), clock_r)
    except ValueError as err:
        raise spice.SimError(f"retime race: {err}") from err
    figures["pd_scan_retime_slack_ps"] = retime * 1e12

    # edge flag
    flag = sample(t, wave["v(flag)"], flag_reads)
    figures["edge_flag_cleared"] = float(flag[0] < LOW * vdd and flag[2] < LOW * vdd)
    figures["edge_flag_two_edges"] = float(flag[0] < LOW * vdd and flag[1] > HIGH * vdd)
    return figures


def full(corner):
    """The blocks bench's part and the full scan, for the make target."""
    figures, bench = _measure(corner)
    figures.update(scan(corner, figures, bench))
    return figures


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def main(argv=None):
    import argparse
    import resource
    import sys
    from pathlib import Path

    from .. import corners

    parser = argparse.ArgumentParser(prog="nairn.blocks.phase_det")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--workdir", required=True)
    args = parser.parse_args(argv)

    corner = corners.local(args.corner, Path(args.workdir).resolve(), wire_scale=args.wire_scale)
    try:
        figures = full(corner)
    except (spice.SimError, ValueError) as err:
        print(f"phase detector scan failed at {args.corner}, wire_scale {args.wire_scale:g}: {err}",
              file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
