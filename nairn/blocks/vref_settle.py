# ----------------------------------------------------------------------------
# vref_settle.py : VREF DAC settling after a one-code step into a byte of filters
# ----------------------------------------------------------------------------
# One deck a step: the DAC with its two tap trees and their mux, at vdd_stb as
# in lane_rx, drives the nine per-bit filters of a byte and the strobe
# replica's dummy-slicer branch. The step is made as the logic makes it
# (rtl/dac_pingpong.sv): tree A drives the first code, the idle tree B holds
# the next code from the start, settled, as it is after the words the
# training waits at each code, and after a short flat stretch sel swaps the
# output from tree A to tree B. The step is that sel edge; no tree's code
# bits move. Each deck starts from the operating point with sel low. The
# figures are the time constant of the approach to the final level, the time
# to settle within a quarter of the step at the slowest slicer node, the step
# itself and the DAC's output resistance at the code it stepped to, through
# tree B and the mux.
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice

# Training sweeps VREF one code a dwell (train_seq, step 6). A step settles
# through the switches of its new code and the mux, whose output resistance
# sets tau. The middle step is 31->32: code 32 has the highest output
# resistance of all 64 codes (48.7 kohm at ss_hot through a single tree,
# against 35.5 kohm at code 31; the falling 32->31 gave tau 57.7 ns against
# 79.4 ns). Until the trees were double-buffered that step changed all six
# code bits of the one tree, whose inner nodes shared their charge with the
# output; now it is the sel edge alone. 0->1 and 62->63, the first sweep's
# end steps, sit on the nmos switches at the bottom of the tree and the pmos
# switches at its top, where leakage is largest; their falling steps reached
# the quarter-step band within 1 % of the same times at ss_hot.
STEPS = {"bottom": (0, 1), "middle": (31, 32), "top": (62, 63)}

# nominal step as a fraction of vdd: the string's 100 ohm unit over its 16 kohm
LSB = 100 / 16000

# eight DQ bits and DBI, each with its own filter on the shared DAC node
BITS = 9
# DQ0 carries the phase detector (datasheet, lane_logic pins; lane_rx is that
# bit, with phase_det on vref_filter's edge branch), so its filter's edge
# branch alone drives an edge receiver. The other eight filters keep the
# subcircuit's edge branch, 10 kohm and 20 fF, with nothing on it.
DETECTOR_BIT = 0
# Receiver inputs on the VREF nodes: two StrongARM input devices of 24 fins
# on each slicer branch, the edge receiver's 6-fin n and p inputs on DQ0's
# edge branch, and the replica's 24-fin dummy slicer input. They are
# capacitors of GATE_F a fin: a 48-fin nmos_slvt read 1.3 to 3.9 fF over the
# five corners with its gate at 0.2 to 0.46 V (AC at 1 GHz, drain at vdd or
# at vss), and the largest, 0.08 fF a fin, serves at every corner so that the
# settling is not flattered. Together they are 2 to 4 % of the filters'
# capacitance. As transistors, these gate-only nodes made the operating
# point meet singular matrices at the cold corners, which fail the log check.
SLICER_FINS = 2 * 24
EDGE_FINS = 2 * 6
REPLICA_FINS = 24
GATE_F = 0.08e-15

# The code bits and sel come from the logic's registers behind 1 kohm, as in
# the lane deck, sel with the edge of a register output.
BIT_OHM = 1e3
BIT_EDGE = 20e-12
# flat stretch from the operating point before the sel edge, which shows on
# the waveform that the start is settled
T_STEP = 2e-9
# Window after the step. Tau reaches 89 ns (ss_cold, code 32), so the window
# holds nine of them, and a single pole enters the quarter-step band after
# ln 4 = 1.4 of them.
WINDOW = 800e-9
# Largest time step. The sel edge is a breakpoint of the sources, where the
# truncation-error control takes the small steps that the mux's kick needs;
# after it the nodes move no faster than the filters' 1.4 ns. At ss_hot on
# the middle step through a single tree, 1 ns gave the same tau as 50 ps
# within 0.1 % and the quarter-step time within 0.3 ns, and 50 ps cost
# fifteen times the CPU (60 s for that step alone).
MAX_STEP = 1e-9
# test current into the DAC node for its output resistance: it moves VREF by
# 1.3 to 5.3 mV, about one step, so the switches stay at their operating point
TEST_CURRENT = 100e-9

# settled within this fraction of the step
BAND = 0.25
# the time constant is fitted where the remaining distance to the final level
# lies between these fractions of the step: below the upper, the fast pole of
# the filter and the kick of the switching tree have died away; above the
# lower, the distance stands well clear of the solver's tolerance
FIT_UPPER = 0.7
FIT_LOWER = 0.05
FIT_POINTS = 200


# ----------------------------------------------------------------------------
# Settling of one waveform
# ----------------------------------------------------------------------------
@dataclass
class Settle:
    step: float        # final less starting level, V
    tau: float         # time constant of the approach, s; the window if no fit could be made
    quarter: float     # time from the step until v stays within BAND of the step, s; the window if it never did
    settled: bool      # v stayed within the band up to the end of the window
    fitted: bool       # tau came from a fit
    window: float      # simulated time after the step, s


def _trace(t, v, name):
    """Time and one waveform as float arrays, or SimError if either is unusable."""
    arrays = []
    for label, values in (("time", t), (name, v)):
        if values is None:
            raise spice.SimError(f"{label} is missing")
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as err:
            raise spice.SimError(f"{label} is not numeric") from err
        if array.ndim != 1 or array.size < 2:
            raise spice.SimError(f"{label} holds {array.size} samples, fewer than two")
        if not np.all(np.isfinite(array)):
            raise spice.SimError(f"{label} holds NaN or infinite samples")
        arrays.append(array)
    t, v = arrays
    if t.size != v.size:
        raise spice.SimError(f"time has {t.size} samples and {name} {v.size}")
    if np.any(np.diff(t) <= 0):
        raise spice.SimError("time does not increase strictly")
    return t, v


def fit_tau(t, remaining, upper=FIT_UPPER, lower=FIT_LOWER, points=FIT_POINTS):
    """Time constant of remaining(t) = exp(-(t - t0) / tau), in s, or None.

    remaining is the distance to the final level as a fraction of the step,
    1 at the step and 0 when settled. The fit is a straight line through
    ln(remaining) from the time it falls below upper for good (a kick that
    dips below it first does not count) to its first fall below lower, or to
    the end if it never gets there, resampled evenly in time so that the
    solver's crowded points near the step weigh no more than the rest. None
    when no such stretch exists or the line does not fall.
    """
    above = np.flatnonzero(remaining > upper)
    start = above[-1] + 1 if above.size else 0
    if start >= remaining.size - 2:
        return None
    below_lower = np.flatnonzero(remaining[start:] <= lower)
    stop = start + below_lower[0] if below_lower.size else remaining.size - 1
    if stop - start < 2:
        return None
    grid = np.linspace(t[start], t[stop], points)
    level = np.interp(grid, t[start:stop + 1], remaining[start:stop + 1])
    # a kick across the final level has no logarithm; it is left out
    keep = level > 0
    if np.count_nonzero(keep) < 2:
        return None
    slope, _ = np.polyfit(grid[keep], np.log(level[keep]), 1)
    if not slope < 0:
        return None
    return -1.0 / slope


def settle(t, v, t_step, v_final, band=BAND):
    """Settling of v after a step at t_step towards v_final.

    The starting level is v at t_step. The quarter-step time is read from the
    waveform itself: the last time v is outside the band of band times the
    step around v_final, so a late kick or a slow tail counts whatever the fit
    says. A waveform still outside the band at its end has not settled, and
    gets the window as a lower bound of that time. Unusable data raises
    SimError; a step of zero (a dead DAC) gives failing figures.
    """
    t, v = _trace(t, v, "signal")
    try:
        t_step, v_final = float(t_step), float(v_final)
    except (TypeError, ValueError) as err:
        raise spice.SimError("step time or final level is not a number") from err
    if not (np.isfinite(t_step) and np.isfinite(v_final)):
        raise spice.SimError("step time or final level is not finite")
    if not t[0] <= t_step < t[-1]:
        raise spice.SimError(f"step at {t_step:.4g} s lies outside the data, {t[0]:.4g} s to {t[-1]:.4g} s")
    after = t > t_step
    if np.count_nonzero(after) < 2:
        raise spice.SimError("fewer than two samples after the step")

    window = t[-1] - t_step
    v_start = float(np.interp(t_step, t, v))
    step = v_final - v_start
    if step == 0:
        return Settle(step, window, window, False, False, window)

    # from the step on, starting at (t_step, v_start), a whole step from the end
    t_on = np.concatenate(([t_step], t[after]))
    v_on = np.concatenate(([v_start], v[after]))
    # distance outside the band, positive where v is outside
    outside = np.abs(v_on - v_final) - band * abs(step)
    k = np.flatnonzero(outside > 0)[-1]
    if k == outside.size - 1:
        quarter, settled = window, False
    else:
        # linear interpolation of the band crossing between samples k and k + 1
        when = t_on[k] + (t_on[k + 1] - t_on[k]) * outside[k] / (outside[k] - outside[k + 1])
        quarter, settled = when - t_step, True

    remaining = (v_final - v[after]) / step
    tau = fit_tau(t[after], remaining)
    fitted = tau is not None
    return Settle(step, tau if fitted else window, quarter, settled, fitted, window)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def code_bits(first, second, vdd):
    """Code and sel sources: tree A holds the first code and tree B the
    second, both from the start, and sel swaps the output from A to B at
    T_STEP. The operating point of the transient holds sel low (its value at
    time zero), and the DC value of sel, which op takes, is high: tree B
    driving, the final level."""
    lines = []
    for tree, code in (("a", first), ("b", second)):
        for i in range(6):
            level = vdd if (code >> i) & 1 else 0.0
            lines.append(f"V{tree}{i} {tree}{i}_src 0 {level:g}")
            lines.append(f"R{tree}{i} {tree}{i}_src v{tree}{i} {BIT_OHM:g}")
    t_edge = T_STEP + BIT_EDGE
    lines.append(f"Vsel sel_src 0 dc {vdd:g} PWL(0 0 {T_STEP * 1e9:g}n 0 {t_edge * 1e9:g}n {vdd:g})")
    lines.append(f"Rsel sel_src vsel {BIT_OHM:g}")
    return "\n".join(lines)


def body(corner, first, second):
    vdd = corner.vdd
    filters = []
    for bit in range(BITS):
        filters.append(f"Xf{bit} vref slc{bit} edg{bit} vss vref_filter")
        filters.append(f"Csl{bit} slc{bit} vss {SLICER_FINS * GATE_F * 1e15:g}f")
    stop = T_STEP + WINDOW
    return f"""
* supplies: DAC at vdd_stb as in lane_rx, receivers at vdd_dq
Vstb vdd_stb 0 'vdd'
Vdq  vdd_dq  0 'vdd'
Vss  vss     0 0

* code bits and sel from the logic
{code_bits(first, second, vdd)}

* tree A on the first code, tree B on the second, sel from A to B
Xdac va0 va1 va2 va3 va4 va5 vb0 vb1 vb2 vb3 vb4 vb5 vsel vref vdd_stb vss vref_dac

* nine bits' filters, each slicer branch with its two slicer inputs
{chr(10).join(filters)}

* the phase detector's edge receiver on DQ0's edge branch
Ced edg{DETECTOR_BIT} vss {EDGE_FINS * GATE_F * 1e15:g}f

* strobe replica's dummy slicer, as in rx_strobe
Rrep vref vref_rep '10k*res_scale'
Crep vref_rep vss '20f*cap_scale'
Cgrep vref_rep vss {REPLICA_FINS * GATE_F * 1e15:g}f

* test current for the output resistance, zero in the transient
Itest 0 vref dc 0

* the operating points skip the first Newton pass, which fails from zero,
* and go straight to gmin stepping, as the Vernier bench's do: from the
* Newton pass, gmin stepping met a singular matrix at ss_cold, and with the
* output nodes set to their tap at ff_hot and ff_cold
.option noopiter

* gear: the trapezoidal rule rang point to point on the DAC node, whose own
* capacitance is tiny beside the filters', at these time steps
.option method=gear
.tran {MAX_STEP * 1e12:g}p {stop * 1e9:g}n 0 {MAX_STEP * 1e12:g}p
"""


def vectors():
    return ["v(vref)"] + [f"v(slc{bit})" for bit in range(BITS)]


def control():
    """Two operating points at the second code, without and with the test
    current, then the transient from the first code."""
    nodes = ["vref"] + [f"slc{bit}" for bit in range(BITS)]
    lines = ["op"]
    lines += [f"let final_{node} = v({node})" for node in nodes]
    lines += [f"print final_{node}" for node in nodes]
    lines += [f"alter itest dc = {TEST_CURRENT:g}", "op", "let loaded_vref = v(vref)", "print loaded_vref",
              "alter itest dc = 0", "run", "wrdata {title}.dat " + " ".join(vectors())]
    return "\n".join(lines)


# Neither tree's code bits move in a step, so each tree is cut to the path of
# its code (tap_path.py): against both trees whole at tt the time constants
# moved by under 0.05 % and the output resistances by under 0.01 %, and the
# three steps cost 1.5 against 20 CPU s.
CUT_TREES = True


def simulate(corner, position, cut=CUT_TREES):
    from . import tap_path
    first, second = STEPS[position]
    title = f"vref_step_{position}"
    dac = "vref_dac"
    if cut:
        dac = Path(corner.workdir) / f"vref_dac_{position}.sp"
        dac.write_text(tap_path.block_text("vref_dac", {"vref_code": first, "vref_code_b": second}))
    result = spice.run(corner, title, body(corner, first, second), control().format(title=title),
                       levels=(dac, "vref_filter"))
    try:
        wave = result.wave(title)
    except ValueError as err:
        raise spice.SimError(f"{title}.dat: unreadable waveform ({err})") from err
    return result, wave


def column(wave, name):
    if name not in wave:
        raise spice.SimError(f"no vector {name} in the waveform")
    return wave[name]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def step_figures(position, result, wave, vdd):
    """Figures of one step, what the plot needs, and whether both nodes settled."""
    t = column(wave, "time")
    dac = settle(t, column(wave, "v(vref)"), T_STEP, result["final_vref"])
    slicers = [settle(t, column(wave, f"v(slc{bit})"), T_STEP, result[f"final_slc{bit}"])
               for bit in range(BITS)]
    # slowest slicer node: the latest into the band, then the slowest tail
    slow = max(range(BITS), key=lambda bit: (slicers[bit].quarter, slicers[bit].tau))
    node = slicers[slow]

    # The level before the step must sit still: a start that was not settled
    # would move the node by itself and pass for part of the step. The band
    # is that of the nominal step, so that a dead DAC still gives its figures.
    before = t <= T_STEP
    for name in ("v(vref)", f"v(slc{slow})"):
        v = column(wave, name)[before]
        if v.size < 2 or np.ptp(v) > BAND * vdd * LSB:
            raise spice.SimError(f"{name} moved {np.ptp(v) * 1e3:.3f} mV before the step; the start is not settled")

    rout = (result["loaded_vref"] - result["final_vref"]) / TEST_CURRENT
    figures = {
        f"vref_step_{position}_mv": float(node.step * 1e3),
        f"vref_tau_{position}_ns": float(node.tau * 1e9),
        f"vref_dac_tau_{position}_ns": float(dac.tau * 1e9),
        f"vref_quarter_step_{position}_ns": float(node.quarter * 1e9),
        f"vref_rout_{position}_kohm": float(rout * 1e-3),
    }
    trace = {"t": t, "dac": column(wave, "v(vref)"), "slicer": column(wave, f"v(slc{slow})"),
             "bit": slow, "final": result[f"final_slc{slow}"], "final_dac": result["final_vref"],
             "node": node, "dac_settle": dac, "codes": STEPS[position], "cpu_s": result.cpu_s}
    return figures, trace, node.settled and dac.settled


def measure(corner):
    """The blocks bench's part: three one-code steps into a byte."""
    return _measure(corner)[0]


def _measure(corner):
    figures, traces, settled = {}, {}, True
    for position in STEPS:
        result, wave = simulate(corner, position)
        step, trace, ok = step_figures(position, result, wave, corner.vdd)
        figures.update(step)
        traces[position] = trace
        settled = settled and ok
    figures["vref_settled"] = 1.0 if settled else 0.0
    return figures, traces


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def plot(traces, png, title=None):
    """For each step, the DAC node and the slowest slicer node in mV from their
    final levels with the quarter-step band: over the window, over the first
    ns around the sel edge (the start and the mux's kick), and as the
    distance to the final level on a log scale with the fitted time constants."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, len(traces), figsize=(4.2 * len(traces), 9.0), dpi=100, squeeze=False)
    for index, (position, trace) in enumerate(traces.items()):
        t_ns = (trace["t"] - T_STEP) * 1e9
        node, dac = trace["node"], trace["dac_settle"]
        band_mv = BAND * abs(node.step) * 1e3
        dac_mv = (trace["dac"] - trace["final_dac"]) * 1e3
        slicer_mv = (trace["slicer"] - trace["final"]) * 1e3
        whole, start, log = (axes[row][index] for row in range(3))

        for axis, span in ((whole, None), (start, (-T_STEP * 1e9, 10.0))):
            shown = slice(None) if span is None else (t_ns >= span[0]) & (t_ns <= span[1])
            axis.plot(t_ns[shown], dac_mv[shown], color="tab:orange", lw=1.0, label="DAC node")
            axis.plot(t_ns[shown], slicer_mv[shown], color="tab:blue", lw=1.0,
                      label=f"slicer node, bit {trace['bit']}")
            axis.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.15, label="quarter step")
            axis.set_xlabel("time from the sel edge (ns)")
            axis.set_ylabel("from the final level (mV)")
        whole.axvline(node.quarter * 1e9, color="grey", lw=0.8, ls="--")
        whole.legend(fontsize=7, loc="lower right" if node.step > 0 else "upper right")
        whole.set_title(f"{position}: code {trace['codes'][0]} to {trace['codes'][1]}, "
                        f"step {node.step * 1e3:.2f} mV, {'settled' if node.settled else 'NOT settled'}\n"
                        f"tau {node.tau * 1e9:.1f} ns (DAC node {dac.tau * 1e9:.1f} ns), "
                        f"quarter step {node.quarter * 1e9:.1f} ns", fontsize=9)
        start.set_title("start and sel edge", fontsize=9)

        for values, colour, fit in ((dac_mv, "tab:orange", dac), (slicer_mv, "tab:blue", node)):
            distance = np.abs(values) / abs(node.step * 1e3)
            shown = (t_ns > 0) & (distance > 0)
            log.semilogy(t_ns[shown], distance[shown], color=colour, lw=1.0)
            if fit.fitted:
                line = np.exp(-t_ns[t_ns > 0] / (fit.tau * 1e9))
                log.semilogy(t_ns[t_ns > 0], line, color="black", lw=0.6, ls=":")
        log.axhline(BAND, color="tab:green", lw=0.8)
        for level in (FIT_UPPER, FIT_LOWER):
            log.axhline(level, color="grey", lw=0.5, ls="--")
        log.set_ylim(1e-4, 3)
        log.set_title("distance to the final level / step; dotted: exp(-t/tau)", fontsize=9)
        log.set_xlabel("time from the sel edge (ns)")
    if title:
        figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def main(argv=None):
    import argparse
    import sys

    from .. import corners
    from ..cputime import process_cpu_seconds

    parser = argparse.ArgumentParser(prog="nairn.blocks.vref_settle")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--plot", help="PNG of the three steps")
    args = parser.parse_args(argv)

    corner = corners.local(args.corner, Path(args.workdir).resolve())
    try:
        figures, traces = _measure(corner)
    except spice.SimError as err:
        print(f"VREF settling failed at {args.corner}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for position, trace in traces.items():
        print(f"cpu_{position}_s = {trace['cpu_s']:.1f}")
    if args.plot:
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(traces, args.plot, f"VREF one-code steps into a byte, {args.corner}")
    print(f"cpu_seconds = {process_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
