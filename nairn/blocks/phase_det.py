# ----------------------------------------------------------------------------
# phase_det.py : phase detector delays, decisions and edge flag
# ----------------------------------------------------------------------------
import numpy as np

from .. import kitcells, spice
from ..measure import crossings, sample

UI = 1 / 12e9
RAMP = 20e-12
KIT = ("INVxp67_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R")
HIGH, LOW = 0.8, 0.2
SUPPLY_RAMP = 30e-12

# decision read this far after the late edge, before the next one moves it
READ_AFTER = 0.55 * UI

# strobe offsets of the window scan around each clock
SCAN = np.arange(-10e-12, 10.1e-12, 2.5e-12)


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
Vstb stbsrc 0 {pwl(strobe, vdd)}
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


VECTORS = ("v(padsrc) v(pad) v(stbsrc) v(strobe) v(clr) v(xpd.edge) v(xpd.clkb) v(xpd.late) "
           "v(xpd.up) v(dec) v(flag)")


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
        for name, node in (("clk_a", "edge"), ("clk_b", "clkb"), ("clk_late", "late")):
            delay = follow(t, wave["v(pad)"], wave[f"v(xpd.{node})"], half, direction, 1)
            figures[f"pd_{name}_{direction}_ps"] = delay[0] * 1e12
        bench[f"pad_{direction}"] = follow(t, wave["v(padsrc)"], wave["v(pad)"], half, direction, 1)[0]
        bench[f"strobe_{direction}"] = follow(t, wave["v(stbsrc)"], wave["v(strobe)"], half, direction, 1,
                                              inverting=True)[0]
    for name in ("clk_a", "clk_b", "clk_late"):
        figures[f"pd_{name}_ps"] = (figures[f"pd_{name}_rise_ps"] + figures[f"pd_{name}_fall_ps"]) / 2
    figures["pd_half_ui_ps"] = figures["pd_clk_b_ps"] - figures["pd_clk_a_ps"]
    return figures, bench


# ----------------------------------------------------------------------------
# Decisions and flag
# ----------------------------------------------------------------------------
class Pattern:
    """Data and strobe source edges, built segment by segment."""

    def __init__(self, start, pad_delay, strobe_delay):
        self.now = start
        self.pad_delay = pad_delay
        self.strobe_delay = strobe_delay
        self.data, self.strobe, self.segments = [], [], []

    def segment(self, name, length, data_steps, phase, expect, settle=2):
        """Strobe edges every UI at phase(step) after the pad crossing of
        that UI, and data edges at the given UI steps."""
        first = len(self.data)
        for step in range(length):
            pad = self.now + step * UI + self.pad_delay
            when = pad + phase(step) - self.strobe_delay
            # a phase jump between segments may leave a runt pulse
            if self.strobe and when - self.strobe[-1] < UI / 3:
                continue
            self.strobe.append(when)
        self.data += [self.now + step * UI for step in data_steps]
        phases = [phase(step) for step in data_steps]
        self.segments.append((name, first, len(self.data), expect, settle, phases))
        self.now += length * UI


def decisions(t, wave, vdd, count, first):
    """dec read after each late edge, and the late edge times."""
    late = crossings(t, wave["v(xpd.late)"], vdd / 2)
    late = late[late > first]
    if late.size != count:
        raise spice.SimError(f"{count} data edges gave {late.size} late edges")
    read = sample(t, wave["v(dec)"], late + READ_AFTER)
    return late, read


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


def function(corner, edges, bench):
    """DOWN with toggling data, UP and DOWN with isolated edges and the edge
    flag, then a strobe scan across both sampling instants."""
    vdd = corner.vdd
    clock_a = edges["pd_clk_a_ps"] * 1e-12
    clock_b = edges["pd_clk_b_ps"] * 1e-12
    inside = (clock_a + clock_b) / 2
    outside = inside + UI / 2
    pad_delay = (bench["pad_rise"] + bench["pad_fall"]) / 2
    strobe_delay = (bench["strobe_rise"] + bench["strobe_fall"]) / 2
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
    scan = [clock + step for clock in (clock_a, clock_b) for step in SCAN]
    scan = sorted(scan + [inside - UI / 12, inside + UI / 12])
    pattern.segment("scan", len(scan), range(len(scan)), lambda step: scan[step], None, settle=0)
    stop = pattern.data[-1] + pad_delay + edges["pd_clk_late_ps"] * 1e-12 + UI

    clear = pwl([20e-12, 80e-12] + [edge for at in clear_at for edge in (at, at + 2 * UI)], vdd,
                start_high=True)
    _, wave = simulate(corner, "pd_function", pattern.data, pattern.strobe, clear, stop)
    t = wave["time"]
    late, read = decisions(t, wave, vdd, len(pattern.data), pattern.data[0])

    figures = {"pd_up_correct": 1.0, "pd_down_correct": 1.0}
    for name, first, last, expect, settle, phases in pattern.segments:
        if expect is None:
            continue
        valid = range(first + settle, last)
        low_v, high_v = steady(t, wave["v(dec)"], late[first + settle] + READ_AFTER,
                               late[last - 1] + READ_AFTER)
        if expect == 1:
            ok = low_v > HIGH * vdd and all(read[k] > HIGH * vdd for k in valid)
            key = "pd_up_correct"
        else:
            ok = high_v < LOW * vdd and all(read[k] < LOW * vdd for k in valid)
            key = "pd_down_correct"
        if not ok:
            figures[key] = 0.0

    # scan: one run of UP decisions, steady inside, DOWN on both sides. Its
    # ends are the strobe offsets from the pad crossing at which A and B
    # sample, rising and falling data taken in turn.
    _, first, last, _, _, phases = pattern.segments[3]
    levels = read[first:last]
    if np.any((levels > LOW * vdd) & (levels < HIGH * vdd)):
        raise spice.SimError("a scan decision is not at a rail")
    up = np.flatnonzero(levels > vdd / 2)
    if up.size < 2 or up[0] == 0 or up[-1] == levels.size - 1:
        raise spice.SimError("the scan did not cross the detection window")
    if np.any(np.diff(up) != 1):
        figures["pd_up_correct"] = 0.0
    low_v, _ = steady(t, wave["v(dec)"], late[first + up[0]] + READ_AFTER, late[first + up[-1]] + READ_AFTER)
    if low_v < HIGH * vdd:
        figures["pd_up_correct"] = 0.0
    if not phases[up[0]] <= inside <= phases[up[-1]]:
        figures["pd_up_correct"] = 0.0
    start = (phases[up[0] - 1] + phases[up[0]]) / 2
    end = (phases[up[-1]] + phases[up[-1] + 1]) / 2
    figures["pd_sample_a_ps"] = start * 1e12
    figures["pd_sample_b_ps"] = end * 1e12
    figures["pd_window_ps"] = (end - start) * 1e12

    # decision flop timing, data toggling every UI
    toggled = [k for name, first, last, *_ in pattern.segments if name in ("toggle_down", "scan")
               for k in range(first + 1, last)]
    setup, hold = slack(t, wave["v(xpd.up)"], late[toggled], vdd / 2)
    figures["pd_dec_setup_ps"] = setup * 1e12
    figures["pd_dec_hold_ps"] = hold * 1e12

    # edge flag
    flag = sample(t, wave["v(flag)"], flag_reads)
    figures["edge_flag_cleared"] = float(flag[0] < LOW * vdd and flag[2] < LOW * vdd)
    figures["edge_flag_two_edges"] = float(flag[0] < LOW * vdd and flag[1] > HIGH * vdd)
    return figures


def measure(corner):
    kitcells.write(corner.workdir, KIT)
    figures, bench = timing(corner)
    figures.update(function(corner, figures, bench))
    return figures
