# ----------------------------------------------------------------------------
# pda.py : edge responses, pulses and worst-case peak distortion
# ----------------------------------------------------------------------------
# Times are in ps and voltages in mV. A waveform is the level before the
# first edge plus the response of every transition, rising or falling and
# measured after the bits before it, so the driver's unequal and
# voltage-dependent edges are kept (multiple-edge superposition).
import itertools
import math
from dataclasses import dataclass, field

import numpy as np

UI_PS = 1e12 / 12e9
SIDES = ("left", "right")

# DBI-AC: at most four of the byte's nine wires toggle in any UI
BYTE_WIRES = 9
TOGGLE_LIMIT = 4

# cursors listed, first precursor to last postcursor
FIRST_CURSOR = -2
LAST_CURSOR = 8

PHASE_STEP_PS = 0.25


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def number(figures, name):
    if not isinstance(figures, dict):
        raise ModelError("figures must be a dict of name to value")
    if name not in figures:
        raise ModelError(f"figure {name} is missing")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"figure {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"figure {name} is {value}")
    return float(value)


def series(figures, name, minimum=2):
    if not isinstance(figures, dict):
        raise ModelError("figures must be a dict of name to value")
    if name not in figures:
        raise ModelError(f"figure {name} is missing")
    value = figures[name]
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ModelError(f"figure {name} is not a list of numbers")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as err:
        raise ModelError(f"figure {name} holds a value that is not a number") from err
    if array.ndim != 1 or array.size < minimum:
        raise ModelError(f"figure {name} needs at least {minimum} numbers")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"figure {name} holds NaN or infinite values")
    return array


# ----------------------------------------------------------------------------
# Edge responses
# ----------------------------------------------------------------------------
@dataclass
class Edges:
    """Rising and falling responses of one wire at the victim's pad.

    Each is zero before its first sample and holds its last value after the
    end, where it has settled. rise and fall follow a settled line; where
    history_bits exceeds one, histories holds the response after each other
    run of that many earlier bits, keyed (edge, bits oldest first).
    """
    start_ps: float
    step_ps: float
    rise: np.ndarray
    fall: np.ndarray
    history_bits: int = 1
    histories: dict = field(default_factory=dict)

    def response(self, edge, history=None):
        if history is None or history == settled(edge, self.history_bits):
            return self.rise if edge == "rise" else self.fall
        if (edge, history) not in self.histories:
            raise ModelError(f"no {edge} response after bits {history}")
        return self.histories[(edge, history)]

    def at(self, edge, tau_ps, history=None):
        values = self.response(edge, history)
        grid = self.start_ps + self.step_ps * np.arange(values.size)
        return np.interp(tau_ps, grid, values, left=0.0, right=values[-1])

    @property
    def end_ps(self):
        return self.start_ps + self.step_ps * (self.rise.size - 1)


def settled(edge, bits):
    return ("0" if edge == "rise" else "1") * bits


def histories(bits):
    """Every history of a rising and a falling edge other than the settled one."""
    out = []
    for edge in ("rise", "fall"):
        for code in range(2 ** bits):
            history = format(code, f"0{bits}b")
            if history[-1] == ("0" if edge == "rise" else "1") and history != settled(edge, bits):
                out.append((edge, history))
    return out


@dataclass
class Wire:
    edges: Edges
    low_mv: float = 0.0
    high_mv: float = 0.0
    offset_ps: float = 0.0

    def level(self, bit):
        return self.high_mv if bit else self.low_mv


@dataclass
class Channel:
    victim: Wire
    neighbours: dict

    @property
    def threshold_mv(self):
        return (self.victim.low_mv + self.victim.high_mv) / 2

    def wires(self, offsets=None):
        """Victim first, then each neighbour at its offset from the victim."""
        offsets = offsets or {}
        out = [self.victim]
        for side, wire in self.neighbours.items():
            out.append(Wire(wire.edges, 0.0, 0.0, offsets.get(side, 0.0)))
        return out


def edges_from_figures(figures, line):
    start = number(figures, "edge_start_ps")
    step = number(figures, "edge_step_ps")
    if step <= 0:
        raise ModelError(f"edge_step_ps must be positive, not {step}")
    rise = series(figures, f"edge_{line}_rise_mv", 16)
    fall = series(figures, f"edge_{line}_fall_mv", 16)
    if rise.size != fall.size:
        raise ModelError(f"edge_{line}_rise_mv and edge_{line}_fall_mv differ in length")
    prefix = f"edge_{line}_"
    depth = "edge_history_bits" if line == "victim" else "edge_neighbour_history_bits"
    named = sorted(name for name in figures if name.startswith(prefix) and "_h" in name[len(prefix):])
    if depth not in figures:
        if named:
            raise ModelError(f"{named[0]} is given without {depth}")
        return Edges(start, step, rise, fall)

    bits = number(figures, depth)
    if bits != int(bits) or not 1 <= bits <= 4:
        raise ModelError(f"{depth} must be a whole number from 1 to 4, not {bits}")
    bits = int(bits)
    found = {}
    for edge, history in histories(bits):
        name = f"edge_{line}_{edge}_h{history}_mv"
        found[(edge, history)] = series(figures, name, 16)
        if found[(edge, history)].size != rise.size:
            raise ModelError(f"{name} differs in length from edge_{line}_rise_mv")
    return Edges(start, step, rise, fall, bits, found)


def channel_from_figures(figures):
    victim = edges_from_figures(figures, "victim")
    low, high = number(figures, "edge_low_mv"), number(figures, "edge_high_mv")
    if high <= low:
        raise ModelError(f"the victim's high level {high} mV is not above its low {low} mV")
    swing = high - low
    if victim.rise[-1] < 0.5 * swing or victim.fall[-1] > -0.5 * swing:
        raise ModelError("the victim's responses do not settle toward its levels; rise and fall swapped?")
    neighbours = {side: Wire(edges_from_figures(figures, side)) for side in SIDES}
    return Channel(Wire(victim, low, high), neighbours)


# ----------------------------------------------------------------------------
# Pulses and cursors
# ----------------------------------------------------------------------------
def pulse(edges, tau_ps, ui_ps=UI_PS):
    """One bit high on a low line: its rising edge, then its falling edge."""
    after_one = "0" * (edges.history_bits - 1) + "1"
    return edges.at("rise", tau_ps) + edges.at("fall", np.asarray(tau_ps) - ui_ps, after_one)


def pulse_peak_ps(edges, ui_ps=UI_PS, step_ps=PHASE_STEP_PS):
    tau = np.arange(edges.start_ps, edges.end_ps, step_ps)
    return float(tau[np.argmax(pulse(edges, tau, ui_ps))])


def cursors(edges, phase_ps, ui_ps=UI_PS, first=FIRST_CURSOR, last=LAST_CURSOR):
    """Pulse samples at the sampling phase and whole UIs either side."""
    return {k: float(pulse(edges, phase_ps + k * ui_ps, ui_ps)) for k in range(first, last + 1)}


# ----------------------------------------------------------------------------
# Superposition
# ----------------------------------------------------------------------------
def superpose(wire, bits, tau_ps, ui_ps=UI_PS, initial=0):
    """Wire's contribution at tau_ps for bit k starting at k UI + offset.

    Each edge takes the response of the bits before it, the line settled at
    the initial bit before bit 0.
    """
    tau_ps = np.asarray(tau_ps, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be a row of 0 and 1")
    depth = wire.edges.history_bits
    padded = "".join(str(b) for b in [initial] * depth + bits.tolist())
    total = np.full(tau_ps.shape, wire.level(initial), dtype=float)
    for k, bit in enumerate(bits):
        history = padded[k:k + depth]
        if str(bit) != history[-1]:
            edge = "rise" if bit else "fall"
            total += wire.edges.at(edge, tau_ps - k * ui_ps - wire.offset_ps, history)
    return total


# ----------------------------------------------------------------------------
# Toggle limit
# ----------------------------------------------------------------------------
def dbi_ac(words):
    """Nine-wire pattern (eight DQ, then DBI) of 8-bit words under DBI-AC.

    Each word goes plain with DBI low or inverted with DBI high, whichever
    toggles fewer of the nine wires. The two choices toggle nine wires
    between them, so the one sent toggles at most four. All wires start low.
    """
    words = np.asarray(words, dtype=int)
    if words.ndim != 2 or words.shape[1] != 8 or not np.all((words == 0) | (words == 1)):
        raise ModelError("words must be rows of eight 0 or 1 bits")
    wires = np.zeros(BYTE_WIRES, dtype=int)
    out = []
    for word in words:
        plain = np.append(word, 0)
        wires = plain if np.sum(plain != wires) <= TOGGLE_LIMIT else np.append(1 - word, 1)
        out.append(wires.copy())
    return np.array(out)


def toggles_per_ui(pattern, initial=None):
    """Wires that toggle into each UI of a UIs-by-wires pattern."""
    pattern = np.asarray(pattern, dtype=int)
    if pattern.ndim != 2 or not np.all((pattern == 0) | (pattern == 1)):
        raise ModelError("a pattern is rows of 0 and 1, one row a UI")
    before = np.zeros(pattern.shape[1], dtype=int) if initial is None else np.asarray(initial, dtype=int)
    previous = np.vstack([before, pattern[:-1]])
    return np.sum(pattern != previous, axis=1)


def check_toggles(pattern, limit=TOGGLE_LIMIT, initial=None):
    counts = toggles_per_ui(pattern, initial)
    if np.any(counts > limit):
        ui = int(np.argmax(counts > limit))
        raise ModelError(f"{counts[ui]} wires toggle in UI {ui}, more than {limit}")
    return counts


# ----------------------------------------------------------------------------
# Worst case by dynamic programming
# ----------------------------------------------------------------------------
def cursor_range(wires, tau_ps, ui_ps):
    """Bits whose edges reach any phase in tau_ps; older ones have settled."""
    start = min(w.edges.start_ps + w.offset_ps for w in wires)
    end = max(w.edges.end_ps + w.offset_ps for w in wires)
    first = int(math.floor((np.min(tau_ps) - end) / ui_ps))
    last = int(math.ceil((np.max(tau_ps) - start) / ui_ps))
    return first, last


def trellis(wires):
    """States and their predecessors for a search over every wire's history.

    A state holds each wire's last history_bits bits, oldest first. Returns
    the states, for each state the indices of its predecessors, the toggles
    into it from each, and for each wire the response key of each step.
    """
    depths = [w.edges.history_bits for w in wires]
    states = list(itertools.product(*[itertools.product((0, 1), repeat=d) for d in depths]))
    index = {state: i for i, state in enumerate(states)}
    oldest = list(itertools.product((0, 1), repeat=len(wires)))
    previous = np.zeros((len(states), len(oldest)), dtype=int)
    toggles = np.zeros(previous.shape, dtype=int)
    keys = [np.full(previous.shape, -1, dtype=int) for _ in wires]
    names = [[] for _ in wires]
    for i, state in enumerate(states):
        for j, first in enumerate(oldest):
            before = tuple((bit,) + bits[:-1] for bit, bits in zip(first, state))
            previous[i, j] = index[before]
            for w, (old, new) in enumerate(zip(before, state)):
                if old[-1] == new[-1]:
                    continue
                toggles[i, j] += 1
                key = ("rise" if new[-1] else "fall", "".join(map(str, old)))
                if key not in names[w]:
                    names[w].append(key)
                keys[w][i, j] = names[w].index(key)
    return states, previous, toggles, keys, names


def worst_level(wires, tau_ps, cursor_bit, ui_ps=UI_PS, limit=TOGGLE_LIMIT, kind=None):
    """Lowest (cursor_bit 1) or highest (cursor_bit 0) sum of the wires at each phase.

    wires[0] carries bit 0 = cursor_bit, or any bit where cursor_bit is None
    and kind ("low" or "high") says which extreme. Every other bit of every
    wire is free, as long as at most `limit` of the wires toggle into any
    UI. The state is each wire's history, so the search is exact.
    """
    if cursor_bit not in (0, 1, None):
        raise ModelError(f"cursor bit must be 0, 1 or None, not {cursor_bit!r}")
    kind = kind or ("low" if cursor_bit == 1 else "high" if cursor_bit == 0 else None)
    if kind not in ("low", "high"):
        raise ModelError(f"kind must be 'low' or 'high', not {kind!r}")
    tau_ps = np.atleast_1d(np.asarray(tau_ps, dtype=float))
    sign = 1.0 if kind == "low" else -1.0
    states, previous, toggles, keys, names = trellis(wires)
    blocked = toggles > limit

    # every wire settled at either level before the first bit
    start = np.full(len(states), np.inf)
    for i, state in enumerate(states):
        if all(len(set(bits)) == 1 for bits in state):
            start[i] = sign * sum(w.level(bits[-1]) for w, bits in zip(wires, state))
    cursor_ok = np.array([cursor_bit is None or state[0][-1] == cursor_bit for state in states])

    # minimise sign * level: the worst one is lowest, the worst zero highest
    cost = np.tile(start, (tau_ps.size, 1))
    first, last = cursor_range(wires, tau_ps, ui_ps)
    for k in range(first, last + 1):
        step = np.zeros((tau_ps.size,) + previous.shape)
        for wire, key, name in zip(wires, keys, names):
            shifted = tau_ps - k * ui_ps - wire.offset_ps
            values = np.column_stack([wire.edges.at(edge, shifted, history) for edge, history in name]
                                     + [np.zeros(tau_ps.size)])
            step += values[:, key]
        total = cost[:, previous] + sign * step
        total[:, blocked] = np.inf
        cost = total.min(axis=2)
        if k == 0:
            cost[:, ~cursor_ok] = np.inf
    return sign * cost.min(axis=1)


def worst_aligned(wire, ui_ps=UI_PS, step_ps=PHASE_STEP_PS):
    """Most negative and most positive sum of one aggressor at any phase.

    An aggressor alone is periodic in one UI, so the worst over its
    alignment is the worst over phase.
    """
    tau = wire.edges.start_ps + np.arange(0.0, ui_ps, step_ps)
    alone = [Wire(wire.edges)]
    low = worst_level_free(alone, tau, "low", ui_ps)
    high = worst_level_free(alone, tau, "high", ui_ps)
    return float(low.min()), float(high.max()), float(tau[np.argmin(low)]), float(tau[np.argmax(high)])


def worst_level_free(wires, tau_ps, kind, ui_ps=UI_PS, limit=TOGGLE_LIMIT):
    """Lowest or highest sum with no cursor bit fixed."""
    return worst_level(wires, tau_ps, None, ui_ps, limit, kind)


# ----------------------------------------------------------------------------
# Worst-case eye
# ----------------------------------------------------------------------------
@dataclass
class WorstEye:
    ui_ps: float
    phase_ps: np.ndarray     # after the nominal bit start at the driver
    one_mv: np.ndarray       # lowest one at each phase
    zero_mv: np.ndarray      # highest zero at each phase
    threshold_mv: float
    height_mv: float         # largest opening
    best_ps: float
    width_ps: float          # at the threshold, 0 when closed
    centre_ps: float         # middle of the opening at the threshold
    centre_height_mv: float  # opening at the centre
    crosstalk_low_mv: dict   # worst-aligned push down by each neighbour
    crosstalk_high_mv: dict  # and push up
    crosstalk_phase_ps: dict

    @property
    def width_ui(self):
        return self.width_ps / self.ui_ps


def worst_eye(channel, ui_ps=UI_PS, limit=TOGGLE_LIMIT, aligned=False, step_ps=PHASE_STEP_PS):
    """Worst-case eye of the victim with both neighbours.

    With aligned=False each neighbour takes its worst alignment to the
    victim, which is the default for a peak-distortion budget. Under the
    byte's toggle limit the wires are searched together; where the limit
    cannot bind on the wires modelled, each neighbour is searched alone.
    """
    victim = channel.victim
    peak = pulse_peak_ps(victim.edges, ui_ps, step_ps)
    tau = np.arange(peak - ui_ps, peak + ui_ps, step_ps)
    wires = channel.wires()
    low, high, phases = {}, {}, {}

    if aligned:
        one = worst_level(wires, tau, 1, ui_ps, limit)
        zero = worst_level(wires, tau, 0, ui_ps, limit)
    elif limit >= len(wires):
        one = worst_level([victim], tau, 1, ui_ps, limit)
        zero = worst_level([victim], tau, 0, ui_ps, limit)
        for side, wire in channel.neighbours.items():
            low[side], high[side], phases[side], _ = worst_aligned(wire, ui_ps)
            one = one + low[side]
            zero = zero + high[side]
    else:
        one, zero = aligned_search(channel, tau, ui_ps, limit)

    opening = one - zero
    best = int(np.argmax(opening))
    threshold = (one[best] + zero[best]) / 2
    width, centre = width_at(tau, one, zero, threshold, best)
    centre_height = float(np.interp(centre, tau, opening))
    return WorstEye(ui_ps, tau, one, zero, float(threshold), float(opening[best]), float(tau[best]),
                    width, centre, centre_height, low, high, phases)


def aligned_search(channel, tau, ui_ps, limit, steps=12):
    """Joint search over both neighbours' alignments on a coarse grid."""
    one = np.full(tau.size, np.inf)
    zero = np.full(tau.size, -np.inf)
    grid = np.arange(steps) * ui_ps / steps
    for left in grid:
        for right in grid:
            wires = channel.wires({"left": left, "right": right})
            one = np.minimum(one, worst_level(wires, tau, 1, ui_ps, limit))
            zero = np.maximum(zero, worst_level(wires, tau, 0, ui_ps, limit))
    return one, zero


def width_at(tau, one, zero, threshold, best):
    """Width and middle of the open run at the threshold that holds index best."""
    margin = np.minimum(one - threshold, threshold - zero)
    if margin[best] <= 0:
        return 0.0, float(tau[best])
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < tau.size - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == tau.size - 1:
        raise ModelError("the worst-case eye is open across the whole phase span")
    step = tau[1] - tau[0]
    start = tau[left] - margin[left] / (margin[left] - margin[left - 1]) * step
    end = tau[right] + margin[right] / (margin[right] - margin[right + 1]) * step
    return float(end - start), float((start + end) / 2)
