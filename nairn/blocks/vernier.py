# ----------------------------------------------------------------------------
# vernier.py : Vernier line curve, trim and DAC steps
# ----------------------------------------------------------------------------
import numpy as np

from .. import kitcells, spice
from ..lane import METHOD, SOLVER, STEP_PS
from ..measure import crossings
from ..model.params import POINT_CODES

UI_PS = 1e12 / 12e9
PERIOD = 1 / 6e9
CODES = 64
CELLS = 10
WIDEST = 3
KIT = ("INVx2_ASAP7_75t_R",)

# the trim in use is the narrowest at which one UI spans at most 32 codes,
# the rule that training applies, so the range in use is about two UI
TRIM_FLOOR_PS = (CODES - 1) / 32 * UI_PS

# rough range of each trim against trim 0, only to order the slots
TRIM_WEIGHT = (1.0, 1.33, 1.6, 1.85)
# periods a point slot holds, enough for the transit at the widest trim
# (code 63 up to about 350 ps at ss_hot) after the code has settled
SLOT_PERIODS = {0: 3, 16: 3, 32: 3, 48: 3, 63: 4}

# bench timing
START = 0.4e-9
SETTLE = 30e-12
MARGIN = 15e-12
EDGE_IN = 20e-12  # source edge to the line input through the two kit inverters
# time from a curve code's change to the rising edge measured on it. Against
# whole-period slots with about 127 ps of lead, every curve point moved by at
# most 0.04 ps at tt and 0.07 ps at ss_hot, the range by 0.04 and 0.07 ps and
# the largest step by under 0.01 ps, for a curve run a quarter shorter.
CURVE_LEAD = 50e-12
# added to the curve transits interpolated from the trim's points, which
# stay within 3.3 ps of the curve at tt
CURVE_TRANSIT_MARGIN = 10e-12

# The curve sets the lane's codes, so it runs at the lane's step and method.
STEP = f"{STEP_PS:g}p"
OPTIONS = f".option method={METHOD} {SOLVER}\n"

# An ideal source straight on the trim gates stalls the transient at some
# corners, so static inputs come through a resistor, as from a logic gate.
TRIM_OHM = 1e3

# The curve drives vctl at each code's tap voltage from the DAC's operating
# point. Both tap trees in the deck would more than triple the run, and
# dac_loop_check compares the two drives at a few codes.
VCTL_OHM = 200.0

# Every deck starts from zero volts (uic). The first Newton pass of an
# operating point hits a singular matrix on the switched capacitor nodes,
# which voids the run, although gmin stepping then converges.


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def pwl(times, values, ramp=15e-12):
    """Static levels that change at the given times with a short ramp."""
    points = [(0.0, values[0])]
    for when, level in zip(times[1:], values[1:]):
        points.append((when, points[-1][1]))
        points.append((when + ramp, level))
    return "PWL(" + " ".join(f"{t * 1e12:.3f}p {v:.5f}" for t, v in points) + ")"


# 6 GHz strobe through two kit inverters into node lin
STROBE_SOURCE = f""".include "kitcells.spice"
Vdd vdd 0 'vdd'
Vss vss 0 0
Vclk clksrc 0 PULSE(0 'vdd' {START * 1e12:.0f}p 15p 15p 68.33p 166.67p)
Rclk clksrc clk0 50
Xb1 vss vdd clk0 clk1 INVx2_ASAP7_75t_R
Xb2 vss vdd clk1 lin INVx2_ASAP7_75t_R
"""


def clock_and_line(trim_src=None, vctl_src=None, line=True, refs=False):
    """Strobe at 6 GHz through two kit inverters into the line, line into an INVx2."""
    text = f"""
{STROBE_SOURCE}"""
    if line:
        text += f"""
Vt1 t1src 0 {trim_src[1]}
Rt1 t1src t1 {TRIM_OHM:g}
Vt0 t0src 0 {trim_src[0]}
Rt0 t0src t0 {TRIM_OHM:g}
Vctl vctlsrc 0 {vctl_src}
Rctl vctlsrc vctl {VCTL_OHM:g}
Xline lin vctl t1 t0 lout vdd vss vernier_line
Xload vss vdd lout lnext INVx2_ASAP7_75t_R
"""
    if refs:
        nets = ["lin"] + [f"r{k}" for k in range(1, CELLS)] + ["rout"]
        text += "".join(f"Xr{k + 1} {nets[k]} {nets[k + 1]} vdd vss vernier_ref\n" for k in range(CELLS))
        text += "Xrload vss vdd rout rnext INVx2_ASAP7_75t_R\n"
    return text


# ----------------------------------------------------------------------------
# Edge bookkeeping
# ----------------------------------------------------------------------------
def edge_delays(t, vin, vout, vdd, slots, direction="rise"):
    """Delay of the last input edge in each slot whose output edge lands in it.

    slots holds (valid_from, end) pairs. An input edge counts when it arrives
    at or after valid_from and the line has carried it out before end. Edges
    are paired by count, so a pulse lost in the line raises an error.
    """
    start = crossings(t, vin, vdd / 2, direction)
    start = start[start > START - 0.05e-9]
    stop = crossings(t, vout, vdd / 2, direction)
    stop = stop[stop > start[0]]
    if stop.size > start.size:
        raise spice.SimError("the line output has extra edges")
    delays = []
    for valid_from, end in slots:
        pick = [i for i in range(stop.size) if start[i] >= valid_from and stop[i] < end]
        if not pick:
            raise spice.SimError(f"no {direction} edge crossed the line between "
                                 f"{valid_from * 1e9:.3f} and {end * 1e9:.3f} ns")
        i = pick[-1]
        delays.append(stop[i] - start[i])
    expected = int(np.sum(start < t[-1] - 0.8e-9))
    if stop.size < expected:
        raise spice.SimError(f"the line lost {expected - stop.size} of {expected} {direction} edges")
    return np.array(delays)


def high_times(t, v, vdd, slots):
    """High time of the last whole pulse in each slot."""
    rise = crossings(t, v, vdd / 2, "rise")
    fall = crossings(t, v, vdd / 2, "fall")
    out = []
    for valid_from, end in slots:
        whole = [(r, fall[fall > r][0]) for r in rise[(rise >= valid_from) & (rise < end)]
                 if np.any((fall > r) & (fall < end))]
        if not whole:
            raise spice.SimError("no whole pulse at the line output")
        out.append(whole[-1][1] - whole[-1][0])
    return np.array(out)


# ----------------------------------------------------------------------------
# DAC levels
# ----------------------------------------------------------------------------
def dac_levels(corner):
    """Tap voltages of the rdac64 and vref_dac strings, from one operating point.

    The trees are static switches, so a code's output is its tap. Line S sits
    at code 0, line R at code 63 and VREF at code 32, and each output must
    equal its tap, which checks both ends of the trees.
    """
    vdd = corner.vdd
    body = f"""
Vdd vdd 0 'vdd'
Vss vss 0 0
Vlow lo 0 0
Vhigh hi 0 'vdd'
Xdac lo lo lo lo lo lo hi hi hi hi hi hi vctl_s vctl_r vdd vss rdac64
Xref lo lo lo lo lo hi vref vdd vss vref_dac
"""
    names = [f"v(xdac.t{k})" for k in range(CODES)] + [f"v(xref.t{k})" for k in range(CODES)]
    control = "op\n" + "\n".join(f"print {n}" for n in names + ["v(vctl_s)", "v(vctl_r)", "v(vref)"])
    result = spice.run(corner, "vernier_dac", body, control, levels=("rdac64", "vref_dac"))
    values = _printed(result.log.read_text())
    taps = np.array([values[f"v(xdac.t{k})"] for k in range(CODES)])
    ref_taps = np.array([values[f"v(xref.t{k})"] for k in range(CODES)])
    # leakage of the idle branches pulls an output a little off its tap when hot
    drops = [tap - out for out, tap in ((values["v(vctl_s)"], taps[0]), (values["v(vctl_r)"], taps[-1]),
                                        (values["v(vref)"], ref_taps[32]))]
    if max(abs(d) for d in drops) > 2e-3:
        raise spice.SimError(f"a DAC tree output is {max(drops, key=abs) * 1e3:.2f} mV off its tap")
    if np.any(np.diff(taps) <= 0) or np.any(np.diff(ref_taps) <= 0):
        raise spice.SimError("DAC taps are not monotonic")
    return taps, ref_taps, max(drops, key=abs), result.cpu_s


def _printed(text):
    """name = value lines of ngspice print, names kept with their brackets."""
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("v("):
            try:
                values[parts[0].strip().lower()] = float(parts[1])
            except ValueError:
                continue
    return values


# ----------------------------------------------------------------------------
# Line runs
# ----------------------------------------------------------------------------
def slot_plan(periods, warmup=2):
    """Code change times, measurement windows and stop time for slots of whole periods.

    Codes change 60 ps after a rising strobe edge enters the line, well away
    from both edges, and the first slot also carries the start-up periods.
    """
    changes, windows = [], []
    cycle = warmup
    for count in periods:
        change = START + cycle * PERIOD + 60e-12
        cycle += count
        end = START + cycle * PERIOD + 60e-12
        changes.append(change)
        windows.append((change + SETTLE, end - MARGIN))
    changes[0] = 0.0
    return changes, windows, START + cycle * PERIOD + 60e-12


def edge_plan(transits, lead, warmup=2):
    """Code change times, windows and stop time for one rising edge per code.

    Each code changes lead before the rising edge it is measured on enters
    the line, at the first such edge after the last code's edge has left
    (its transit plus MARGIN). A slot thus spans whole periods only as the
    transit needs, and every measured edge follows its code by the same time.
    """
    if lead < SETTLE:
        raise ValueError(f"a lead of {lead * 1e12:.0f} ps is shorter than SETTLE")
    changes = []
    free, edge = 0.0, warmup
    for transit in transits:
        edge = max(edge, int(np.ceil((free + lead - START - EDGE_IN) / PERIOD - 1e-9)))
        entry = START + edge * PERIOD + EDGE_IN
        changes.append(entry - lead)
        free = entry + transit + MARGIN
        edge += 1
    ends = changes[1:] + [free + MARGIN]
    windows = [(change + SETTLE, end - MARGIN) for change, end in zip(changes, ends)]
    changes[0] = 0.0
    return changes, windows, free + MARGIN


def run_line(corner, title, trims, vctls, periods, fall=False, plan=None):
    """One transient of the line over a list of (trim, vctl) slots.

    periods gives whole-period slots (slot_plan); plan, from edge_plan,
    replaces them.
    """
    vdd = corner.vdd
    changes, windows, stop = plan if plan is not None else slot_plan(periods)
    bits = [[vdd * ((t >> b) & 1) for t in trims] for b in (0, 1)]
    trim_src = [pwl(changes, bits[0]), pwl(changes, bits[1])]
    kitcells.write(corner.workdir, KIT)
    body = clock_and_line(trim_src, pwl(changes, list(vctls))) + OPTIONS
    control = (f"tran {STEP} {stop * 1e12:.1f}p uic\n"
               "wrdata line.dat v(lin) v(lout)")
    result = spice.run(corner, title, body, control, levels=("vernier_line",))
    wave = result.wave("line")
    t = wave["time"]
    figures = {"rise": edge_delays(t, wave["v(lin)"], wave["v(lout)"], vdd, windows, "rise")}
    if fall:
        figures["fall"] = edge_delays(t, wave["v(lin)"], wave["v(lout)"], vdd, windows, "fall")
        figures["high"] = high_times(t, wave["v(lout)"], vdd, windows)
    figures["cpu"] = result.cpu_s
    return figures


def ref_delay(corner):
    """Rise and fall delay of a chain of vernier_ref as long as the line."""
    vdd = corner.vdd
    kitcells.write(corner.workdir, KIT)
    stop = START + 3 * PERIOD
    body = clock_and_line(line=False, refs=True) + OPTIONS
    control = f"tran {STEP} {stop * 1e12:.1f}p uic\nwrdata ref.dat v(lin) v(rout)"
    result = spice.run(corner, "vernier_ref_chain", body, control, levels=())
    wave = result.wave("ref")
    window = [(START + PERIOD, stop)]
    rise = edge_delays(wave["time"], wave["v(lin)"], wave["v(rout)"], vdd, window, "rise")[0]
    fall = edge_delays(wave["time"], wave["v(lin)"], wave["v(rout)"], vdd, window, "fall")[0]
    return rise, fall, result.cpu_s


# ----------------------------------------------------------------------------
# Trim and curve figures
# ----------------------------------------------------------------------------
def choose_trim(ranges_ps, floor_ps=TRIM_FLOOR_PS):
    """Smallest trim whose range reaches the floor, else the widest."""
    ranges_ps = np.asarray(ranges_ps, dtype=float)
    if ranges_ps.size != 4 or not np.all(np.isfinite(ranges_ps)):
        raise ValueError("need the ranges of all four trims")
    if np.any(np.diff(ranges_ps) <= 0):
        raise ValueError(f"ranges do not grow with trim: {np.round(ranges_ps, 1)}")
    reach = np.flatnonzero(ranges_ps >= floor_ps)
    return int(reach[0]) if reach.size else WIDEST


def curve_figures(curve_ps):
    """Range, largest step and reversals of a 64-code curve."""
    curve_ps = np.asarray(curve_ps, dtype=float)
    if curve_ps.shape != (CODES,) or not np.all(np.isfinite(curve_ps)):
        raise ValueError("the curve needs 64 finite codes")
    steps = np.diff(curve_ps)
    return {
        "vernier_range_ps": float(curve_ps[-1] - curve_ps[0]),
        "vernier_step_max_ps": float(steps.max()),
        "vernier_reversals": float(np.sum(steps < 0)),
    }


# ----------------------------------------------------------------------------
# Block measurement
# ----------------------------------------------------------------------------
def measure(corner, trim=None):
    vctl_s, vref, drop, cpu = dac_levels(corner)

    # every trim at a few codes, with both edges: its range from the end
    # codes, and the points that shape its curve in the model. The slots run
    # in order of rising delay, since a sudden large decrease squeezes the
    # pulses in flight together and can swallow one.
    order = sorted(((t, k) for t in range(4) for k in POINT_CODES),
                   key=lambda slot: slot[1] * TRIM_WEIGHT[slot[0]])
    trims = [t for t, _ in order]
    vctls = [vctl_s[k] for _, k in order]
    periods = [SLOT_PERIODS[k] for _, k in order]
    points = run_line(corner, "vernier_trims", trims, vctls, periods, fall=True)
    cpu += points["cpu"]
    rise, fall, high = (np.zeros((4, len(POINT_CODES))) for _ in range(3))
    for slot, (t, k) in enumerate(order):
        j = POINT_CODES.index(k)
        rise[t, j], fall[t, j], high[t, j] = points["rise"][slot], points["fall"][slot], points["high"][slot]
    ranges = (rise[:, -1] - rise[:, 0]) * 1e12
    if trim is None:
        trim = choose_trim(ranges)
    elif trim not in range(4):
        raise ValueError(f"trim {trim} is not 0 to 3")

    # all codes at the trim in use, each slot long enough for its transit
    transit = np.interp(np.arange(CODES), POINT_CODES, rise[trim]) + CURVE_TRANSIT_MARGIN
    plan = edge_plan(transit, CURVE_LEAD)
    line = run_line(corner, "vernier_curve", [trim] * CODES, vctl_s, None, plan=plan)
    cpu += line["cpu"]

    ref_rise, _, ref_cpu = ref_delay(corner)
    cpu += ref_cpu
    curve = (line["rise"] - ref_rise) * 1e12

    figures = curve_figures(curve)
    figures.update({
        "vernier_codes": float(CODES),
        "vernier_trim": float(trim),
        "vernier_range_widest_ps": float(ranges[WIDEST]),
        "vernier_fall_range_ps": float((fall[trim, -1] - fall[trim, 0]) * 1e12),
        "vernier_high_code63_ps": float(high[trim, -1] * 1e12),
        "vernier_high_widest_ps": float(high[WIDEST, -1] * 1e12),
        "vernier_ref_ps": float(ref_rise * 1e12),
        "vernier_codes_per_ui": float(UI_PS / (figures["vernier_range_ps"] / (CODES - 1))),
        "vref_step_mv": float(np.max(np.diff(vref)) * 1e3),
        "vernier_tree_drop_mv": float(drop * 1e3),
        "vernier_cpu_s": float(cpu),
    })
    for t in range(4):
        figures[f"vernier_range_trim{t}_ps"] = float(ranges[t])
        for j, k in enumerate(POINT_CODES):
            figures[f"vernier_point_trim{t}_code{k}_ps"] = float((rise[t, j] - ref_rise) * 1e12)
    figures["vernier_curve_ps"] = [float(x) for x in curve]
    figures["vref_taps_mv"] = [float(x) * 1e3 for x in vref]
    return figures


# ----------------------------------------------------------------------------
# One-cell bench
# ----------------------------------------------------------------------------
def one_cell(corner, levels=CODES):
    """One cell against one reference buffer, vctl in even steps over the string's span.

    Each device under test drives a copy of itself, as in the line. Trims 0
    and 3 run side by side from the same buffer. The ungraded step ratio is
    the largest step over the mean one across the even vctl steps.
    """
    vdd = corner.vdd
    taps, _, _, cpu = dac_levels(corner)
    vctls = np.linspace(taps[0], taps[-1], levels)
    changes, windows, stop = slot_plan([2] * levels)
    kitcells.write(corner.workdir, KIT)
    body = f"""
{STROBE_SOURCE}Vhi hisrc 0 'vdd'
Rhi hisrc hi {TRIM_OHM:g}
Vlo losrc 0 0
Rlo losrc lo {TRIM_OHM:g}
Vctl vctlsrc 0 {pwl(changes, list(vctls))}
Rctl vctlsrc vctl {VCTL_OHM:g}
Xw lin vctl hi hi wout vdd vss vernier_cell
Xwl wout vctl hi hi wnext vdd vss vernier_cell
Xn lin vctl lo lo nout vdd vss vernier_cell
Xnl nout vctl lo lo nnext vdd vss vernier_cell
Xr lin rout vdd vss vernier_ref
Xrl rout rnext vdd vss vernier_ref
""" + OPTIONS
    control = f"tran {STEP} {stop * 1e12:.1f}p uic\nwrdata cell.dat v(lin) v(wout) v(nout) v(rout)"
    result = spice.run(corner, "vernier_one_cell", body, control, levels=())
    cpu += result.cpu_s
    wave = result.wave("cell")
    t = wave["time"]
    ref = edge_delays(t, wave["v(lin)"], wave["v(rout)"], vdd, windows)
    figures = {}
    for name, node in (("widest", "v(wout)"), ("trim0", "v(nout)")):
        curve = (edge_delays(t, wave["v(lin)"], wave[node], vdd, windows) - ref) * 1e12
        steps = np.diff(curve)
        figures[f"cell_range_{name}_ps"] = float(curve[-1] - curve[0])
        figures[f"cell_step_ratio_{name}"] = float(steps.max() / steps.mean())
    figures["cell_cpu_s"] = float(cpu)
    return figures


def design_check(workroot, names=("tt", "ff_cold", "ff_hot", "ss_cold", "ss_hot")):
    """One-cell bench at each corner with the ss/ff range ratio and step ratio."""
    from .. import corners
    per = {}
    for name in names:
        corner = corners.local(name, f"{workroot}/{name}", cells=["rdac_tap", "vernier_cell", "vernier_ref"])
        per[name] = one_cell(corner)
    ratios = {}
    if {"ss_hot", "ff_cold"} <= set(per):
        ratios["range_ratio_ss_hot_ff_cold"] = per["ss_hot"]["cell_range_widest_ps"] / per["ff_cold"]["cell_range_widest_ps"]
    if {"ss_cold", "ff_hot"} <= set(per):
        ratios["range_ratio_ss_cold_ff_hot"] = per["ss_cold"]["cell_range_widest_ps"] / per["ff_hot"]["cell_range_widest_ps"]
    ratios["step_ratio_worst"] = max(p["cell_step_ratio_widest"] for p in per.values())
    return per, ratios


# ----------------------------------------------------------------------------
# Check of the curve bench against the whole DAC
# ----------------------------------------------------------------------------
def dac_loop_check(corner, trim, codes=(0, 31, 63), periods=6):
    """Line delay with rdac64 driving vctl, against the curve bench's tap drive.

    The curve bench sets vctl at each code's tap voltage through 200 ohm. Here
    the string and both trees drive it instead, so the line's kick onto vctl
    and the tree's resistance are present. Returns the two delays per code.
    """
    vdd = corner.vdd
    taps, _, _, cpu = dac_levels(corner)
    changes, windows, stop = slot_plan([periods] * len(codes))
    kitcells.write(corner.workdir, KIT)
    bits = "".join(
        f"Vcs{b} cs{b}src 0 {pwl(changes, [vdd * ((c >> b) & 1) for c in codes])}\n"
        f"Rcs{b} cs{b}src cs{b} {TRIM_OHM:g}\n" for b in range(6))
    body = clock_and_line(line=False) + bits + f"""
Vt1 t1src 0 {vdd * (trim >> 1)}
Rt1 t1src t1 {TRIM_OHM:g}
Vt0 t0src 0 {vdd * (trim & 1)}
Rt0 t0src t0 {TRIM_OHM:g}
Xdac cs0 cs1 cs2 cs3 cs4 cs5 vss vss vss vss vss vss vctl vctl_r vdd vss rdac64
Xline lin vctl t1 t0 lout vdd vss vernier_line
Xload vss vdd lout lnext INVx2_ASAP7_75t_R
Xliner lin vctl_r t1 t0 rlout vdd vss vernier_line
Xloadr vss vdd rlout rlnext INVx2_ASAP7_75t_R
""" + OPTIONS
    control = f"tran {STEP} {stop * 1e12:.1f}p uic\nwrdata loop.dat v(lin) v(lout) v(vctl)"
    result = spice.run(corner, "vernier_dac_loop", body, control, levels=("rdac64", "vernier_line"))
    wave = result.wave("loop")
    with_dac = edge_delays(wave["time"], wave["v(lin)"], wave["v(lout)"], vdd, windows)
    ripple = []
    for valid_from, end in windows:
        pick = (wave["time"] > valid_from + PERIOD) & (wave["time"] < end)
        ripple.append(float(np.ptp(wave["v(vctl)"][pick])))
    tap_drive = run_line(corner, "vernier_tap_drive", [trim] * len(codes), [taps[c] for c in codes],
                         [periods] * len(codes))
    return {
        "codes": list(codes),
        "with_dac_ps": (with_dac * 1e12).tolist(),
        "tap_drive_ps": (tap_drive["rise"] * 1e12).tolist(),
        "vctl_ripple_mv": [r * 1e3 for r in ripple],
        "cpu_s": cpu + result.cpu_s + tap_drive["cpu"],
    }
