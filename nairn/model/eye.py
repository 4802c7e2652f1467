# ----------------------------------------------------------------------------
# eye.py : PRBS7 eye of the lane's patterns, and eye-centre code
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass

import numpy as np

from .. import lane, measure, prbs
from . import pda
from .pda import ModelError, number, series

UI_PS = pda.UI_PS
STEP_PS = 0.5

# the lane's own words and neighbour seeds
WORDS = lane.WORDS
NEIGHBOUR_SEEDS = lane.NEIGHBOUR_SEEDS


def lane_patterns(words=WORDS):
    """Victim and neighbour bits exactly as the transistor lane sends them."""
    victim = prbs.prbs7(8 * words)
    left = prbs.prbs7(8 * words + 8, seed=NEIGHBOUR_SEEDS[0])[8:]
    right = prbs.prbs7(8 * words + 16, seed=NEIGHBOUR_SEEDS[1])[16:]
    return {"victim": victim, "left": left, "right": right}


# ----------------------------------------------------------------------------
# Eye by superposition
# ----------------------------------------------------------------------------
@dataclass
class LaneEye:
    ui_ps: float
    threshold_mv: float
    height_mv: float
    width_ui: float
    mean_crossing_ps: float   # after the bit start at the driver, within half a UI
    centre_ps: float          # middle of the opening at the threshold, after the mean crossing
    phase_ps: np.ndarray      # after the mean crossing
    top_mv: np.ndarray        # lowest one
    bottom_mv: np.ndarray     # highest zero
    crossings_ps: np.ndarray  # about the mean crossing
    rising: np.ndarray        # direction of each crossing


def waveform(channel, patterns, ui_ps=UI_PS, step_ps=STEP_PS, tail_ui=6):
    """Victim pad voltage for the patterns, every wire low before bit 0."""
    count = len(patterns["victim"])
    tau = np.arange(-ui_ps, (count + tail_ui) * ui_ps, step_ps)
    total = pda.superpose(channel.victim, patterns["victim"], tau, ui_ps)
    for side, wire in channel.neighbours.items():
        total += pda.superpose(wire, patterns[side], tau, ui_ps)
    return tau, total


def lane_eye(figures, ui_ps=UI_PS, patterns=None):
    """Eye of the lane's PRBS7 and neighbour patterns at the slicer input.

    It is framed as the lane frames its transistor eye, from the mean data
    crossing, so the two can be compared figure for figure.
    """
    channel = pda.channel_from_figures(figures)
    return eye_of(channel, ui_ps, patterns)


def eye_of(channel, ui_ps=UI_PS, patterns=None):
    patterns = patterns or lane_patterns()
    tau, volts = waveform(channel, patterns, ui_ps)
    threshold = channel.threshold_mv
    start, found = framed_eye(tau * 1e-12, volts * 1e-3, patterns["victim"], threshold * 1e-3, ui_ps * 1e-12)

    start_ps = start * 1e12
    edges = measure.crossings(tau, volts, threshold)
    edges = edges[(edges > start_ps) & (edges < tau[-1] - ui_ps)]
    if edges.size < 16:
        raise ModelError(f"the superposed PRBS7 crossed the threshold {edges.size} times")
    offsets = (edges - start_ps + ui_ps / 2) % ui_ps - ui_ps / 2
    slope = np.interp(edges + 0.5, tau, volts) - np.interp(edges - 0.5, tau, volts)
    centre = found.centre * 1e12 if np.isfinite(found.centre) else found.best_phase * 1e12
    return LaneEye(
        ui_ps=ui_ps,
        threshold_mv=threshold,
        height_mv=found.height * 1e3,
        width_ui=found.width,
        mean_crossing_ps=float(wrap(start_ps, ui_ps)),
        centre_ps=float(centre),
        phase_ps=found.phase * 1e12,
        top_mv=found.one_low * 1e3,
        bottom_mv=found.zero_high * 1e3,
        crossings_ps=offsets,
        rising=slope > 0,
    )


def framed_eye(t, v, bits, threshold, ui, settle=8):
    """Eye framed from the mean data crossing, as lane.pad_eye does, at any UI.

    The frame starts at the mean crossing folded into one UI, and the bit
    grid is the whole-UI shift with the largest opening. SI units.
    """
    usable = int((t[-1] - t[0]) / ui) - settle - 6
    if usable < 64:
        raise ModelError(f"only {usable} bits lie inside the waveform")
    sent = bits[settle:settle + usable]
    base = settle * ui
    edges = measure.crossings(t, v, threshold, "both")
    edges = edges[edges > base]
    if edges.size < 16:
        raise ModelError(f"the waveform crossed the threshold {edges.size} times")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (edges - base) / ui)))
    frame = base + (angle / (2 * np.pi)) % 1.0 * ui

    best = None
    for shift in range(-2, 3):
        start = frame + shift * ui
        if start < t[0] or start + (usable + 1) * ui > t[-1]:
            continue
        found = measure.eye(t, v, ui, start, sent, threshold)
        if best is None or found.height > best[1].height:
            best = (start, found)
    if best is None:
        raise ModelError("no bit grid fits inside the waveform")
    return best


# ----------------------------------------------------------------------------
# Strobe path
# ----------------------------------------------------------------------------
STROBE_KINDS = ("even", "odd", "replica")


def strobe_codes(figures, kind):
    """Codes and delays of strobe_<kind>_code<N>_ps figures."""
    if not isinstance(figures, dict):
        raise ModelError("figures must be a dict of name to value")
    pattern = re.compile(rf"^strobe_{kind}_code(\d+)_ps$")
    codes = sorted(int(m.group(1)) for m in map(pattern.match, figures) if m)
    if len(codes) < 2:
        raise ModelError(f"need strobe_{kind}_code<N>_ps figures at two codes or more")
    delays = [number(figures, f"strobe_{kind}_code{code}_ps") for code in codes]
    return np.array(codes), np.array(delays)


def edge_curve(figures, kind):
    """Line curve of the edge a strobe kind rides: the falling one for odd."""
    name = "vernier_fall_curve_ps" if kind == "odd" else "vernier_curve_ps"
    curve = series(figures, name, 64)
    if curve.size != 64:
        raise ModelError(f"{name} has {curve.size} codes, not 64")
    return curve


def strobe_fixed_ps(figures, kind):
    """Strobe pad crossing to the line's output edge, less the Vernier curve.

    The curve of the kind's edge gives the shape over all codes; the
    absolute delay is the mean of the strobe-path bench's codes, as in the
    lane's strobe_curve.
    """
    curve = edge_curve(figures, kind)
    codes, delays = strobe_codes(figures, kind)
    if codes.max() > 63:
        raise ModelError(f"strobe code {codes.max()} is beyond 63")
    return float(np.mean(delays - curve[codes]))


def sampling_instants(figures, kind):
    """Strobe pad crossing to each slicer's sampling instant, all 64 codes."""
    return strobe_fixed_ps(figures, kind) + number(figures, "slicer_aperture_ps") + edge_curve(figures, kind)


def wrap(delay_ps, ui_ps=UI_PS):
    return (np.asarray(delay_ps) + ui_ps / 2) % ui_ps - ui_ps / 2


def eye_centre_code(figures, found):
    """Line S code whose worse slicer samples nearest the model's eye centre.

    The strobe reaches the pads strobe_skew_ps after the mean data crossing,
    and the eye centre lies found.centre_ps after that crossing.
    """
    skew = number(figures, "strobe_skew_ps")
    errors = [np.abs(wrap(skew + sampling_instants(figures, side) - found.centre_ps, found.ui_ps))
              for side in ("even", "odd")]
    error = np.maximum(*errors)
    code = lane.nearest_mid(error, series(figures, "vernier_curve_ps", 64))
    return code, float(error[code])
