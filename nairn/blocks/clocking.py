# ----------------------------------------------------------------------------
# clocking.py : strobe receiver, clock split and dividers
# ----------------------------------------------------------------------------
import sys

import numpy as np

from .. import kitcells, spice
from ..measure import crossings, edge_rate, sample

STROBE_HZ = 6e9
PERIOD = 1.0 / STROBE_HZ
HALF = PERIOD / 2
EDGE = 15e-12
SETTLE_CYCLES = 2
RAMP = 20e-12

# slicer clock pin, one real and eight dummies
SLICER_CLOCK_F = 3e-15
SLICERS = 9

# demux2 clock pins of nine bits, two trees a bit, with wiring
DIV2_LOAD_F = 18e-15
DIV4_LOAD_F = 36e-15

KIT = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]

# strobe driver stand-in, about 45 ohm at mid-swing with its series resistor
DRIVER_FINS = {"n": (60, 300), "p": (70, 350)}
SERIES_OHM = 12.0

# ----------------------------------------------------------------------------
# Strobe schedule
# ----------------------------------------------------------------------------
# Segments in half periods. The strobe idles at differential low (padp low,
# padn high), en moves in the middle of a static stretch, and both legs park
# low only while the gate is shut, as in idle and wake.
SEGMENTS = (
    ("static", 2),
    ("toggle", 4),      # gate shut, out must stay low
    ("static", 4),      # en rises at 2, rst falls at 3
    ("toggle", 12),     # measured
    ("static", 4),      # en falls at 2
    ("park", 4),
    ("static", 4),      # en rises at 2
    ("toggle", 8),      # wake, dividers resume
    ("static", 2),
)
EN_RISE = ((2, 2), (6, 2))      # (segment, half period within it)
EN_FALL = ((4, 2),)
RST_FALL = (2, 3)


def schedule():
    """Pad levels per half period and the segment start of each index."""
    padp, padn, starts = [], [], []
    for kind, count in SEGMENTS:
        starts.append(len(padp))
        for i in range(count):
            if kind == "toggle":
                padp.append(1 - i % 2)
                padn.append(i % 2)
            elif kind == "static":
                padp.append(0)
                padn.append(1)
            else:
                padp.append(0)
                padn.append(0)
    return padp, padn, starts


def _instant(starts, where):
    segment, offset = where
    return (starts[segment] + offset) * HALF


def _text(points, high, invert):
    return " ".join(f"{t * 1e12:.3f}p {high * (1 - bit if invert else bit):.4f}" for t, bit in points)


def pwl(levels, high, invert=False, edge=EDGE):
    """PWL text for one level per half period with edges centred on the boundaries."""
    points = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            points += [(i * HALF - edge / 2, levels[i - 1]), (i * HALF + edge / 2, levels[i])]
    points.append((len(levels) * HALF, levels[-1]))
    return _text(points, high, invert)


def step_pwl(moves, start_level, high, stop, invert=False, edge=EDGE):
    """PWL text for a control that steps at the given instants."""
    level = start_level
    points = [(0.0, level)]
    for instant in moves:
        points += [(instant - edge / 2, level), (instant + edge / 2, 1 - level)]
        level = 1 - level
    points.append((stop, level))
    return _text(points, high, invert)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(corner):
    padp, padn, starts = schedule()
    stop = len(padp) * HALF
    en_moves = sorted([_instant(starts, w) for w in EN_RISE + EN_FALL])
    rst_moves = [_instant(starts, RST_FALL)]
    vdd = corner.vdd

    # pad drivers: three inversions, so the sources are inverted
    drivers = []
    for leg, levels in (("p", padp), ("n", padn)):
        drivers += [
            f"Vs{leg} s{leg} 0 pwl({pwl(levels, vdd, invert=True)})",
            f"Xa{leg} 0 vdd s{leg} a{leg} INVx4_ASAP7_75t_R",
            f"Nb{leg}n b{leg} a{leg} 0 0 nmos_lvt nfin={DRIVER_FINS['n'][0]}",
            f"Nb{leg}p b{leg} a{leg} vdd vdd pmos_lvt nfin={DRIVER_FINS['p'][0]}",
            f"Nc{leg}n c{leg} b{leg} 0 0 nmos_lvt nfin={DRIVER_FINS['n'][1]}",
            f"Nc{leg}p c{leg} b{leg} vdd vdd pmos_lvt nfin={DRIVER_FINS['p'][1]}",
            f"Rs{leg} c{leg} pad{leg} {SERIES_OHM}",
            f"Cpad{leg} pad{leg} 0 '150f*cap_scale'",
        ]

    slicer_load = f"'{SLICERS * SLICER_CLOCK_F:.4g}+{SLICERS}*0.15f*cap_scale'"
    body = f"""
.include "{kitcells.write(corner.workdir, KIT)}"
* supply ramp from zero, since the latches leave the operating point
* without a solution at the cold corners
Vdd vdd 0 pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})

* strobe pads
{chr(10).join(drivers)}

* gate and reset controls, through kit inverters
Ven sen 0 pwl({step_pwl(en_moves, 0, vdd, stop, invert=True)})
Xen 0 vdd sen en INVx2_ASAP7_75t_R
Vrst srst 0 pwl({step_pwl(rst_moves, 1, vdd, stop, invert=True)})
Xrst 0 vdd srst rst INVx2_ASAP7_75t_R

* receiver, loaded by the inputs of line S and line R
Xrx padp padn en out vdd 0 stb_rx
Xls1 0 vdd out ls1 INVx2_ASAP7_75t_R
Xls2 0 vdd ls1 split_in INVx2_ASAP7_75t_R
Xlr1 0 vdd out lr1 INVx2_ASAP7_75t_R
Xlr2 0 vdd lr1 lr2 INVx2_ASAP7_75t_R
Clr2 lr2 0 1f

* split into nine slicer clock pins
Xsplit split_in clk_e clk_o vdd 0 clk_split
Cle clk_e 0 {slicer_load}
Clo clk_o 0 {slicer_load}

* dividers into the demux clock pins
Xgen clk_e rst div2 div2b div4 div4b vdd 0 rx_clkgen
Cd2 div2 0 {DIV2_LOAD_F:.4g}
Cd2b div2b 0 {DIV2_LOAD_F:.4g}
Cd4 div4 0 {DIV4_LOAD_F:.4g}
Cd4b div4b 0 {DIV4_LOAD_F:.4g}
"""
    control = f"""
tran 1p {stop * 1e12:.3f}p 0 1p
wrdata clocking.dat v(padp) v(padn) v(en) v(rst) v(out) v(split_in) v(clk_e) v(clk_o) v(div2) v(div2b) v(div4) v(div4b)
"""
    return body, control, starts


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def _following(start, stop, limit):
    """Delay from each start to the first stop after it, which must come within limit."""
    index = np.searchsorted(stop, start)
    found = index < stop.size
    delays = np.full(start.size, np.inf)
    delays[found] = stop[index[found]] - start[found]
    if np.any(delays > limit):
        raise RuntimeError(f"an edge has no follower within {limit * 1e12:.0f} ps")
    return delays


def _window(times, first, last):
    return times[(times >= first) & (times < last)]


def receiver_figures(t, padp, padn, out, vdd, first, last):
    """Delay and duty distortion of stb_rx for the strobe crossings in [first, last)."""
    difference = padp - padn
    strobe_rise = _window(crossings(t, difference, 0.0, "rise"), first, last)
    strobe_fall = _window(crossings(t, difference, 0.0, "fall"), first, last)
    if strobe_rise.size < 2 or strobe_fall.size < 2:
        raise RuntimeError("too few strobe edges in the measured window")
    rise = _following(strobe_rise, crossings(t, out, vdd / 2, "rise"), HALF).mean()
    fall = _following(strobe_fall, crossings(t, out, vdd / 2, "fall"), HALF).mean()
    figures = {
        "stb_rx_delay_ps": 0.5 * (rise + fall) * 1e12,
        "stb_rx_delay_rise_ps": rise * 1e12,
        "stb_rx_delay_fall_ps": fall * 1e12,
        "stb_rx_dcd_ps": abs(rise - fall) * 1e12,
    }
    return figures, strobe_rise, strobe_fall


def split_figures(t, split_in, clk_e, clk_o, vdd, first, last, strobe_rise, strobe_fall):
    """Skew, delay and edges of clk_split, and the duty error of clk_e
    against clk_o from the strobe pads on."""
    mid = vdd / 2
    in_rise = _window(crossings(t, split_in, mid, "rise"), first, last)
    in_fall = _window(crossings(t, split_in, mid, "fall"), first, last)
    if in_rise.size < 2 or in_fall.size < 2:
        raise RuntimeError("too few split input edges in the measured window")
    even_rise = crossings(t, clk_e, mid, "rise")
    even_fall = crossings(t, clk_e, mid, "fall")
    odd_rise = crossings(t, clk_o, mid, "rise")
    odd_fall = crossings(t, clk_o, mid, "fall")

    even_up = _following(in_rise, even_rise, HALF)
    odd_down = _following(in_rise, odd_fall, HALF)
    even_down = _following(in_fall, even_fall, HALF)
    odd_up = _following(in_fall, odd_rise, HALF)
    skew_rise = (even_up - odd_down).mean()
    skew_fall = (even_down - odd_up).mean()

    edges = [edge_rate(t, wave, 0.0, vdd, direction).mean()
             for wave in (clk_e, clk_o) for direction in ("rise", "fall")]

    # odd slicer instant after the even one, less the strobe's own half period
    even = _following(strobe_rise, even_rise, PERIOD)
    odd = _following(strobe_fall, odd_rise, PERIOD)
    count = min(even.size, odd.size)
    duty = (odd[:count] - even[:count]).mean()

    return {
        "clk_split_skew_ps": max(abs(skew_rise), abs(skew_fall)) * 1e12,
        "clk_split_delay_ps": np.mean([even_up, odd_down, even_down, odd_up]) * 1e12,
        "clk_split_edge_ps": max(edges) * 1e12,
        "clk_duty_error_ps": abs(duty) * 1e12,
    }


def divider_states(t, clk_e, outputs, vdd, after):
    """Level of each output just before the next clk_e rise, for every clk_e
    rise past after: 1 or 0, or -1 where it is not near a rail."""
    rises = crossings(t, clk_e, vdd / 2, "rise")
    rises = rises[(rises > after) & (rises + 0.95 * PERIOD < t[-1])]
    states = []
    for wave in outputs:
        level = sample(t, wave, rises + 0.95 * PERIOD)
        clean = (level > 0.8 * vdd) | (level < 0.2 * vdd)
        states.append(np.where(clean, (level > vdd / 2).astype(int), -1))
    return rises, states


def divider_ok(t, clk_e, div2, div2b, div4, div4b, rst, vdd):
    """1 when div2 toggles on every clk_e rise after reset and div4 on every
    second, both first rising on the first, with true complements."""
    release = crossings(t, rst, vdd / 2, "fall")
    if release.size != 1:
        return 0.0, "reset does not fall exactly once"
    held = sample(t, np.maximum(div2, div4), release[0] - 10e-12)
    if held > 0.2 * vdd:
        return 0.0, "a divider output is high under reset"
    rises, (half, half_b, quarter, quarter_b) = divider_states(
        t, clk_e, (div2, div2b, div4, div4b), vdd, release[0])
    if rises.size < 8:
        return 0.0, f"only {rises.size} clk_e rises after reset"
    count = np.arange(1, rises.size + 1)
    want_half = count % 2
    want_quarter = ((count + 1) // 2) % 2
    if np.any(half != want_half) or np.any(half_b != 1 - want_half):
        return 0.0, f"div2 reads {half.tolist()}"
    if np.any(quarter != want_quarter) or np.any(quarter_b != 1 - want_quarter):
        return 0.0, f"div4 reads {quarter.tolist()}"
    return 1.0, ""


def divider_figures(t, clk_e, div2, div2b, div4, div4b, vdd, first, last):
    """Delay from clk_e rising to the div2 and div4 edges, and the worst
    crossing mismatch of each output against its complement."""
    mid = vdd / 2
    rises = _window(crossings(t, clk_e, mid, "rise"), first, last)
    half = crossings(t, div2, mid, "both")
    delay_half = _following(rises, half, PERIOD)

    # div4 moves on every second clk_e rise
    quarter = crossings(t, div4, mid, "both")
    index = np.searchsorted(quarter, rises)
    follow = quarter[np.minimum(index, quarter.size - 1)] - rises
    delay_quarter = follow[(index < quarter.size) & (follow > 0) & (follow < PERIOD)]
    if abs(delay_quarter.size - rises.size / 2) > 1 or delay_quarter.size < 2:
        raise RuntimeError(f"{delay_quarter.size} div4 edges for {rises.size} clk_e rises")

    skew = 0.0
    for true, complement in ((div2, div2b), (div4, div4b)):
        for direction, opposite in (("rise", "fall"), ("fall", "rise")):
            edges = _window(crossings(t, true, mid, direction), first, last)
            skew = max(skew, np.abs(_following(edges - HALF / 2, crossings(t, complement, mid, opposite),
                                               HALF) - HALF / 2).max())
    return {
        "rx_clkgen_delay_div2_ps": delay_half.mean() * 1e12,
        "rx_clkgen_delay_div4_ps": delay_quarter.mean() * 1e12,
        "rx_clkgen_skew_ps": skew * 1e12,
    }


def gate_ok(t, padp, padn, en, out, vdd):
    """1 when out stays low while en is low and rises once for every strobe
    rise while en is high."""
    mid = vdd / 2
    en_rise = crossings(t, en, mid, "rise")
    en_fall = crossings(t, en, mid, "fall")
    if en_rise.size < 1:
        return 0.0, "en never rises"
    bounds = np.sort(np.concatenate(([t[0]], en_rise, en_fall, [t[-1]])))
    strobe_rise = crossings(t, padp - padn, 0.0, "rise")
    out_rise = crossings(t, out, mid, "rise")
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if sample(t, en, 0.5 * (begin + end)) < mid:
            # half a period for the supply ramp or a closing gate to settle
            shut = (t >= begin + HALF) & (t <= end)
            if np.any(shut) and out[shut].max() > 0.1 * vdd:
                return 0.0, f"out reaches {out[shut].max():.3f} V with en low"
            continue
        strobe = _window(strobe_rise, begin, end - HALF)
        passed = _window(out_rise, begin, end)
        if strobe.size == 0 or passed.size != strobe.size:
            return 0.0, f"{passed.size} out rises for {strobe.size} strobe rises with en high"
    return 1.0, ""


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
NETS = ("padp", "padn", "en", "rst", "out", "split_in", "clk_e", "clk_o", "div2", "div2b", "div4", "div4b")


def figures_from(t, v, vdd, starts):
    """Figures and the reasons for any failed check, from the bench waveforms."""
    # measured stretch: the first toggling one with the gate open
    first = (starts[3] + 2 * SETTLE_CYCLES) * HALF
    last = (starts[4] - 1) * HALF

    figures, strobe_rise, strobe_fall = receiver_figures(t, v["padp"], v["padn"], v["out"], vdd, first, last)
    figures.update(split_figures(t, v["split_in"], v["clk_e"], v["clk_o"], vdd, first, last + HALF,
                                 strobe_rise, strobe_fall))
    figures.update(divider_figures(t, v["clk_e"], v["div2"], v["div2b"], v["div4"], v["div4b"], vdd,
                                   first, last + HALF))
    figures["div_ok"], divider_note = divider_ok(t, v["clk_e"], v["div2"], v["div2b"], v["div4"],
                                                 v["div4b"], v["rst"], vdd)
    figures["stb_rx_gate_ok"], gate_note = gate_ok(t, v["padp"], v["padn"], v["en"], v["out"], vdd)
    return figures, [note for note in (divider_note, gate_note) if note]


def measure(corner):
    body, control, starts = deck(corner)
    result = spice.run(corner, "clocking", body, control, levels=("clk_split", "rx_clkgen"))
    wave = result.wave("clocking")
    figures, notes = figures_from(wave["time"], {net: wave[f"v({net})"] for net in NETS}, corner.vdd, starts)

    # a failed check is a figure of 0 for the limits to catch
    for note in notes:
        print(f"clocking at {corner.name}: {note}", file=sys.stderr)
    return {name: float(value) for name, value in figures.items()}
