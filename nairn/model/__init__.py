# ----------------------------------------------------------------------------
# model : peak-distortion model, budgets and strobe loop of the lane
# ----------------------------------------------------------------------------
import time

import numpy as np

from . import budget, eye, pda
from .params import side_curve
from .pda import ModelError

UI_PS = pda.UI_PS
UI_14G_PS = 1e12 / 14e9


def cursor_name(k):
    return "0" if k == 0 else (f"m{-k}" if k < 0 else f"p{k}")


def nearest_phase(phase_ps, target_ps, ui_ps):
    """phase_ps moved by whole UIs to lie nearest target_ps."""
    return phase_ps + ui_ps * round((target_ps - phase_ps) / ui_ps)


def margins(channel, figures, ui_ps, measured_zone_ps=None):
    """Worst-case eye, PRBS7 eye, dead zone and both budgets at one UI.

    The dead zone derived from the data crossings assumes an ideal edge
    receiver; where a transistor scan of the detector measured a wider one
    at this corner (measured_zone_ps), the budget takes that.
    """
    worst = pda.worst_eye(channel, ui_ps)
    found = eye.eye_of(channel, ui_ps)
    crossings = budget.detector_crossings(found.crossings_ps, found.rising, figures)
    zone = budget.dead_zone(crossings, pda.number(figures, "pd_sample_a_ps"),
                            pda.number(figures, "pd_sample_b_ps"), ui_ps)
    used = zone[0] if measured_zone_ps is None else max(zone[0], measured_zone_ps)
    # The voltage margin is taken at the middle of the opening, where
    # training puts the sampling instant, not at the tallest phase.
    volts = budget.voltage(worst.centre_height_mv, figures)
    times = budget.timing(worst.width_ps / 2, used, figures, ui_ps)
    return worst, found, zone, volts, times


def run(figures):
    """Printable model figures from the blocks bench's figures at one corner."""
    return evaluate(figures)[0]


def evaluate(figures):
    """(printable figures, eyes) at one corner; the eyes serve trained_margins."""
    start = time.process_time()
    channel = pda.channel_from_figures(figures)
    out = {}

    # worst case and budgets at 12 Gb/s, with the detector's measured dead
    # zone where make dead_zone recorded one for this corner
    measured = None
    if "dz_transistor_half_width_ps" in figures:
        measured = pda.number(figures, "dz_transistor_half_width_ps")
    worst, found, zone, volts, times = margins(channel, figures, UI_PS, measured)
    eyes = {"worst": worst, "found": found, "zone_ps": zone[0] if measured is None else max(zone[0], measured)}
    out.update({name: value for name, value in volts.items() if name.startswith("budget_")})
    out.update({name: value for name, value in times.items() if name.startswith("budget_")})
    out["pda_margin_mv"] = volts["margin_mv"]
    out["pda_margin_ui"] = times["margin_ui"]
    out["pda_eye_height_mv"] = worst.height_mv
    out["pda_eye_centre_height_mv"] = worst.centre_height_mv
    out["pda_eye_width_ui"] = worst.width_ui
    out["budget_dead_zone_model_ps"] = zone[0]
    if measured is not None:
        out["dz_transistor_half_width_ps"] = measured
    out["pda_dead_zone_centre_ps"] = zone[1]
    out["pda_dead_zone_bounded"] = float(zone[2])
    out["pda_crossing_spread_ps"] = float(found.crossings_ps.max() - found.crossings_ps.min())
    out["pda_toggle_limit"] = float(pda.TOGGLE_LIMIT)
    out["pda_wires"] = float(len(channel.wires()))

    # neighbours launched with the victim, for comparison
    aligned = pda.worst_eye(channel, UI_PS, aligned=True)
    out["pda_eye_height_aligned_mv"] = aligned.height_mv
    out["pda_eye_width_aligned_ui"] = aligned.width_ui

    # cursors at the sampling instant, crosstalk at its worst alignment
    for k, value in pda.cursors(channel.victim.edges, worst.centre_ps).items():
        out[f"cursor_{cursor_name(k)}_mv"] = value
    for side, wire in channel.neighbours.items():
        out[f"xtalk_{side}_low_mv"] = worst.crosstalk_low_mv[side]
        out[f"xtalk_{side}_high_mv"] = worst.crosstalk_high_mv[side]
        phase = nearest_phase(worst.crosstalk_phase_ps[side], worst.centre_ps, UI_PS)
        for k, value in pda.cursors(wire.edges, phase).items():
            out[f"xtalk_{side}_{cursor_name(k)}_mv"] = value

    # the lane's own patterns, and the code that centres line S on them
    out["model_eye_height_mv"] = found.height_mv
    out["model_eye_width_ui"] = found.width_ui
    out["model_eye_centre_ps"] = found.centre_ps
    out["model_mean_crossing_ps"] = found.mean_crossing_ps
    code, error = eye.eye_centre_code(figures, found)
    out["model_eye_code"] = float(code)
    out["model_eye_code_error_ps"] = error

    # 14 Gb/s estimate from the same edge responses; the transistor scan
    # ran at 12 Gb/s, so the dead zone here is the derived one
    worst, found, zone, volts, times = margins(channel, figures, UI_14G_PS)
    out["margin_14g_ui"] = times["margin_ui"]
    out["margin_14g_mv"] = volts["margin_mv"]
    out["pda_eye_height_14g_mv"] = worst.height_mv
    out["pda_eye_width_14g_ui"] = worst.width_ui
    out["budget_dead_zone_14g_ps"] = zone[0]

    out["model_cpu_s"] = time.process_time() - start
    return out, eyes


def trained_margins(figures, eyes, params, codes):
    """Both margins at the codes training found, or ended with.

    Each slicer samples at the strobe path's instant at the trained line S
    code (params, composed from the blocks bench), which lies that far from
    the PRBS7 eye's mean crossing; the worst-case eye is read there. The
    voltage margin is the trained VREF's distance to the nearer boundary of
    that eye, the worse slicer's, and the timing margin charges the trained
    centring, the worse slicer's instant against the PRBS7 eye centre.
    """
    worst, found = eyes["worst"], eyes["found"]
    ui = worst.ui_ps
    vref = params.vref_mv[codes["vref_code"]]
    sides = {}
    for side in ("even", "odd"):
        curve = side_curve(params, codes["trim"], side)
        instant = params.strobe_skew_ps + params.strobe_s_fixed_ps[side] + curve[codes["code_s"]]
        centring = float(eye.wrap(instant - found.centre_ps, ui))
        phase = nearest_phase(instant + found.mean_crossing_ps, worst.centre_ps, ui)
        one = float(np.interp(phase, worst.phase_ps, worst.one_mv))
        zero = float(np.interp(phase, worst.phase_ps, worst.zero_mv))
        sides[side] = (min(one - vref, vref - zero), one, zero, centring, phase - worst.centre_ps)
    side = min(sides, key=lambda name: sides[name][0])
    _, one, zero, _, _ = sides[side]
    centring = max((sides[name][3] for name in sides), key=abs)
    volts = budget.voltage_at_vref(one, zero, vref, figures)
    times = budget.timing(worst.width_ps / 2, eyes["zone_ps"], figures, ui, centring_ps=centring)
    out = {name: value for name, value in {**volts, **times}.items() if name.startswith("budget_")}
    out["budget_instant_even_ps"] = sides["even"][4]
    out["budget_instant_odd_ps"] = sides["odd"][4]
    out["pda_margin_mv"] = volts["margin_mv"]
    out["pda_margin_ui"] = times["margin_ui"]
    return out


__all__ = ["run", "evaluate", "trained_margins", "ModelError", "budget", "eye", "pda"]
