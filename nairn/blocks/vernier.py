# ----------------------------------------------------------------------------
# vernier.py : Vernier line curve, trim and DAC steps
# ----------------------------------------------------------------------------
import numpy as np

from .. import kitcells, spice
from ..measure import crossings

UI_PS = 1e12 / 12e9
PERIOD = 1 / 6e9
CODES = 64
CELLS = 10
WIDEST = 3
KIT = ("INVx2_ASAP7_75t_R",)

# smallest trim whose range puts one UI within 52 codes (1.23 UI)
TRIM_FLOOR_PS = 64 / 52 * UI_PS
TRIM_CEILING_PS = 64 / 36 * UI_PS

# bench timing
START = 0.4e-9
SETTLE = 30e-12
MARGIN = 15e-12
STEP = "2p"

# static inputs reach the cells through these, as from a logic gate and the DAC
TRIM_OHM = 1e3
VCTL_OHM = 200.0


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


def clock_and_line(trim_src, vctl_src, line=True, refs=False):
    """Strobe at 6 GHz through two kit inverters into the line, line into an INVx2."""
    text = f"""
.include "kitcells.spice"
Vdd vdd 0 'vdd'
Vss vss 0 0
Vclk clksrc 0 PULSE(0 'vdd' {START * 1e12:.0f}p 15p 15p 68.33p 166.67p)
Rclk clksrc clk0 50
Xb1 vss vdd clk0 clk1 INVx2_ASAP7_75t_R
Xb2 vss vdd clk1 lin INVx2_ASAP7_75t_R
"""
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
    if stop.size > start.size or np.any(np.diff(stop) < 0.5 * PERIOD):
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
        pick = rise[(rise >= valid_from) & (rise < end)]
        after = fall[fall > pick[-1]] if pick.size else np.array([])
        if pick.size == 0 or after.size == 0:
            raise spice.SimError("no whole pulse at the line output")
        out.append(after[0] - pick[-1])
    return np.array(out)


# ----------------------------------------------------------------------------
# DAC levels
# ----------------------------------------------------------------------------
def code_bits(name, vdd):
    """Six bench sources that count the swept code in binary."""
    lines = []
    for bit in range(6):
        lines.append(f"B{name}{bit} {name}{bit} 0 V = {vdd} * (floor(v(sweep) / {2 ** bit} + 0.5e-3) "
                     f"- 2 * floor(v(sweep) / {2 ** (bit + 1)} + 0.25e-3))")
    return "\n".join(lines)


def dac_levels(corner):
    """vctl of both trees of rdac64 and vref of vref_dac at every code, DC."""
    vdd = corner.vdd
    body = f"""
Vdd vdd 0 'vdd'
Vss vss 0 0
Vsweep sweep 0 0
{code_bits('cs', vdd)}
{code_bits('cr', vdd)}
{code_bits('v', vdd)}
Xdac cs0 cs1 cs2 cs3 cs4 cs5 cr0 cr1 cr2 cr3 cr4 cr5 vctl_s vctl_r vdd vss rdac64
Xref v0 v1 v2 v3 v4 v5 vref vdd vss vref_dac
"""
    control = "dc Vsweep 0 63 1\nwrdata dac.dat v(vctl_s) v(vctl_r) v(vref)"
    result = spice.run(corner, "vernier_dac", body, control, levels=("rdac64", "vref_dac"))
    wave = result.wave("dac")
    codes = np.round(wave["v(sweep)"] if "v(sweep)" in wave else wave["time"]).astype(int)
    if codes.size != CODES or np.any(codes != np.arange(CODES)):
        raise spice.SimError("the DAC sweep did not return 64 codes")
    return wave["v(vctl_s)"], wave["v(vctl_r)"], wave["v(vref)"], result.cpu_s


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


def run_line(corner, title, trims, vctls, periods, fall=False):
    """One transient of the line over a list of (trim, vctl) slots."""
    vdd = corner.vdd
    changes, windows, stop = slot_plan(periods)
    bits = [[vdd * ((t >> b) & 1) for t in trims] for b in (0, 1)]
    trim_src = [pwl(changes, bits[0]), pwl(changes, bits[1])]
    kitcells.write(corner.workdir, KIT)
    body = clock_and_line(trim_src, pwl(changes, list(vctls)))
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
    body = clock_and_line(None, None, line=False, refs=True)
    control = f"tran {STEP} {stop * 1e12:.1f}p uic\nwrdata ref.dat v(lin) v(rout)"
    result = spice.run(corner, "vernier_ref_chain", body, control, levels=())
    wave = result.wave("ref")
    window = [(START + PERIOD, stop)]
    rise = edge_delays(wave["time"], wave["v(lin)"], wave["v(rout)"], vdd, window, "rise")[0]
    fall = edge_delays(wave["time"], wave["v(lin)"], wave["v(rout)"], vdd, window, "fall")[0]
    return rise, fall, result.cpu_s


def periods_for(transit, fall=False):
    """Whole periods a slot needs so that its measured edge leaves the line."""
    extra = PERIOD / 2 if fall else 0.0
    return 1 + int(np.ceil((transit + extra + 20e-12 - 45e-12 + MARGIN) / PERIOD))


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
    vctl_s, _, vref, cpu = dac_levels(corner)

    # range of every trim from its end codes, with both edges
    trims = [t for t in range(4) for _ in (0, 1)]
    vctls = [vctl_s[c] for _ in range(4) for c in (0, CODES - 1)]
    ends = run_line(corner, "vernier_trims", trims, vctls, [4] * 8, fall=True)
    cpu += ends["cpu"]
    rise = ends["rise"].reshape(4, 2)
    ranges = (rise[:, 1] - rise[:, 0]) * 1e12
    fall = ends["fall"].reshape(4, 2)
    if trim is None:
        trim = choose_trim(ranges)

    # all codes at the trim in use, each slot long enough for its transit
    transit = rise[trim, 0] + (rise[trim, 1] - rise[trim, 0]) * np.arange(CODES) / (CODES - 1)
    periods = [periods_for(1.1 * d) for d in transit]
    line = run_line(corner, "vernier_curve", [trim] * CODES, vctl_s, periods)
    cpu += line["cpu"]

    ref_rise, ref_fall, ref_cpu = ref_delay(corner)
    cpu += ref_cpu
    curve = (line["rise"] - ref_rise) * 1e12

    figures = curve_figures(curve)
    figures.update({
        "vernier_codes": float(CODES),
        "vernier_trim": float(trim),
        "vernier_range_widest_ps": float(ranges[WIDEST]),
        "vernier_fall_range_ps": float((fall[trim, 1] - fall[trim, 0]) * 1e12),
        "vernier_high_code63_ps": float(ends["high"].reshape(4, 2)[trim, 1] * 1e12),
        "vernier_high_widest_ps": float(ends["high"].reshape(4, 2)[WIDEST, 1] * 1e12),
        "vernier_ref_ps": float(ref_rise * 1e12),
        "vernier_codes_per_ui": float(UI_PS / (figures["vernier_range_ps"] / (CODES - 1))),
        "vref_step_mv": float(np.max(np.diff(vref)) * 1e3),
        "vernier_cpu_s": float(cpu),
    })
    for t in range(4):
        figures[f"vernier_range_trim{t}_ps"] = float(ranges[t])
    figures["vernier_curve_ps"] = [float(x) for x in curve]
    return figures
