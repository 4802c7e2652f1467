# ----------------------------------------------------------------------------
# code_step.py : line S stepped between codes 31 and 32
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .. import kitcells, spice
from ..lane import METHOD, SOLVER, STEP_PS
from ..measure import crossings
from . import tap_path
from .vernier import KIT, LINE_R_CODE, PERIOD, START, STROBE_SOURCE, TRIM_OHM

UI_PS = 1e12 / 12e9
WORD = 1 / 750e6
LOW, HIGH = 31, 32

# the logic's constraints hold every DAC code bit between these two times
# after the word clock (flow/lane_logic.sdc)
WINDOW = (40e-12, 350e-12)
# bits of the logic's output behind this resistance with 15 ps edges
CODE_OHM = 1e3
CODE_EDGE = 15e-12

# rdac64's trees are double-buffered: the logic writes a new code into the
# idle tree B (its bits skewed across the window) and flips sel a word clock
# later, at the window's early end, which leaves the idle tree the least
# time to settle. Each deck holds its first code in both trees from the
# start, reads that code's delays, then steps to the other code through
# tree B with bit 5 at one end of the window and the other bits at the
# other. The swap a word later is the whole of a step of C's dither between
# two codes that the trees already hold, which is also every step back, so
# the four decks cover each direction with each order. Tree A holds its
# code throughout, so it runs cut to its path (tap_path), and tree B whole.
SEL_AT = WINDOW[0]
DECKS = ((LOW, "early"), (LOW, "late"), (HIGH, "early"), (HIGH, "late"))
# periods before the first step: the line and vctl's ripple settle from the
# operating-point start in the first half, the held delays are read in the
# second
WARMUP_PERIODS = 5
HELD_PERIODS = 3
# the line runs this long after the last swap, for its end to be read
TAIL = 0.75 * WORD

# longest transit of line S and its load, code 63 at the slow corners
IN_FLIGHT = 3 * PERIOD
# an end within this of the new code's held delay counts as settled
SETTLED_PS = 0.2
# a step that does not settle, or an edge that is lost, reads one UI
FAIL_PS = UI_PS

# The line's load in the lane: clk_split driving the clock pins of nine
# slicer pairs (tail of 16 fins and precharge of four 2-fin devices each),
# as rx_strobe loads it.
LOAD = """xsplit lout clk_e clk_o vdd vss clk_split
Nlen vss clk_e vss vss nmos_lvt nfin=144 ; nine slicer tails
Nlep vdd clk_e vdd vdd pmos_lvt nfin=72  ; nine slicers' precharge
Nlon vss clk_o vss vss nmos_lvt nfin=144 ; nine slicer tails
Nlop vdd clk_o vdd vdd pmos_lvt nfin=72  ; nine slicers' precharge
Cwle clk_e vss '9*0.15f*cap_scale*wire_scale'
Cwlo clk_o vss '9*0.15f*cap_scale*wire_scale'
"""
LEVELS = ("vernier_line", "clk_split")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def arrivals(order, window=WINDOW):
    """Arrival of bit 5 and of the other bits after the word clock."""
    if order == "early":
        return window[0], window[1]
    if order == "late":
        return window[1], window[0]
    raise ValueError(f"order {order!r} is not early or late")


def other(code):
    if code not in (LOW, HIGH):
        raise ValueError(f"code {code} is not {LOW} or {HIGH}")
    return HIGH if code == LOW else LOW


def plan(start, order, window=WINDOW):
    """The deck's step: [(first change, new code, bit 5's arrival, the others', swap)].

    Its word clock comes after the warm-up and the held read. The step
    writes tree B with the other code and swaps a word later.
    """
    first = START + (WARMUP_PERIODS + HELD_PERIODS) * PERIOD - min(window)
    bit5, others = (first + x for x in arrivals(order, window))
    swap = first + WORD + SEL_AT
    return [(min(bit5, others), other(start), bit5, others, swap)]


def bit_sources(start, steps, vdd):
    """Tree A's bits held at start, tree B's six bits and sel behind CODE_OHM.

    Tree B's bits change at their arrivals, each bit that the write moves;
    sel flips at each swap.
    """
    lines = [f"Vca{bit} csa{bit} 0 {vdd * ((start >> bit) & 1):g}" for bit in range(6)]
    for bit in range(6):
        level = (start >> bit) & 1
        points = [(0.0, level)]
        for _, code, bit5, others, _ in steps:
            new = (code >> bit) & 1
            if new == level:
                continue
            when = bit5 if bit == 5 else others
            points += [(when, level), (when + CODE_EDGE, new)]
            level = new
        text = " ".join(f"{t * 1e12:.3f}p {v * vdd:.4f}" for t, v in points)
        lines.append(f"Vcb{bit} csb{bit}src 0 PWL({text})")
        lines.append(f"Rcb{bit} csb{bit}src csb{bit} {CODE_OHM:g}")
    points, level = [(0.0, 0)], 0
    for *_, swap in steps:
        points += [(swap, level), (swap + CODE_EDGE, 1 - level)]
        level = 1 - level
    text = " ".join(f"{t * 1e12:.3f}p {v * vdd:.4f}" for t, v in points)
    lines.append(f"Vsel sselsrc 0 PWL({text})")
    lines.append(f"Rsel sselsrc ssel {CODE_OHM:g}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def start_conditions(levels, code, vdd):
    """.ic of line S's trees, the mux, vctl, the string and the code nodes at a code.

    levels are one code's operating point: every node of a whole tree
    (tree_levels' names), its output as "out" and the string's taps as t0
    to t63. Tree B, whole, takes every node; tree A, cut to its path at the
    code, the path's nodes n<k>_<code >> k>.
    """
    lines = []
    path = {f"n{k}_{code >> k}" for k in range(1, 6)}
    for node, value in levels.items():
        if node == "out":
            lines += [f"v(vctl)={value:.6f}", f"v(xdac.outsa)={value:.6f}", f"v(xdac.outsb)={value:.6f}"]
        elif node.startswith("t") and node[1:].isdigit():
            lines.append(f"v(xdac.{node})={value:.6f}")
        else:
            lines.append(f"v(xdac.xsb.{node})={value:.6f}")
            if node in path:
                lines.append(f"v(xdac.xsa.{node})={value:.6f}")
    lines += [f"v(csb{bit})={vdd * ((code >> bit) & 1):.4f}" for bit in range(6)]
    lines += ["v(ssel)=0.0000", f"v(xdac.sselb)={vdd:.4f}"]
    return "".join(f".ic {line}\n" for line in lines)


def deck(start, steps, trim, levels, vdd):
    """Line S from rdac64 at code start, stepping as plan() gives."""
    stop = steps[-1][4] + TAIL
    line_r = "".join(f"Vcr{b} cr{b} 0 {vdd * ((LINE_R_CODE >> b) & 1):g}\n" for b in range(6))
    body = f"""{STROBE_SOURCE}
Vt1 t1src 0 {vdd * (trim >> 1)}
Rt1 t1src t1 {TRIM_OHM:g}
Vt0 t0src 0 {vdd * (trim & 1)}
Rt0 t0src t0 {TRIM_OHM:g}
{bit_sources(start, steps, vdd)}
{line_r}Xdac csa0 csa1 csa2 csa3 csa4 csa5 csb0 csb1 csb2 csb3 csb4 csb5 ssel
+ cr0 cr1 cr2 cr3 cr4 cr5 cr0 cr1 cr2 cr3 cr4 cr5 0 vctl vctl_r vdd vss rdac64
Xline lin vctl t1 t0 lout vdd vss vernier_line
{LOAD}
{start_conditions(levels, start, vdd)}
.option method={METHOD} {SOLVER}
"""
    control = (f"tran {STEP_PS:g}p {stop * 1e12:.1f}p uic\n"
               "wrdata code_step.dat v(lin) v(lout) v(vctl) v(xdac.outsa) v(xdac.outsb) v(ssel)")
    return body, control, stop


# ----------------------------------------------------------------------------
# Readout
# ----------------------------------------------------------------------------
def paired(t, vin, vout, vdd, direction):
    """(input time, output time) of every edge, paired by count.

    The line starts from its operating point, so the first output edge
    belongs to the first input edge after START. An output with more edges
    than the input, or fewer than the input edges that entered IN_FLIGHT
    before the end, has lost or gained an edge: that pairing is refused.
    An edge lost in mid-run pairs every later edge a period late, which the
    end of each step, judged against the new code's held delay, shows.
    """
    start = crossings(t, vin, vdd / 2, direction)
    start = start[start > START - 0.05e-9]
    stop = crossings(t, vout, vdd / 2, direction)
    if start.size == 0:
        raise LostEdge(f"no {direction} edge entered the line")
    stop = stop[stop > start[0]]
    due = int(np.sum(start < t[-1] - IN_FLIGHT))
    if stop.size > start.size or stop.size < due:
        raise LostEdge(f"{start.size} {direction} edges entered the line and {stop.size} left it")
    return start[:stop.size], stop


class LostEdge(ValueError):
    pass


def held_delay(pairs, before, periods=HELD_PERIODS):
    """Mean delay of the last edges out of the line before a time, in ps."""
    start, stop = pairs
    chosen = np.flatnonzero(stop < before)[-max(periods - 1, 1):]
    if chosen.size == 0:
        raise LostEdge(f"no edge left the line before {before * 1e9:.3f} ns")
    return float(np.mean(stop[chosen] - start[chosen]) * 1e12)


def step_figures(pairs, begin, end, band, settled_ps):
    """Largest move outside the band and end error of the edges out in [begin, end).

    band is the two codes' held delays in ps, settled_ps the new code's.
    Returns (excursion ps, end error ps, delays ps); the end error is that
    of the last edge out before end.
    """
    start, stop = pairs
    chosen = (stop >= begin) & (stop < end)
    if not np.any(chosen):
        raise LostEdge(f"no edge left the line between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    delays = (stop[chosen] - start[chosen]) * 1e12
    low, high = min(band), max(band)
    outside = np.maximum(delays - high, low - delays)
    return float(max(outside.max(), 0.0)), float(abs(delays[-1] - settled_ps)), delays


def step_lag(pairs, swap, end, settled_ps):
    """ps from the swap to the entry of the first edge from which every edge
    out before end lies within SETTLED_PS of the new code's delay; None
    where the last edge does not."""
    start, stop = pairs
    chosen = np.flatnonzero(stop < end)
    if chosen.size == 0:
        return None
    off = np.abs((stop[chosen] - start[chosen]) * 1e12 - settled_ps) > SETTLED_PS
    if off[-1]:
        return None
    last_off = np.flatnonzero(off)
    first = chosen[last_off[-1] + 1] if last_off.size else chosen[0]
    return max(float((start[first] - swap) * 1e12), 0.0)


# residuals from the new code's delay that the time constant is fitted on:
# above the ripple of the settled line, below the step's first edges
TAU_FIT_PS = (0.03, 3.0)


def swap_tau(pairs, swap, end, settled_ps, fit=TAU_FIT_PS):
    """Time constant in ps of the line's approach to the new code after a
    swap: a straight-line fit of the log of each edge's distance from the
    new delay against its entry time, over the edges entering after the
    swap whose distance lies within fit. None where fewer than three edges
    do, or the distance does not shrink."""
    start, stop = pairs
    chosen = (start > swap) & (stop < end)
    entry = (start[chosen] - swap) * 1e12
    distance = np.abs((stop[chosen] - start[chosen]) * 1e12 - settled_ps)
    used = (distance > fit[0]) & (distance < fit[1])
    if used.sum() < 3:
        return None
    slope = np.polyfit(entry[used], np.log(distance[used]), 1)[0]
    return float(-1.0 / slope) if slope < 0 else None


def step_readout(wave, vdd, start, steps, held):
    """Figures of one deck's steps against the held delays of both codes.

    held maps each code to {"rise": ps, "fall": ps}. Each step's edges are
    those that leave the line from its first change (a bit of the idle
    tree, or the swap) to the next step's, and its lag is read from its
    swap (step_lag). A lost or extra edge reads FAIL_PS for every step of
    the deck.
    """
    t = wave["time"]
    out = []
    try:
        pairs = {d: paired(t, wave["v(lin)"], wave["v(lout)"], vdd, d) for d in ("rise", "fall")}
    except LostEdge as err:
        return [{"excursion_ps": FAIL_PS, "end_error_ps": FAIL_PS, "lost": 1, "why": str(err), "lag_ps": None} for _ in steps]
    ends = [step[0] for step in steps[1:]] + [t[-1]]
    previous = start
    for (begin, code, _, _, swap), end in zip(steps, ends):
        row = {"from": previous, "to": code, "lost": 0, "lag_ps": 0.0}
        excursion, error = 0.0, 0.0
        for direction, directed in pairs.items():
            band = (held[previous][direction], held[code][direction])
            try:
                moved, missed, _ = step_figures(directed, begin, end, band, held[code][direction])
                lag = step_lag(directed, swap, end, held[code][direction])
                row["lag_ps"] = None if lag is None or row["lag_ps"] is None else max(row["lag_ps"], lag)
                tau = swap_tau(directed, swap, end, held[code][direction])
                if tau is not None:
                    row["tau_ps"] = max(row.get("tau_ps", 0.0), tau)
            except LostEdge as err:
                row.update(lost=1, why=str(err), lag_ps=None)
                moved, missed = FAIL_PS, FAIL_PS
            excursion, error = max(excursion, moved), max(error, missed)
        row["excursion_ps"], row["end_error_ps"] = excursion, error
        out.append(row)
        previous = code
    return out


def vctl_excursion(wave, begin, end, band_mv):
    """Largest distance of vctl outside the held codes' range, in mV."""
    t, v = wave["time"], wave["v(vctl)"] * 1e3
    chosen = (t >= begin) & (t < end)
    low, high = min(band_mv), max(band_mv)
    return float(max(np.max(v[chosen] - high), np.max(low - v[chosen]), 0.0))


def combine(rows):
    """code_step_excursion_ps and its companions from every step's row.

    The excursion is the largest over the steps; a step that ends more than
    SETTLED_PS from the new code's held delay, or loses an edge, makes it
    FAIL_PS, a failing value that says the step never ended.
    """
    if not rows:
        raise ValueError("no steps")
    excursion = max(row["excursion_ps"] for row in rows)
    unsettled = sum(row["end_error_ps"] > SETTLED_PS for row in rows)
    lost = sum(row["lost"] for row in rows)
    figures = {
        "code_step_measured_ps": excursion,
        "code_step_end_error_ps": max(row["end_error_ps"] for row in rows),
        "code_step_unsettled": float(unsettled),
        "code_step_lost": float(lost),
        "code_step_steps": float(len(rows)),
        "code_step_excursion_ps": FAIL_PS if unsettled or lost else excursion,
    }
    # the lag after a swap, which the model takes; none where a step never
    # settled, so that no model set is made from such a run
    lags = [row.get("lag_ps") for row in rows]
    if all(lag is not None for lag in lags):
        figures["code_step_lag_ps"] = max(lags)
    # the swap's time constant, where the edges allowed a fit
    taus = [row["tau_ps"] for row in rows if "tau_ps" in row]
    if taus:
        figures["code_step_tau_ps"] = max(taus)
    return figures


# ----------------------------------------------------------------------------
# Block measurement
# ----------------------------------------------------------------------------
def run_deck(corner, start, order, trim, levels, window=WINDOW):
    steps = plan(start, order, window)
    dac = Path(corner.workdir) / f"rdac64_code_step_{start}.sp"
    dac.write_text(tap_path.block_text("rdac64", {"code_s": start, "code_sb": tap_path.WHOLE,
                                                  "code_r": LINE_R_CODE, "code_rb": LINE_R_CODE}))
    body, control, stop = deck(start, steps, trim, levels, corner.vdd)
    kit = kitcells.write(corner.workdir, KIT + ("INVx2_ASAP7_75t_R",))
    result = spice.run(corner, f"code_step_from{start}_{order}", f'.include "{kit}"\n' + body, control,
                       levels=(dac,) + LEVELS)
    return result.wave("code_step"), steps, result.cpu_s


def start_levels(op, code):
    """One code's operating point in start_conditions' form."""
    levels = dict(op.levels[code])
    levels.update({f"t{k}": float(tap) for k, tap in enumerate(op.taps[code])})
    return levels


def measure(corner, figures, window=WINDOW):
    """code_step_excursion_ps and its companions at the trim in use.

    Each deck starts from rdac64's operating point at its first code. A
    tree whose output at 31 or 32 lies off its tap is no start: the decks
    do not run and the excursion reads FAIL_PS.
    """
    import sys

    from . import vernier

    trim = int(figures["vernier_trim"])
    op = vernier.dac_op_levels(corner, (LOW, HIGH), title="code_step_op")
    off = vernier.op_off_codes(op)
    if off:
        for code, why in off.items():
            print(f"at {corner.name}: code {code} of line S's tree is no start ({why}), so the code step "
                  f"reads one UI", file=sys.stderr)
        return {"code_step_excursion_ps": FAIL_PS, "code_step_tree_off": float(len(off)),
                "code_step_cpu_s": op.cpu_s}, []
    runs, cpu = [], op.cpu_s
    for start, order in DECKS:
        wave, steps, seconds = run_deck(corner, start, order, trim, start_levels(op, start), window)
        runs.append((start, steps, wave))
        cpu += seconds

    # held delays of each code, the mean over the decks that start there,
    # read before their first step (they run alike up to it)
    read_held, vctl = {}, {}
    for start, steps, wave in runs:
        t = wave["time"]
        for direction in ("rise", "fall"):
            try:
                pairs = paired(t, wave["v(lin)"], wave["v(lout)"], corner.vdd, direction)
                value = held_delay(pairs, steps[0][0])
            except LostEdge as err:
                print(f"at {corner.name}: code {start} held from the start: {err}", file=sys.stderr)
                value = np.nan
            read_held.setdefault((start, direction), []).append(value)
        read = (t >= steps[0][0] - HELD_PERIODS * PERIOD) & (t < steps[0][0])
        low, high = vctl.get(start, (np.inf, -np.inf))
        vctl[start] = (min(low, float(wave["v(vctl)"][read].min() * 1e3)),
                       max(high, float(wave["v(vctl)"][read].max() * 1e3)))
    held = {code: {d: float(np.mean(read_held[(code, d)])) for d in ("rise", "fall")} for code in (LOW, HIGH)}

    rows = []
    if any(np.isnan(v) for code in held.values() for v in code.values()):
        rows = [{"excursion_ps": FAIL_PS, "end_error_ps": FAIL_PS, "lost": 1, "lag_ps": None}
                for _, steps, _ in runs for _ in steps]
    else:
        for start, steps, wave in runs:
            rows += step_readout(wave, corner.vdd, start, steps, held)
    out = combine(rows)
    out["code_step_tree_off"] = 0.0
    band = (min(vctl[LOW] + vctl[HIGH]), max(vctl[LOW] + vctl[HIGH]))
    out["code_step_vctl_mv"] = max(
        vctl_excursion(wave, steps[0][0], wave["time"][-1], band) for _, steps, wave in runs)
    for code in (LOW, HIGH):
        for direction in ("rise", "fall"):
            if np.isfinite(held[code][direction]):
                out[f"code_step_held{code}_{direction}_ps"] = held[code][direction]
    for k, row in enumerate(rows):
        out[f"code_step{k}_excursion_ps"] = row["excursion_ps"]
        out[f"code_step{k}_end_error_ps"] = row["end_error_ps"]
        if row.get("lag_ps") is not None:
            out[f"code_step{k}_lag_ps"] = row["lag_ps"]
    if out["code_step_unsettled"] or out["code_step_lost"]:
        print(f"at {corner.name}: {out['code_step_unsettled']:.0f} code steps did not end within "
              f"{SETTLED_PS} ps of the new code's held delay and {out['code_step_lost']:.0f} lost an edge, "
              f"so code_step_excursion_ps reads one UI", file=sys.stderr)
    out["code_step_cpu_s"] = cpu
    return out, runs
