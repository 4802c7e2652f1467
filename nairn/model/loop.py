# ----------------------------------------------------------------------------
# loop.py : strobe loop answers to the logic, word by word
# ----------------------------------------------------------------------------
import bisect
import math
import random
from dataclasses import fields

import numpy as np

from .params import CODES, TRIMS, ModelParams, ParamError, load, side_curve

WORD_BITS = 16

# A word is read from the four-entry FIFO this many word clocks after the
# word of its strobe edges: it is written once the demux and the 8:16 stage
# have taken the next word's edges, and read on the core side two words
# later, so a sample taken a few UI late still finds its bit already sent.
LATENCY_WORDS = 3
FIFO_ENTRIES = 4

# strobe transmitter states of a word
STROBE_MODES = ("toggle", "static", "park")

# Blends between two sets are cached in this many steps.
BLEND_STEPS = 64

EYE_GRID_PS = 0.25

# Each line's DAC is double-buffered: a new code is written into the idle
# tap tree and the mux swaps to it a word clock later, so the code a step
# gives reaches the line at a word-clock edge. The logic's constraints hold
# the mux's sel within this time after the edge (flow/lane_logic.sdc), and
# the line then takes line_lag_ps to come within 0.2 ps of the new code's
# delay (the blocks bench's code step). An edge that enters the line before
# both have passed takes the old code's delay.
SEL_LATE_PS = 350.0


# ----------------------------------------------------------------------------
# Parameter checks and blends
# ----------------------------------------------------------------------------
def checked(params):
    if not isinstance(params, ModelParams):
        raise ParamError(f"a loop model needs ModelParams, not {type(params).__name__}")
    if params.pd_sample_b_ps - params.pd_sample_a_ps >= params.ui_ps:
        raise ParamError("the detector's UP window is not shorter than one UI")
    for name in ("vernier_curves_ps", "vernier_fall_curves_ps"):
        curves = getattr(params, name)
        if len(curves) != TRIMS or any(len(c) != CODES for c in curves):
            raise ParamError(f"{name} needs {TRIMS} trims of {CODES} codes")
    if len(params.vref_mv) != CODES:
        raise ParamError(f"vref_mv needs {CODES} codes")
    if not params.data_crossings_ps:
        raise ParamError("data_crossings_ps is empty")
    lag = params.line_lag_ps
    if isinstance(lag, bool) or not isinstance(lag, (int, float)) or not math.isfinite(lag) or lag < 0:
        raise ParamError(f"line_lag_ps is not a time of 0 or more: {lag!r}")
    # the model carries a swap's settling within the word of the swap only
    if SEL_LATE_PS + lag >= WORD_BITS * params.ui_ps:
        raise ParamError(f"a line lag of {lag:.0f} ps after sel at {SEL_LATE_PS:.0f} ps outlasts a word")
    return params


def blend(first, second, fraction):
    """Set a fraction of the way from first to second, on first's eye grid."""
    if fraction <= 0.0:
        return first
    if fraction >= 1.0:
        return second
    if abs(first.ui_ps - second.ui_ps) > 1e-9:
        raise ParamError("a move between sets of different UI")

    def mix(a, b):
        return (1.0 - fraction) * a + fraction * b

    phase = np.asarray(first.eye_phase_ps)
    top = np.interp(phase, second.eye_phase_ps, second.eye_top_mv, period=second.ui_ps)
    bottom = np.interp(phase, second.eye_phase_ps, second.eye_bottom_mv, period=second.ui_ps)
    if len(first.data_crossings_ps) == len(second.data_crossings_ps):
        crossings = [mix(a, b) for a, b in zip(first.data_crossings_ps, second.data_crossings_ps)]
    else:
        crossings = list(first.data_crossings_ps if fraction < 0.5 else second.data_crossings_ps)
    values = {}
    for field in fields(ModelParams):
        a, b = getattr(first, field.name), getattr(second, field.name)
        if isinstance(a, float):
            values[field.name] = mix(a, b)
        else:
            values[field.name] = a
    for name in ("vernier_curves_ps", "vernier_fall_curves_ps"):
        values[name] = [[mix(a, b) for a, b in zip(ca, cb)]
                        for ca, cb in zip(getattr(first, name), getattr(second, name))]
    values["strobe_s_fixed_ps"] = {k: mix(first.strobe_s_fixed_ps[k], second.strobe_s_fixed_ps[k])
                                   for k in ("even", "odd")}
    values["data_crossings_ps"] = crossings
    values["eye_top_mv"] = [mix(a, b) for a, b in zip(first.eye_top_mv, top)]
    values["eye_bottom_mv"] = [mix(a, b) for a, b in zip(first.eye_bottom_mv, bottom)]
    values["vref_mv"] = [mix(a, b) for a, b in zip(first.vref_mv, second.vref_mv)]
    values["generator"] = f"blend {fraction:.3f} of {first.corner} to {second.corner}"
    return ModelParams(**values)


# ----------------------------------------------------------------------------
# Eye and sampling phases
# ----------------------------------------------------------------------------
def eye_opening(params, vref_code):
    """(start, end) phase of the widest opening at the VREF code, or None."""
    ui = params.ui_ps
    grid = np.arange(0.0, ui, EYE_GRID_PS)
    top = np.interp(grid, params.eye_phase_ps, params.eye_top_mv, period=ui)
    bottom = np.interp(grid, params.eye_phase_ps, params.eye_bottom_mv, period=ui)
    vref = params.vref_mv[vref_code]
    open_ = (bottom < vref) & (vref < top)
    if not open_.any():
        return None
    if open_.all():
        return 0.0, ui

    # widest run, wrapped in one UI
    start = int(np.argmin(open_))
    rolled = np.concatenate(([False], np.roll(open_, -start), [False])).astype(np.int8)
    edges = np.diff(rolled)
    starts, ends = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    widest = int(np.argmax(ends - starts))
    first = ((starts[widest] + start) % len(grid)) * EYE_GRID_PS
    return first, first + (ends[widest] - starts[widest] - 1) * EYE_GRID_PS


def wrapped(value, ui):
    """value folded into (-ui/2, ui/2]."""
    folded = math.fmod(value, ui)
    if folded > ui / 2:
        folded -= ui
    elif folded <= -ui / 2:
        folded += ui
    return folded


def strobe_delay(params, skew_ps, trim, code, side):
    """Strobe pad mean crossing to a slicer's sampling instant."""
    return (params.strobe_skew_ps + skew_ps + params.strobe_s_fixed_ps[side]
            + side_curve(params, trim, side)[code])


def restart_deviation_ps(params, code, cycle):
    """Change of a line's delay at a code in strobe cycle 1, 2, ... after a restart.

    Interpolated in code between the recorded codes and held beyond them;
    zero past the recorded cycles and where the set holds no record.
    """
    rows = params.vernier_restart_ps
    if rows is None or cycle < 1 or cycle > len(rows[0]):
        return 0.0
    column = [row[cycle - 1] for row in rows]
    return float(np.interp(code, params.vernier_restart_codes, column))


def vref_tau_ns(params, vref_code):
    """Time constant of VREF at a code, interpolated between the codes measured; None where not measured."""
    if params.vref_tau_codes is None:
        return None
    return float(np.interp(vref_code, params.vref_tau_codes, params.vref_tau_ns))


def vref_settled(params, level_mv, vref_code, ns, tau=None):
    """VREF after ns at a code, from level_mv, as a first-order lag; tau,
    where given, is vref_tau_ns at the code."""
    target = params.vref_mv[vref_code]
    if tau is None:
        tau = vref_tau_ns(params, vref_code)
    if level_mv is None or tau is None:
        return target
    return target + (level_mv - target) * math.exp(-ns / tau)


def eye_at_code(params, skew_ps, trim, code_s):
    """(top, bottom) of the PRBS7 eye both slicers see at a line S code, in mV.

    The even and odd slicers sample a few ps apart, and a VREF search reads
    errors from both, so the eye it finds is the lower top over the higher
    bottom.
    """
    ui = params.ui_ps
    tops, bottoms = [], []
    for side in ("even", "odd"):
        phase = strobe_delay(params, skew_ps, trim, code_s, side) % ui
        tops.append(float(np.interp(phase, params.eye_phase_ps, params.eye_top_mv, period=ui)))
        bottoms.append(float(np.interp(phase, params.eye_phase_ps, params.eye_bottom_mv, period=ui)))
    return min(tops), max(bottoms)


def vref_centre_error_mv(params, skew_ps, trim, code_s, vref_code):
    """VREF at a code less the middle of the eye at the line S code searched, signed."""
    top, bottom = eye_at_code(params, skew_ps, trim, code_s)
    return params.vref_mv[vref_code] - (top + bottom) / 2


def eye_middle(params, vref_code):
    opening = eye_opening(params, vref_code)
    if opening is None:
        raise ValueError(f"{params.corner}: the eye is closed at VREF code {vref_code}")
    return (opening[0] + opening[1]) / 2


def worse_error(params, skew_ps, trim, code_s, middle):
    errors = [wrapped(strobe_delay(params, skew_ps, trim, code_s, side) - middle, params.ui_ps)
              for side in ("even", "odd")]
    return max(errors, key=abs)


def centring_error_ps(params, skew_ps, trim, code_s, vref_code):
    """Worse slicer's sampling instant less the eye middle, signed."""
    return worse_error(params, skew_ps, trim, code_s, eye_middle(params, vref_code))


def codes_per_ui(params, trim):
    curve = params.vernier_curves_ps[trim]
    span = curve[-1] - curve[0]
    if span <= 0:
        raise ParamError(f"{params.corner}: Vernier curve of trim {trim} does not rise")
    return params.ui_ps * (CODES - 1) / span


def eye_centre_code(params, skew_ps, trim, vref_code, near=None):
    """Line S code whose worse slicer samples nearest the eye middle.

    Among codes within half a UI of near (mid-range by default), as the
    logic picks the eye nearest mid-range.
    """
    near = (CODES - 1) / 2 if near is None else near
    half = codes_per_ui(params, trim) / 2
    middle = eye_middle(params, vref_code)
    best = None
    for code in range(CODES):
        if abs(code - near) > half:
            continue
        error = abs(worse_error(params, skew_ps, trim, code, middle))
        if best is None or error < best[0]:
            best = (error, code)
    if best is None:
        raise ValueError(f"no code within half a UI of {near}")
    return best[1]


def up_shares(params, skew_ps, trim):
    """Share of UP decisions at every code over the pattern's crossings, the dead zone at one half."""
    ui = params.ui_ps
    width = params.pd_sample_b_ps - params.pd_sample_a_ps
    edges = (params.strobe_skew_ps + skew_ps + params.strobe_r_fixed_ps
             + np.asarray(params.vernier_curves_ps[trim]))
    lags = np.mod(edges[:, None] - np.asarray(params.data_crossings_ps)[None, :] - params.pd_sample_a_ps, ui)
    nearest = np.minimum(np.minimum(lags, ui - lags), np.abs(lags - width))
    shares = np.where(nearest < params.dead_zone_ps, 0.5, (lags <= width).astype(float))
    return shares.mean(axis=1)


def detector_transitions(params, skew_ps, trim):
    """Fractional codes where the share of UP decisions passes one half, rising and falling."""
    shares = up_shares(params, skew_ps, trim)
    rises, falls = [], []
    for code in range(CODES - 1):
        low, high = shares[code], shares[code + 1]
        if (low >= 0.5) != (high >= 0.5):
            position = code + (0.5 - low) / (high - low)
            (rises if high > low else falls).append(position)
    return rises, falls


def measured_ui_codes(params, skew_ps, trim=TRIMS - 1):
    """UI in codes between like transitions, as the sweep of step 2 finds it.

    The sweep needs a settled level on the code below a transition, so one
    within the first code is not seen and the pair starts at the next.
    """
    rises, falls = detector_transitions(params, skew_ps, trim)
    rises = [x for x in rises if x >= 1.0]
    falls = [x for x in falls if x >= 1.0]
    spans = [found[1] - found[0] for found in (rises, falls) if len(found) >= 2]
    if not spans:
        raise ValueError(f"{params.corner}: fewer than two like transitions at trim {trim}")
    return sum(spans) / len(spans)


# ----------------------------------------------------------------------------
# Word-by-word model
# ----------------------------------------------------------------------------
class LoopModel:
    """Detector decisions and received words for the logic, one word a call.

    The strobe of each word toggles, stays at differential low (static) or
    has both legs parked low, and the receiver's gate is taken to switch in
    the middle of a word. Only strobe edges through the gate clock the
    dividers, the demux and the 8:16 stage, so a stopped strobe holds them
    and the words in them, and words resume on the held phase after an
    exact multiple of 16 edges. wake_edge_error adds (or, negative, removes)
    edges at every restart after the first, as a gate opened on a strobe
    transition would.
    """

    def __init__(self, params, skew_ps=0.0, seed=1, strobe_missing=False, data_static=False,
                 wake_edge_error=0):
        self.first = checked(params)
        self.second = None
        self.move_start = 0
        self.move_words = 1
        self.skew_ps = float(skew_ps)
        self.strobe_missing = strobe_missing
        self.data_static = data_static
        self.wake_edge_error = int(wake_edge_error)
        self.decision_random = random.Random(seed)
        self.flip_random = random.Random(seed * 7919 + 1)
        self.word = 0
        self.sent = []
        self.previous_bit = 0
        self.crossing = 0
        self.flag = False
        self.clr_level = False
        self.vref_level = None
        self.dec = False
        self.slips = 0
        self.history = []
        self.codes_before = None
        self.blends = {}
        self.samples = {}
        self.taus = {}

        # strobe edges through the gate, as the UI of the transmitted edge
        # (None for a spurious one), and the first edge of each restart
        self.edge_ui = []
        self.restart_edges = []
        self.passing = False
        self.restarts = 0
        self.previous_mode = None
        self.previous_gate = None
        self.gate_hazards = 0

        # FIFO between the strobe side and the word clock
        self.fifo = [0] * FIFO_ENTRIES
        self.written = 0
        self.read = 0
        self.read_start = None
        self.output = 0
        self.fifo_underflows = 0

    @property
    def restart_record(self):
        """Whether the first set holds a Vernier restart record."""
        return self.first.vernier_restart_ps is not None

    # ------------------------------------------------------------------------
    # Parameter move
    # ------------------------------------------------------------------------
    def move(self, second, start_word, ramp_words):
        """Blend linearly into a second set over ramp_words from start_word."""
        self.second = checked(second)
        if abs(second.ui_ps - self.first.ui_ps) > 1e-9:
            raise ParamError("a move between sets of different UI")
        if ramp_words < 1:
            raise ValueError("a move needs at least one word of ramp")
        self.move_start = int(start_word)
        self.move_words = int(ramp_words)

    def params_at(self, word):
        if self.second is None or word < self.move_start:
            return self.first
        fraction = min(1.0, (word - self.move_start) / self.move_words)
        step = round(fraction * BLEND_STEPS)
        if step not in self.blends:
            self.blends[step] = blend(self.first, self.second, step / BLEND_STEPS)
        return self.blends[step]

    @property
    def present(self):
        return self.params_at(self.word)

    # ------------------------------------------------------------------------
    # Detector
    # ------------------------------------------------------------------------
    def decide(self, params, crossing, trim, code_r, strobe_on, deviation_ps=0.0):
        """UP when a replica strobe edge falls inside the detector window."""
        if not strobe_on or self.strobe_missing:
            return False
        ui = params.ui_ps
        width = params.pd_sample_b_ps - params.pd_sample_a_ps
        edge = (params.strobe_skew_ps + self.skew_ps + params.strobe_r_fixed_ps
                + params.vernier_curves_ps[trim][code_r] + deviation_ps)
        lag = (edge - crossing - params.pd_sample_a_ps) % ui
        nearest = min(lag, ui - lag, abs(lag - width))
        if nearest < params.dead_zone_ps:
            return self.decision_random.random() < 0.5
        return lag <= width

    # ------------------------------------------------------------------------
    # Strobe edges through the gate
    # ------------------------------------------------------------------------
    def pass_edges(self, first_ui, count):
        """Edges of count UI from first_ui reach the dividers."""
        skip = 0
        if not self.passing:
            if self.restarts and self.wake_edge_error > 0:
                self.edge_ui.extend([None] * self.wake_edge_error)
            elif self.restarts and self.wake_edge_error < 0:
                skip = -self.wake_edge_error
            self.restart_edges.append(len(self.edge_ui))
            self.restarts += 1
        self.edge_ui.extend(range(first_ui + skip, first_ui + count))
        self.passing = True

    @staticmethod
    def in_lag(params, bit):
        """Whether bit `bit` of a word enters the line before a swap at the
        word's clock edge has settled."""
        return bit * params.ui_ps < SEL_LATE_PS + params.line_lag_ps

    def cycle_of(self, edge):
        """Strobe cycle, from 1, of an edge since the restart it follows."""
        start = self.restart_edges[max(bisect.bisect_right(self.restart_edges, edge) - 1, 0)]
        return (edge - start) // 2 + 1

    def half_word(self, mode, gate, first_ui):
        """Eight UI of strobe in one mode through the gate."""
        if mode == "toggle" and gate:
            self.pass_edges(first_ui, WORD_BITS // 2)
        else:
            self.passing = False

    # ------------------------------------------------------------------------
    # Slicers, demux, 8:16 stage and FIFO
    # ------------------------------------------------------------------------
    def sample(self, params, trim, code_s, vref_mv, side, deviation_ps=0.0):
        """(whole UI of delay, VREF outside the eye) of one slicer, VREF at vref_mv.

        The eye at the sampling phase is kept apart from VREF, which moves
        every word while it settles.
        """
        key = (id(params), trim, code_s, side, deviation_ps)
        if key not in self.samples:
            ui = params.ui_ps
            delay = strobe_delay(params, self.skew_ps, trim, code_s, side) + deviation_ps
            whole = math.floor(delay / ui)
            phase = delay - whole * ui
            top = float(np.interp(phase, params.eye_phase_ps, params.eye_top_mv, period=ui))
            bottom = float(np.interp(phase, params.eye_phase_ps, params.eye_bottom_mv, period=ui))
            self.samples[key] = (whole, top, bottom)
        whole, top, bottom = self.samples[key]
        return whole, not bottom < vref_mv < top

    def slot(self, first_edge):
        """Word of 16 edges from first_edge; an edge before the first or a spurious one reads 0."""
        word = 0
        for i in range(WORD_BITS):
            edge = first_edge + i
            if edge < 0 or self.edge_ui[edge] is None:
                continue
            ui = self.edge_ui[edge]
            params, trim, code_s, vref_mv, code_s_before = self.history[ui // WORD_BITS]
            if code_s_before is not None and self.in_lag(params, ui % WORD_BITS):
                code_s = code_s_before
            deviation = (0.0 if params.vernier_restart_ps is None
                         else restart_deviation_ps(params, code_s, self.cycle_of(edge)))
            side = "even" if edge % 2 == 0 else "odd"
            whole, outside = self.sample(params, trim, code_s, vref_mv, side, deviation)
            index = ui + whole
            if index >= len(self.sent):
                raise RuntimeError(f"strobe delay of {whole} UI outruns the model's receive latency")
            bit = self.sent[index] if index >= 0 else 0
            if outside and self.flip_random.random() < 0.5:
                bit ^= 1
            word |= bit << i
        return word

    def write_fifo(self):
        """Each word goes into the FIFO once the next word's edges have arrived."""
        while len(self.edge_ui) >= WORD_BITS * (self.written + 2) - self.slips:
            self.fifo[self.written % FIFO_ENTRIES] = self.slot(WORD_BITS * self.written - self.slips)
            self.written += 1

    def read_fifo(self, hold):
        """Core-side read, LATENCY_WORDS after the word of the first edge; held reads keep the output."""
        if self.read_start is None and self.edge_ui:
            first = next((ui for ui in self.edge_ui if ui is not None), self.word * WORD_BITS)
            self.read_start = first // WORD_BITS + LATENCY_WORDS
        if hold or self.read_start is None or self.word < self.read_start:
            return self.output
        if self.read >= self.written:
            self.fifo_underflows += 1
        self.output = self.fifo[self.read % FIFO_ENTRIES]
        self.read += 1
        return self.output

    # ------------------------------------------------------------------------
    # One word clock
    # ------------------------------------------------------------------------
    def step(self, tx_word, code_r, code_s, trim, vref_code, stb_en=True, flag_clr=False, slip=False,
             strobe="toggle", dq_park=False, fifo_hold=False, slip_back=False, clr_before=None):
        """(dec, flag, rx_word) at the end of the present word.

        stb_en is the gate from the middle of the last word to the middle of
        this one, strobe this word's strobe mode, dq_park the data driver
        parked low, fifo_hold the FIFO's read pointer held. flag_clr is the
        edge flag's clear in the first half of this word and clr_before its
        level at the end of the last word (where None, the last flag_clr
        given): the flag clears only on a rising clear, as edge_flag does.
        """
        for name, value, top in (("code_r", code_r, CODES), ("code_s", code_s, CODES),
                                 ("trim", trim, TRIMS), ("vref_code", vref_code, CODES)):
            if not 0 <= value < top:
                raise ValueError(f"{name} {value} is outside 0 to {top - 1}")
        if strobe not in STROBE_MODES:
            raise ValueError(f"strobe mode {strobe!r} is not one of {', '.join(STROBE_MODES)}")
        params = self.params_at(self.word)
        gate = bool(stb_en)
        base = WORD_BITS * self.word

        # gate moved in the middle of the last word, then the edges of its
        # second half and of this word's first half
        if self.previous_gate is not None and gate != self.previous_gate and self.previous_mode != "static":
            self.gate_hazards += 1
        if self.previous_mode is not None:
            self.half_word(self.previous_mode, gate, base - WORD_BITS // 2)
        self.half_word(strobe, gate, base)
        self.previous_mode, self.previous_gate = strobe, gate
        strobe_on = strobe == "toggle" and gate

        # edge flag cleared on a rising clear, then set by this word's data edges
        before = self.clr_level if clr_before is None else bool(clr_before)
        if flag_clr and not before:
            self.flag = False
        self.clr_level = bool(flag_clr)
        last = None
        last_bit = 0
        for i in range(WORD_BITS):
            bit = 0 if self.data_static or dq_park else (tx_word >> i) & 1
            if bit != self.previous_bit:
                last = params.data_crossings_ps[self.crossing % len(params.data_crossings_ps)]
                last_bit = i
                self.crossing += 1
            self.previous_bit = bit
            self.sent.append(bit)
        # a line whose code changed at this word's clock edge still has the
        # old code's delay for the edges before its lag has passed
        before_r, before_s = self.codes_before if self.codes_before is not None else (code_r, code_s)
        self.codes_before = (code_r, code_s)
        if last is not None:
            self.flag = True
            if before_r != code_r and self.in_lag(params, last_bit):
                code_r = before_r
            deviation = 0.0
            if strobe_on and params.vernier_restart_ps is not None:
                edge = len(self.edge_ui) - WORD_BITS // 2 + min(last_bit, WORD_BITS // 2 - 1)
                deviation = restart_deviation_ps(params, code_r, self.cycle_of(edge))
            self.dec = self.decide(params, last, trim, code_r, strobe_on, deviation)

        # receive path, VREF taken at the middle of the word as it settles
        # toward the code's tap through the DAC and the byte of filters
        half_word_ns = WORD_BITS * params.ui_ps / 2000.0
        tau_key = (id(params), vref_code)
        if tau_key not in self.taus:
            self.taus[tau_key] = vref_tau_ns(params, vref_code)
        tau = self.taus[tau_key]
        middle = vref_settled(params, self.vref_level, vref_code, half_word_ns, tau)
        self.vref_level = vref_settled(params, middle, vref_code, half_word_ns, tau)
        self.history.append((params, trim, code_s, middle, before_s if before_s != code_s else None))
        if slip:
            self.slips += 1
        if slip_back:
            self.slips -= 1
        self.write_fifo()
        received = self.read_fifo(fifo_hold)
        self.word += 1
        return int(self.dec), int(self.flag), received

    # ------------------------------------------------------------------------
    # Judgement at the present set
    # ------------------------------------------------------------------------
    def eye_centre_code(self, trim, vref_code, near=None):
        return eye_centre_code(self.present, self.skew_ps, trim, vref_code, near)

    def centring_error_ps(self, trim, code_s, vref_code):
        return centring_error_ps(self.present, self.skew_ps, trim, code_s, vref_code)


def from_file(path, **options):
    """LoopModel of a parameter set on disk; ParamError if missing or garbled."""
    return LoopModel(load(path), **options)
