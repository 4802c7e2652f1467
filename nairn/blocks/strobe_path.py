# ----------------------------------------------------------------------------
# strobe_path.py : strobe pad to slicer clock delays
# ----------------------------------------------------------------------------
# One run a code: both lines' code bits held at the code from the start, as
# in the lane, and rdac64's four tap trees cut to their paths at that code
# (tap_path.py). A run that stepped the codes through 0, 32 and 63 read
# code 32 0.33 to 0.58 ps early 8 to 14 UI after its change, since a change
# of all six bits settles slowly behind a tree (pending list,
# strobe_path_settling); the lane never steps its codes.
import numpy as np

from . import tap_path
from .. import kitcells, spice, txsource
from ..lane import METHOD, SOLVER, STEP_PS, static_bits, vref_level
from ..measure import crossings

UI_PS = 1e12 / 12e9
CODES = (0, 32, 63)
IDLE_UI = 4
# The pads are read from READ_FROM_UI after the first strobe edge, for
# READ_UI, and the run ends TAIL_UI later, so that the clock edges of the
# last pad edges read (up to about five UI later at code 63) come out. With
# code 32 held at tt over a longer run, the window from 8 UI read the
# delays 0.006 to 0.012 ps above those of windows up to 50 UI, and the
# window from 14 UI within 0.0002 ps of them; the three runs cost 111 CPU s
# with the read from 8 UI, and the later read about a fifth more.
READ_FROM_UI = 14
READ_UI = 6
TAIL_UI = 8
START_PS = 300.0
PAD_F = "150f*cap_scale"
LEVELS = ("channel1", "rdac64", "vernier_line", "clk_split", "rx_clkgen", "rx_strobe")
# VREF reaches the path only at the replica's dummy slicer, so the tap of
# code 32 behind the DAC's output resistance stands in for the DAC
VREF_CODE = 32
VREF_OHM = "30k*res_scale"
# rdac64 inside the receiver, its trees and their outputs at the mux
DAC = "xrx.xdac"
TREES = ("xsa", "xsb", "xra", "xrb")
TREE_OUTPUTS = ("outsa", "outsb", "outra", "outrb")
LINE_OUTPUTS = ("xrx.vctl_s", "xrx.vctl_r")
BITS = 6


def first_edge_ps():
    """Arrival at the pads' source of the first strobe edge."""
    return START_PS + IDLE_UI * UI_PS


def stop_ps():
    return first_edge_ps() + (READ_FROM_UI + READ_UI + TAIL_UI) * UI_PS


def read_window():
    """Pad edges read, from and to, in s."""
    start = first_edge_ps() + READ_FROM_UI * UI_PS
    return (start * 1e-12, (start + READ_UI * UI_PS) * 1e-12)


def strobe_bits():
    """Differential low at first, then a strobe that runs to the end.

    The Vernier cells keep some charge from their last edges, so a line
    started from idle is faster for a few cycles. The strobe therefore runs
    some cycles before the read, and pad and clock edges are paired by count
    from the first one.
    """
    running = int(np.ceil((stop_ps() - first_edge_ps()) / UI_PS))
    return [0] * IDLE_UI + [1, 0] * (running // 2 + 1)


def tree_levels(taps_v, code):
    """Settled voltage of each inner node of a whole rdac_tap tree at a code.

    Node n<L>_<i> joins taps i * 2**L to (i + 1) * 2**L - 1 and passes the
    one that the code's L low bits select.
    """
    levels = {}
    for level in range(1, BITS):
        low = code % 2 ** level
        for i in range(64 >> level):
            levels[f"n{level}_{i}"] = taps_v[i * 2 ** level + low]
    return levels


def start_levels(code, taps_v, tree=None, cut=True):
    """The .ic line that starts rdac64 where it settles with both lines at code.

    The string's taps, every inner node of each tree (of a cut tree, the
    nodes of its selected path), each tree's output and both control
    voltages start at their levels, so that nothing of the DAC charges while
    the strobe runs; taps_v are the string's tap voltages. The code
    complements of a whole tree are left to ramp with the supply, as the
    code bits do.
    """
    code = tap_path.check_code(code)
    if len(taps_v) != 64:
        raise ValueError(f"{len(taps_v)} tap voltages, not 64")
    levels = tree_levels(taps_v, code)
    if cut:
        tree = tap_path.read_tree() if tree is None else tree
        _, path = tap_path.cut(tree, code)
        inner = [node for node in path if node != tap_path.TOP]
    else:
        inner = list(levels)
    level = float(taps_v[code])
    nodes = [(f"{DAC}.t{k}", float(taps_v[k])) for k in range(64)]
    nodes += [(f"{DAC}.{name}.{node}", levels[node]) for name in TREES for node in inner]
    nodes += [(f"{DAC}.{name}", level) for name in TREE_OUTPUTS]
    nodes += [(name, level) for name in LINE_OUTPUTS]
    return ".ic " + " ".join(f"v({node})={volts:.5f}" for node, volts in nodes)


def deck(trim, vref_v, code, taps_v, tree=None, cut=True):
    """The strobe path with both lines' code bits held at code from the
    start, as in the lane (line R takes line S's code), and rdac64's nodes
    started at their levels (start_levels); cut says whether the run's
    rdac64 has its trees cut, which decides the nodes started."""
    bits = strobe_bits()
    first = START_PS
    pos, _ = txsource.neighbour(bits, "tx_sp", first, vdd="vdd_b", prefix="sp")
    neg, cells = txsource.neighbour([1 - b for b in bits], "tx_sn", first, vdd="vdd_b", prefix="sn")
    stop = stop_ps()
    body = f"""
vstb  vdd_stb  0 PWL(0 0 50p {{vdd}})
vdq   vdd_dq   0 PWL(0 0 50p {{vdd}})
vb    vdd_b    0 PWL(0 0 50p {{vdd}})
{pos}
{neg}
ctx_sp tx_sp 0 '{PAD_F}'
ctx_sn tx_sn 0 '{PAD_F}'
xchp tx_sp rx_sp channel1
xchn tx_sn rx_sn channel1
crx_sp rx_sp 0 '{PAD_F}'
crx_sn rx_sn 0 '{PAD_F}'
{static_bits("cs", code, BITS, "cs")}
{static_bits("tr", trim, 2, "trim")}
ven en 0 PWL(0 0 50p {{vdd}})
vrst rst 0 PWL(0 0 50p {{vdd}} 200p {{vdd}} 215p 0)
vvref vref_src 0 PWL(0 0 50p {vref_v:.5f})
rvref vref_src vref '{VREF_OHM}' ; within the DAC's 13 to 55 kohm
* both trees of each line on the same code nets and each sel at ground, as
* in the lane, so that tree A drives; line R at line S's code
xrx rx_sp rx_sn en rst cs0 cs1 cs2 cs3 cs4 cs5 cs0 cs1 cs2 cs3 cs4 cs5 0
+ cs0 cs1 cs2 cs3 cs4 cs5 cs0 cs1 cs2 cs3 cs4 cs5 0 trim1 trim0
+ vref clk_e clk_o stb_r div2 div2b div4 div4b vdd_stb 0 rx_strobe

* clock pins of the simulated bit: its two slicers, the even retimer and the
* detector's two sampling flops
xsae 0 vref clk_e sep sen vdd_dq 0 strongarm
xsao 0 vref clk_o sop son vdd_dq 0 strongarm
xret 0 clk_o ret spare vdd_dq 0 demux2
xpda stb_r 0 pda vdd_dq 0 det_flop
xpdb stb_r 0 pdb vdd_dq 0 det_flop

* the DAC starts where it settles at the code
{start_levels(code, taps_v, tree, cut)}

* step and method of the lane whose codes these delays set
.option method={METHOD} {SOLVER}
.tran {STEP_PS:g}p {stop:.0f}p 0 {STEP_PS:g}p uic
"""
    control = "run\nwrdata strobe.dat v(rx_sp) v(rx_sn) v(clk_e) v(clk_o) v(stb_r) v(xrx.vctl_s) v(xrx.vctl_r)"
    return body, control, cells


def paired_delays(t, pad, clock, vdd, edge_pad, edge_clock, windows):
    """Mean delay from pad edges to the clock edges of the same count, in ps."""
    # the pads sit near zero difference while the supplies ramp
    pads = crossings(t, pad, 0.0, edge_pad)
    pads = pads[pads > (START_PS + (IDLE_UI - 1) * UI_PS) * 1e-12]
    clocks = crossings(t, clock, vdd / 2, edge_clock)
    if pads.size == 0:
        raise spice.SimError("the strobe never reached the pads")
    clocks = clocks[clocks > pads[0]]
    count = min(pads.size, clocks.size)
    if count < pads.size - 3:
        raise spice.SimError(f"{pads.size} pad edges but {clocks.size} clock edges")
    pads, clocks = pads[:count], clocks[:count]
    means = []
    for start, stop in windows:
        chosen = (pads >= start) & (pads < stop)
        if chosen.sum() < 2:
            raise spice.SimError(f"fewer than two strobe edges in {start:.3g} to {stop:.3g} s")
        means.append(float(np.mean(clocks[chosen] - pads[chosen]) * 1e12))
    return means


def measure_wave(wave, vdd, windows=None):
    """Delays of one run, {kind: [ps per window]}, over the read window
    unless windows (from, to in s) are given."""
    t = wave["time"]
    pad = wave["v(rx_sp)"] - wave["v(rx_sn)"]
    windows = [read_window()] if windows is None else list(windows)
    return {
        "even": paired_delays(t, pad, wave["v(clk_e)"], vdd, "rise", "rise", windows),
        "odd": paired_delays(t, pad, wave["v(clk_o)"], vdd, "fall", "rise", windows),
        "replica": paired_delays(t, pad, wave["v(stb_r)"], vdd, "rise", "rise", windows),
    }


def string_taps(vdd):
    """rdac64's tap voltages from its string's resistors."""
    from .strobe_gate import string_taps as taps
    return taps(vdd)


def run_code(corner, code, trim, vref_v, taps_v=None, tree=None, cut=True, title="strobe"):
    """One run with both codes held at code, in the corner's folder;
    returns (delays by kind, CPU s, waveform)."""
    taps_v = string_taps(corner.vdd) if taps_v is None else taps_v
    tree = tap_path.read_tree() if tree is None else tree
    body, control, cells = deck(trim, vref_v, code, taps_v, tree, cut)
    kit = kitcells.write(corner.workdir, cells)
    levels = LEVELS
    if cut:
        written = tap_path.write(corner.workdir, {"code_s": code, "code_r": code}, tree, blocks=("rdac64",))
        levels = tap_path.levels(levels, written)
    control = control.replace("strobe.dat", f"{title}.dat")
    result = spice.run(corner, title, f'.include "{kit}"\n' + body, control, levels=levels)
    wave = result.wave(title)
    return measure_wave(wave, corner.vdd), result.cpu_s, wave


def measure(corner, figures):
    """Absolute strobe delays at a few codes, and their fit to the line's curve."""
    from ..bench import sub_corner
    trim = int(figures["vernier_trim"])
    vref_v = vref_level(figures, VREF_CODE)
    taps_v = string_taps(corner.vdd)
    tree = tap_path.read_tree()
    delays = {"even": [], "odd": [], "replica": []}
    for code in CODES:
        found, _, _ = run_code(sub_corner(corner, f"code{code}"), code, trim, vref_v, taps_v, tree)
        for kind, values in found.items():
            delays[kind].append(values[0])
    figures_out = {"strobe_codes": list(CODES)}
    for kind, values in delays.items():
        figures_out[f"strobe_{kind}_ps"] = values
        for code, value in zip(CODES, values):
            figures_out[f"strobe_{kind}_code{code}_ps"] = value
    curve = np.asarray(figures["vernier_curve_ps"], dtype=float)
    even = np.asarray(delays["even"])
    predicted = even[0] + curve[list(CODES)] - curve[0]
    figures_out["strobe_curve_error_ps"] = float(np.max(np.abs(predicted - even)))
    figures_out["strobe_even_odd_ps"] = float(np.max(np.abs(np.asarray(delays["even"]) - np.asarray(delays["odd"]))))
    return figures_out
