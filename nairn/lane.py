# ----------------------------------------------------------------------------
# lane.py : transistor lane deck, codes and figures
# ----------------------------------------------------------------------------
import numpy as np

from . import kitcells, measure, prbs, spice, txsource

UI_PS = 1e12 / 12e9
UI = UI_PS * 1e-12
PAD_F = "150f*cap_scale"
# 127 compared bits and the pipeline fill. The last word leaves the demux
# about 18 UI after its last bit at tt, and the tail also holds the energy
# window, which ends 8 * (SETTLE_WORDS + ENERGY_WORDS) UI after the first bit.
WORDS = 16
TAIL_UI = 25
SUPPLY_RAMP_PS = 50
HIGH = f"PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})"
T0_PS = 100.0
RESET_PS = 600.0
SETTLE_WORDS = 3
ENERGY_WORDS = 16
READ_BEFORE = 5e-12
# demux output holding each bit of a word, oldest first
RX_ORDER = (0, 1, 2, 3, 4, 5, 6, 7)
LEVELS = ("ser_tree8", "lane_tx", "channel1", "channel3", "rdac64", "vernier_line",
          "vref_dac", "vref_filter", "clk_split", "rx_clkgen", "rx_strobe", "rx_slice", "phase_det", "lane_rx")
# The codes are held for the whole run, so rdac64 and vref_dac come from the
# run folder with each tap tree cut to its selected path (blocks/tap_path.py):
# 13 or 14 of each tree's 140 devices stay, and both trees of an output are
# cut at its held code. Against the whole trees (make tap_path, tt, with the
# two trees an output) the strobe-path delays at codes 0, 32 and 63 stay
# within 0.005 ps, for 117 against 267 CPU s, and VREF's level and clocked
# kick within 0.005 mV. On the single-tree DACs the cut saved 20 % of the
# lane's CPU at tt; only the start from zero differed: the DAC node
# recovered sooner from the supply ramp (at tt 2.0 mV higher at 1 ns, 0.5 mV
# at 8 ns), so vref_drift_mv read 1.2 mV and vref_error_mv 0.8 mV less
# (pending list, vref_start).
CUT_TREES = True
# lane_rx's DAC ports with the codes held: both trees of each output on the
# same code nets and each sel at ground, so tree A drives and no tree's bits
# move. Line S and line R first, then VREF.
HELD_STROBE_PORTS = ("cs0 cs1 cs2 cs3 cs4 cs5 cs0 cs1 cs2 cs3 cs4 cs5 0 "
                     "cr0 cr1 cr2 cr3 cr4 cr5 cr0 cr1 cr2 cr3 cr4 cr5 0")
HELD_VREF_PORTS = "vr0 vr1 vr2 vr3 vr4 vr5 vr0 vr1 vr2 vr3 vr4 vr5 0"
NEIGHBOUR_SEEDS = (0x35, 0x5A)
# line S's control voltage, behind the mux of its two tap trees
VCTL_S = "v(xrx.xstrobe.vctl_s)"

# Transient step limit, method and solver of the lane. The strobe-path and
# Vernier benches use the same, because the codes they set must suit this
# run. Against a 0.5 ps step the 1.5 ps step puts the slicer clock edges
# 1.4 to 1.6 ps late and the data crossings 0.5 ps late at tt. KLU gives the
# same waveforms as the default solver for 11 % less CPU.
STEP_PS = 1.5
METHOD = "gear"
SOLVER = "klu"


# ----------------------------------------------------------------------------
# Codes trained by the logic on the model
# ----------------------------------------------------------------------------
def wrap_ui(delay_ps):
    """Delay folded into [-UI/2, UI/2)."""
    return (np.asarray(delay_ps) + UI_PS / 2) % UI_PS - UI_PS / 2


def nearest_mid(error, curve):
    """Code nearest mid-range among those within half a step of the least error."""
    step = np.max(np.abs(np.diff(np.asarray(curve, dtype=float))))
    codes = np.flatnonzero(error <= error.min() + step / 2)
    return int(codes[np.argmin(np.abs(codes - 31.5))])


def trained_codes(figures):
    """Deck codes from the training that the blocks part ran: line R at C,
    line S at C plus the offset, the trim and the VREF code."""
    trained = figures.get("trained")
    if not isinstance(trained, dict):
        raise ValueError("no trained codes in the blocks figures")
    codes = {"code_r": trained.get("code_c"), "code_s": trained.get("code_s"),
             "trim": trained.get("trim"), "vref_code": trained.get("vref_code")}
    for name, value in codes.items():
        limit = 4 if name == "trim" else 64
        if not isinstance(value, int) or not 0 <= value < limit:
            raise ValueError(f"trained {name} is {value!r}")
    return codes


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def pads_and_channel(strobe=True):
    """Pad capacitance at both ends and the coupled channel, with the strobe pair's lines."""
    wires = ("dq", "nl", "nr") + (("sp", "sn") if strobe else ())
    lines = [f"ctx_{wire} tx_{wire} 0 '{PAD_F}'" for wire in wires]
    lines.append("xch  tx_nl tx_dq tx_nr rx_nl rx_dq rx_nr channel3")
    if strobe:
        lines += ["xchp tx_sp rx_sp channel1", "xchn tx_sn rx_sn channel1"]
    lines += [f"crx_{wire} rx_{wire} 0 '{PAD_F}'" for wire in wires]
    return "\n".join(lines)


def static_bits(prefix, value, width, node_prefix):
    """Register bits held by the logic, behind 1 kohm."""
    lines = []
    for i in range(width):
        lines.append(f"V{prefix}{i} {prefix}_src{i} 0 {HIGH if (value >> i) & 1 else '0'}")
        lines.append(f"R{prefix}{i} {prefix}_src{i} {node_prefix}{i} 1k")
    return "\n".join(lines)


def vref_level(figures, code):
    """Tap voltage of the VREF code at the corner, in V, where the lane's VREF nodes start."""
    taps = figures.get("vref_taps_mv")
    if not isinstance(taps, list) or len(taps) != 64:
        raise ValueError("the blocks figures hold no 64 VREF taps")
    level = float(taps[code]) * 1e-3
    if not 0 < level < 1.0:
        raise ValueError(f"VREF tap {code} is {level} V")
    return level


def deck(codes, words=WORDS, vref_v=None, code_lines=None, probes=(), strobe_ports=HELD_STROBE_PORTS):
    """The lane deck. code_lines, where given, replaces line S's and line R's
    held code bits (a run that steps them), strobe_ports the nets on
    lane_rx's 26 ports from csa0 to rsel that those lines drive, and probes
    adds vectors to the recorded waveform; the defaults are the sign-off
    lane, whose codes are held."""
    if len(strobe_ports.split()) != 26:
        raise ValueError(f"lane_rx takes 26 nets from csa0 to rsel, not {len(strobe_ports.split())}")
    bits = prbs.prbs7(8 * words)
    left = prbs.prbs7(8 * words + 8, seed=NEIGHBOUR_SEEDS[0])[8:]
    right = prbs.prbs7(8 * words + 16, seed=NEIGHBOUR_SEEDS[1])[16:]
    clocks, cells_a = txsource.clocks(T0_PS, vdd="vdd_b")
    data, cells_b = txsource.parallel_data(bits, T0_PS, prefix="d", vdd="vdd_b")
    first_bit = txsource.bit_start_ps(0, T0_PS)
    nb_left, _ = txsource.neighbour(left, "tx_nl", first_bit, vdd="vdd_b", prefix="nbl")
    nb_right, _ = txsource.neighbour(right, "tx_nr", first_bit, vdd="vdd_b", prefix="nbr")
    stop_ps = txsource.bit_start_ps(8 * words, T0_PS) + TAIL_UI * UI_PS
    if vref_v is None:
        raise ValueError("the lane deck needs the VREF code's tap voltage")
    held_lines = static_bits("cs", codes["code_s"], 6, "cs") + "\n" + static_bits("cr", codes["code_r"], 6, "cr")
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
{pads_and_channel()}

* receiver controls
ven  en_src  0 PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})
ren  en_src  en 50
vrst rst_src 0 PWL(0 {{vdd}} {RESET_PS}p {{vdd}} {RESET_PS + 15}p 0)
rrst rst_src rst 50
vclr clr 0 0
{held_lines if code_lines is None else code_lines.strip()}
{static_bits("tr", codes["trim"], 2, "trim")}
{static_bits("vr", codes["vref_code"], 6, "vr")}
xrx rx_dq rx_sp rx_sn en rst clr
+ {strobe_ports} trim1 trim0
+ {HELD_VREF_PORTS} q0 q1 q2 q3 q4 q5 q6 q7 dec flag vdd_dq vdd_stb 0 lane_rx

* word-clock flops stand in as loads of the demux outputs
{chr(10).join(f"xql{i} 0 vdd_b q{i} ql{i} INVx1_ASAP7_75t_R" for i in range(8))}
xdecl 0 vdd_b dec decl INVx1_ASAP7_75t_R
xflagl 0 vdd_b flag flagl INVx1_ASAP7_75t_R

* VREF nodes start at the code's tap. The DAC's tap tree still starts from
* zero and pulls VREF down during the supply ramp, and VREF then recovers
* through the DAC's 13 to 55 kohm output over several ns: vref_drift_mv.
.ic v(xrx.vref)={vref_v:.5f} v(xrx.vref_bit)={vref_v:.5f} v(xrx.vref_edge)={vref_v:.5f}

* gear: trapezoidal ringing at ss_cold cost 8 times the CPU
.option method={METHOD} {SOLVER}
.tran {STEP_PS:g}p {stop_ps:.0f}p 0 {STEP_PS:g}p uic
"""
    cells = sorted(set(cells_a + cells_b + ["INVx1_ASAP7_75t_R"]))
    control = ("run\nwrdata lane.dat v(rx_dq) v(tx_dq) v(rx_sp) v(rx_sn) v(xrx.vref) v(xrx.vref_bit) "
               "v(xrx.vref_edge) v(xrx.clk_e) v(xrx.clk_o) "
               f"v(xrx.div4) {VCTL_S} " + " ".join(f"v(q{i})" for i in range(8)) + " i(vdq) i(vstb)"
               + "".join(f" {probe}" for probe in probes))
    return body, control, cells, bits, stop_ps


def run(corner, figures, cut_trees=CUT_TREES):
    from .bench import sub_corner
    from .blocks import tap_path
    work = sub_corner(corner, "lane")
    codes = trained_codes(figures)
    body, control, cells, bits, stop_ps = deck(codes, vref_v=vref_level(figures, codes["vref_code"]))
    kit = kitcells.write(work.workdir, cells)
    body = f'.include "{kit}"\n' + body
    levels = tap_path.levels(LEVELS, tap_path.write(work.workdir, codes)) if cut_trees else LEVELS
    result = spice.run(work, "lane", body, control, levels=levels)
    wave = result.wave("lane")
    out = analyse(wave, bits, corner.vdd, figures, codes)
    # the row bounds the distance from the eye centre, so it reads the magnitude
    signed = out.pop("centre_error_rule_ui")
    out["centre_error_signed_ui"] = signed
    out["centre_error_ui"] = abs(signed)
    out["eye_agreement_pct"] = agreement_pct(figures["model_eye_height_mv"], out["eye_height_mv"])
    out["transistor_eye_code"] = eye_code(figures, codes, signed)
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
def agreement_pct(model_mv, transistor_mv):
    """Model eye height against the transistors', in per cent of the latter."""
    if not transistor_mv > 0 or not np.isfinite(model_mv):
        raise spice.SimError(f"no eye to compare: model {model_mv} mV, transistors {transistor_mv} mV")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


def eye_code(figures, codes, error_ui):
    """Line S code at which the transistors' eye centre lies, from the
    centring error and the local step of the trained trim's curve."""
    from .model.params import vernier_curves
    curve = np.asarray(vernier_curves(figures)[codes["trim"]])
    code = codes["code_s"]
    step = (curve[min(code + 1, 63)] - curve[max(code - 1, 0)]) / (min(code + 1, 63) - max(code - 1, 0))
    if not step > 0:
        raise spice.SimError(f"the Vernier curve does not rise at code {code}")
    return code - error_ui * UI_PS / step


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
    from .vref_error import ripple, sampling_error
    t = wave["time"]
    first_bit = txsource.bit_start_ps(0, T0_PS) * 1e-12
    aperture = figures["slicer_aperture_ps"] * 1e-12
    out = {}

    # filtered VREF of the bit at both slicers' sampling instants, steady state
    steady = first_bit + 8 * SETTLE_WORDS * UI
    vref = sampling_error(t, wave.get("v(xrx.vref_bit)"), wave.get("v(xrx.clk_e)"),
                          wave.get("v(xrx.clk_o)"), vdd / 2, aperture, steady)
    threshold = vref.settled_mv * 1e-3
    out["vref_error_mv"] = vref.worst_mv
    out["vref_error_even_mv"] = vref.even_mv
    out["vref_error_odd_mv"] = vref.odd_mv
    # the same instants against a local mean of four clock periods: the
    # slicers' kick apart from the slow start-up drift of the DAC node
    kick = ripple(t, wave.get("v(xrx.vref_bit)"), wave.get("v(xrx.clk_e)"),
                  wave.get("v(xrx.clk_o)"), vdd / 2, aperture, steady)
    out["vref_ripple_mv"] = kick.ripple_mv
    out["vref_drift_mv"] = kick.drift_mv
    # line S's control voltage across the same window: what its tree still
    # settles from the start, measured as VREF's drift is
    line = ripple(t, wave.get(VCTL_S), wave.get("v(xrx.clk_e)"), wave.get("v(xrx.clk_o)"),
                  vdd / 2, aperture, steady)
    out["vctl_drift_mv"] = line.drift_mv

    received = received_bits(wave, RX_ORDER, vdd / 2)
    alignment = prbs.align(bits, received)
    out["prbs_errors"] = alignment[1] + (alignment[2] if alignment.inverted else 0)
    out["prbs_bits"] = alignment[2]
    out["prbs_lag_bits"] = alignment[0]

    start, eye = pad_eye(wave, bits, threshold, first_bit)
    out["eye_height_mv"] = eye.height * 1e3
    out["eye_width_ui"] = eye.width
    out["vref_mv"] = threshold * 1e3

    # sampling instants: clock crossing plus aperture, each slicer, against
    # the middle of the opening at the reference
    middle = eye.centre if np.isfinite(eye.centre) else eye.best_phase
    centre = start + middle - UI / 2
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
