# ----------------------------------------------------------------------------
# strobe_path.py : strobe pad to slicer clock delays
# ----------------------------------------------------------------------------
import numpy as np

from .. import kitcells, spice, txsource
from ..lane import METHOD, SOLVER, STEP_PS, static_bits, vref_level
from ..measure import crossings

UI_PS = 1e12 / 12e9
CODES = (0, 32, 63)
IDLE_UI = 4
SEGMENT_UI = 18
READ_UI = 6
START_PS = 300.0
PAD_F = "150f*cap_scale"
LEVELS = ("channel1", "rdac64", "vernier_line", "clk_split", "rx_clkgen", "rx_strobe")
# VREF reaches the path only at the replica's dummy slicer, so the tap of
# code 32 behind the DAC's output resistance stands in for the DAC
VREF_CODE = 32
VREF_OHM = "30k*res_scale"


def segment_start(index):
    """Arrival at the pads of the first strobe edge at code index."""
    return START_PS + (IDLE_UI + index * SEGMENT_UI) * UI_PS


def strobe_bits():
    """Differential low at first, then a strobe that runs on as codes change.

    The Vernier cells keep some charge from their last edges, so a line
    started from idle is faster for a few cycles. The strobe therefore runs
    on, and pad and clock edges are paired by count from the first one.
    """
    return [0] * IDLE_UI + [1, 0] * (len(CODES) * SEGMENT_UI // 2)


def code_sources(prefix, node, codes, starts_ps):
    """Six code bits stepping through the codes, 15 ps edges behind 50 ohm."""
    lines = []
    for bit in range(6):
        points = ["0 0"]
        level = 0
        for code, start in zip(codes, starts_ps):
            value = (code >> bit) & 1
            if value != level:
                points += [f"{start:.1f}p {'{vdd}' if level else '0'}",
                           f"{start + 15:.1f}p {'{vdd}' if value else '0'}"]
                level = value
        lines.append(f"V{prefix}{bit} {prefix}_src{bit} 0 PWL({' '.join(points)})")
        lines.append(f"R{prefix}{bit} {prefix}_src{bit} {node}{bit} 50")
    return "\n".join(lines)


def deck(trim, vref_v, held=None):
    """The strobe path stepping through CODES; with held, the same run with
    both lines' code bits held at that code from the start, as in the lane,
    so that every segment reads the one code."""
    bits = strobe_bits()
    first = START_PS
    pos, _ = txsource.neighbour(bits, "tx_sp", first, vdd="vdd_b", prefix="sp")
    neg, cells = txsource.neighbour([1 - b for b in bits], "tx_sn", first, vdd="vdd_b", prefix="sn")
    starts = [segment_start(i) for i in range(len(CODES))]
    stop = segment_start(len(CODES)) + 4 * UI_PS
    trim_lines = static_bits("tr", trim, 2, "trim")
    if held is None:
        code_lines = code_sources("cs", "cs", CODES, starts) + "\n" + code_sources("cr", "cr", CODES, starts)
    else:
        code_lines = static_bits("cs", held, 6, "cs")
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
{code_lines}
{trim_lines}
ven en 0 PWL(0 0 50p {{vdd}})
vrst rst 0 PWL(0 0 50p {{vdd}} 200p {{vdd}} 215p 0)
vvref vref_src 0 PWL(0 0 50p {vref_v:.5f})
rvref vref_src vref '{VREF_OHM}' ; within the DAC's 13 to 55 kohm
xrx rx_sp rx_sn en rst cs0 cs1 cs2 cs3 cs4 cs5 cs0 cs1 cs2 cs3 cs4 cs5 trim1 trim0
+ vref clk_e clk_o stb_r div2 div2b div4 div4b vdd_stb 0 rx_strobe

* clock pins of the simulated bit: its two slicers, the even retimer and the
* detector's two sampling flops
xsae 0 vref clk_e sep sen vdd_dq 0 strongarm
xsao 0 vref clk_o sop son vdd_dq 0 strongarm
xret 0 clk_o ret spare vdd_dq 0 demux2
xpda stb_r 0 pda vdd_dq 0 det_flop
xpdb stb_r 0 pdb vdd_dq 0 det_flop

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


def measure_wave(wave, vdd):
    t = wave["time"]
    pad = wave["v(rx_sp)"] - wave["v(rx_sn)"]
    # pad edges well after the code change, whose clock edges (up to three UI
    # later) still come before the next change
    windows = [((segment_start(i + 1) - (READ_UI + 4) * UI_PS) * 1e-12, (segment_start(i + 1) - 4 * UI_PS) * 1e-12)
               for i in range(len(CODES))]
    return {
        "even": paired_delays(t, pad, wave["v(clk_e)"], vdd, "rise", "rise", windows),
        "odd": paired_delays(t, pad, wave["v(clk_o)"], vdd, "fall", "rise", windows),
        "replica": paired_delays(t, pad, wave["v(stb_r)"], vdd, "rise", "rise", windows),
    }


def measure(corner, figures):
    """Absolute strobe delays at a few codes, and their fit to the line's curve."""
    trim = int(figures["vernier_trim"])
    body, control, cells = deck(trim, vref_level(figures, VREF_CODE))
    kit = kitcells.write(corner.workdir, cells)
    result = spice.run(corner, "strobe", f'.include "{kit}"\n' + body, control, levels=LEVELS)
    delays = measure_wave(result.wave("strobe"), corner.vdd)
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

