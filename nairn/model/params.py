# ----------------------------------------------------------------------------
# params.py : model parameter set of one corner
# ----------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

CODES = 64
TRIMS = 4
# codes at which the Vernier bench measures every trim; five points leave
# 0.6 ps of error at ss_hot against a full curve at the next trim, where
# scaling the curve in use left 3.0 ps
POINT_CODES = (0, 16, 32, 48, 63)


# fields that a set may leave out
OPTIONAL = ("generator", "vernier_restart_codes", "vernier_restart_ps", "vref_tau_codes", "vref_tau_ns")


class ParamError(ValueError):
    pass


@dataclass
class ModelParams:
    corner: str
    vdd: float
    temp: float
    ui_ps: float
    # Vernier line delay less its reference chain, [trim][code], on the
    # line's rising edge (even slicers, replica) and its falling edge (odd)
    vernier_curves_ps: list
    vernier_fall_curves_ps: list
    # strobe pad crossing to each slicer's sampling instant, less the curve
    # of its edge: instant = strobe_s_fixed_ps[side] + side_curve(side)[code]
    strobe_s_fixed_ps: dict
    # strobe pad crossing to the replica strobe edge at the detector flops,
    # less the curve, on line R at code C
    strobe_r_fixed_ps: float
    # data pad crossing to the instants at which flops A and B sample
    pd_sample_a_ps: float
    pd_sample_b_ps: float
    # half width of the detector's dead zone
    dead_zone_ps: float
    # PRBS7 data crossings at the victim's slicer input about their mean
    data_crossings_ps: list
    # PRBS7 inner eye against phase after the mean data crossing
    eye_phase_ps: list
    eye_top_mv: list
    eye_bottom_mv: list
    # VREF DAC output of each code
    vref_mv: list
    # strobe pad crossing less mean data crossing at the receiver pads
    strobe_skew_ps: float
    slicer_offset_3sigma_mv: float
    generator: str = ""
    # Vernier delay change in the first strobe cycles after a restart, from
    # the strobe-path restart bench: codes measured, and per code the change
    # in cycles 1 to N (either sign). Absent where no record exists.
    vernier_restart_codes: list = None
    vernier_restart_ps: list = None
    # VREF settling of a one-code step at the slowest slicer of a byte of
    # filters, from the blocks bench: codes measured and the time constant
    # at each. Absent where none was measured, and VREF then steps at once.
    vref_tau_codes: list = None
    vref_tau_ns: list = None
    # time after the mux swaps a line's DAC trees until the line's delay
    # lies within 0.2 ps of the new code's, from the blocks bench's code
    # step (code_step_lag_ps); every set needs it
    line_lag_ps: float = None


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _series(name, value, length=None):
    if not isinstance(value, list) or not value:
        raise ParamError(f"{name} is not a list of numbers")
    out = [_finite(f"{name}[{i}]", v) for i, v in enumerate(value)]
    if length is not None and len(out) != length:
        raise ParamError(f"{name} has {len(out)} entries, not {length}")
    return out


def _curves(name, value):
    if not isinstance(value, list) or len(value) != TRIMS:
        raise ParamError(f"{name} needs {TRIMS} trims")
    return [_series(f"{name}[{t}]", c, CODES) for t, c in enumerate(value)]


def side_curve(params, trim, side):
    """Line S's curve at a trim on the edge a slicer side samples on.

    clk_e follows line S's rising edge and clk_o its falling edge through an
    odd number of inversions, so the even slicers ride the rising curve and
    the odd slicers the falling one.
    """
    if side == "even":
        return params.vernier_curves_ps[trim]
    if side == "odd":
        return params.vernier_fall_curves_ps[trim]
    raise ValueError(f"side {side!r} is neither even nor odd")


def validate(raw):
    """ModelParams from a parsed set, with every field checked."""
    if not isinstance(raw, dict):
        raise ParamError("a parameter set is a JSON object")
    names = {f.name for f in fields(ModelParams)}
    missing = sorted(names - set(raw) - set(OPTIONAL))
    if missing:
        raise ParamError(f"missing {', '.join(missing)}")
    unknown = sorted(set(raw) - names)
    if unknown:
        raise ParamError(f"unknown {', '.join(unknown)}")

    curves, falls = (_curves(name, raw[name]) for name in ("vernier_curves_ps", "vernier_fall_curves_ps"))
    sides = raw["strobe_s_fixed_ps"]
    if not isinstance(sides, dict) or set(sides) != {"even", "odd"}:
        raise ParamError("strobe_s_fixed_ps needs even and odd")
    phase = _series("eye_phase_ps", raw["eye_phase_ps"])
    params = ModelParams(
        corner=str(raw["corner"]),
        vdd=_finite("vdd", raw["vdd"]),
        temp=_finite("temp", raw["temp"]),
        ui_ps=_finite("ui_ps", raw["ui_ps"]),
        vernier_curves_ps=curves,
        vernier_fall_curves_ps=falls,
        strobe_s_fixed_ps={k: _finite(f"strobe_s_fixed_ps.{k}", v) for k, v in sides.items()},
        strobe_r_fixed_ps=_finite("strobe_r_fixed_ps", raw["strobe_r_fixed_ps"]),
        pd_sample_a_ps=_finite("pd_sample_a_ps", raw["pd_sample_a_ps"]),
        pd_sample_b_ps=_finite("pd_sample_b_ps", raw["pd_sample_b_ps"]),
        dead_zone_ps=_finite("dead_zone_ps", raw["dead_zone_ps"]),
        data_crossings_ps=_series("data_crossings_ps", raw["data_crossings_ps"]),
        eye_phase_ps=phase,
        eye_top_mv=_series("eye_top_mv", raw["eye_top_mv"], len(phase)),
        eye_bottom_mv=_series("eye_bottom_mv", raw["eye_bottom_mv"], len(phase)),
        vref_mv=_series("vref_mv", raw["vref_mv"], CODES),
        strobe_skew_ps=_finite("strobe_skew_ps", raw["strobe_skew_ps"]),
        slicer_offset_3sigma_mv=_finite("slicer_offset_3sigma_mv", raw["slicer_offset_3sigma_mv"]),
        generator=str(raw.get("generator", "")),
        line_lag_ps=_finite("line_lag_ps", raw["line_lag_ps"]),
    )
    params.vernier_restart_codes, params.vernier_restart_ps = restart_record(
        raw.get("vernier_restart_codes"), raw.get("vernier_restart_ps"))
    params.vref_tau_codes, params.vref_tau_ns = vref_settling(raw.get("vref_tau_codes"), raw.get("vref_tau_ns"))
    if params.line_lag_ps < 0:
        raise ParamError("line_lag_ps must not be negative")
    if params.ui_ps <= 0 or params.dead_zone_ps < 0:
        raise ParamError("ui_ps must be positive and dead_zone_ps not negative")
    if params.pd_sample_b_ps <= params.pd_sample_a_ps:
        raise ParamError("flop B must sample after flop A")
    if any(b >= a for a, b in zip(phase[1:], phase)):
        raise ParamError("eye_phase_ps must increase")
    return params


def restart_record(codes, deviations):
    """(codes, per-code deviations) of a restart record, checked; (None, None) where absent."""
    if codes is None and deviations is None:
        return None, None
    if codes is None or deviations is None:
        raise ParamError("vernier_restart_codes and vernier_restart_ps go together")
    codes = _series("vernier_restart_codes", codes)
    if any(c != int(c) or not 0 <= c < CODES for c in codes):
        raise ParamError(f"vernier_restart_codes must be whole codes 0 to {CODES - 1}")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ParamError("vernier_restart_codes must increase")
    if not isinstance(deviations, list) or len(deviations) != len(codes):
        raise ParamError(f"vernier_restart_ps needs one row for each of the {len(codes)} codes")
    rows = [_series(f"vernier_restart_ps[{i}]", row) for i, row in enumerate(deviations)]
    if len({len(row) for row in rows}) != 1:
        raise ParamError("vernier_restart_ps rows must cover the same number of cycles")
    return [int(c) for c in codes], rows


def vref_settling(codes, taus):
    """(codes, time constants) of the VREF settling, checked; (None, None) where absent."""
    if codes is None and taus is None:
        return None, None
    if codes is None or taus is None:
        raise ParamError("vref_tau_codes and vref_tau_ns go together")
    codes = _series("vref_tau_codes", codes)
    taus = _series("vref_tau_ns", taus, len(codes))
    if any(not 0 <= c <= CODES - 1 for c in codes) or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ParamError(f"vref_tau_codes must increase within 0 to {CODES - 1}")
    if any(t <= 0 for t in taus):
        raise ParamError("vref_tau_ns must be positive")
    return codes, taus


def taller_eye(params, factor):
    """params with the eye opened by factor about its middle at every phase.

    The eye's crossings stay where they are, and its height grows by factor
    wherever it is open, so a factor of ten puts both boundaries outside the
    VREF DAC's range at every phase where the eye is open at mid-range.
    """
    factor = _finite("factor", factor)
    if factor <= 0:
        raise ParamError("an eye is scaled by a positive factor")
    top, bottom = [], []
    for high, low in zip(params.eye_top_mv, params.eye_bottom_mv):
        middle = (high + low) / 2
        top.append(middle + factor * (high - middle))
        bottom.append(middle + factor * (low - middle))
    return replace(params, eye_top_mv=top, eye_bottom_mv=bottom,
                   generator=f"{params.generator}; eye scaled by {factor:g} about its middle")


def with_restart(params, path):
    """params with the restart record of a JSON file holding the two restart fields."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"no restart record at {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ParamError(f"{path}: {err}") from err
    if not isinstance(raw, dict):
        raise ParamError(f"{path}: a restart record is a JSON object")
    try:
        codes, rows = restart_record(raw.get("vernier_restart_codes"), raw.get("vernier_restart_ps"))
    except ParamError as err:
        raise ParamError(f"{path}: {err}") from err
    if codes is None:
        raise ParamError(f"{path}: holds no vernier_restart_codes or vernier_restart_ps")
    return replace(params, vernier_restart_codes=codes, vernier_restart_ps=rows)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"no parameter set at {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ParamError(f"{path}: {err}") from err
    try:
        return validate(raw)
    except ParamError as err:
        raise ParamError(f"{path}: {err}") from err


def save(params, path):
    data = {f.name: getattr(params, f.name) for f in fields(ModelParams)
            if not (f.name in OPTIONAL and getattr(params, f.name) is None)}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Builder from the blocks bench
# ----------------------------------------------------------------------------
def vernier_curves(figures, edge="rise"):
    """Curves of all four trims on one edge, in ps against the reference chain.

    The trim in use is measured at every code. Each other trim is measured
    at the Vernier bench's point codes: its curve is the measured one scaled
    to its end points, plus a piecewise-linear correction through its other
    points, since the cells' steps do not grow in one ratio with the load.
    """
    from .pda import number, series

    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r} is neither rise nor fall")
    name, point = (("vernier_curve_ps", "vernier_point_trim{t}_code{k}_ps") if edge == "rise" else
                   ("vernier_fall_curve_ps", "vernier_point_fall_trim{t}_code{k}_ps"))
    curve = series(figures, name, CODES)
    if curve.size != CODES:
        raise ParamError(f"{name} has {curve.size} codes, not {CODES}")
    trim = int(number(figures, "vernier_trim"))
    if trim not in range(TRIMS):
        raise ParamError(f"vernier_trim {trim} is not 0 to {TRIMS - 1}")
    codes = np.asarray(POINT_CODES)
    curves = []
    for t in range(TRIMS):
        if t == trim:
            curves.append([float(x) for x in curve])
            continue
        points = np.array([number(figures, point.format(t=t, k=k)) for k in POINT_CODES])
        if points[-1] <= points[0]:
            raise ParamError(f"trim {t} does not rise from code 0 to code 63 on the {edge} edge: "
                             f"{np.round(points, 1)}")
        scaled = points[0] + (curve - curve[0]) * (points[-1] - points[0]) / (curve[-1] - curve[0])
        correction = np.interp(np.arange(CODES), codes, points - scaled[codes])
        curves.append([float(x) for x in scaled + correction])
    return curves


def from_figures(figures, corner, generator=""):
    """ModelParams of one corner from the blocks bench's figures.

    The figures must hold the edge responses of the edges sub-bench, the
    strobe-path delays at their codes, the VREF DAC taps (vref_taps_mv) and
    the slicer offset (slicer_offset_3sigma_mv); a missing one raises.
    """
    from . import budget, eye, pda
    from ..corners import CORNERS, CROSSINGS, DRIFT

    known = {**CORNERS, **CROSSINGS, **DRIFT}
    if corner not in known:
        raise ParamError(f"unknown corner {corner!r}")
    _, vdd, temp, _ = known[corner]
    try:
        offset = pda.number(figures, "slicer_offset_3sigma_mv")
        channel = pda.channel_from_figures(figures)
        found = eye.eye_of(channel, pda.UI_PS)
        crossings = budget.detector_crossings(found.crossings_ps, found.rising, figures)
        sample_a = pda.number(figures, "pd_sample_a_ps")
        sample_b = pda.number(figures, "pd_sample_b_ps")
        dead_zone = budget.dead_zone(crossings, sample_a, sample_b, pda.UI_PS)[0]
        aperture = pda.number(figures, "slicer_aperture_ps")
        raw = {
            "corner": corner,
            "vdd": vdd,
            "temp": temp,
            "ui_ps": pda.UI_PS,
            "vernier_curves_ps": vernier_curves(figures, "rise"),
            "vernier_fall_curves_ps": vernier_curves(figures, "fall"),
            "strobe_s_fixed_ps": {side: eye.strobe_fixed_ps(figures, side) + aperture for side in ("even", "odd")},
            "strobe_r_fixed_ps": eye.strobe_fixed_ps(figures, "replica"),
            "pd_sample_a_ps": sample_a,
            "pd_sample_b_ps": sample_b,
            "dead_zone_ps": dead_zone,
            "data_crossings_ps": [float(x) for x in found.crossings_ps],
            "eye_phase_ps": [float(x) for x in found.phase_ps],
            "eye_top_mv": [float(x) for x in found.top_mv],
            "eye_bottom_mv": [float(x) for x in found.bottom_mv],
            "vref_mv": [float(x) for x in pda.series(figures, "vref_taps_mv", CODES)],
            "strobe_skew_ps": pda.number(figures, "strobe_skew_ps"),
            "slicer_offset_3sigma_mv": offset,
            "line_lag_ps": pda.number(figures, "code_step_lag_ps"),
            "generator": generator,
        }
        raw.update(vref_settling_figures(figures))
    except pda.ModelError as err:
        raise ParamError(f"{corner}: {err}") from err
    return validate(raw)


# one-code steps of the VREF settling bench, and the code between each pair
VREF_STEP_CODES = {"bottom": 0.5, "middle": 31.5, "top": 62.5}


def vref_settling_figures(figures):
    """vref_tau_codes and vref_tau_ns from the blocks bench's VREF settling
    figures (the slowest slicer's time constant at each step), or nothing
    where the bench did not measure them."""
    from . import pda

    names = [f"vref_tau_{where}_ns" for where in VREF_STEP_CODES]
    present = [name in figures for name in names]
    if not any(present):
        return {}
    if not all(present):
        raise ParamError(f"VREF settling needs all of {', '.join(names)}")
    return {"vref_tau_codes": list(VREF_STEP_CODES.values()),
            "vref_tau_ns": [pda.number(figures, name) for name in names]}
