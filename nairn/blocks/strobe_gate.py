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
# From rdac64 the code changes as the logic changes it (rtl/dac_pingpong.sv):
# the new code goes into the idle tree one word clock before sel swaps the
# trees, and the swap falls where the plan changes the code. A cycle whose
# code differs therefore runs a word more of the previous code after the
# hold, so that the write comes after the previous wake's cycles too: the
# idle tree's code moves line S's settled delay by about 0.02 ps at code 32
# (tt), and the write kicks vctl_s by about 13 mV for some 50 ps.
WORD_CLOCK_UI = 16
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
# line R's code: only its first cell, which loads stb_rx, is in the deck
LINE_R_CODE = 32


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
        if cycle.code != previous:
            # the new code waits a word in the idle tree
            running(WORD_CLOCK_UI // 2, previous)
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


def pingpong(codes_per_slot, word_slots=WORD_CLOCK_UI):
    """Per-slot codes of line S's trees A and B and its sel, as the logic's
    ping-pong makes them from the per-slot code: both trees hold the first
    code with sel low, and where the code changes at a slot, the idle tree
    takes the new code word_slots earlier and sel swaps the trees at that
    slot. Returns (code A, code B, sel), each a list over slots."""
    codes = [int(c) for c in codes_per_slot]
    if not codes:
        raise ValueError("no slots")
    trees = {"a": [codes[0]] * len(codes), "b": [codes[0]] * len(codes)}
    sel = [0] * len(codes)
    swapped = None
    for k in range(1, len(codes)):
        if codes[k] == codes[k - 1]:
            continue
        write = k - word_slots
        # the logic writes a tree only a word after its last swap
        if write < 1 or (swapped is not None and write < swapped + word_slots):
            raise ValueError(f"the code change at slot {k} leaves no word to write the idle tree")
        idle = "b" if sel[k - 1] == 0 else "a"
        trees[idle][write:] = [codes[k]] * (len(codes) - write)
        sel[k:] = [1 - sel[k - 1]] * (len(codes) - k)
        swapped = k
    return trees["a"], trees["b"], sel


def control_voltages(codes_per_slot, taps_v, code_r, dac):
    """Line S and line R control voltages: the DAC itself, or ideal sources
    at the DAC's tap voltages behind 200 ohm as the Vernier curve bench has them.

    From the DAC, line S's code steps as the logic steps it (pingpong), and
    line R is held: both its trees on the same code nets and its sel at
    ground, so tree A drives."""
    if not dac:
        return f"""* line S at the code's tap voltage, line R's first cell at code {code_r}
vctls vctls_src 0 {vctl_pwl(codes_per_slot, taps_v)}
rctls vctls_src vctl_s {VCTL_OHM:g}
vctlr vctlr_src 0 PWL(0 0 50p {taps_v[code_r]:.5f})
rctlr vctlr_src vctl_r {VCTL_OHM:g}"""
    code_a, code_b, sel = pingpong(codes_per_slot)
    lines = ["* the DAC, its code bits and sel from registers behind 1 kohm; line R at code " + str(code_r)]
    for b in range(6):
        for tree, codes in (("a", code_a), ("b", code_b)):
            bits = [(c >> b) & 1 for c in codes]
            lines.append(f"vcs{tree}{b} cs{tree}{b}_src 0 {level_pwl(bits)}")
            lines.append(f"rcs{tree}{b} cs{tree}{b}_src cs{tree}{b} {TRIM_OHM:g}")
        lines.append(f"vcr{b} cr{b}_src 0 {'PWL(0 0 50p {vdd})' if (code_r >> b) & 1 else '0'}")
        lines.append(f"rcr{b} cr{b}_src cr{b} {TRIM_OHM:g}")
    lines.append(f"vssel ssel_src 0 {level_pwl(sel)}")
    lines.append(f"rssel ssel_src ssel {TRIM_OHM:g}")
    lines.append("xdac csa0 csa1 csa2 csa3 csa4 csa5 csb0 csb1 csb2 csb3 csb4 csb5 ssel")
    lines.append("+ cr0 cr1 cr2 cr3 cr4 cr5 cr0 cr1 cr2 cr3 cr4 cr5 0 vctl_s vctl_r vdd_stb 0 rdac64")
    return "\n".join(lines)


def deck(sched, trim, taps_v, code_r=LINE_R_CODE, dac=False, full=None, step_ps=STEP_PS):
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
    if dac:
        vectors += ["v(vctl_r)", "v(ssel)", "v(xdac.outsa)", "v(xdac.outsb)"]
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


def dac_level(corner, code_r=LINE_R_CODE):
    """rdac64 for a deck that steps line S and holds line R: line S's two
    trees whole, line R's cut to their path at code_r (tap_path), written
    into the run folder; returns its path."""
    from . import tap_path
    path = Path(corner.workdir) / "rdac64_line_r_cut.sp"
    path.write_text(tap_path.block_text("rdac64", {"code_s": tap_path.WHOLE, "code_sb": tap_path.WHOLE,
                                                   "code_r": code_r}))
    return path


def simulate(corner, cycles, trim, taps, arrival_ps, lead_cycles=RUN_IN_CYCLES, title="gate", dac=False,
             full=None, step_ps=STEP_PS):
    """One transient of the cycles; returns (wave, schedule, CPU s)."""
    sched = schedule(cycles, lead_cycles, arrival_ps)
    sched.full = [True] * len(cycles[0].offsets_ps) if full is None else list(full)
    body, control, cells = deck(sched, trim, taps, dac=dac, full=sched.full, step_ps=step_ps)
    kit = kitcells.write(corner.workdir, cells)
    control = control.replace("gate.dat", f"{title}.dat")
    levels = LEVELS + ((dac_level(corner),) if dac else ())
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
    The settling deck steps line S's code as the logic does, through the
    idle tree and a swap a word later (pingpong).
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
            ((f"v(div2{r})", "div2"), (f"v(div4{r})", "div4")),
            (("v(vctl_s)", "line S vctl"),) + tuple((name, label) for name, label in (
                ("v(xdac.outsa)", "tree A out"), ("v(xdac.outsb)", "tree B out")) if name in wave))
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
        "vctl_settling": "rdac64, line S's code written into its idle tree a word clock before sel swaps to it",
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
# Mismatch
# ----------------------------------------------------------------------------
# stb_rx over threshold draws at both end offsets of the static word (en at
# -1 UI and +1 UI from its middle), as the slicer's offset loop draws them:
# delvtrand on every device from a fixed seed, sigma 20 mV at two fins times
# sqrt(2 / nfin).
#
# Which devices set what a parked pad passes: with both legs parked low
# both pads sit at 0 V, the input n devices (Nn1p, Nn1n) are off, and the
# input p devices (Np1p, Np1n) pull ap and an up together against the n
# devices of the first cross-couple (Nn2p to Np2n). The stage has little
# gain at that common mode, so ap and an, and behind the second stage and
# its cross-couple (Nn3p to Np4n) bp and bn, settle at middle levels that
# the draws of all of these devices set. The gate is inside stb_rx, not a
# cell of its own: its bp devices (Np5a, Nn5a) set the bp level above which
# out would follow with en high, its en devices (Np5b, Nn5b) hold out low
# while en is low, and Np6 and Nn6 drive out. The dummy gate and output
# (Np7a to Nn8) load bn as the gate loads bp. Every one of the 28 devices
# therefore takes a draw. The Vernier cells after stb_rx see an edge or
# none and take no draw.
MISMATCH_OFFSETS_PS = (SHORT_OFFSETS_PS[0], SHORT_OFFSETS_PS[-1])
# fixed seeds of this loop, apart from the slicer's; a seed is the same
# receiver at every corner, since its draws follow the netlist's device order
MISMATCH_SEEDS = tuple(range(6101, 6165))
# the corners where a parked pad is most at risk first: at the ss corners
# the input p devices and the cross-couples have the least overdrive, so a
# threshold draw moves the balance of the park furthest against the gate's
# threshold; ff_hot has the most leakage on the middle-level nodes
MISMATCH_CORNERS = ("ss_cold", "ss_hot", "ff_hot")
MISMATCH_LEAD_CYCLES = SHORT_LEAD_CYCLES
SIGMA_2FIN_MV = 20.0

# the offset run: stb_rx of every seed with en high on ideal pads. padp
# stays at 0 V and padn starts at vdd, as in the static word; padn falls to
# 0 V as the park does and is held there, which gives the level out would
# pass with the gate open, and goes back to vdd. Then the pads move apart
# about the parked common mode of 0 V, padp - padn from -span to +span and
# back, slowly. The cross-couples give stb_rx hysteresis, so the ramps read
# a threshold from the low state, which is what the park meets coming from
# the static word, and one from the high state; the input offset is their
# mean. Both lag by the receiver's delay times the ramp rate (about
# 0.17 mV/ps), which the mean cancels.
RAMP_SPAN_V = 0.25
RAMP_PS = 3000.0
OFFSET_PARK_PS = 400.0
OFFSET_PARK_HOLD_PS = 600.0
OFFSET_STATIC_PS = 300.0
OFFSET_SETTLE_PS = 100.0
OFFSET_EDGE_PS = 15.0


def seed_tag(seed):
    return f"s{int(seed)}"


def seeded_stb_rx(text, seeds):
    """A copy of stb_rx for each seed, named stb_rx_s<seed>, with its own
    threshold draws taken from that seed alone."""
    from .slicer import mismatched
    return "".join(mismatched(text, f"stb_rx_{seed_tag(seed)}", np.random.default_rng(int(seed)))
                   for seed in seeds)


def stb_rx_text(corner):
    from .slicer import subckt_text
    text = subckt_text(corner.netlist, "stb_rx")
    if text is None:
        raise spice.SimError(f"no stb_rx in {corner.netlist}")
    return text


def write_seeds(corner, seeds):
    """The seeded copies in the corner's folder; the path to include."""
    try:
        text = seeded_stb_rx(stb_rx_text(corner), seeds)
    except ValueError as err:
        raise spice.SimError(f"stb_rx seeds: {err}") from err
    path = Path(corner.workdir) / "stb_rx_seeds.spice"
    path.write_text(text)
    return path


def mismatch_cycles(count):
    """One idle/wake cycle for each end offset, every receiver at that offset."""
    return [Cycle((offset,) * count, GATE_IDLE_UI, GATE_CODE, GATE_DATA_CYCLES, run_in_cycles=0)
            for offset in MISMATCH_OFFSETS_PS]


def mismatch_deck(sched, trim, taps, seeds):
    """The gate deck with receiver i on seed i's stb_rx.

    Receiver 0 is whole, judged on its dividers, and sits on the pads as the
    lane's one stb_rx does. The others are stb_rx with the Vernier inputs as
    load and see the pads through ideal voltage copies, so that a deck of
    many seeds loads the pads no more than the lane; what each loses is its
    own kick back onto the pads, which the driver holds low in the park.
    """
    import re
    count = len(seeds)
    if count < 1 or count != len(sched.falls_ps):
        raise ValueError(f"{count} seeds for {len(sched.falls_ps)} receivers")
    body, control, cells = deck(sched, trim, taps, full=[True] + [False] * (count - 1))
    for i, seed in enumerate(seeds):
        pattern = re.compile(rf"^xstb{i}\s+rx_sp rx_sn en{i} stb{i} vdd_stb 0 stb_rx[ \t]*$", re.M)
        if i == 0:
            text = f"xstb{i}  rx_sp rx_sn en{i} stb{i} vdd_stb 0 stb_rx_{seed_tag(seed)}"
        else:
            text = (f"esp{i} rx_sp{i} 0 rx_sp 0 1\nesn{i} rx_sn{i} 0 rx_sn 0 1\n"
                    f"xstb{i}  rx_sp{i} rx_sn{i} en{i} stb{i} vdd_stb 0 stb_rx_{seed_tag(seed)}")
        body, found = pattern.subn(lambda _: text, body)
        if found != 1:
            raise spice.SimError(f"the gate deck has {found} stb_rx lines for receiver {i}, not one")
    last = control.splitlines()[-1]
    if not last.startswith("wrdata "):
        raise spice.SimError("the gate deck's control no longer ends in its wrdata line")
    control += " " + " ".join(f"v(xstb{i}.bp) v(xstb{i}.bn)" for i in range(count))
    return body, control, cells


def simulate_mismatch(corner, seeds, trim, taps, arrival_ps, title="gate_mismatch"):
    """The gate deck of the seeds at both end offsets; returns (wave, schedule, CPU s)."""
    cycles = mismatch_cycles(len(seeds))
    sched = schedule(cycles, MISMATCH_LEAD_CYCLES, arrival_ps)
    sched.full = [True] + [False] * (len(seeds) - 1)
    body, control, cells = mismatch_deck(sched, trim, taps, seeds)
    kit = kitcells.write(corner.workdir, cells)
    seeded = write_seeds(corner, seeds)
    control = control.replace("gate.dat", f"{title}.dat")
    result = spice.run(corner, title, f'.include "{kit}"\n.include "{seeded}"\n' + body, control,
                       levels=LEVELS, timeout=12 * 3600)
    return result.wave(title), sched, result.cpu_s


@dataclass
class SeedVerdict:
    ok: bool
    reason: str
    parked_bp_v: float        # bp, the gate's data input, at the end of the park
    parked_bp_peak_v: float   # bp's highest level in the park
    gated_out_peak_v: float   # stb_rx's output at its highest while en is low


def judge_seed(t, padp, padn, out, en, bp, vdd, cycle, before_cycles=JUDGED_BEFORE,
               after_cycles=PREAMBLE_CYCLES + GATE_DATA_CYCLES):
    """One seed's stb_rx across idle `cycle`, judged as the short check
    judges an end offset: each pad edge of the judged cycles gives one output
    edge and the output makes no other edge and no runt (judge_output). With
    it, the levels of the park: bp (what out follows while en is high) at the
    end of the stretch where both pads are low, its peak there, and out's
    peak while en is low.
    """
    t = np.asarray(t, dtype=float)
    names = ("padp", "padn", "out", "en", "bp")
    traces = [np.asarray(x, dtype=float) for x in (padp, padn, out, en, bp)]
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be one row of two or more samples")
    for name, trace in zip(names, traces):
        if trace.shape != t.shape:
            raise ValueError(f"{name} has {trace.size} samples for {t.size} times")
        if not np.all(np.isfinite(trace)):
            raise ValueError(f"{name} holds NaN or infinite samples")
    padp, padn, out, en, bp = traces
    period = PERIOD_PS * 1e-12
    h = PAD_HYSTERESIS * vdd
    rises, _ = full_edges(t, padp - padn, -h, h, "rise")
    falls, _ = full_edges(t, padp - padn, -h, h, "fall")
    if rises.size < 2:
        raise ValueError("the pads make fewer than two strobe cycles")
    verdict = judge_output(t, rises, falls, out, vdd, period, cycle, before_cycles, after_cycles)
    runs = strobe_runs(rises, period)
    gap = (t > rises[runs == cycle][-1]) & (t < rises[runs == cycle + 1][0])
    parked = gap & (padp < h) & (padn < h)
    if not parked.any():
        raise ValueError(f"the pads never park in idle {cycle}")
    closed = gap & (en < vdd / 2)
    if not closed.any():
        raise ValueError(f"en never goes low in idle {cycle}")
    last = np.flatnonzero(parked)[-1]
    return SeedVerdict(verdict.ok, verdict.reason, float(bp[last]), float(bp[parked].max()),
                       float(out[closed].max()))


def analyse_mismatch(wave, sched, vdd, seeds):
    """Per seed, per end offset: the verdict and the park levels.

    Receiver 0 is judged on its dividers, as the gate sweep judges a cycle,
    and on its output; the others on their outputs, as the short check
    judges the end offsets, which is stricter than the dividers.
    """
    entries = analyse(wave, sched, vdd)
    t = vector(wave, "time")
    padp, padn = vector(wave, "v(rx_sp)"), vector(wave, "v(rx_sn)")
    out = []
    for r, seed in enumerate(seeds):
        row = []
        for k, cycle in enumerate(sched.cycles):
            entry = entries[k][r]
            seen = judge_seed(t, padp, padn, vector(wave, f"v(stb{r})"), vector(wave, f"v(en{r})"),
                              vector(wave, f"v(xstb{r}.bp)"), vdd, k,
                              after_cycles=PREAMBLE_CYCLES + cycle.data_cycles)
            reasons = []
            for reason in (entry["reason"], seen.reason):
                if reason and reason not in reasons:
                    reasons.append(reason)
            row.append({"seed": int(seed), "offset_ps": entry["offset_ps"], "ok": bool(entry["ok"] and seen.ok),
                        "reason": "; ".join(reasons),
                        "judged_on": "dividers and stb_rx output" if r == 0 else "stb_rx output",
                        "shift_div2": entry["shift_div2"], "shift_div4": entry["shift_div4"],
                        "en_fall_offset_ps": entry["en_fall_offset_ps"],
                        "en_rise_offset_ps": entry["en_rise_offset_ps"],
                        "parked_bp_v": seen.parked_bp_v, "parked_bp_peak_v": seen.parked_bp_peak_v,
                        "gated_out_peak_v": seen.gated_out_peak_v})
        out.append(row)
    return out


# ----------------------------------------------------------------------------
# Mismatch: stb_rx's thresholds at the park
# ----------------------------------------------------------------------------
def offset_times():
    """(park fall, park read, ramp up start, ramp down start, stop), ps."""
    park = OFFSET_PARK_PS
    read = park + OFFSET_PARK_HOLD_PS - 10.0
    up = park + OFFSET_PARK_HOLD_PS + OFFSET_STATIC_PS + OFFSET_SETTLE_PS
    down = up + RAMP_PS
    return park, read, up, down, down + RAMP_PS + 50.0


def pad_pwls(vdd):
    """padp and padn sources of the offset run."""
    park, _, up, down, _ = offset_times()
    e = OFFSET_EDGE_PS
    back = park + OFFSET_PARK_HOLD_PS
    apart = up - OFFSET_SETTLE_PS
    half = RAMP_SPAN_V / 2
    padp = [(0.0, 0.0), (apart - e / 2, 0.0), (apart + e / 2, -half), (up, -half), (down, half),
            (down + RAMP_PS, -half)]
    padn = [(0.0, 0.0), (SUPPLY_RAMP_PS, vdd), (park - e / 2, vdd), (park + e / 2, 0.0),
            (back - e / 2, 0.0), (back + e / 2, vdd), (apart - e / 2, vdd), (apart + e / 2, half), (up, half),
            (down, -half), (down + RAMP_PS, half)]
    return tuple("PWL(" + " ".join(f"{t:.3f}p {v:.6f}" for t, v in points) + ")" for points in (padp, padn))


def offset_run_deck(vdd, seeds):
    """stb_rx of every seed with en high on one pair of ideal pads."""
    _, _, _, _, stop = offset_times()
    lines = [f"vdd vdd 0 PWL(0 0 {SUPPLY_RAMP_PS:.0f}p {vdd})",
             f"ven en 0 PWL(0 0 {SUPPLY_RAMP_PS:.0f}p {vdd})",
             f"vpadp padp 0 {pad_pwls(vdd)[0]}",
             f"vpadn padn 0 {pad_pwls(vdd)[1]}"]
    for i, seed in enumerate(seeds):
        lines.append(f"xo{i} padp padn en o{i} vdd 0 stb_rx_{seed_tag(seed)}")
    lines += [f".option method={METHOD} {SOLVER}",
              f".tran {STEP_PS:g}p {stop:.0f}p 0 {STEP_PS:g}p uic"]
    vectors = ["v(padp)", "v(padn)"] + [f"v(o{i}) v(xo{i}.bp)" for i in range(len(seeds))]
    return "\n".join(lines) + "\n", "run\nwrdata stb_rx_offset.dat " + " ".join(vectors)


def ramp_threshold(t, vd, out, vdd, start, stop, direction):
    """Differential input at which out makes its first full edge of
    `direction` between start and stop, while vd ramps up (rise) or down
    (fall), in V.

    A rise is looked for from the low state: -inf where out is already above
    the high level at start, +inf where it makes no rise. A fall is looked
    for from the high state: nan where out is below the low level at start,
    -inf where it makes no fall.
    """
    t, vd, out = (np.asarray(x, dtype=float) for x in (t, vd, out))
    if t.ndim != 1 or t.shape != vd.shape or t.shape != out.shape or t.size < 2:
        raise ValueError("time, input and output must be matching rows of two or more samples")
    if not stop > start:
        raise ValueError(f"window {start} to {stop} is empty")
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise ValueError("fewer than two samples in the ramp window")
    lo, hi = LOW * vdd, HIGH * vdd
    tw, ow = t[inside], out[inside]
    edges, _ = full_edges(tw, ow, lo, hi, direction)
    if direction == "rise":
        if ow[0] >= hi:
            return float("-inf")
        return float(np.interp(edges[0], t, vd)) if edges.size else float("inf")
    if ow[0] <= lo:
        return float("nan")
    return float(np.interp(edges[0], t, vd)) if edges.size else float("-inf")


def inside_ramp(value):
    return bool(np.isfinite(value) and abs(value) < RAMP_SPAN_V)


def offset_results(wave, vdd, seeds):
    """Per seed: thresholds from the low and the high state, their mean,
    and out and bp after the park with the gate open."""
    _, read, up, down, stop = offset_times()
    t = vector(wave, "time")
    vd = vector(wave, "v(padp)") - vector(wave, "v(padn)")
    out = []
    for i, seed in enumerate(seeds):
        o = vector(wave, f"v(o{i})")
        low = ramp_threshold(t, vd, o, vdd, up * 1e-12, down * 1e-12, "rise")
        high = ramp_threshold(t, vd, o, vdd, down * 1e-12, stop * 1e-12, "fall")
        out.append({"seed": int(seed), "threshold_from_low_v": low, "threshold_from_high_v": high,
                    "offset_v": (low + high) / 2 if inside_ramp(low) and inside_ramp(high) else float("nan"),
                    "parked_open_out_v": float(np.interp(read * 1e-12, t, o)),
                    "parked_open_bp_v": float(np.interp(read * 1e-12, t, vector(wave, f"v(xo{i}.bp)")))})
    return out


def offset_run(corner, seeds):
    """The offset run of the seeds at a corner; returns (per seed results, CPU s)."""
    seeded = write_seeds(corner, seeds)
    body, control = offset_run_deck(corner.vdd, seeds)
    result = spice.run(corner, "stb_rx_offset", f'.include "{seeded}"\n' + body, control, timeout=4 * 3600)
    return offset_results(result.wave("stb_rx_offset"), corner.vdd, seeds), result.cpu_s


# ----------------------------------------------------------------------------
# Mismatch: runs, record and summary
# ----------------------------------------------------------------------------
def _run_mismatch_corner(args):
    """Worker: one corner's arrival run, offset run and gate deck, in its folder."""
    corner, seeds, trim = args
    arrival_ps, cpu_arrival = arrival(corner)
    thresholds, cpu_offset = offset_run(corner, seeds)
    taps = string_taps(corner.vdd)
    wave, sched, cpu_gate = simulate_mismatch(corner, seeds, trim, taps, arrival_ps)
    gate = analyse_mismatch(wave, sched, corner.vdd, seeds)
    return {"corner": corner.name, "vdd": corner.vdd, "trim": trim, "arrival_ps": arrival_ps, "seeds": list(seeds),
            "gate": gate, "thresholds": thresholds,
            "cpu_s": {"arrival": cpu_arrival, "offset": cpu_offset, "gate": cpu_gate},
            "wave": str(Path(corner.workdir) / "gate_mismatch.dat")}


def mismatch_sweep(corners_list, seeds, workdir, trims=None, jobs=3):
    """Every corner's runs, one worker a corner, up to jobs at once; corners
    run in WORKDIR_<corner>."""
    from concurrent.futures import ProcessPoolExecutor
    trims = trims or {}
    tasks = []
    for name in corners_list:
        corner = corners.local(name, Path(f"{workdir}_{name}").resolve())
        tasks.append((corner, tuple(seeds), trims[name] if name in trims else trim_of(name)))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_run_mismatch_corner, tasks))


def ramp_mv(value):
    """A threshold for the record, mV: held at the ramp's ends where it lies
    at or beyond them, None where there was no edge to read."""
    value = float(value)
    if np.isnan(value):
        return None
    span = RAMP_SPAN_V * 1e3
    return round(float(np.clip(value * 1e3, -span, span)), 2)


def worst_seed(seeds, passes, parked_peaks):
    """The seed nearest to passing a parked pad: the first seed that failed
    at any offset, else the one whose bp, which out follows while en is
    high, rises highest in the park at any offset. The park's first edge
    undershoots at the pads and moves them apart for a moment, so the peak
    holds more than the settled level does."""
    if not len(seeds) or len(seeds) != len(passes) or len(seeds) != len(parked_peaks):
        raise ValueError("seeds, passes and park levels differ in length")
    failed = [s for s, p in zip(seeds, passes) if not all(p)]
    if failed:
        return int(failed[0])
    peaks = [max(float(x) for x in row) for row in parked_peaks]
    if not np.all(np.isfinite(peaks)):
        raise ValueError("a park level is not finite")
    return int(seeds[int(np.argmax(peaks))])


def mismatch_entry(result, run, source):
    """A corner's record entry from its runs."""
    gate = result["gate"]
    seeds = [int(s) for s in result["seeds"]]
    thresholds = {r["seed"]: r for r in result["thresholds"]}
    lows = [ramp_mv(thresholds[s]["threshold_from_low_v"]) for s in seeds]
    passes = [[bool(e["ok"]) for e in row] for row in gate]
    return {
        "run": run,
        "source": source,
        "trim": int(result["trim"]),
        "gate_code": GATE_CODE,
        "gate_idle_ui": GATE_IDLE_UI,
        "sigma_mv_2fin": SIGMA_2FIN_MV,
        "mismatched": "every device of stb_rx, the gate and its dummy included",
        "seed_rule": "numpy default_rng(seed), one normal draw a device in the netlist's device order",
        "arrival_ps": {k: round(v, 3) for k, v in result["arrival_ps"].items()},
        "offsets_ps": [round(x, 3) for x in MISMATCH_OFFSETS_PS],
        "seeds": seeds,
        "judged_on": [row[0]["judged_on"] for row in gate],
        "pass": passes,
        "reasons": [[e["reason"] for e in row] for row in gate],
        "divider_shift_cycles": {"seed": seeds[0],
                                 "div2": [round(float(e["shift_div2"]), 4) for e in gate[0]],
                                 "div4": [round(float(e["shift_div4"]), 4) for e in gate[0]]},
        "en_fall_offset_ps": [[round(e["en_fall_offset_ps"], 3) for e in row] for row in gate],
        "en_rise_offset_ps": [[round(e["en_rise_offset_ps"], 3) for e in row] for row in gate],
        "parked_bp_v": [[round(e["parked_bp_v"], 4) for e in row] for row in gate],
        "parked_bp_peak_v": [[round(e["parked_bp_peak_v"], 4) for e in row] for row in gate],
        "gated_out_peak_v": [[round(e["gated_out_peak_v"], 4) for e in row] for row in gate],
        "threshold_from_low_mv": lows,
        "threshold_from_high_mv": [ramp_mv(thresholds[s]["threshold_from_high_v"]) for s in seeds],
        "offset_mv": [None if np.isnan(thresholds[s]["offset_v"]) else round(thresholds[s]["offset_v"] * 1e3, 2)
                      for s in seeds],
        "parked_open_out_v": [round(thresholds[s]["parked_open_out_v"], 4) for s in seeds],
        "threshold_note": (f"padp - padn at which stb_rx's output switches, en high, the pads about the parked "
                           f"common mode of 0 V, ramped from -{RAMP_SPAN_V * 1e3:.0f} mV to "
                           f"+{RAMP_SPAN_V * 1e3:.0f} mV and back over {RAMP_PS:.0f} ps each way, after the "
                           f"static word and the park; a threshold at +-{RAMP_SPAN_V * 1e3:.0f} mV lies at or "
                           f"beyond the ramp's end, null has no edge to read, and the offset is the mean of "
                           f"both thresholds where both lie inside the ramp"),
        "wrong_phases": int(sum(not p for row in passes for p in row)),
        "worst_seed": worst_seed(seeds, passes, [[e["parked_bp_peak_v"] for e in row] for row in gate]),
        "cpu_s": {k: round(v, 1) for k, v in result["cpu_s"].items()},
    }


MISMATCH_NOTE = ("generated by python3 -m nairn.blocks.strobe_gate --mismatch-seeds N --record "
                 "(make strobe_gate_mismatch); stb_rx with a threshold draw on every device from fixed "
                 "seeds, the strobe gate at both end offsets of the static word on transistors, judged "
                 "per seed and offset on the dividers (receiver 0) and on stb_rx's output, with stb_rx's "
                 "thresholds at the park, by corner")
MISMATCH_KEYS = ("pass", "reasons", "judged_on", "en_fall_offset_ps", "en_rise_offset_ps", "parked_bp_v",
                 "parked_bp_peak_v", "gated_out_peak_v", "threshold_from_low_mv", "threshold_from_high_mv",
                 "offset_mv", "parked_open_out_v")


def read_mismatch_record(path):
    """{corner: entry} of a mismatch record; a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no strobe-gate mismatch record at {path}")
    try:
        data = json.loads(path.read_text())
        if not str(data["generated"]).startswith("generated by"):
            raise ValueError("it does not say how it was generated")
        found = data["corners"]
        if not isinstance(found, dict) or not found:
            raise TypeError("corners is not a table of one or more corners")
        for name, entry in found.items():
            check_mismatch_entry(name, entry)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as err:
        raise ValueError(f"{path}: not a strobe-gate mismatch record ({err})") from err
    return found


def check_mismatch_entry(name, entry):
    """Raise ValueError or KeyError where a corner's entry is not whole."""
    seeds = entry["seeds"]
    offsets = entry["offsets_ps"]
    if not seeds or not offsets:
        raise ValueError(f"{name} holds no seed or no offset")
    for key in MISMATCH_KEYS:
        if len(entry[key]) != len(seeds):
            raise ValueError(f"{name}.{key} has {len(entry[key])} rows for {len(seeds)} seeds")
    for row in entry["pass"]:
        if len(row) != len(offsets) or any(not isinstance(p, bool) for p in row):
            raise ValueError(f"{name}.pass needs true or false at each of {len(offsets)} offsets")
    if int(entry["wrong_phases"]) != sum(not p for row in entry["pass"] for p in row):
        raise ValueError(f"{name}.wrong_phases does not count the failed seeds and offsets")
    if int(entry["worst_seed"]) not in seeds:
        raise ValueError(f"{name}.worst_seed is not one of its seeds")


def write_mismatch_record(path, entries):
    """Replace the given corners' entries of the record, keep the others."""
    path = Path(path)
    record = read_mismatch_record(path) if path.is_file() else {}
    for name, entry in entries.items():
        check_mismatch_entry(name, entry)
        record[name] = entry
    path.write_text(json.dumps({"generated": MISMATCH_NOTE, "corners": record}, indent=1) + "\n")


def mismatch_summary(entries):
    """Seeds, offsets, corners, runs and wrong phases of record entries,
    with each corner's worst seed and the lowest threshold from low."""
    if not isinstance(entries, dict) or not entries:
        raise ValueError("no corner to summarise")
    out = {"corners": list(entries), "seeds": {}, "offsets_ps": None, "runs": 0, "wrong_phases": 0,
           "failures": [], "worst": {}}
    for name, entry in entries.items():
        try:
            check_mismatch_entry(name, entry)
        except KeyError as err:
            raise ValueError(f"{name} has no {err}") from err
        seeds = entry["seeds"]
        offsets = [float(x) for x in entry["offsets_ps"]]
        if out["offsets_ps"] is None:
            out["offsets_ps"] = offsets
        elif out["offsets_ps"] != offsets:
            raise ValueError(f"{name} ran other offsets than {out['offsets_ps']}")
        out["seeds"][name] = len(seeds)
        out["runs"] += len(seeds) * len(offsets)
        out["wrong_phases"] += int(entry["wrong_phases"])
        for seed, row, reasons in zip(seeds, entry["pass"], entry["reasons"]):
            for offset, ok, reason in zip(offsets, row, reasons):
                if not ok:
                    out["failures"].append((name, int(seed), offset, reason))
        worst = int(entry["worst_seed"])
        k = seeds.index(worst)
        out["worst"][name] = {"seed": worst, "threshold_from_low_mv": entry["threshold_from_low_mv"][k],
                              "offset_mv": entry["offset_mv"][k],
                              "parked_bp_v": max(entry["parked_bp_v"][k]),
                              "parked_bp_peak_v": max(entry["parked_bp_peak_v"][k]),
                              "lowest_threshold_from_low_mv": min(
                                  (x for x in entry["threshold_from_low_mv"] if x is not None), default=None),
                              "gated_out_peak_v": max(max(row) for row in entry["gated_out_peak_v"])}
    return out


def summary_lines(summary):
    lines = [f"strobe gate over mismatch: corners {', '.join(summary['corners'])}; seeds "
             + ", ".join(f"{n} at {c}" for c, n in summary["seeds"].items())
             + "; en offsets " + ", ".join(f"{x:+.3f}" for x in summary["offsets_ps"]) + " ps",
             f"  {summary['runs']} seed and offset runs, {summary['wrong_phases']} wrong phases"]
    for name, seed, offset, reason in summary["failures"]:
        lines.append(f"  {name} seed {seed} en {offset:+.1f} ps: {reason}")
    for name, worst in summary["worst"].items():
        low = worst["threshold_from_low_mv"]
        off = worst["offset_mv"]
        lowest = worst["lowest_threshold_from_low_mv"]
        lines.append(f"  {name}: worst seed {worst['seed']}, bp in the park up to {worst['parked_bp_peak_v']:.3f} V "
                     f"(settled {worst['parked_bp_v']:.3f} V), threshold from low "
                     + ("unread" if low is None else f"{low:+.1f} mV")
                     + ", offset " + ("unread" if off is None else f"{off:+.1f} mV")
                     + "; lowest threshold from low of the corner "
                     + ("unread" if lowest is None else f"{lowest:+.1f} mV")
                     + f", gated output peak {worst['gated_out_peak_v'] * 1e3:.1f} mV")
    return lines


def source_state(root=None):
    """The commit the run was made on, and which of the bench's own inputs
    differ from it in the working tree."""
    import subprocess
    root = Path(__file__).resolve().parents[2] if root is None else Path(root)
    inputs = ["nairn/blocks/strobe_gate.py", "nairn/blocks/slicer.py", "nairn/lane.py", "nairn/spice.py",
              "nairn/corners.py", "nairn/kitcells.py", "nairn/txsource.py", "nairn/measure.py", "cells", "spice"]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *inputs], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "no git state"
    changed = [line[3:] for line in changed if line.strip()]
    return f"commit {commit}" + (f", uncommitted changes in {', '.join(changed)}" if changed else "")


def plot_seed(wave, vdd, path, title, receiver):
    """Pads, en and park, stb_rx's output and bp and bn of one receiver
    around each idle: the -1 UI offset left, +1 UI right."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = vector(wave, "time")
    en = vector(wave, f"v(en{receiver})")
    falls = crossings(t, en, vdd / 2, "fall")
    # the first rise of en is the supply ramp's; each gate opens at the first rise after it closes
    rises = crossings(t, en, vdd / 2, "rise")
    rises = np.array([rises[rises > fall][0] for fall in falls if np.any(rises > fall)])
    if falls.size != len(MISMATCH_OFFSETS_PS) or rises.size != falls.size:
        raise spice.SimError(f"receiver {receiver}'s en closes {falls.size} times and opens {rises.size} times")
    r = receiver
    rows = [(("v(rx_sp)", "padp"), ("v(rx_sn)", "padn")), ((f"v(en{r})", "en"), ("v(park)", "park")),
            ((f"v(stb{r})", "stb_rx out"),), ((f"v(xstb{r}.bp)", "bp"), (f"v(xstb{r}.bn)", "bn"))]
    if f"v(div2{r})" in wave:
        rows.append(((f"v(div2{r})", "div2"), (f"v(div4{r})", "div4")))
    figure, axes = plt.subplots(len(rows), 2, figsize=(13, 2.1 * len(rows) + 1), sharex="col")
    for column, (fall, rise, offset) in enumerate(zip(falls, rises, MISMATCH_OFFSETS_PS)):
        # from the last strobe cycles before idle to the first of the preamble
        chosen = (t >= fall - 0.9e-9) & (t <= rise + 1.1e-9)
        for axis, row in zip(axes[:, column], rows):
            for name, label in row:
                axis.plot(t[chosen] * 1e9, vector(wave, name)[chosen], lw=0.8, label=label)
            axis.set_ylim(-0.15, vdd * 1.2)
            axis.grid(alpha=0.3)
            axis.legend(loc="upper right", fontsize=7)
        axes[0, column].set_title(f"{title}, en {offset:+.1f} ps", fontsize=9)
        axes[-1, column].set_xlabel("ns")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def run_mismatch(args):
    """The mismatch mode of main: runs, record, plots and summary."""
    count = int(args.mismatch_seeds)
    if not 1 <= count <= len(MISMATCH_SEEDS):
        raise ValueError(f"--mismatch-seeds takes 1 to {len(MISMATCH_SEEDS)}")
    seeds = MISMATCH_SEEDS[:count]
    names = [c.strip() for c in args.corners.split(",") if c.strip()] if args.corners else list(MISMATCH_CORNERS)
    trims = {name: args.trim for name in names} if args.trim is not None else None
    started = time.time()
    results = mismatch_sweep(names, seeds, args.workdir, trims=trims, jobs=args.jobs)
    source = source_state()
    entries = {}
    for result in results:
        name = result["corner"]
        entry = mismatch_entry(result, args.run, source)
        entries[name] = entry
        print(f"{name}, trim {entry['trim']}: {entry['wrong_phases']} wrong of {len(seeds)} seeds at "
              f"{len(MISMATCH_OFFSETS_PS)} offsets; CPU s " + ", ".join(f"{k} {v:.0f}" for k, v in entry["cpu_s"].items()))
        for k, seed in enumerate(entry["seeds"]):
            low, high, off = (entry[key][k] for key in ("threshold_from_low_mv", "threshold_from_high_mv", "offset_mv"))
            def text(x):
                return "unread" if x is None else f"{x:+7.1f}"
            print(f"  seed {seed}: threshold from low {text(low)} mV, from high {text(high)} mV, "
                  f"offset {text(off)} mV; gate open in the park: out {entry['parked_open_out_v'][k]:.3f} V; "
                  f"gated: bp in the park " + ", ".join(f"{x:.3f}" for x in entry["parked_bp_v"][k])
                  + " V, out peak " + ", ".join(f"{x * 1e3:.1f}" for x in entry["gated_out_peak_v"][k]) + " mV"
                  + "".join(f"; en {o:+.1f} ps: {reason}" for o, ok, reason in
                            zip(entry["offsets_ps"], entry["pass"][k], entry["reasons"][k]) if not ok))
        # the worst seed's waveforms, in the corner's run folder or the plot folder
        folder = Path(args.plot) if args.plot else Path(f"{args.workdir}_{name}")
        folder.mkdir(parents=True, exist_ok=True)
        worst = entry["worst_seed"]
        path = folder / f"strobe_gate_mismatch_worst_{name}.png"
        plot_seed(spice.read_wave(result["wave"]), result["vdd"], path, f"{name}, seed {worst}",
                  entry["seeds"].index(worst))
        print(f"  plot of seed {worst}: {path}")
    if args.record:
        write_mismatch_record(args.record, entries)
    summary = mismatch_summary(entries)
    for line in summary_lines(summary):
        print(line)
    cpu = sum(sum(e["cpu_s"].values()) for e in entries.values())
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    return 1 if summary["wrong_phases"] else 0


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
    parser.add_argument("--mismatch-seeds", type=int, metavar="N",
                        help="instead, stb_rx over the first N fixed mismatch seeds at both end offsets; "
                        "each corner runs in WORKDIR_<corner>, where its worst seed's plot goes too")
    parser.add_argument("--corners", help="with --mismatch-seeds, corners comma separated, instead of "
                        + ",".join(MISMATCH_CORNERS))
    args = parser.parse_args(argv)

    if args.mismatch_seeds is not None:
        try:
            return run_mismatch(args)
        except (spice.SimError, ValueError) as err:
            print(f"strobe gate over mismatch failed: {err}", file=sys.stderr)
            return 1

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
