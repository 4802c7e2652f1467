# ----------------------------------------------------------------------------
# lane.py : transistor lane deck, codes and figures
# ----------------------------------------------------------------------------
import numpy as np

from . import kitcells, measure, prbs, spice, txsource

UI_PS = 1e12 / 12e9
UI = UI_PS * 1e-12
PAD_F = "150f*cap_scale"
WORDS = 20
SUPPLY_RAMP_PS = 50
HIGH = f"PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})"
T0_PS = 100.0
RESET_PS = 600.0
SETTLE_WORDS = 3
ENERGY_WORDS = 16
VREF_CODE = 32
READ_BEFORE = 5e-12
# demux output holding each bit of a word, oldest first
RX_ORDER = (0, 1, 2, 3, 4, 5, 6, 7)
LEVELS = ("ser_tree8", "lane_tx", "channel1", "channel3", "rdac64", "vernier_line",
          "vref_dac", "clk_split", "rx_clkgen", "rx_strobe", "rx_slice", "phase_det", "lane_rx")
NEIGHBOUR_SEEDS = (0x35, 0x5A)


# ----------------------------------------------------------------------------
# Codes from the blocks figures
# ----------------------------------------------------------------------------
def wrap_ui(delay_ps):
    """Delay folded into [-UI/2, UI/2)."""
    return (np.asarray(delay_ps) + UI_PS / 2) % UI_PS - UI_PS / 2


def strobe_curve(figures, kind):
    """Strobe pad to sampling instant over all 64 codes, in ps.

    The line's own curve gives the shape, anchored on the absolute delays that
    the strobe-path bench measured at a few codes.
    """
    curve = np.asarray(figures["vernier_curve_ps"], dtype=float)
    if curve.size != 64:
        raise ValueError(f"Vernier curve has {curve.size} codes, not 64")
    codes = np.asarray(figures["strobe_codes"], dtype=int)
    measured = np.asarray(figures[f"strobe_{kind}_ps"], dtype=float)
    offset = np.mean(measured - (curve[codes] - curve[0]))
    return offset + curve - curve[0]


def nearest_mid(error, curve):
    """Code nearest mid-range among those within half a step of the least error."""
    step = np.max(np.abs(np.diff(np.asarray(curve, dtype=float))))
    codes = np.flatnonzero(error <= error.min() + step / 2)
    return int(codes[np.argmin(np.abs(codes - 31.5))])


def choose_codes(figures):
    """Codes for the lane until the logic trains it.

    Line S takes the code whose worse slicer samples nearest the eye centre,
    half a UI after the strobe edge at the pads, preferring codes nearer
    mid-range. Line R takes the code at which the replica strobe edge meets
    the phase detector's B clock, where the loop would lock.
    """
    aperture = figures["slicer_aperture_ps"]
    even = strobe_curve(figures, "even") + aperture - UI_PS / 2
    odd = strobe_curve(figures, "odd") + aperture - UI_PS / 2
    error = np.maximum(np.abs(wrap_ui(even)), np.abs(wrap_ui(odd)))
    code_s = nearest_mid(error, figures["vernier_curve_ps"])
    replica = np.abs(wrap_ui(strobe_curve(figures, "replica") - figures["pd_sample_b_ps"]))
    code_r = nearest_mid(replica, figures["vernier_curve_ps"])
    return {
        "trim": int(figures["vernier_trim"]),
        "code_s": code_s,
        "code_r": code_r,
        "vref_code": VREF_CODE,
    }


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def static_bits(prefix, value, width, node_prefix):
    """Register bits held by the logic, behind 1 kohm."""
    lines = []
    for i in range(width):
        lines.append(f"V{prefix}{i} {prefix}_src{i} 0 {HIGH if (value >> i) & 1 else '0'}")
        lines.append(f"R{prefix}{i} {prefix}_src{i} {node_prefix}{i} 1k")
    return "\n".join(lines)


def deck(codes, words=WORDS):
    bits = prbs.prbs7(8 * words)
    left = prbs.prbs7(8 * words + 8, seed=NEIGHBOUR_SEEDS[0])[8:]
    right = prbs.prbs7(8 * words + 16, seed=NEIGHBOUR_SEEDS[1])[16:]
    clocks, cells_a = txsource.clocks(T0_PS, vdd="vdd_b")
    data, cells_b = txsource.parallel_data(bits, T0_PS, prefix="d", vdd="vdd_b")
    first_bit = txsource.bit_start_ps(0, T0_PS)
    nb_left, _ = txsource.neighbour(left, "tx_nl", first_bit, vdd="vdd_b", prefix="nbl")
    nb_right, _ = txsource.neighbour(right, "tx_nr", first_bit, vdd="vdd_b", prefix="nbr")
    stop_ps = txsource.bit_start_ps(8 * words, T0_PS) + 24 * UI_PS
    body = f"""
* supplies: data bit, strobe path, bench and dummy loads
* The run starts from zero with the supplies ramping, because the latches
* give the operating point no unique solution.
vdq   vdd_dq   0 PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})
vstb  vdd_stb  0 PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})
vb    vdd_b    0 PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})

{clocks}
{data}
* transmitter
vpark park 0 0
xtx d0 d1 d2 d3 d4 d5 d6 d7 clk1p5 clk1p5b clk3 clk3b clk6 clk6b park
+ tx_dq tx_sp tx_sn vdd_dq vdd_stb 0 lane_tx
{nb_left}
{nb_right}
* pads and channel
ctx_dq tx_dq 0 '{PAD_F}'
ctx_nl tx_nl 0 '{PAD_F}'
ctx_nr tx_nr 0 '{PAD_F}'
ctx_sp tx_sp 0 '{PAD_F}'
ctx_sn tx_sn 0 '{PAD_F}'
xch  tx_nl tx_dq tx_nr rx_nl rx_dq rx_nr channel3
xchp tx_sp rx_sp channel1
xchn tx_sn rx_sn channel1
crx_dq rx_dq 0 '{PAD_F}'
crx_nl rx_nl 0 '{PAD_F}'
crx_nr rx_nr 0 '{PAD_F}'
crx_sp rx_sp 0 '{PAD_F}'
crx_sn rx_sn 0 '{PAD_F}'

* receiver controls
ven  en_src  0 PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})
ren  en_src  en 50
vrst rst_src 0 PWL(0 {{vdd}} {RESET_PS}p {{vdd}} {RESET_PS + 15}p 0)
rrst rst_src rst 50
vclr clr 0 0
{static_bits("cs", codes["code_s"], 6, "cs")}
{static_bits("cr", codes["code_r"], 6, "cr")}
{static_bits("tr", codes["trim"], 2, "trim")}
{static_bits("vr", codes["vref_code"], 6, "vr")}
xrx rx_dq rx_sp rx_sn en rst clr cs0 cs1 cs2 cs3 cs4 cs5 cr0 cr1 cr2 cr3 cr4 cr5 trim1 trim0
+ vr0 vr1 vr2 vr3 vr4 vr5 q0 q1 q2 q3 q4 q5 q6 q7 dec flag vdd_dq vdd_stb 0 lane_rx

* word-clock flops stand in as loads of the demux outputs
{chr(10).join(f"xql{i} 0 vdd_b q{i} ql{i} INVx1_ASAP7_75t_R" for i in range(8))}
xdecl 0 vdd_b dec decl INVx1_ASAP7_75t_R
xflagl 0 vdd_b flag flagl INVx1_ASAP7_75t_R

* gear: trapezoidal ringing at ss_cold cost 8 times the CPU
.option method=gear
.tran 1p {stop_ps:.0f}p 0 1p uic
"""
    cells = sorted(set(cells_a + cells_b + ["INVx1_ASAP7_75t_R"]))
    control = ("run\nwrdata lane.dat v(rx_dq) v(tx_dq) v(rx_sp) v(rx_sn) v(xrx.vref) v(xrx.clk_e) v(xrx.clk_o) "
               "v(xrx.div4) " + " ".join(f"v(q{i})" for i in range(8)) + " i(vdq) i(vstb)")
    return body, control, cells, bits, stop_ps


def run(corner, figures):
    from .bench import sub_corner
    work = sub_corner(corner, "lane")
    codes = choose_codes(figures)
    body, control, cells, bits, stop_ps = deck(codes)
    kit = kitcells.write(work.workdir, cells)
    body = f'.include "{kit}"\n' + body
    result = spice.run(work, "lane", body, control, levels=LEVELS)
    wave = result.wave("lane")
    out = analyse(wave, bits, corner.vdd, figures, codes)
    out["cpu_s_per_bit"] = result.cpu_s / len(bits)
    out["lane_cpu_seconds"] = result.cpu_s
    out["lane_code_s"] = codes["code_s"]
    out["lane_code_r"] = codes["code_r"]
    out["lane_trim"] = codes["trim"]
    out["lane_vref_code"] = codes["vref_code"]
    np.save(work.workdir / "lane_bits.npy", bits)
    return out


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def received_bits(wave, order, threshold):
    """Serial stream read from the demux outputs, one word a div4 period.

    Each word is sampled just before the div4 rising edge that renews the
    outputs; order lists the output index of each bit of a word, oldest first.
    """
    t = wave["time"]
    edges = measure.crossings(t, wave["v(xrx.div4)"], threshold, "rise")
    if edges.size < 4:
        raise spice.SimError(f"div4 gave {edges.size} rising edges")
    instants = edges[edges - READ_BEFORE > t[0]] - READ_BEFORE
    outputs = np.vstack([measure.sample(t, wave[f"v(q{i})"], instants) for i in order])
    return (outputs.T.ravel() > threshold).astype(np.uint8)


def pad_eye(wave, bits, threshold, first_bit_s):
    """Eye at the slicer input, framed from one data crossing to the next.

    The frame starts at the mean data crossing folded into one UI, so the
    opening is never cut; the bit grid is the whole-UI shift with the
    largest opening.
    """
    t, v = wave["time"], wave["v(rx_dq)"]
    settle = 8
    usable = int((t[-1] - first_bit_s) / UI) - settle - 4
    if usable < 64:
        raise spice.SimError(f"only {usable} bits lie inside the run")
    sent = bits[settle:settle + usable]
    base = first_bit_s + settle * UI
    edges = measure.crossings(t, v, threshold, "both")
    edges = edges[edges > base]
    if edges.size < 16:
        raise spice.SimError(f"the slicer input crossed the reference {edges.size} times")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (edges - base) / UI)))
    frame = base + (angle / (2 * np.pi)) % 1.0 * UI

    best = None
    for shift in range(-2, 3):
        start = frame + shift * UI
        if start < t[0] or start + (usable + 1) * UI > t[-1]:
            continue
        found = measure.eye(t, v, UI, start, sent, threshold)
        if best is None or found.height > best[1].height:
            best = (start, found)
    if best is None:
        raise spice.SimError("no bit grid fits inside the run")
    return best


def analyse(wave, bits, vdd, figures, codes):
    t = wave["time"]
    threshold = float(np.mean(wave["v(xrx.vref)"]))
    out = {}

    received = received_bits(wave, RX_ORDER, vdd / 2)
    alignment = prbs.align(bits, received)
    out["prbs_errors"] = alignment[1] + (alignment[2] if alignment.inverted else 0)
    out["prbs_bits"] = alignment[2]
    out["prbs_lag_bits"] = alignment[0]

    first_bit = txsource.bit_start_ps(0, T0_PS) * 1e-12
    start, eye = pad_eye(wave, bits, threshold, first_bit)
    out["eye_height_mv"] = eye.height * 1e3
    out["eye_width_ui"] = eye.width
    out["vref_mv"] = threshold * 1e3

    # sampling instants: clock crossing plus aperture, each slicer, against
    # the middle of the opening at the reference
    middle = eye.centre if np.isfinite(eye.centre) else eye.best_phase
    centre = start + middle - UI / 2
    aperture = figures["slicer_aperture_ps"] * 1e-12
    window = (t > start + 8 * UI) & (t < t[-1] - 8 * UI)
    errors = []
    for clock in ("v(xrx.clk_e)", "v(xrx.clk_o)"):
        edges = measure.crossings(t[window], wave[clock][window], vdd / 2, "rise")
        errors.append(float(np.mean(measure.centre_error(edges + aperture, centre, UI))))
    out["centre_error_even_ui"], out["centre_error_odd_ui"] = errors
    out["centre_error_rule_ui"] = measure.worst(errors, "absmax")

    # energy over whole words in steady state
    t_a = first_bit + 8 * SETTLE_WORDS * UI
    t_b = t_a + 8 * ENERGY_WORDS * UI
    if t_b > t[-1]:
        raise spice.SimError("run too short for the energy window")
    data = measure.energy(t, wave["i(vdq)"], vdd, t_a, t_b)
    strobe = measure.energy(t, wave["i(vstb)"], vdd, t_a, t_b)
    bits_in_window = 8 * ENERGY_WORDS
    out["energy_data_pj_per_bit"] = data / bits_in_window * 1e12
    out["energy_strobe_pj_per_bit"] = strobe / bits_in_window * 1e12
    out["energy_pj_per_bit"] = (data + strobe / 9) / bits_in_window * 1e12
    return out
