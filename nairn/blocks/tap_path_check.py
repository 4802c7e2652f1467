# ----------------------------------------------------------------------------
# tap_path_check.py : DAC tap trees cut to their selected paths, against whole
# ----------------------------------------------------------------------------
# The lane runs rdac64 and vref_dac with each tap tree cut to the selected
# path of its held code (tap_path.py); both trees of an output hold its code
# and tree A drives. Two checks that the cut moves nothing those DACs feed,
# at one corner, outside CI (make tap_path):
#
# strobe  the strobe-path deck (strobe_path.py), both lines' code bits held
#         at one code from the start and the DAC's nodes started at their
#         levels, as in the strobe-path bench, once with the whole rdac64
#         and once with the cut one, at each of the bench's codes 0, 32 and
#         63. Line R takes the same code as line S, as in the strobe-path
#         bench. The pad-to-clock delays (even, odd, replica) of the bench's
#         read window and of two earlier windows are compared.
# vref    vref_dac, whole and cut, at codes 0, 32 and 63 into a byte of
#         filters (as vref_settle.py), with clocked loads on it: the
#         strobe replica's dummy slicer behind its 10 kohm, as in
#         rx_strobe, and the simulated bit's two slicers on its filter's
#         slicer branch, both their data inputs at vss so that each clock
#         kicks the same way. The DC level from the operating point and a
#         short clocked transient from it are compared.
import argparse
import sys
from pathlib import Path

import numpy as np

from .. import corners, spice
from ..bench import sub_corner
from ..cputime import process_cpu_seconds
from . import strobe_path, tap_path, vernier, vref_settle

# allowance of the strobe delays, ps
STROBE_ALLOWANCE_PS = 0.2
# allowance of the VREF nodes, mV: a fortieth of the 4.4 mV VREF step
VREF_ALLOWANCE_MV = 0.1
# trim of the tt blocks bench (vernier_trim), which the strobe path runs at
TRIM = 2
VREF_CODES = (0, 32, 63)
KINDS = ("even", "odd", "replica")

# clocked VREF transient: slicer clocks of 6 GHz, clk_o half a period after
# clk_e, at the lane's time step
PERIOD_PS = 1e12 / 6e9
CLOCK_EDGE_PS = 15.0
KICK_PERIODS = 12
# the kick is compared on a common grid of this spacing
GRID_PS = 0.25


# ----------------------------------------------------------------------------
# Strobe path
# ----------------------------------------------------------------------------
# read windows of each run, in UI after the first strobe edge: two earlier
# than the bench's and the bench's own, which is compared last
STROBE_WINDOWS_UI = (2, 8, strobe_path.READ_FROM_UI)


def strobe_windows():
    first = strobe_path.first_edge_ps()
    ui_ps = strobe_path.UI_PS
    return [((first + ui * ui_ps) * 1e-12, (first + (ui + strobe_path.READ_UI) * ui_ps) * 1e-12)
            for ui in STROBE_WINDOWS_UI]


def strobe_run(corner, code, cut, trim, vref_v):
    """Delays of the strobe-path deck with both codes held at code: {kind: [per window]}, CPU s."""
    work = sub_corner(corner, f"strobe_code{code}_{'cut' if cut else 'whole'}")
    _, seconds, wave = strobe_path.run_code(work, code, trim, vref_v, cut=cut)
    return strobe_path.measure_wave(wave, corner.vdd, strobe_windows()), seconds


def strobe(corner, trim=TRIM, codes=strobe_path.CODES):
    """Whole against cut rdac64 in the strobe-path deck, one held code a pair of runs."""
    _, ref_taps, _, _ = vernier.dac_levels(sub_corner(corner, "dac_levels"))
    vref_v = float(ref_taps[strobe_path.VREF_CODE])
    rows, cpu = {}, {"whole": 0.0, "cut": 0.0}
    for code in codes:
        delays = {}
        for kind, cut in (("whole", False), ("cut", True)):
            delays[kind], seconds = strobe_run(corner, code, cut, trim, vref_v)
            cpu[kind] += seconds
        rows[code] = delays
    return rows, cpu


def strobe_figures(rows, cpu):
    out = {}
    for code, delays in rows.items():
        for kind in KINDS:
            whole, cut = np.asarray(delays["whole"][kind]), np.asarray(delays["cut"][kind])
            out[f"strobe_{kind}_code{code}_whole_ps"] = float(whole[-1])
            out[f"strobe_{kind}_code{code}_diff_ps"] = float(cut[-1] - whole[-1])
            out[f"strobe_{kind}_code{code}_diff_max_ps"] = float(np.max(np.abs(cut - whole)))
    for kind in KINDS:
        out[f"strobe_{kind}_largest_diff_ps"] = max(out[f"strobe_{kind}_code{code}_diff_max_ps"] for code in rows)
    out["strobe_cpu_whole_s"] = cpu["whole"]
    out["strobe_cpu_cut_s"] = cpu["cut"]
    return out


# ----------------------------------------------------------------------------
# VREF
# ----------------------------------------------------------------------------
def clock(name, delay_ps):
    high = PERIOD_PS / 2 - CLOCK_EDGE_PS
    return (f"V{name} {name}_src 0 PULSE(0 'vdd' {delay_ps:g}p {CLOCK_EDGE_PS:g}p {CLOCK_EDGE_PS:g}p "
            f"{high:.2f}p {PERIOD_PS:.2f}p)\nR{name} {name}_src {name} 50")


def vref_body(code, stop_ps):
    bits = []
    for i in range(6):
        level = "'vdd'" if (code >> i) & 1 else "0"
        bits += [f"Vb{i} b{i}_src 0 {level}", f"Rb{i} b{i}_src v{i} {vref_settle.BIT_OHM:g}"]
    filters = []
    for bit in range(vref_settle.BITS):
        filters.append(f"Xf{bit} vref slc{bit} edg{bit} vss vref_filter")
        if bit != 0:
            filters.append(f"Csl{bit} slc{bit} vss {vref_settle.SLICER_FINS * vref_settle.GATE_F * 1e15:g}f")
    gate_f = vref_settle.EDGE_FINS * vref_settle.GATE_F * 1e15
    return f"""
* supplies: DAC at vdd_stb as in lane_rx, receivers at vdd_dq
Vstb vdd_stb 0 'vdd'
Vdq  vdd_dq  0 'vdd'
Vss  vss     0 0

* code bits from the logic, held
{chr(10).join(bits)}

* both trees on the same code nets and sel at vss, so tree A drives
Xdac v0 v1 v2 v3 v4 v5 v0 v1 v2 v3 v4 v5 vss vref vdd_stb vss vref_dac

* nine bits' filters; the other eight bits' slicer inputs as gate loads
{chr(10).join(filters)}
Ced edg{vref_settle.DETECTOR_BIT} vss {gate_f:g}f

* the simulated bit's two slicers on its slicer branch, data inputs at vss
xsae vss slc0 clk_e sep sen vdd_dq vss strongarm
xsao vss slc0 clk_o sop son vdd_dq vss strongarm

* strobe replica's dummy slicer, as in rx_strobe
xrdum vss vref_rep stb_r rep_p rep_n vdd_stb vss strongarm
Rrep vref vref_rep '10k*res_scale'
Crep vref_rep vss '20f*cap_scale'

* slicer clocks, from low at the operating point
{clock("clk_e", PERIOD_PS / 4)}
{clock("clk_o", PERIOD_PS * 3 / 4)}
{clock("stb_r", PERIOD_PS / 4)}

* gear as the lane; the default solver, as in vref_settle, since with KLU the
* transient's start from the operating point met a singular matrix inside
* the whole tree
.option method={strobe_path.METHOD}
.tran {strobe_path.STEP_PS:g}p {stop_ps:.0f}p 0 {strobe_path.STEP_PS:g}p
"""


VREF_NODES = ("vref", "slc0", "slc1", "vref_rep")


def vref_run(corner, code, cut):
    """DC levels and the clocked transient of one code, whole or cut tree."""
    work = sub_corner(corner, f"vref_code{code}_{'cut' if cut else 'whole'}")
    stop_ps = KICK_PERIODS * PERIOD_PS
    levels = ("vref_dac", "vref_filter")
    if cut:
        levels = tap_path.levels(levels, tap_path.write(work.workdir, {"vref_code": code}, blocks=("vref_dac",)))
    control = "\n".join(["op"] + [f"let dc_{n} = v({n})" for n in VREF_NODES]
                        + [f"print dc_{n}" for n in VREF_NODES]
                        + ["run", "wrdata vref.dat " + " ".join(f"v({n})" for n in VREF_NODES)])
    result = spice.run(work, "vref", vref_body(code, stop_ps), control, levels=levels)
    return result, result.wave("vref")


def on_grid(wave, name, grid):
    return np.interp(grid, wave["time"], wave[f"v({name})"])


def vref(corner, codes=VREF_CODES):
    out, cpu = {}, {"whole": 0.0, "cut": 0.0}
    for code in codes:
        runs = {}
        for kind, cut in (("whole", False), ("cut", True)):
            runs[kind] = vref_run(corner, code, cut)
            cpu[kind] += runs[kind][0].cpu_s
        (whole, wave_w), (cut, wave_c) = runs["whole"], runs["cut"]
        stop = min(wave_w["time"][-1], wave_c["time"][-1])
        grid = np.arange(0.0, stop, GRID_PS * 1e-12)
        for node in VREF_NODES:
            out[f"vref_{node}_code{code}_dc_mv"] = whole[f"dc_{node}"] * 1e3
            out[f"vref_{node}_code{code}_dc_diff_mv"] = (cut[f"dc_{node}"] - whole[f"dc_{node}"]) * 1e3
            a, b = on_grid(wave_w, node, grid), on_grid(wave_c, node, grid)
            out[f"vref_{node}_code{code}_kick_mv"] = float(np.ptp(a)) * 1e3
            out[f"vref_{node}_code{code}_tran_diff_mv"] = float(np.max(np.abs(b - a))) * 1e3
    for node in VREF_NODES:
        out[f"vref_{node}_largest_dc_diff_mv"] = max(abs(out[f"vref_{node}_code{c}_dc_diff_mv"]) for c in codes)
        out[f"vref_{node}_largest_tran_diff_mv"] = max(out[f"vref_{node}_code{c}_tran_diff_mv"] for c in codes)
    out["vref_cpu_whole_s"] = cpu["whole"]
    out["vref_cpu_cut_s"] = cpu["cut"]
    return out


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def verdict(figures):
    """Rows over their allowance, as text."""
    over = []
    for name, value in figures.items():
        if name.startswith("strobe_") and name.endswith("_largest_diff_ps") and value > STROBE_ALLOWANCE_PS:
            over.append(f"{name} = {value:.3g} ps, over {STROBE_ALLOWANCE_PS} ps")
        if name.startswith("vref_") and "_largest_" in name and value > VREF_ALLOWANCE_MV:
            over.append(f"{name} = {value:.3g} mV, over {VREF_ALLOWANCE_MV} mV")
    return over


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.blocks.tap_path_check")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--trim", type=int, default=TRIM, help="Vernier trim of the strobe path")
    parser.add_argument("--only", choices=("strobe", "vref"), help="one of the two checks")
    args = parser.parse_args(argv)

    corner = corners.local(args.corner, Path(args.workdir).resolve())
    figures = {}
    try:
        if args.only in (None, "vref"):
            figures.update(vref(corner))
        if args.only in (None, "strobe"):
            figures.update(strobe_figures(*strobe(corner, args.trim)))
    except spice.SimError as err:
        print(f"tap path check failed at {args.corner}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {process_cpu_seconds():.1f}")
    over = verdict(figures)
    for line in over:
        print(f"over the allowance: {line}", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    raise SystemExit(main())
