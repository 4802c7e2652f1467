# ----------------------------------------------------------------------------
# strobe_gate.py : strobe gate at idle and wake, and Vernier settling after it
# ----------------------------------------------------------------------------
# Idle holds the strobe at differential low for one word, gates stb_rx in
# the middle of that word and parks both legs low. Wake drives the same word,
# opens the gate in its middle and sends an eight-cycle preamble. The bench
# runs that sequence on transistors, from the strobe driver with its park to
# the dividers, and judges each idle/wake cycle on its own: the dividers'
# phase against the count of transmitted strobe cycles after wake must equal
# that before idle, and the line S delay of the first cycles after wake is
# read against its settled value.
import argparse
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import corners, kitcells, spice, txsource
from ..lane import METHOD, SOLVER, STEP_PS, pads_and_channel
from ..measure import crossings

UI_PS = 1e12 / 12e9
PERIOD_PS = 2 * UI_PS
WORD_UI = 16
PREAMBLE_CYCLES = 8
T0_PS = 100.0
# Each strobe mux holds its d1 input in a latch loaded while clk6 is high,
# and the supply ramp leaves both legs high. clk6 is therefore high for two
# slots and low for two before the strobe starts, so that its first cycle
# is a whole one at the pads.
START = (1, 1, 0, 0)
START_UI = len(START)
SUPPLY_RAMP_PS = 50.0
LEVELS = ("channel1", "vernier_line", "clk_split", "rx_clkgen")

# the en edge over 2 UI about the middle of the static word, in 2 ps steps,
# with both ends of the window
SWEEP_OFFSETS_PS = tuple(sorted({round(k * 2.0, 3) for k in range(-41, 42)} | {-round(UI_PS, 3), round(UI_PS, 3)}))
SHORT_OFFSETS_PS = (-round(UI_PS, 3), 0.0, round(UI_PS, 3))
CODES = (0, 32, 63)

# the line reaches a new code's delay within about two periods (Vernier
# line and DACs, 7.6); the code changes two cycles into a run-in of twelve,
# after the previous wake's cycles have left the line
RUN_IN_CYCLES = 12
CODE_HOLD_CYCLES = 2
# cycles after the preamble: the dividers' edges of the last preamble cycle
# come out, and the settled delay is read on the last SETTLED_CYCLES
DATA_CYCLES = 4
SETTLE_DATA_CYCLES = 12
SETTLED_CYCLES = 4
TAIL_CYCLES = 2
# cycles whose settling is reported, the preamble's eight and two more
SETTLE_REPORT = 10

# a divider edge more than this after the last strobe cycle at the pads
# moved without a strobe; the path from pad to div4 is under 0.6 ns
LATENCY_LIMIT_PS = 1000.0
# the dividers' phase before idle is read after the last cycles before it,
# which hold the cycle's code where it changed in the run-in
JUDGED_BEFORE = 6
# phase shift in strobe cycles beyond which the judgement is unclear; a
# gained or lost edge moves it by a whole cycle, settling by under 0.25
PHASE_CLEAR = 0.35
# differential pad level that an edge must pass on both sides, as a
# fraction of vdd; the parked pads sit at zero difference
PAD_HYSTERESIS = 0.25
# divider and clock levels that an edge must pass, fractions of vdd
LOW, HIGH = 0.3, 0.7

# line S at a fixed code: an ideal source at the DAC's tap voltage for the
# code behind 200 ohm, as the Vernier curve bench drives it
VCTL_OHM = 200.0
TRIM_OHM = 1e3


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------
@dataclass
class Cycle:
    """One idle/wake cycle: the en offset of each receiver, the parked stretch
    between the two static words, the line S code and the cycles that run
    after the preamble."""
    offsets_ps: tuple
    idle_ui: int
    code: int
    data_cycles: int = DATA_CYCLES
    run_in_cycles: int = RUN_IN_CYCLES


@dataclass
class Plan:
    """Transmitter slots of one UI from T0_PS: clk6 level and park level,
    and the slots at which each cycle's words and preamble begin."""
    clk6: list = field(default_factory=list)
    park: list = field(default_factory=list)
    code: list = field(default_factory=list)
    idle_start: list = field(default_factory=list)     # first slot of the first static word
    wake_start: list = field(default_factory=list)     # first slot of the second static word
    preamble_start: list = field(default_factory=list)
    code_change: list = field(default_factory=list)    # slot at which each cycle's code is set
    end: int = 0


def plan(cycles, lead_cycles):
    """Slots of the whole run: lead_cycles of strobe, then each cycle's
    run-in, static word, parked stretch, static word, preamble and data."""
    if not cycles:
        raise ValueError("a run needs at least one idle/wake cycle")
    out = Plan()

    def running(count, code):
        for _ in range(count):
            out.clk6 += [1, 0]
            out.park += [0, 0]
            out.code += [code, code]

    def static(count, parked, code):
        out.clk6 += [0] * count
        out.park += [parked] * count
        out.code += [code] * count

    out.clk6 += list(START)
    out.park += [0] * START_UI
    out.code += [cycles[0].code] * START_UI
    running(lead_cycles, cycles[0].code)
    previous = cycles[0].code
    for cycle in cycles:
        if cycle.idle_ui < 1:
            raise ValueError(f"idle of {cycle.idle_ui} UI: the legs must park")
        # the last data cycles of the previous wake keep its code until they
        # have left the line
        hold = min(CODE_HOLD_CYCLES, cycle.run_in_cycles)
        running(hold, previous)
        out.code_change.append(len(out.clk6))
        running(cycle.run_in_cycles - hold, cycle.code)
        previous = cycle.code
        out.idle_start.append(len(out.clk6))
        static(WORD_UI, 0, cycle.code)
        static(cycle.idle_ui, 1, cycle.code)
        out.wake_start.append(len(out.clk6))
        static(WORD_UI, 0, cycle.code)
        out.preamble_start.append(len(out.clk6))
        running(PREAMBLE_CYCLES + cycle.data_cycles, cycle.code)
    # the last edge of a burst leaves the line as the strobe stops, which
    # moves its delay, so the burst runs on past the last cycle read
    running(TAIL_CYCLES, previous)
    out.end = len(out.clk6)
    return out


def slot_ps(slot):
    """Transmitter source time of a slot start, ps."""
    return T0_PS + slot * UI_PS


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def strobe_transmitter():
    """The strobe half of lane_tx, read from its level so that it stays the lane's.

    The data serializer, pre-driver and driver are left out; the strobe legs,
    their clock inverters, the park pin and the wire loads are kept as written.
    """
    text = (spice.LEVELS / "lane_tx.sp").read_text()
    lines = text.splitlines()
    data = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0] in ("xtree", "xpdq", "xddq")]
    if len(data) != 3:
        raise spice.SimError("lane_tx.sp no longer has the data lines xtree, xpdq and xddq")
    for i in sorted(data, reverse=True):
        lines[i] = "* " + lines[i]
    header = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt lane_tx ")]
    if len(header) != 1:
        raise spice.SimError("lane_tx.sp holds no single .subckt lane_tx")
    lines[header[0]] = lines[header[0]].replace(".subckt lane_tx ", ".subckt lane_tx_strobe ", 1)
    kept = "\n".join(lines)
    for name in ("xmsp", "xpsp", "xdsp", "xmsn", "xpsn", "xdsn"):
        if f"\n{name} " not in kept:
            raise spice.SimError(f"lane_tx.sp has no strobe instance {name}")
    return kept + "\n"


def clock_pwl(levels, initial):
    """clk6 source levels per slot, edges centred on slot starts, through the bench's kit inverter."""
    return txsource._pwl(levels, [slot_ps(k) for k in range(len(levels))], initial)


def slot_pwl(values, text, edge_ps=15.0):
    """A level per slot, written by text(value), with edges centred on slot starts."""
    points = [f"0 {text(values[0])}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            start = slot_ps(k)
            points += [f"{start - edge_ps / 2:.3f}p {text(values[k - 1])}",
                       f"{start + edge_ps / 2:.3f}p {text(values[k])}"]
    return "PWL(" + " ".join(points) + ")"


def level_pwl(levels, high="{vdd}", edge_ps=15.0):
    """A register output per slot, 15 ps edges at slot starts."""
    return slot_pwl(levels, lambda level: high if level else "0", edge_ps)


def vctl_pwl(codes_per_slot, taps_v, edge_ps=15.0):
    """Tap voltage of each slot's code, changing at slot starts."""
    return slot_pwl(codes_per_slot, lambda code: f"{taps_v[code]:.5f}", edge_ps)


def en_pwl(falls_ps, rises_ps, vdd_expr="{vdd}", edge_ps=15.0):
    """en of one receiver: high from the start, low from each fall to the next rise."""
    if len(falls_ps) != len(rises_ps):
        raise ValueError("every gate that closes must open again")
    points = ["0 0", f"{SUPPLY_RAMP_PS:.0f}p {vdd_expr}"]
    last = SUPPLY_RAMP_PS
    for fall, rise in zip(falls_ps, rises_ps):
        if not last + edge_ps < fall < rise - edge_ps:
            raise ValueError("en edges out of order")
        points += [f"{fall - edge_ps / 2:.3f}p {vdd_expr}", f"{fall + edge_ps / 2:.3f}p 0",
                   f"{rise - edge_ps / 2:.3f}p 0", f"{rise + edge_ps / 2:.3f}p {vdd_expr}"]
        last = rise
    return "PWL(" + " ".join(points) + ")"


def receiver(index):
    """stb_rx, line S, line R's first cell, clk_split with the slicer clock
    loads of rx_strobe and the simulated bit, and rx_clkgen, for receiver index."""
    i = index
    return f"""
* receiver {i}
xstb{i}  rx_sp rx_sn en{i} stb{i} vdd_stb 0 stb_rx
xls{i}   stb{i} vctl_s trim1 trim0 line_s{i} vdd_stb 0 vernier_line
* line R's first cell: stb_rx drives both lines; its second cell's input as load
xlr{i}   stb{i} vctl_r trim1 trim0 lr1_{i} vdd_stb 0 vernier_cell
xlrl{i}  lr1_{i} lr2_{i} vdd_stb 0 vernier_ref
xsplit{i} line_s{i} clk_e{i} clk_o{i} vdd_stb 0 clk_split
* slicer clock pins of all nine bits, as rx_strobe loads eight and lane_rx one
Ndeen{i} 0       clk_e{i} 0       0       nmos_lvt nfin=144 ; 9 slicer tails of 16 fins
Ndeep{i} vdd_stb clk_e{i} vdd_stb vdd_stb pmos_lvt nfin=72  ; 9 slicers, four 2-fin precharge
Ndoen{i} 0       clk_o{i} 0       0       nmos_lvt nfin=146 ; 9 slicer tails, the retimer's clock inverter
Ndoep{i} vdd_stb clk_o{i} vdd_stb vdd_stb pmos_lvt nfin=74  ; 9 slicers' precharge, the retimer's
Cwde{i}  clk_e{i} 0 '9*0.15f*cap_scale*wire_scale'
Cwdo{i}  clk_o{i} 0 '9*0.15f*cap_scale*wire_scale'
xclkgen{i} clk_e{i} rst div2{i} div2b{i} div4{i} div4b{i} vdd_stb 0 rx_clkgen
* demux clock pins of the simulated bit: two demux2 on div2b, four on div4
Nd2n{i}  0       div2b{i} 0       0       nmos_lvt nfin=4
Nd2p{i}  vdd_stb div2b{i} vdd_stb vdd_stb pmos_lvt nfin=4
Nd4n{i}  0       div4{i}  0       0       nmos_lvt nfin=8
Nd4p{i}  vdd_stb div4{i}  vdd_stb vdd_stb pmos_lvt nfin=8
"""


def gate_receiver(index):
    """stb_rx alone with its en, loaded as in the lane by the first cells of
    both lines (their input inverters, as in vernier_ref), for an en offset
    judged on stb_rx's output."""
    i = index
    return f"""
* gate-only receiver {i}
xstb{i}  rx_sp rx_sn en{i} stb{i} vdd_stb 0 stb_rx
xls{i}   stb{i} lsl{i} vdd_stb 0 vernier_ref
xlr{i}   stb{i} lrl{i} vdd_stb 0 vernier_ref
"""


@dataclass
class Schedule:
    plan: Plan
    cycles: list
    falls_ps: list        # [receiver][cycle] en falling edge, ps
    rises_ps: list
    middles_ps: list      # [cycle] (idle middle, wake middle) at the rx pads, ps
    stop_ps: float
    full: list = None     # [receiver] whole chain, or stb_rx alone


def schedule(cycles, lead_cycles, arrival_ps):
    """Plan and en edges. arrival_ps gives the transmitter-source-to-rx-pad
    delay of a falling and of a rising strobe edge, which places the middle of
    each static word at the receiver."""
    slots = plan(cycles, lead_cycles)
    count = len(cycles[0].offsets_ps)
    if any(len(c.offsets_ps) != count for c in cycles):
        raise ValueError("every cycle needs one offset for each receiver")
    middles = []
    for k in range(len(cycles)):
        # the static word at the pads follows the low half of the last strobe
        # cycle and ends at the first preamble rise
        idle_middle = slot_ps(slots.idle_start[k]) + arrival_ps["fall"] + WORD_UI / 2 * UI_PS
        wake_middle = slot_ps(slots.preamble_start[k]) + arrival_ps["rise"] - WORD_UI / 2 * UI_PS
        middles.append((idle_middle, wake_middle))
    falls = [[middles[k][0] + cycles[k].offsets_ps[r] for k in range(len(cycles))] for r in range(count)]
    rises = [[middles[k][1] + cycles[k].offsets_ps[r] for k in range(len(cycles))] for r in range(count)]
    stop = slot_ps(slots.end) + arrival_ps["rise"] + 6 * UI_PS
    return Schedule(slots, list(cycles), falls, rises, middles, stop)


def control_voltages(codes_per_slot, taps_v, code_r, dac):
    """Line S and line R control voltages: the DAC itself, or ideal sources
    at the DAC's tap voltages behind 200 ohm as the Vernier curve bench has them."""
    if not dac:
        return f"""* line S at the code's tap voltage, line R's first cell at code {code_r}
vctls vctls_src 0 {vctl_pwl(codes_per_slot, taps_v)}
rctls vctls_src vctl_s {VCTL_OHM:g}
vctlr vctlr_src 0 PWL(0 0 50p {taps_v[code_r]:.5f})
rctlr vctlr_src vctl_r {VCTL_OHM:g}"""
    lines = ["* the DAC, its code bits from registers behind 1 kohm; line R at code " + str(code_r)]
    for b in range(6):
        bits = [(c >> b) & 1 for c in codes_per_slot]
        lines.append(f"vcs{b} cs{b}_src 0 {level_pwl(bits)}")
        lines.append(f"rcs{b} cs{b}_src cs{b} {TRIM_OHM:g}")
        lines.append(f"vcr{b} cr{b}_src 0 {'PWL(0 0 50p {vdd})' if (code_r >> b) & 1 else '0'}")
        lines.append(f"rcr{b} cr{b}_src cr{b} {TRIM_OHM:g}")
    lines.append("xdac cs0 cs1 cs2 cs3 cs4 cs5 cr0 cr1 cr2 cr3 cr4 cr5 vctl_s vctl_r vdd_stb 0 rdac64")
    return "\n".join(lines)


def deck(sched, trim, taps_v, code_r=32, dac=False, full=None, step_ps=STEP_PS):
    """The whole deck: transmitter strobe legs with park, pads and channel,
    receivers and their controls. full[i] False makes receiver i stb_rx
    alone (every receiver is whole where full is None)."""
    p = sched.plan
    count = len(sched.falls_ps)
    full = [True] * count if full is None else list(full)
    if len(full) != count or not full[0]:
        raise ValueError("receiver 0 must be whole, and full needs one flag a receiver")
    clk6, cells = clock_chain(p.clk6)
    receivers = "".join(receiver(i) if full[i] else gate_receiver(i) for i in range(count))
    ens = "\n".join(f"ven{i} en{i}_src 0 {en_pwl(sched.falls_ps[i], sched.rises_ps[i])}\n"
                    f"ren{i} en{i}_src en{i} 50" for i in range(count))
    trim_lines = "\n".join(
        f"vtr{b} tr{b}_src 0 {'PWL(0 0 50p {vdd})' if (trim >> b) & 1 else '0'}\nrtr{b} tr{b}_src trim{b} {TRIM_OHM:g}"
        for b in range(2))
    body = f"""
{strobe_transmitter()}
* supplies ramp from zero: the latches and Vernier loads have no unique operating point
vstb  vdd_stb  0 PWL(0 0 {SUPPLY_RAMP_PS:.0f}p {{vdd}})
vb    vdd_b    0 PWL(0 0 {SUPPLY_RAMP_PS:.0f}p {{vdd}})

* 6 GHz strobe clock, stopped low for the static words and the parked stretch
{clk6}
* park, a register output of the idle control
vpark park_src 0 {level_pwl(p.park)}
rpark park_src park {TRIM_OHM:g}
xtx {' '.join(['0'] * 8)} 0 0 0 0 clk6 clk6b park 0 tx_sp tx_sn 0 vdd_stb 0 lane_tx_strobe
* pads and channel of the strobe pair, as the lane
{strobe_pads()}

{control_voltages(p.code, taps_v, code_r, dac)}
{trim_lines}
vrst rst_src 0 PWL(0 {{vdd}} {reset_ps():.1f}p {{vdd}} {reset_ps() + 15:.1f}p 0)
rrst rst_src rst 50
{ens}
{receivers}
.option method={METHOD} {SOLVER}
.tran {step_ps:g}p {sched.stop_ps:.0f}p 0 {step_ps:g}p uic
"""
    vectors = ["v(rx_sp)", "v(rx_sn)", "v(tx_sp)", "v(tx_sn)", "v(park)"]
    for i in range(count):
        vectors += [f"v(en{i})", f"v(stb{i})"]
        if full[i]:
            vectors += [f"v(line_s{i})", f"v(clk_e{i})", f"v(div2{i})", f"v(div4{i})"]
    vectors += ["v(xls0.xc1.xmid)", "v(xls0.xc1.xout)", "v(vctl_s)"]
    control = "run\nwrdata gate.dat " + " ".join(vectors)
    return body, control, cells


def clock_chain(levels):
    """clk6 and clk6b sources behind 50 ohm and the bench's kit inverter."""
    text = (txsource._chain("clk6", clock_pwl(levels, 0), "clk6", "vdd_b", "0") + "\n"
            + txsource._chain("clk6b", clock_pwl([1 - v for v in levels], 1), "clk6b", "vdd_b", "0"))
    return text, list(txsource.CELLS)


def strobe_pads():
    """The strobe pair's lines of the lane's pads and channel."""
    lines = [line for line in pads_and_channel().splitlines() if "_sp" in line or "_sn" in line]
    if len(lines) != 6:
        raise spice.SimError("the lane's pads and channel no longer hold the strobe pair's six lines")
    return "\n".join(lines)


def reset_ps():
    """Divider reset release, two strobe cycles after the strobe starts."""
    return slot_ps(START_UI + 4) + 100.0


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def full_edges(t, v, low, high, direction="rise"):
    """Crossings of the middle level by transitions that pass from below low
    to above high (rise) or back (fall), and the number of runts: excursions
    from below low (rise) or above high (fall) into the band between that
    turn back before they reach the far level.

    The parked pads sit at zero difference and a divider may be disturbed
    without switching, so an edge counts only where it passes both levels.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r} is not 'rise' or 'fall'")
    if not high > low:
        raise ValueError(f"high {high} is not above low {low}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and signal must be matching rows of two or more samples")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("time or signal holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase strictly")
    middle = (low + high) / 2
    state = np.where(v <= low, -1, np.where(v >= high, 1, 0))
    index = np.flatnonzero(state)
    if index.size == 0:
        return np.array([]), 0
    # the last side each sample has passed, carried forward
    side = state[index][np.searchsorted(index, np.arange(t.size), side="right") - 1]
    side[: index[0]] = 0
    want = 1 if direction == "rise" else -1
    ends = np.flatnonzero((side[1:] == want) & (side[:-1] == -want)) + 1
    middles = crossings(t, v, middle, direction)
    found = []
    for end in ends:
        # the last crossing of the middle level before the far level is reached
        before = middles[middles <= t[end]]
        if before.size == 0:
            raise ValueError("a full transition without a middle crossing")
        found.append(before[-1])
    found = np.asarray(found)
    # runs of equal state; a runt is the near side, the band, the near side
    runs = state[np.concatenate(([0], np.flatnonzero(np.diff(state)) + 1))]
    near = -want
    runts = int(np.sum((runs[:-2] == near) & (runs[1:-1] == 0) & (runs[2:] == near)))
    return found, runts


# ----------------------------------------------------------------------------
# Divider phase
# ----------------------------------------------------------------------------
def strobe_runs(pad_rises, period):
    """Run index of each pad rise: runs are the toggling stretches between
    gaps of more than two periods."""
    return np.concatenate(([0], np.cumsum(np.diff(pad_rises) > 2 * period)))


def cycle_count(pad_rises, instants, period, limit=LATENCY_LIMIT_PS * 1e-12):
    """Strobe cycles sent before each instant, with its fraction: the index
    of the last pad rise at or before it plus the time since, in periods.

    Returns (counts, run index of that pad rise, index of that pad rise),
    the last two -1 where no pad rise lies within limit before the instant.
    Runs are the toggling stretches between gaps of more than two periods at
    the pads.
    """
    pad_rises = np.asarray(pad_rises, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if pad_rises.ndim != 1 or pad_rises.size < 2:
        raise ValueError("the pads need two or more strobe cycles")
    if np.any(np.diff(pad_rises) <= 0):
        raise ValueError("pad rises do not increase")
    if not period > 0:
        raise ValueError(f"period {period} is not positive")
    runs = strobe_runs(pad_rises, period)
    last = np.searchsorted(pad_rises, instants, side="right") - 1
    counts = np.full(instants.size, np.nan)
    run = np.full(instants.size, -1)
    inside = last >= 0
    since = np.where(inside, instants - pad_rises[np.clip(last, 0, None)], np.inf)
    explained = inside & (since <= limit)
    counts[explained] = last[explained] + since[explained] / period
    run[explained] = runs[last[explained]]
    return counts, run, np.where(explained, last, -1)


def circular_phase(counts, modulus):
    """Middle of counts modulo modulus, and the largest distance from it."""
    counts = np.asarray(counts, dtype=float)
    if counts.size == 0:
        raise ValueError("no divider edge to read a phase from")
    angle = np.angle(np.mean(np.exp(2j * np.pi * counts / modulus)))
    middle = (angle / (2 * np.pi) * modulus) % modulus
    spread = np.abs((counts - middle + modulus / 2) % modulus - modulus / 2)
    return float(middle), float(spread.max())


@dataclass
class Verdict:
    ok: bool
    shift_div2: float     # phase after wake minus before idle, strobe cycles
    shift_div4: float
    unexplained: int      # divider edges with no strobe cycle before them
    reason: str = ""


def judge_phase(pad_rises, div2_rises, div4_rises, period, cycle, ignore_before=0.0,
                before_cycles=None, after_cycles=None):
    """Divider phase after wake k against before idle k, on the runs at both
    sides of idle k (run k before, run k + 1 after).

    Only divider edges that follow the last before_cycles strobe cycles of
    run k and the first after_cycles of run k + 1 are read (all where None),
    so that both sides hold the same line code and so the same latency. A
    gained or lost edge shifts both phases by whole strobe cycles; a shift
    that is not near a whole cycle, a side with no divider edge, or a divider
    edge inside the idle with no strobe cycle before it reads wrong.
    """
    pad_rises = np.asarray(pad_rises, dtype=float)
    runs = strobe_runs(pad_rises, period)
    if cycle + 1 > runs[-1]:
        raise ValueError(f"idle {cycle} has no strobe run after it")
    before = np.flatnonzero(runs == cycle)
    after = np.flatnonzero(runs == cycle + 1)
    sides = (before[-before_cycles:] if before_cycles else before, after[:after_cycles] if after_cycles else after)
    gap_from, gap_to = pad_rises[before[-1]], pad_rises[after[0]]

    shifts, unexplained, reasons = {}, 0, []
    for name, rises, modulus in (("div2", div2_rises, 2), ("div4", div4_rises, 4)):
        rises = np.asarray(rises, dtype=float)
        rises = rises[rises > ignore_before]
        counts, run, last = cycle_count(pad_rises, rises, period)
        # divider edges inside idle k with no strobe cycle before them
        stray = (run == -1) & (rises > gap_from) & (rises < gap_to)
        unexplained += int(stray.sum())
        phases = []
        for label, indices in zip(("before idle", "after wake"), sides):
            chosen = counts[np.isin(last, indices)]
            if chosen.size == 0:
                reasons.append(f"no {name} edge {label} {cycle}")
                phases.append(None)
                continue
            middle, spread = circular_phase(chosen, modulus)
            if spread > PHASE_CLEAR:
                reasons.append(f"{name} phase spreads {spread:.2f} cycles {label} {cycle}")
            phases.append(middle)
        if None in phases:
            shifts[name] = float("nan")
            continue
        shift = (phases[1] - phases[0] + modulus / 2) % modulus - modulus / 2
        shifts[name] = float(shift)
        if abs(shift - round(shift)) > PHASE_CLEAR:
            reasons.append(f"{name} moved {shift:.2f} cycles, neither kept nor a whole cycle")
        elif round(shift) % modulus != 0:
            reasons.append(f"{name} moved {round(shift):+d} strobe cycles")
    if unexplained:
        reasons.append(f"{unexplained} divider edges with no strobe cycle before them")
    return Verdict(not reasons, shifts["div2"], shifts["div4"], unexplained, "; ".join(reasons))


def judge_output(t, pad_rises, pad_falls, out, vdd, period, cycle, before_cycles=None, after_cycles=None):
    """stb_rx's output across idle `cycle` against the pads: from the judged
    cycles before idle to those after wake, each pad edge gives one output
    edge of its direction within half a period, and the output makes no other
    edge and no runt, in the idle least of all.

    This is stricter than the dividers' phase: a narrow pulse that the line
    would swallow still reads wrong.
    """
    pad_rises = np.asarray(pad_rises, dtype=float)
    runs = strobe_runs(pad_rises, period)
    if cycle + 1 > runs[-1]:
        raise ValueError(f"idle {cycle} has no strobe run after it")
    before = pad_rises[runs == cycle]
    after = pad_rises[runs == cycle + 1]
    pad_falls = np.asarray(pad_falls, dtype=float)
    # pad edges from the first judged rise to the fall after the last one;
    # an output edge lags its pad edge by under half a period
    start = (before[-before_cycles:] if before_cycles else before)[0]
    last_rise = (after[:after_cycles] if after_cycles else after)[-1]
    later = pad_falls[pad_falls > last_rise]
    if later.size == 0:
        raise ValueError(f"the pads do not fall after the last judged cycle of wake {cycle}")
    end = later[0]
    window = (t >= start) & (t < end + period / 2)
    reasons = []
    for direction, pads in (("rise", pad_rises), ("fall", pad_falls)):
        pads = pads[(pads >= start) & (pads <= end)]
        edges, runts = full_edges(t[window], out[window], LOW * vdd, HIGH * vdd, direction)
        if edges.size:
            index = np.clip(np.searchsorted(edges, pads), 0, edges.size - 1)
            paired = (edges[index] >= pads) & (edges[index] - pads < period / 2)
        else:
            paired = np.zeros(pads.size, bool)
        if not np.all(paired):
            reasons.append(f"{int((~paired).sum())} pad {direction}s with no output edge")
        extra = edges.size - int(paired.sum())
        if extra > 0:
            reasons.append(f"{extra} output {direction}s with no pad edge")
        if runts:
            reasons.append(f"{runts} output runts")
    return Verdict(not reasons, float("nan"), float("nan"), 0, "; ".join(reasons))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def settling(inputs, outputs, wake, end, settled_cycles=SETTLED_CYCLES, report=SETTLE_REPORT):
    """Line delay of each cycle after wake minus its settled delay, in s.

    inputs and outputs are edge times of one direction at the line's input
    and output. The edges from wake to end are paired by count, since the
    line is quiet before wake; the settled delay is the mean of the last
    settled_cycles pairs. Returns (settling of the first report cycles,
    settled delay).
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    ins = inputs[(inputs > wake) & (inputs < end)]
    if ins.size < report + settled_cycles:
        raise ValueError(f"{ins.size} line input edges after wake, fewer than {report + settled_cycles}")
    outs = outputs[outputs > ins[0]]
    if outs.size < ins.size:
        raise ValueError(f"{ins.size} line input edges after wake but {outs.size} output edges")
    outs = outs[: ins.size]
    delays = outs - ins
    # an edge gained or lost in the line would pair each input with the wrong output
    if np.any(delays <= 0) or np.ptp(delays) > PERIOD_PS * 1e-12 / 2:
        raise ValueError("line output edges do not pair with its input edges")
    settled = float(np.mean(delays[-settled_cycles:]))
    return delays[:report] - settled, settled


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
ARRIVAL_CYCLES = 3
ARRIVAL_AFTER = 2


def arrival_levels():
    """clk6 and park slots of the arrival run: a few strobe cycles, the static
    word, the legs parked, the static word again and a few cycles; and the
    source slots of the last fall before idle and the first rise after it."""
    clk6 = list(START) + [1, 0] * ARRIVAL_CYCLES
    last_fall = len(clk6) - 1
    clk6 += [0] * (2 * WORD_UI + GATE_IDLE_UI)
    first_rise = len(clk6)
    clk6 += [1, 0] * ARRIVAL_AFTER + [0] * 4
    park = [0] * len(clk6)
    park[last_fall + 1 + WORD_UI:last_fall + 1 + WORD_UI + GATE_IDLE_UI] = [1] * GATE_IDLE_UI
    return clk6, park, last_fall, first_rise


def arrival(corner):
    """Transmitter source to rx pad delay of the last strobe fall before idle
    and of the first rise after wake, ps.

    A short run of the strobe legs, pads and channel alone, which places the
    middle of each static word at the receiver before the whole deck is
    written. The first rise after the static word comes later than a rise
    of the running strobe (4.9 ps at ss_hot), so it is read after the same
    word. Returns ({'rise': ps, 'fall': ps}, CPU s).
    """
    clk6_levels, park, _, _ = arrival_levels()
    clk6, cells = clock_chain(clk6_levels)
    stop = slot_ps(len(clk6_levels)) + 2 * UI_PS
    body = f"""
{strobe_transmitter()}
vstb  vdd_stb  0 PWL(0 0 {SUPPLY_RAMP_PS:.0f}p {{vdd}})
vb    vdd_b    0 PWL(0 0 {SUPPLY_RAMP_PS:.0f}p {{vdd}})
{clk6}
vpark park_src 0 {level_pwl(park)}
rpark park_src park {TRIM_OHM:g}
xtx {' '.join(['0'] * 8)} 0 0 0 0 clk6 clk6b park 0 tx_sp tx_sn 0 vdd_stb 0 lane_tx_strobe
{strobe_pads()}
.option method={METHOD} {SOLVER}
.tran {STEP_PS:g}p {stop:.0f}p 0 {STEP_PS:g}p uic
"""
    kit = kitcells.write(corner.workdir, cells)
    result = spice.run(corner, "gate_arrival", f'.include "{kit}"\n' + body,
                       "run\nwrdata gate_arrival.dat v(rx_sp) v(rx_sn)", levels=("channel1",))
    wave = result.wave("gate_arrival")
    return arrival_delays(wave["time"], wave["v(rx_sp)"] - wave["v(rx_sn)"], corner.vdd), result.cpu_s


def arrival_delays(t, pad, vdd):
    """Delay of the last pad fall before the idle of the arrival run and of
    the first pad rise after it from their source edges, ps."""
    _, _, last_fall, first_rise = arrival_levels()
    h = PAD_HYSTERESIS * vdd
    rises, _ = full_edges(t, pad, -h, h, "rise")
    falls, _ = full_edges(t, pad, -h, h, "fall")
    if rises.size != ARRIVAL_CYCLES + ARRIVAL_AFTER:
        raise spice.SimError(f"the arrival run gave {rises.size} pad rises for "
                             f"{ARRIVAL_CYCLES + ARRIVAL_AFTER} strobe cycles")
    gap = np.flatnonzero(np.diff(rises) > 2 * PERIOD_PS * 1e-12)
    if gap.size != 1 or gap[0] != ARRIVAL_CYCLES - 1:
        raise spice.SimError("the arrival run's pads show no single idle after its first cycles")
    before = falls[(falls > rises[gap[0]]) & (falls < rises[gap[0] + 1])]
    if before.size != 1:
        raise spice.SimError(f"the arrival run gave {before.size} pad falls before its idle, not one")
    return {"fall": float(before[0] * 1e12 - slot_ps(last_fall)),
            "rise": float(rises[gap[0] + 1] * 1e12 - slot_ps(first_rise))}


def string_taps(vdd, path=None):
    """Tap voltages of rdac64's string, t0 to t63, from its resistors.

    The tap trees carry no current but leakage, within 2 mV of each tap
    (Vernier curve bench), and res_scale cancels, so the divider ratio is
    the tap voltage.
    """
    import re
    path = spice.LEVELS / "rdac64.sp" if path is None else Path(path)
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^r(bot|\d+)\s+(\S+)\s+(\S+)\s+'([\d.]+)\*res_scale'", line.strip(), re.I)
        if match:
            found[match.group(1)] = (match.group(2), match.group(3), float(match.group(4)))
    if set(found) != {"bot"} | {str(k) for k in range(1, 65)}:
        raise ValueError(f"{path}: the string is not rbot and r1 to r64")
    order = [found["bot"]] + [found[str(k)] for k in range(1, 65)]
    nodes = ["vss"] + [f"t{k}" for k in range(64)] + ["vdd"]
    for (low, high, _), a, b in zip(order, nodes[:-1], nodes[1:]):
        if (low, high) != (a, b):
            raise ValueError(f"{path}: a string resistor runs {low} to {high}, not {a} to {b}")
    ohms = np.array([r for _, _, r in order])
    if np.any(ohms <= 0):
        raise ValueError(f"{path}: a string resistor is not positive")
    return list(vdd * np.cumsum(ohms)[:64] / ohms.sum())


def simulate(corner, cycles, trim, taps, arrival_ps, lead_cycles=RUN_IN_CYCLES, title="gate", dac=False,
             full=None, step_ps=STEP_PS):
    """One transient of the cycles; returns (wave, schedule, CPU s)."""
    sched = schedule(cycles, lead_cycles, arrival_ps)
    sched.full = [True] * len(cycles[0].offsets_ps) if full is None else list(full)
    body, control, cells = deck(sched, trim, taps, dac=dac, full=sched.full, step_ps=step_ps)
    kit = kitcells.write(corner.workdir, cells)
    control = control.replace("gate.dat", f"{title}.dat")
    levels = LEVELS + (("rdac64",) if dac else ())
    result = spice.run(corner, title, f'.include "{kit}"\n' + body, control, levels=levels,
                       timeout=12 * 3600)
    return result.wave(title), sched, result.cpu_s


# ----------------------------------------------------------------------------
# Analysis of one run
# ----------------------------------------------------------------------------
def vector(wave, name):
    if name not in wave:
        raise spice.SimError(f"the gate run wrote no {name}")
    return wave[name]


def analyse(wave, sched, vdd, report=SETTLE_REPORT):
    """Verdict of every receiver at every cycle, the en offsets as they came
    out at the pads, and the line S settling after each wake.

    Returns a list over cycles of lists over receivers of dicts.
    """
    t = vector(wave, "time")
    pad = vector(wave, "v(rx_sp)") - vector(wave, "v(rx_sn)")
    h = PAD_HYSTERESIS * vdd
    pad_rises, _ = full_edges(t, pad, -h, h, "rise")
    pad_falls, _ = full_edges(t, pad, -h, h, "fall")
    period = PERIOD_PS * 1e-12
    cycles = sched.cycles
    runs = strobe_runs(pad_rises, period)
    if runs[-1] != len(cycles):
        raise spice.SimError(f"the pads show {runs[-1]} idle stretches for {len(cycles)} cycles")

    # middles of the static words at the pads: the last fall before each idle
    # and the first rise after it
    middles = []
    for k in range(len(cycles)):
        last_rise = pad_rises[runs == k][-1]
        last_fall = pad_falls[pad_falls > last_rise][0]
        first_rise = pad_rises[runs == k + 1][0]
        # the static word follows the low half of the last strobe cycle
        middles.append((last_fall + (WORD_UI / 2 + 1) * UI_PS * 1e-12, first_rise - WORD_UI / 2 * UI_PS * 1e-12))
    reset = reset_ps() * 1e-12 + 2 * period
    full = sched.full or [True] * len(cycles[0].offsets_ps)

    out = []
    for k, cycle in enumerate(cycles):
        row = []
        # settling is read over the preamble and data cycles, before the next
        # cycle's code change
        after = pad_rises[runs == k + 1]
        wake = after[0] - period / 2
        # up to the last cycle's fall, not the next cycle's rise, and never
        # the last cycle of a burst
        end = after[min(after.size - 1, PREAMBLE_CYCLES + cycle.data_cycles) - 1] + 0.9 * period
        for r, offset in enumerate(cycle.offsets_ps):
            lo, hi = LOW * vdd, HIGH * vdd
            en = vector(wave, f"v(en{r})")
            en_fall = crossings(t, en, vdd / 2, "fall")
            en_rise = crossings(t, en, vdd / 2, "rise")
            fall = en_fall[np.argmin(np.abs(en_fall - middles[k][0]))]
            rise = en_rise[np.argmin(np.abs(en_rise - middles[k][1]))]
            judged = dict(before_cycles=JUDGED_BEFORE, after_cycles=PREAMBLE_CYCLES + cycle.data_cycles)
            if not full[r]:
                verdict = judge_output(t, pad_rises, pad_falls, vector(wave, f"v(stb{r})"), vdd, period, k, **judged)
            else:
                div2, _ = full_edges(t, vector(wave, f"v(div2{r})"), lo, hi, "rise")
                div4, _ = full_edges(t, vector(wave, f"v(div4{r})"), lo, hi, "rise")
                verdict = judge_phase(pad_rises, div2, div4, period, k, ignore_before=reset, **judged)
            entry = {"offset_ps": offset, "ok": verdict.ok, "shift_div2": verdict.shift_div2,
                     "shift_div4": verdict.shift_div4, "reason": verdict.reason,
                     "judged_on": "dividers" if full[r] else "stb_rx output",
                     "en_fall_offset_ps": (fall - middles[k][0]) * 1e12,
                     "en_rise_offset_ps": (rise - middles[k][1]) * 1e12}
            if not full[r] or PREAMBLE_CYCLES + cycle.data_cycles < report + SETTLED_CYCLES:
                # too few cycles after wake to read a settled delay
                row.append(entry)
                continue
            stb = vector(wave, f"v(stb{r})")
            line = vector(wave, f"v(line_s{r})")
            for direction in ("rise", "fall"):
                ins, _ = full_edges(t, stb, lo, hi, direction)
                outs, _ = full_edges(t, line, lo, hi, direction)
                values, settled = settling(ins, outs, wake, end, report=report)
                entry[f"settling_{direction}_ps"] = [float(x) * 1e12 for x in values]
                entry[f"settled_{direction}_ps"] = settled * 1e12
            row.append(entry)
        out.append(row)
    return out


# ----------------------------------------------------------------------------
# Sweep, short check and record
# ----------------------------------------------------------------------------
# The gate cycles run at code 0, where the line is fastest and filters a
# narrow pulse least, so that a pulse stb_rx lets through reaches the
# dividers. Each parks the legs for a few UI and sends two data cycles after
# the preamble; the next cycle's static word follows.
GATE_CODE = 0
GATE_IDLE_UI = 4
GATE_DATA_CYCLES = 2
# receivers on the same pads in one deck; each adds two stb_rx inputs of
# 6 fins to a pad of 150 fF, under 2 %. Five in one deck cost 4.0 times one
# (tt, 11 ns: 446 against 114 CPU s), since the strobe legs and channel are
# shared. Seven cycles a deck balance three decks against the settling deck.
GATE_RECEIVERS = 5
GATE_CYCLES_PER_DECK = 7
# the settling cycles park the legs for SETTLE_IDLE_UI, long against the
# Vernier loads' and the DAC output's recovery, and read the settled delay
# at the end of SETTLE_DATA_CYCLES
SETTLE_IDLE_UI = 48


def trim_of(corner_name, cases=None):
    """Trim that training picks at the corner, by the rule of the Vernier
    bench, from the corner's committed model parameter set."""
    from . import vernier
    cases = Path(__file__).resolve().parents[2] / "tests" / "cases" if cases is None else Path(cases)
    path = cases / f"model_{corner_name}.json"
    if not path.is_file():
        raise ValueError(f"no model parameter set {path} to take the trim from; give --trim")
    curves = json.loads(path.read_text()).get("vernier_curves_ps")
    if not isinstance(curves, list) or len(curves) != 4:
        raise ValueError(f"{path}: no Vernier curves of four trims")
    return vernier.choose_trim([c[-1] - c[0] for c in curves])


def gate_cycles(offsets, receivers):
    """Offsets dealt to receivers, one cycle per group of `receivers`."""
    offsets = list(offsets)
    cycles = []
    for start in range(0, len(offsets), receivers):
        group = offsets[start:start + receivers]
        # a short last group repeats its last offset, judged once
        group += [group[-1]] * (receivers - len(group))
        cycles.append(Cycle(tuple(group), GATE_IDLE_UI, GATE_CODE, GATE_DATA_CYCLES, run_in_cycles=0))
    return cycles


def settle_cycles(codes):
    """One cycle a code, with the long idle and the data cycles of the settling deck."""
    return [Cycle((0.0,), SETTLE_IDLE_UI, code, SETTLE_DATA_CYCLES) for code in codes]


def gate_results(analysed, offsets):
    """Per-offset results of gate runs, in the order of offsets."""
    seen = {}
    for row in analysed:
        for entry in row:
            seen.setdefault(round(entry["offset_ps"], 3), entry)
    missing = [x for x in offsets if round(x, 3) not in seen]
    if missing:
        raise spice.SimError(f"no result for en offsets {missing} ps")
    return [seen[round(x, 3)] for x in offsets]


def settle_results(analysed, codes):
    out = {}
    for code, row in zip(codes, analysed):
        entry = row[0]
        out[str(code)] = {key: entry[key] for key in ("ok", "reason", "settling_rise_ps", "settling_fall_ps",
                                                      "settled_rise_ps", "settled_fall_ps")}
    return out


def worst_settling(values):
    """Settling of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite settling figures")
    return float(values[np.argmax(np.abs(values))])


def _run_deck(args):
    """Worker: one deck in its own folder, with the CPU of its ngspice."""
    corner, cycles, trim, taps, arrival_ps, lead, title, dac = args
    wave, sched, cpu = simulate(corner, cycles, trim, taps, arrival_ps, lead_cycles=lead, title=title, dac=dac)
    return analyse(wave, sched, corner.vdd), cpu, str(Path(corner.workdir) / f"{title}.dat")


def sweep(corner, offsets=SWEEP_OFFSETS_PS, codes=CODES, trim=None, jobs=3, receivers=GATE_RECEIVERS,
          cycles_per_deck=GATE_CYCLES_PER_DECK):
    """The whole sweep at a corner: gate decks over the offsets and one
    settling deck over the codes, up to jobs at once.

    The gate decks drive line S from a tap voltage, the settling deck from
    rdac64: the DAC's output moves with the line's kick while the strobe
    runs and recovers in idle, which is most of the settling at code 63.
    """
    import dataclasses
    from concurrent.futures import ProcessPoolExecutor

    trim = trim_of(corner.name) if trim is None else trim
    arrival_ps, cpu_arrival = arrival(corner)
    taps = string_taps(corner.vdd)
    cycles = gate_cycles(offsets, receivers)
    per_deck = cycles_per_deck
    tasks = []
    for n, start in enumerate(range(0, len(cycles), per_deck)):
        work = Path(corner.workdir) / f"gate{n}"
        work.mkdir(parents=True, exist_ok=True)
        tasks.append((dataclasses.replace(corner, workdir=work), cycles[start:start + per_deck], trim, taps,
                      arrival_ps, RUN_IN_CYCLES, "gate", False))
    work = Path(corner.workdir) / "settle"
    work.mkdir(parents=True, exist_ok=True)
    tasks.append((dataclasses.replace(corner, workdir=work), settle_cycles(codes), trim, taps, arrival_ps,
                  RUN_IN_CYCLES, "settle", True))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(_run_deck, tasks))
    gate = gate_results([row for analysed, _, _ in done[:-1] for row in analysed], offsets)
    settle = settle_results(done[-1][0], codes)
    cpu = {"arrival": cpu_arrival, "gate": sum(c for _, c, _ in done[:-1]), "settle": done[-1][1]}
    return {"trim": trim, "arrival_ps": arrival_ps, "gate": gate, "settle": settle, "cpu_s": cpu,
            "waves": [w for _, _, w in done]}


SHORT_LEAD_CYCLES = 8
SHORT_REPORT = 6


def short(corner, figures=None, code=GATE_CODE, trim=None, dac=False, step_ps=STEP_PS):
    """The blocks bench's check, one idle/wake cycle: the en edge at the
    middle of the static word on a whole receiver, judged on its dividers,
    and at both ends of the window (-1 UI, +1 UI) on two more stb_rx on the
    same pads, judged on their outputs, which is stricter and costs about an
    eighth of a whole receiver. Returns (figures, wave).

    The trim is the Vernier bench's (figures['vernier_trim']) where no trim
    is given. The settling figures are those of the whole receiver at `code`
    after a short idle, over the first SHORT_REPORT cycles.
    """
    if trim is None:
        if figures is None or "vernier_trim" not in figures:
            raise ValueError("the short gate check needs the Vernier bench's trim or a trim")
        trim = int(figures["vernier_trim"])
    arrival_ps, cpu_arrival = arrival(corner)
    taps = string_taps(corner.vdd)
    offsets = (0.0, SHORT_OFFSETS_PS[0], SHORT_OFFSETS_PS[-1])
    data = SHORT_REPORT + SETTLED_CYCLES - PREAMBLE_CYCLES
    cycles = [Cycle(offsets, GATE_IDLE_UI, code, data, run_in_cycles=0)]
    wave, sched, cpu = simulate(corner, cycles, trim, taps, arrival_ps, lead_cycles=SHORT_LEAD_CYCLES,
                                title="gate_short", dac=dac, full=(True, False, False), step_ps=step_ps)
    entries = analyse(wave, sched, corner.vdd, report=SHORT_REPORT)[0]
    out = {"gate_phase_errors": float(sum(not e["ok"] for e in entries)),
           "gate_offsets_run": float(len(entries)),
           "gate_en_offset_error_ps": float(max(max(abs(e["en_fall_offset_ps"] - e["offset_ps"]),
                                                    abs(e["en_rise_offset_ps"] - e["offset_ps"])) for e in entries)),
           "gate_code": float(code), "gate_trim": float(trim)}
    middle = entries[0]
    for direction in ("rise", "fall"):
        out[f"gate_settling_{direction}_code{code}_ps"] = worst_settling(middle[f"settling_{direction}_ps"])
        out[f"gate_settled_{direction}_code{code}_ps"] = middle[f"settled_{direction}_ps"]
    out["gate_cpu_s"] = cpu + cpu_arrival
    for e in entries:
        if not e["ok"]:
            print(f"strobe gate at {corner.name}, en offset {e['offset_ps']:+.1f} ps "
                  f"({e['judged_on']}): {e['reason']}", file=sys.stderr)
    return out, wave


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def plot(wave, vdd, path, title, cycle=0, receiver=0):
    """Pads, en, stb_rx out, line S out, clk_e, div2 and div4 around idle
    `cycle` (left) and its wake (right) for one receiver."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = vector(wave, "time")
    pad = vector(wave, "v(rx_sp)") - vector(wave, "v(rx_sn)")
    rises, _ = full_edges(t, pad, -PAD_HYSTERESIS * vdd, PAD_HYSTERESIS * vdd, "rise")
    period = PERIOD_PS * 1e-12
    runs = strobe_runs(rises, period)
    last, first = rises[runs == cycle][-1], rises[runs == cycle + 1][0]
    word = WORD_UI * UI_PS * 1e-12
    windows = ((last - 3 * period, last + 1.3 * word), (first - 1.1 * word, first + 6 * period))
    r = receiver
    rows = ((("v(rx_sp)", "padp"), ("v(rx_sn)", "padn")), ((f"v(en{r})", "en"), ("v(park)", "park")),
            ((f"v(stb{r})", "stb_rx out"),), ((f"v(line_s{r})", "line S out"),), ((f"v(clk_e{r})", "clk_e"),),
            ((f"v(div2{r})", "div2"), (f"v(div4{r})", "div4")), (("v(vctl_s)", "line S vctl"),))
    figure, axes = plt.subplots(len(rows), 2, figsize=(12, 11.5), sharex="col")
    for column, (start, stop) in enumerate(windows):
        chosen = (t >= start) & (t <= stop)
        for axis, row in zip(axes[:, column], rows):
            for name, label in row:
                axis.plot(t[chosen] * 1e9, vector(wave, name)[chosen], lw=0.8, label=label)
            if row[0][0] != "v(vctl_s)":
                axis.set_ylim(-0.15, vdd * 1.2)
            axis.grid(alpha=0.3)
            axis.legend(loc="upper right", fontsize=7)
        axes[-1, column].set_xlabel("ns")
    axes[0, 0].set_title(f"{title}: idle", fontsize=9)
    axes[0, 1].set_title(f"{title}: wake", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
RECORD_NOTE = ("generated by python3 -m nairn.blocks.strobe_gate --record (make strobe_gate); "
               "strobe gate at idle and wake on transistors: divider phase after wake against "
               "before idle at each en offset, and line S settling after wake, by corner")


def record_entry(result, run):
    gate = result["gate"]
    return {
        "run": run,
        "trim": int(result["trim"]),
        "gate_code": GATE_CODE,
        "gate_idle_ui": GATE_IDLE_UI,
        "settle_idle_ui": SETTLE_IDLE_UI,
        "vctl_gate": "tap voltage behind 200 ohm",
        "vctl_settling": "rdac64",
        "arrival_ps": {k: round(v, 3) for k, v in result["arrival_ps"].items()},
        "offsets_ps": [round(e["offset_ps"], 3) for e in gate],
        "pass": [bool(e["ok"]) for e in gate],
        "reasons": [e["reason"] for e in gate],
        "en_fall_offset_ps": [round(e["en_fall_offset_ps"], 3) for e in gate],
        "en_rise_offset_ps": [round(e["en_rise_offset_ps"], 3) for e in gate],
        "shift_div2_cycles": [round(e["shift_div2"], 4) for e in gate],
        "shift_div4_cycles": [round(e["shift_div4"], 4) for e in gate],
        "gate_phase_errors": int(sum(not e["ok"] for e in gate)),
        "settling": {code: {"pass": bool(v["ok"]), "reason": v["reason"],
                            "rise_ps": [round(x, 3) for x in v["settling_rise_ps"]],
                            "fall_ps": [round(x, 3) for x in v["settling_fall_ps"]],
                            "settled_rise_ps": round(v["settled_rise_ps"], 3),
                            "settled_fall_ps": round(v["settled_fall_ps"], 3)}
                     for code, v in result["settle"].items()},
        "cpu_s": {k: round(v, 1) for k, v in result["cpu_s"].items()},
    }


def write_record(path, corner_name, entry):
    path = Path(path)
    record = read_record(path) if path.is_file() else {}
    record[corner_name] = entry
    path.write_text(json.dumps({"generated": RECORD_NOTE, "corners": record}, indent=1) + "\n")


def restart_rows(entry):
    """(codes, rows) of the model's restart fields from a corner's record
    entry: for each settling code, per cycle after wake, the line S delay
    change of the rising or the falling edge, whichever is larger, sign
    kept (positive is slower). Both slicer clocks follow line S, the even
    from its rise and the odd from its fall."""
    try:
        settling = entry["settling"]
        codes = sorted(int(code) for code in settling)
        rows = []
        for code in codes:
            settle = settling[str(code)] if str(code) in settling else settling[code]
            rise = [float(x) for x in settle["rise_ps"]]
            fall = [float(x) for x in settle["fall_ps"]]
            if not rise or len(rise) != len(fall):
                raise ValueError(f"code {code} has {len(rise)} rise and {len(fall)} fall values")
            rows.append([r if abs(r) >= abs(f) else f for r, f in zip(rise, fall)])
    except (KeyError, TypeError) as err:
        raise ValueError(f"a record entry without its settling ({err})") from err
    if not codes:
        raise ValueError("a record entry with no settling code")
    return codes, rows


def read_record(path):
    """{corner: entry} of a strobe-gate record; a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no strobe-gate record at {path}")
    try:
        data = json.loads(path.read_text())
        if not str(data["generated"]).startswith("generated by"):
            raise ValueError("it does not say how it was generated")
        found = data["corners"]
        if not isinstance(found, dict):
            raise TypeError("corners is not a table")
        for name, entry in found.items():
            count = len(entry["offsets_ps"])
            if count == 0:
                raise ValueError(f"{name} holds no offset")
            for key in ("pass", "reasons", "en_fall_offset_ps", "en_rise_offset_ps"):
                if len(entry[key]) != count:
                    raise ValueError(f"{name}.{key} has {len(entry[key])} values for {count} offsets")
            if any(not isinstance(p, bool) for p in entry["pass"]):
                raise ValueError(f"{name}.pass holds a value that is not true or false")
            if int(entry["gate_phase_errors"]) != sum(not p for p in entry["pass"]):
                raise ValueError(f"{name}.gate_phase_errors does not count the failed offsets")
            for code, settle in entry["settling"].items():
                for key in ("rise_ps", "fall_ps"):
                    values = np.asarray(settle[key], dtype=float)
                    if values.size == 0 or not np.all(np.isfinite(values)):
                        raise ValueError(f"{name}.settling.{code}.{key} is empty or not finite")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as err:
        raise ValueError(f"{path}: not a strobe-gate record ({err})") from err
    return found


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.blocks.strobe_gate")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--trim", type=int, help="instead of the trim of the corner's model parameter set")
    parser.add_argument("--short", action="store_true", help="the blocks bench's three offsets only")
    parser.add_argument("--offsets", help="en offsets in ps, comma separated, instead of -1 UI to 1 UI by 2 ps")
    parser.add_argument("--codes", help="settling codes, comma separated, instead of 0, 32 and 63 "
                        "(with --short, the one code of its whole receiver)")
    parser.add_argument("--dac", action="store_true", help="with --short, line S from rdac64")
    parser.add_argument("--step", type=float, default=STEP_PS, help="with --short, the step limit in ps")
    parser.add_argument("--record", help="record file whose entry for this corner the result replaces")
    parser.add_argument("--run", default="", help="what the run was made on, for the record")
    parser.add_argument("--plot", help="folder for the idle and wake plots")
    args = parser.parse_args(argv)

    workdir = Path(args.workdir).resolve()
    corner = corners.local(args.corner, workdir)
    started = time.time()
    try:
        if args.short:
            figures, wave = short(corner, trim=args.trim if args.trim is not None else trim_of(args.corner),
                                  code=int(args.codes) if args.codes else GATE_CODE, dac=args.dac,
                                  step_ps=args.step)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            if args.plot:
                Path(args.plot).mkdir(parents=True, exist_ok=True)
                plot(wave, corner.vdd, Path(args.plot) / f"strobe_gate_short_{args.corner}.png",
                     f"{args.corner}, short check, en offset 0, code {figures['gate_code']:.0f}")
            return 0 if figures["gate_phase_errors"] == 0 else 1
        offsets = SWEEP_OFFSETS_PS if args.offsets is None else tuple(float(x) for x in args.offsets.split(","))
        codes = CODES if args.codes is None else tuple(int(x) for x in args.codes.split(","))
        result = sweep(corner, offsets=offsets, codes=codes, trim=args.trim, jobs=args.jobs)
    except (spice.SimError, ValueError) as err:
        print(f"strobe gate failed at {args.corner}: {err}", file=sys.stderr)
        return 1
    entry = record_entry(result, args.run)
    print(f"strobe gate at {args.corner}, trim {entry['trim']}: {entry['gate_phase_errors']} of "
          f"{len(entry['offsets_ps'])} en offsets wrong")
    for offset, ok, reason in zip(entry["offsets_ps"], entry["pass"], entry["reasons"]):
        if not ok:
            print(f"  en offset {offset:+.2f} ps: {reason}")
    for code, settle in entry["settling"].items():
        print(f"  code {code}: settling rise {settle['rise_ps']} ps, fall {settle['fall_ps']} ps"
              + ("" if settle["pass"] else f" ({settle['reason']})"))
    print(f"cpu_seconds = {sum(result['cpu_s'].values()):.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    if args.plot:
        folder = Path(args.plot)
        folder.mkdir(parents=True, exist_ok=True)
        gate_wave = spice.read_wave(result["waves"][0])
        plot(gate_wave, corner.vdd, folder / f"strobe_gate_{args.corner}_gate.png",
             f"{args.corner}, en offset {entry['offsets_ps'][0]:+.1f} ps, code {GATE_CODE}")
        settle_wave = spice.read_wave(result["waves"][-1])
        for k, code in enumerate(codes):
            plot(settle_wave, corner.vdd, folder / f"strobe_gate_{args.corner}_code{code}.png",
                 f"{args.corner}, code {code}, idle {SETTLE_IDLE_UI} UI", cycle=k)
    if args.record:
        write_record(args.record, args.corner, entry)
    failed = entry["gate_phase_errors"] or not all(v["pass"] for v in entry["settling"].values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
