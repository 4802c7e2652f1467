# ----------------------------------------------------------------------------
# edges.py : edge responses of the victim and its neighbours
# ----------------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kitcells, spice, txsource
from ..lane import pads_and_channel
from ..measure import crossings

UI_PS = 1e12 / 12e9
SUPPLY_RAMP_PS = 50.0
T0_PS = 100.0

# One measured edge a segment, each from every line settled. A victim edge
# is measured after each history of HISTORY_BITS bits, because the driver's
# resistance depends on the pad voltage and an edge launched before the last
# one has settled does not add to it. Two bits cut the rms error of the
# superposed PRBS7 waveform at ss_hot from 33 to 19 mV against a transistor
# run of the same lines; a third gained about 2 mV for two thirds more CPU.
FIRST_BIT = 4
HISTORY_BITS = 2
NEIGHBOUR_BITS = 1
RESPONSE_UI = 6
NODES = {"victim": "tx_dq", "left": "tx_nl", "right": "tx_nr"}
NEIGHBOURS = ("left", "right")

# strobe toggles from bit 2, read once its own history has settled
STROBE_FIRST_BIT = 2
STROBE_TOGGLES = 12
STROBE_READ_FROM = 6

# responses from half a UI before the nominal bit start at the driver output
START_PS = -40.0
STEP_PS = 1.0
PRE_LEVEL_PS = (-40.0, -30.0)

# A response still moving by more than this over its last UI is not settled,
# and superposition of it would carry the error into every later bit.
SETTLE_MV = 3.0

LEVELS = ("channel1", "channel3")


# ----------------------------------------------------------------------------
# Segment plan
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Segment:
    line: str
    edge: str
    history: str     # the line's bits before the edge, oldest first
    first_bit: int
    edge_bit: int
    repeat: bool = False


def settled(edge, bits=HISTORY_BITS):
    return ("0" if edge == "rise" else "1") * bits


def transitions(history, edge):
    """(edge, history, offset) of every earlier transition in a segment.

    The segment starts settled at history[0]; offset counts UIs back from
    the measured edge.
    """
    bits = history + ("1" if edge == "rise" else "0")
    count = len(history)
    out = []
    for i in range(1, count):
        if bits[i] != bits[i - 1]:
            before = bits[0] * (count - i) + bits[:i]
            out.append(("rise" if bits[i] == "1" else "fall", before, count - i))
    return out


def plan(history_bits=HISTORY_BITS, neighbour_bits=NEIGHBOUR_BITS):
    """Segments and each line's bits.

    On each line, histories with fewer transitions go first, since each
    later one is measured less the earlier responses in its segment. A
    segment starts where the last one ended, and a repeat of a settled edge
    is put in where no ready history starts at that level. The neighbours
    switch while the victim is held high, the weaker hold at the slow
    corners.
    """
    bits = {line: [0] * FIRST_BIT for line in NODES}
    segments, done = [], set()

    def add(line, edge, history, pattern, offset, repeat=False):
        first = len(bits["victim"])
        for name in NODES:
            hold = bits[name][-1]
            bits[name] += pattern if name == line else [hold] * len(pattern)
        segments.append(Segment(line, edge, history, first, first + offset, repeat))

    def measure_edge(line, edge, history, wanted):
        # bits equal to the settled level before the segment are left out
        new = 1 if edge == "rise" else 0
        skip = next((i for i, bit in enumerate(history) if bit != history[0]), len(history))
        pattern = [int(b) for b in history[skip:]] + [new] * RESPONSE_UI
        add(line, edge, history, pattern, len(history) - skip, repeat=(line, edge, history) in done)
        done.add((line, edge, history))
        if (edge, history) in wanted:
            wanted.remove((edge, history))
        return str(new)

    def schedule(line, count, level, when_high=None):
        wanted = [(edge, format(code, f"0{count}b")) for edge in ("rise", "fall") for code in range(2 ** count)]
        wanted = [(edge, h) for edge, h in wanted if h[-1] == ("0" if edge == "rise" else "1")]
        wanted.sort(key=lambda item: len(transitions(item[1], item[0])))
        while wanted:
            ready = [item for item in wanted
                     if all((line, e, h) in done for e, h, _ in transitions(item[1], item[0]))]
            if not ready:
                raise RuntimeError(f"no {line} history can be measured from those done")
            chained = [item for item in ready if item[1][0] == level]
            if chained:
                level = measure_edge(line, *chained[0], wanted)
            else:
                edge = "rise" if level == "0" else "fall"
                level = measure_edge(line, edge, settled(edge, count), wanted)
            if level == "1" and when_high:
                when_high()
                when_high = None
        return level, when_high

    def neighbours():
        for line in NEIGHBOURS:
            schedule(line, neighbour_bits, "0")

    level, pending = schedule("victim", history_bits, "0", neighbours)
    if pending:
        if level == "0":
            measure_edge("victim", "rise", settled("rise", history_bits), [])
        pending()
    for line in NODES:
        bits[line] += [bits[line][-1]]
    return segments, bits


def strobe_bits(count):
    bits = [0] * count
    for k in range(STROBE_FIRST_BIT, STROBE_FIRST_BIT + STROBE_TOGGLES):
        bits[k] = (k - STROBE_FIRST_BIT + 1) % 2
    return bits


def stop_ps(segments):
    return bit_start(segments[-1].edge_bit) + (RESPONSE_UI - 0.5) * UI_PS


def deck(history_bits=HISTORY_BITS, neighbour_bits=NEIGHBOUR_BITS):
    segments, bits = plan(history_bits, neighbour_bits)
    count = len(bits["victim"])
    sources, cells = [], []
    for line, node in NODES.items():
        text, more = txsource.neighbour(bits[line], node, T0_PS, vdd="vdd_tx", prefix=line)
        sources.append(text)
        cells += more
    strobe = strobe_bits(count)
    for leg, bits in (("sp", strobe), ("sn", [1 - b for b in strobe])):
        text, more = txsource.neighbour(bits, f"tx_{leg}", T0_PS, vdd="vdd_tx", prefix=leg)
        sources.append(text)
        cells += more
    sources = "\n".join(sources)

    body = f"""
* supplies: transmitters with their bench buffers, receiver loads
* The run starts from zero with the supplies ramping, because the latches
* give the operating point no unique solution.
vtx  vdd_tx 0 PWL(0 0 {SUPPLY_RAMP_PS:g}p {{vdd}})
vrx  vdd_rx 0 PWL(0 0 {SUPPLY_RAMP_PS:g}p {{vdd}})

* victim, neighbours and strobe legs, each tx_predrv and tx_drv
{sources}

* pads and channels, 150 fF of pad and ESD capacitance at each end
{pads_and_channel()}

* reference at mid-swing, through 1 kohm and 100 fF as from a filtered DAC tap
vref_src vref_src 0 PWL(0 0 {SUPPLY_RAMP_PS:g}p '{{vdd}}/2')
rref     vref_src vref 1k
cref     vref     0    100f

* Receiver gate loads on rx_dq, as lane_rx places them. One slicer is held
* evaluating and the other precharged, as clk_e and clk_o are at any instant,
* so their gates load the pad as in the lane without kickback. Their clocks
* come through 1 kohm, as static inputs from a logic gate.
vck_e ck_e_src 0 PWL(0 0 {SUPPLY_RAMP_PS:g}p {{vdd}})
rck_e ck_e_src ck_e 1k
vck_o ck_o_src 0 0
rck_o ck_o_src ck_o 1k
xsae rx_dq vref ck_e sep sen vdd_rx 0 strongarm
xsao rx_dq vref ck_o sop son vdd_rx 0 strongarm
xedge rx_dq vref edge vdd_rx 0 dq_edge_rx

* gear: trapezoidal ringing at ss_cold cost 8 times the CPU
.option method=gear
.tran 1p {stop_ps(segments):.0f}p 0 1p uic
"""
    control = "run\nwrdata edges.dat v(rx_dq) v(rx_nl) v(rx_nr) v(rx_sp) v(rx_sn) v(tx_dq) v(edge)"
    return body, control, sorted(set(cells)), segments


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------
def bit_start(k):
    """Nominal start of bit k at the driver outputs, in ps."""
    return T0_PS + k * UI_PS


def response_grid():
    count = int(round(((RESPONSE_UI - 0.5) * UI_PS - START_PS) / STEP_PS))
    return START_PS + STEP_PS * np.arange(count)


def response_at(response, tau_ps):
    """A response on its grid: zero before, settled after."""
    return np.interp(tau_ps, response_grid(), response, left=0.0, right=response[-1])


def responses(t_ps, v_mv, segments):
    """Each segment's measured edge at the victim's pad.

    The level before the segment and the responses of the segment's earlier
    victim edges are taken off. Returns {(line, edge, history): (level,
    response)} and the largest difference of a repeated edge.
    """
    grid = response_grid()
    if t_ps[0] > bit_start(segments[0].first_bit) + START_PS or \
            t_ps[-1] < bit_start(segments[-1].edge_bit) + grid[-1]:
        raise spice.SimError("the run does not cover every edge segment")
    out, repeat_error = {}, 0.0
    for segment in segments:
        start = bit_start(segment.first_bit)
        pre = (t_ps >= start + PRE_LEVEL_PS[0]) & (t_ps <= start + PRE_LEVEL_PS[1])
        if not np.any(pre):
            raise spice.SimError(f"no samples before the {segment.line} {segment.edge} segment")
        level = float(np.mean(v_mv[pre]))
        wave = np.interp(bit_start(segment.edge_bit) + grid, t_ps, v_mv) - level
        for edge, history, back in transitions(segment.history, segment.edge):
            wave -= response_at(out[(segment.line, edge, history)][1], grid + back * UI_PS)
        last_ui = grid > grid[-1] - UI_PS
        if np.ptp(wave[last_ui]) > SETTLE_MV:
            raise spice.SimError(f"{segment.line} {segment.edge} response after {segment.history or 'rest'} "
                                 f"still moves {np.ptp(wave[last_ui]):.1f} mV in its last UI")
        key = (segment.line, segment.edge, segment.history)
        if segment.repeat:
            repeat_error = max(repeat_error, float(np.max(np.abs(wave - out[key][1]))))
            continue
        out[key] = (level, wave)
    return out, repeat_error


def strobe_arrival(t_ps, p_mv, n_mv):
    """Differential crossings of the toggling strobe, after its bit starts.

    Each is looked for within half a UI of its bit start, since a fast
    corner crosses before the nominal start.
    """
    pad = p_mv - n_mv
    found = {}
    for edge in ("rise", "fall"):
        times = crossings(t_ps, pad, 0.0, edge)
        delays = []
        for k in range(STROBE_FIRST_BIT + STROBE_READ_FROM, STROBE_FIRST_BIT + STROBE_TOGGLES):
            rising = (k - STROBE_FIRST_BIT) % 2 == 0
            if rising != (edge == "rise"):
                continue
            near = times[np.abs(times - bit_start(k)) < UI_PS / 2]
            if near.size != 1:
                raise spice.SimError(f"strobe bit {k}: {near.size} {edge} crossings in its UI")
            delays.append(near[0] - bit_start(k))
        if not delays:
            raise spice.SimError(f"no settled strobe {edge} edge")
        found[edge] = float(np.mean(delays))
    return found


def response_name(line, edge, history):
    if history == settled(edge, len(history)):
        return f"edge_{line}_{edge}_mv"
    return f"edge_{line}_{edge}_h{history}_mv"


def measure_wave(wave, segments, vdd):
    t_ps = wave["time"] * 1e12
    found, repeat_error = responses(t_ps, wave["v(rx_dq)"] * 1e3, segments)
    bits = len(segments[0].history)
    neighbour_bits = len(next(s.history for s in segments if s.line != "victim"))
    low, rise = found[("victim", "rise", settled("rise", bits))]
    high, fall = found[("victim", "fall", settled("fall", bits))]
    swing = vdd * 1e3
    if not (0.8 * swing < high - low < 1.1 * swing):
        raise spice.SimError(f"victim levels {low:.0f} and {high:.0f} mV do not span the supply")

    figures = {
        "edge_start_ps": START_PS,
        "edge_step_ps": STEP_PS,
        "edge_history_bits": float(bits),
        "edge_neighbour_history_bits": float(neighbour_bits),
        "edge_low_mv": low,
        "edge_high_mv": high,
        "edge_repeat_error_mv": repeat_error,
    }
    for (line, edge, history), (_, response) in found.items():
        figures[response_name(line, edge, history)] = [float(x) for x in response]
        if line != "victim":
            figures[f"edge_{line}_{edge}_peak_mv"] = float(response[np.argmax(np.abs(response))])

    # isolated data edges at the middle of the swing
    grid = response_grid()
    middle = (high - low) / 2
    for edge, response in (("rise", rise), ("fall", fall)):
        times = crossings(grid, response, middle if edge == "rise" else -middle, edge)
        if times.size != 1:
            raise spice.SimError(f"the victim's {edge} edge crosses mid-swing {times.size} times")
        figures[f"edge_victim_{edge}_arrival_ps"] = float(times[0])

    strobe = strobe_arrival(t_ps, wave["v(rx_sp)"] * 1e3, wave["v(rx_sn)"] * 1e3)
    figures["strobe_rise_arrival_ps"] = strobe["rise"]
    figures["strobe_fall_arrival_ps"] = strobe["fall"]
    return figures


def measure(corner):
    """Edge responses at the victim's receiver pad, and the strobe's arrival.

    strobe_skew_ps is the strobe's mean pad crossing less the mean PRBS7 data
    crossing of the lane's patterns, both from the same launch. The data
    crossings come from superposing the measured edge responses.
    """
    from ..model import eye

    body, control, cells, segments = deck()
    kit = kitcells.write(corner.workdir, cells)
    result = spice.run(corner, "edges", f'.include "{kit}"\n' + body, control, levels=LEVELS)
    figures = measure_wave(result.wave("edges"), segments, corner.vdd)

    crossing = eye.lane_eye(figures).mean_crossing_ps
    strobe = (figures["strobe_rise_arrival_ps"] + figures["strobe_fall_arrival_ps"]) / 2
    figures["strobe_skew_ps"] = float(eye.wrap(strobe - crossing))
    figures["edges_cpu_s"] = result.cpu_s
    Path(corner.workdir, "edges.json").write_text(json.dumps(figures))
    return figures
