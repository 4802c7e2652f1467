# ----------------------------------------------------------------------------
# vernier.py : Vernier line curve, trim and DAC steps
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import tap_path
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
# added to the curve transits interpolated from the trim's points, which
# stay within 3.3 ps of the curve at tt
CURVE_TRANSIT_MARGIN = 10e-12

# The curve sets the lane's codes, so it runs at the lane's step and method.
STEP = f"{STEP_PS:g}p"
OPTIONS = f".option method={METHOD} {SOLVER}\n"

# An ideal source straight on the trim gates stalls the transient at some
# corners, so static inputs come through a resistor, as from a logic gate.
TRIM_OHM = 1e3

# make vernier_dac's ideal curve drives vctl at each code's tap voltage
# behind this resistance; the trim points and the curve have the DAC itself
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


def clock_and_line(trim_src=None, line=True, refs=False):
    """Strobe at 6 GHz through two kit inverters into the line, line into an
    INVx2; the caller drives vctl."""
    text = f"""
{STROBE_SOURCE}"""
    if line:
        text += f"""
Vt1 t1src 0 {trim_src[1]}
Rt1 t1src t1 {TRIM_OHM:g}
Vt0 t0src 0 {trim_src[0]}
Rt0 t0src t0 {TRIM_OHM:g}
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
Xdac lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi lo vctl_s vctl_r vdd vss rdac64
Xref lo lo lo lo lo hi lo lo lo lo lo hi lo vref vdd vss vref_dac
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


def vref_levels(corner):
    """Tap voltages of the vref_dac string and its output's drop at code 32."""
    body = """
Vdd vdd 0 'vdd'
Vss vss 0 0
Vlow lo 0 0
Vhigh hi 0 'vdd'
Xref lo lo lo lo lo hi lo lo lo lo lo hi lo vref vdd vss vref_dac
"""
    names = [f"v(xref.t{k})" for k in range(CODES)]
    control = "op\n" + "\n".join(f"print {n}" for n in names + ["v(vref)"])
    result = spice.run(corner, "vernier_vref", body, control, levels=("vref_dac",))
    values = _printed(result.log.read_text())
    missing = [n for n in names + ["v(vref)"] if n not in values]
    if missing:
        raise spice.SimError(f"{result.log}: no value for {missing[0]}")
    ref_taps = np.array([values[n] for n in names])
    drop = ref_taps[32] - values["v(vref)"]
    if abs(drop) > 2e-3:
        raise spice.SimError(f"the VREF tree output is {drop * 1e3:.2f} mV off its tap")
    if np.any(np.diff(ref_taps) <= 0):
        raise spice.SimError("VREF taps are not monotonic")
    return ref_taps, drop, result.cpu_s


# ----------------------------------------------------------------------------
# DAC operating points at each code
# ----------------------------------------------------------------------------
# The bench switches of the curve and the trim points start line S's tree at
# these levels, read from the circuit itself at each code, so a broken tree
# (an open switch, a dead complement inverter) starts where it would settle
# and the check below throws its codes out.
LINE_R_CODE = 32
# an output further than this from its tap is no reading
TREE_OFF_V = 2e-3
OP_MARK = "nairn_op_code"
# line S's tree nodes in tree_levels' order, the output last
TREE_NODES = tuple([f"codeb{j}" for j in range(6)]
                   + [f"n{level}_{i}" for level in range(1, 6) for i in range(CODES >> level)] + ["out"])


@dataclass(frozen=True)
class DacOp:
    levels: dict       # code -> line S's tree nodes as tree_levels gives them; out is vctl_s
    vctl_r: dict       # code -> line R's output
    taps: dict         # code -> the 64 string taps
    line_r_code: int
    cpu_s: float = 0.0


def op_vectors():
    """Printed vector of each value the operating point reads, by its name."""
    vectors = {node: ("v(vctl)" if node == "out" else f"v(xdac.xsa.{node})") for node in TREE_NODES}
    vectors["vctl_r"] = "v(vctl_r)"
    vectors.update({f"t{k}": f"v(xdac.t{k})" for k in range(CODES)})
    return vectors


def code_bits(code, vdd):
    return [vdd * ((code >> b) & 1) for b in range(6)]


# Decks that step line S's code through its driving tree A hold the idle
# tree B at line R's code with its code ports on line R's code nets, and
# both muxes on their A trees (sel low).
DAC_LINE_S = ("Xdac cs0 cs1 cs2 cs3 cs4 cs5 cr0 cr1 cr2 cr3 cr4 cr5 0\n"
              "+ cr0 cr1 cr2 cr3 cr4 cr5 cr0 cr1 cr2 cr3 cr4 cr5 0 vctl vctl_r vdd vss rdac64\n")


def line_r_cut(corner, name, line_r_code=LINE_R_CODE):
    """rdac64 with line S's driving tree A whole, its idle tree B and both of
    line R's trees cut to their paths at line_r_code, written as name into
    the run folder; returns its path."""
    path = Path(corner.workdir) / name
    path.write_text(tap_path.block_text("rdac64", {"code_s": tap_path.WHOLE, "code_sb": line_r_code,
                                                   "code_r": line_r_code}))
    return path


def dac_op_levels(corner, codes, line_r_code=LINE_R_CODE, title="vernier_dac_op"):
    """rdac64 at each of line S's codes: one ngspice run, an op per code.

    Line S's tree is whole, its code bits through TRIM_OHM as in the curve
    deck; line R's tree is cut to its selected path at line_r_code
    (tap_path). Returns a DacOp holding, per code, every node of line S's
    tree in tree_levels' form (out is vctl_s), vctl_r and the 64 taps.
    """
    codes = [tap_path.check_code(int(code)) for code in codes]
    if not codes or len(set(codes)) != len(codes):
        raise ValueError(f"codes {codes} are empty or repeat")
    vdd = corner.vdd
    dac = line_r_cut(corner, f"{title}_rdac64.sp", line_r_code)
    first = code_bits(codes[0], vdd)
    body = ("Vdd vdd 0 'vdd'\nVss vss 0 0\n"
            + "".join(f"Vcs{b} cs{b}src 0 {first[b]:g}\nRcs{b} cs{b}src cs{b} {TRIM_OHM:g}\n" for b in range(6))
            + "".join(f"Vcr{b} cr{b} 0 {level:g}\n" for b, level in enumerate(code_bits(line_r_code, vdd)))
            + DAC_LINE_S)
    vectors = op_vectors()
    # from zero Newton fails at every code before gmin stepping converges,
    # so it is skipped; source stepping alone hangs at ss_cold
    lines = ["option noopiter"]
    for code in codes:
        lines += [f"alter vcs{b} dc = {level:g}" for b, level in enumerate(code_bits(code, vdd))]
        lines += ["op", f"echo {OP_MARK} {code}"]
        lines += [f"print {v}" for v in vectors.values()]
    result = spice.run(corner, title, body, "\n".join(lines), levels=(dac,))
    read = read_op(result.log.read_text(), codes, list(vectors.values()))
    levels, vctl_r, taps = {}, {}, {}
    for code in codes:
        values = read[code]
        levels[code] = {node: values[vectors[node]] for node in TREE_NODES}
        vctl_r[code] = values[vectors["vctl_r"]]
        taps[code] = np.array([values[vectors[f"t{k}"]] for k in range(CODES)])
    return DacOp(levels, vctl_r, taps, line_r_code, result.cpu_s)


def read_op(text, codes, names):
    """Printed operating points by code: {code: {vector: volts}}.

    Each code's values follow its OP_MARK line. A code or a value missing,
    repeated or not a number raises, so that nothing reads as zero.
    """
    blocks, code = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [OP_MARK]:
            if len(fields) != 2 or not fields[1].isdigit():
                raise spice.SimError(f"garbled operating point mark {line.strip()!r}")
            code = int(fields[1])
            if code in blocks:
                raise spice.SimError(f"operating point of code {code} printed twice")
            blocks[code] = {}
            continue
        parts = line.split("=")
        if code is None or len(parts) != 2 or not parts[0].strip().lower().startswith("v("):
            continue
        name = parts[0].strip().lower()
        try:
            value = float(parts[1])
        except ValueError:
            raise spice.SimError(f"operating point of code {code}: {line.strip()!r} is not a number") from None
        if not np.isfinite(value) or name in blocks[code]:
            raise spice.SimError(f"operating point of code {code}: {line.strip()!r} is not finite or repeats")
        blocks[code][name] = value
    if sorted(blocks) != sorted(codes):
        raise spice.SimError(f"operating points printed for codes {sorted(blocks)}, not {sorted(codes)}")
    for code, values in blocks.items():
        missing = [name for name in names if name.lower() not in values]
        if missing:
            raise spice.SimError(f"operating point of code {code} lacks {len(missing)} of {len(names)} "
                                 f"values, {missing[0]} first")
    return blocks


def op_drops(op):
    """Tap less output of each line at each code: {code: (line S, line R)}."""
    return {code: (op.taps[code][code] - op.levels[code]["out"], op.taps[code][op.line_r_code] - op.vctl_r[code])
            for code in op.levels}


def op_off_codes(op, limit=TREE_OFF_V):
    """Codes whose operating point is no reading, each with its reason.

    At each code line S's output must lie within limit of its own tap and
    line R's of tap line_r_code, and the string's taps must rise.
    """
    off = {}
    for code, drops in sorted(op_drops(op).items()):
        reasons = []
        if np.any(~(np.diff(op.taps[code]) > 0)):
            reasons.append("string taps do not rise")
        for name, drop, tap in zip(("vctl_s", "vctl_r"), drops, (code, op.line_r_code)):
            if not abs(drop) <= limit:
                reasons.append(f"{name} {-drop * 1e3:+.2f} mV from tap {tap}")
        if reasons:
            off[code] = "; ".join(reasons)
    return off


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


def run_line(corner, title, trims, codes, periods, op, fall=False):
    """One transient of the line over a list of (trim, code) slots of whole periods.

    vctl comes from rdac64 through line S's tree, the bench switches
    starting it at each slot's code from op, a DacOp (force_sources), and
    holding it FORCE_TRIM.
    """
    vdd = corner.vdd
    changes, windows, stop = slot_plan(periods)
    bits = [[vdd * ((t >> b) & 1) for t in trims] for b in (0, 1)]
    trim_src = [pwl(changes, bits[0]), pwl(changes, bits[1])]
    kitcells.write(corner.workdir, KIT)
    dac, level = dac_source(corner, (changes, codes))
    per_code = [op.levels[k] for k in codes]
    body = clock_and_line(trim_src) + dac + force_sources(changes, START, per_code, vdd, hold=FORCE_TRIM) + OPTIONS
    control = (f"tran {STEP} {stop * 1e12:.1f}p uic\n"
               "wrdata line.dat v(lin) v(lout) v(vctl)")
    result = spice.run(corner, title, body, control, levels=(level, "vernier_line"))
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
# Curve through the DAC, both edges
# ----------------------------------------------------------------------------
# Line S's control voltage comes from rdac64 through line S's whole tap tree,
# with line R's tree beside it on the same string at code 32, cut to its
# selected path (tap_path): against the whole tree it moves no code by more
# than 0.05 ps and saves 28 % of the deck's CPU at tt (line_r_cut_check,
# tests/cases/vernier_line_r_cut_tt.json). Behind the
# tree's 13 to 55 kohm vctl settles with a time constant of about 190 ps, and
# the tree's own complement of code bit 0, a 1-fin inverter on 32 switch
# gates, takes about 200 ps to swing at ss_hot, so a code changed shortly
# before its edges would be read unsettled. At each code change bench
# switches therefore hold every node of line S's tree and its complement
# bits for FORCE_S at the new code's levels, read from the circuit's own
# operating point at that code (dac_op_levels), and vctl at its value
# one period earlier plus the code's step, which keeps the ripple of the
# line's kick (force_sources). They then open, and the line runs on the
# tree alone for the rest of SETTLE_DAC before its falling edge enters, and
# the rising edge half a period later. Against a run that holds every code
# ten periods with the tree alone, the curve read so lies within 0.3 ps
# (rising) and 0.6 ps (falling) at ss_hot (make vernier_dac; design notes,
# 7.10), where an ideal source at each tap read up to 1.2 ps off.
FORCE_S = 40e-12
FORCE_OHM = 10.0
# A trim point's slot changes the trim with the code, and the trim gates,
# behind TRIM_OHM, kick vctl through the line's switched loads by up to
# 15 mV for some 200 ps, which the tree restores only slowly, so the trim
# points hold the switches longer. Against slots three times as long, the
# points so read lie within 1.3 ps at tt, where FORCE_S read up to 3.8 ps
# off and an ideal source at each tap 1.5 ps.
FORCE_TRIM = 150e-12
SETTLE_DAC = 110e-12
# periods the strobe runs before the first code is read, with the switches
# open from its first edge: about seven of the tree's time constants, in
# which vctl's ripple grows to its steady state once
FORCED_WARMUP = 8
# the reference: each code held ten periods, about nine time constants
SETTLED_S = 10 * PERIOD


def entry_time(edge, direction):
    """Arrival of the source's edge number edge at the line input."""
    half = 0.0 if direction == "rise" else PERIOD / 2
    return START + edge * PERIOD + half + EDGE_IN


def dac_plan(transits, settle, warmup=2):
    """Code changes and the entries of the falling and rising edge read at each code.

    Each code changes settle before the falling edge read on it enters; the
    rising edge half a period later follows, and the next code changes only
    after that rising edge has left the line (its transit plus MARGIN).
    """
    changes, falls, rises = [], [], []
    free, edge = 0.0, warmup
    for transit in transits:
        edge = max(edge, int(np.ceil((free + settle - entry_time(0, "fall")) / PERIOD - 1e-9)))
        fall = entry_time(edge, "fall")
        rise = entry_time(edge + 1, "rise")
        changes.append(fall - settle)
        falls.append(fall)
        rises.append(rise)
        free = rise + transit + MARGIN
        edge += 1
    changes[0] = 0.0
    return changes, falls, rises, free + MARGIN


def delays_at(t, vin, vout, vdd, entries, ends, direction):
    """Delay of the input edge at each planned entry to its output edge.

    Input and output edges are paired by count. An entry whose output edge
    has not left the line by its end (the next code change) reads NaN, so an
    edge the line loses, and every edge after it, is missing rather than
    paired with the wrong one. An entry with no input edge within a quarter
    period means the bench's source failed, which raises.
    """
    start = crossings(t, vin, vdd / 2, direction)
    start = start[start > START - 0.05e-9]
    if start.size == 0:
        raise spice.SimError(f"no {direction} edge reached the line")
    stop = crossings(t, vout, vdd / 2, direction)
    stop = stop[stop > start[0]]
    delays = []
    for entry, end in zip(entries, ends, strict=True):
        near = np.flatnonzero(np.abs(start - entry) < PERIOD / 4)
        if near.size == 0:
            raise spice.SimError(f"no {direction} edge entered the line near {entry * 1e9:.3f} ns")
        i = int(near[0])
        ok = i < stop.size and 0 < stop[i] - start[i] and stop[i] < end
        delays.append(stop[i] - start[i] if ok else np.nan)
    return np.array(delays)


def tree_levels(taps, code, vdd):
    """Ideal settled voltage of every node of a tap tree at a code, output last.

    The bench starts the tree from dac_op_levels instead, which reads the
    circuit. Node n<L>_<i> of rdac_tap joins the taps i * 2**L to
    (i + 1) * 2**L - 1 and passes the one that the code's L low bits select;
    codeb<j> is the tree's own complement of code bit j.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is not 0 to {CODES - 1}")
    levels = {f"codeb{j}": vdd * (1 - ((code >> j) & 1)) for j in range(6)}
    for level in range(1, 6):
        low = code % 2 ** level
        for i in range(CODES >> level):
            levels[f"n{level}_{i}"] = taps[i * 2 ** level + low]
    levels["out"] = taps[code]
    return levels


def force_sources(changes, first_release, per_code, vdd, tree="xdac.xsa", out="vctl", hold=FORCE_S):
    """Bench switches that start line S's tree and vctl where they would settle.

    per_code holds one dict of levels in tree_levels' form for each change,
    from the circuit's own operating point at that change's code
    (dac_op_levels). At each change every node of the tree and its
    complement bits are held at the new code's levels for hold. vctl is
    held at the value it had one period before the switches open, at the
    code before, plus the step between the two codes' outputs: the line's
    kick makes vctl ripple by some mV behind the tree, and the ripple, which
    a held level would have to build again with the tree's time constant, is
    carried across the change at the phase where the switches open. At the
    first code everything is held at its level until first_release, while
    the string and trees charge from zero.
    """
    if len(per_code) != len(changes):
        raise ValueError(f"{len(per_code)} sets of levels for {len(changes)} changes")
    nodes = list(per_code[0])
    if nodes[-1] != "out" or any(list(levels) != nodes for levels in per_code):
        raise ValueError("each code's levels need the same tree nodes, the output last")
    opens = [first_release] + [c + hold for c in changes[1:]]
    times = [x for c, o in zip(changes, opens) for x in (c, o)]
    closed = [vdd if k % 2 == 0 else 0.0 for k in range(len(times))]
    text = (f"Vfctl fctl 0 {pwl(times, closed, ramp=2e-12)}\n"
            f".model swforce sw vt={vdd / 2:.4f} vh=0 ron={FORCE_OHM:g} roff=1e12\n")
    outputs = [levels["out"] for levels in per_code]
    # the first code holds its output, which the read starts at; each later
    # one adds its step from the code before
    steps = [0.0] + list(np.diff(outputs))
    for k, node in enumerate(nodes):
        if node == "out":
            text += (f"Vstep vstep 0 {pwl(changes, steps)}\n"
                     f"Ef{k} vf{k} 0 vol='v(held) + v(vstep)'\n"
                     f"Sf{k} {out} vf{k} fctl 0 swforce\n")
        else:
            levels = pwl(changes, [code_levels[node] for code_levels in per_code])
            text += f"Vf{k} vf{k} 0 {levels}\nSf{k} {tree}.{node} vf{k} fctl 0 swforce\n"
    # vctl read one period before each release and held until it; the read
    # holds the first code's output until the first release
    reads, tracking = [0.0, first_release + 5e-12], [0.0, vdd]
    for release in opens[1:]:
        reads += [release - PERIOD, release + 5e-12]
        tracking += [0.0, vdd]
    text += f"""Eread vread 0 {out} 0 1
Vrd rd 0 {pwl(reads, tracking, ramp=2e-12)}
Srd vread held rd 0 swforce
Chd held 0 100f IC={outputs[0]:.6f}
"""
    return text


def dac_source(corner, codes_at, line_r_whole=False):
    """Code bits of line S through TRIM_OHM, line R held at LINE_R_CODE, and
    rdac64; returns the deck's lines and its rdac64 level.

    codes_at is (changes, codes). Line R's tree is cut to its selected path
    (tap_path) unless line_r_whole.
    """
    vdd = corner.vdd
    changes, codes = codes_at
    text = "".join(
        f"Vcs{b} cs{b}src 0 {pwl(changes, [vdd * ((c >> b) & 1) for c in codes])}\n"
        f"Rcs{b} cs{b}src cs{b} {TRIM_OHM:g}\n" for b in range(6))
    text += "".join(f"Vcr{b} cr{b} 0 {level:g}\n" for b, level in enumerate(code_bits(LINE_R_CODE, vdd)))
    text += DAC_LINE_S
    return text, "rdac64" if line_r_whole else line_r_cut(corner, "rdac64_line_r_cut.sp")


def dac_curve(corner, trim, op, transits, mode="forced", title="vernier_dac_curve", line_r_whole=False):
    """Falling and rising delay of the line at each code, codes 0 to 63 in order.

    mode "forced" is the bench's: vctl from rdac64 through line S's tree,
    the bench switches starting it at each code from op, the DacOp of all 64
    codes (force_sources). "settled" holds each code SETTLED_S before its
    falling edge with the tree alone, the reference the forced curve is
    judged against. "ideal" drives vctl from each code's tap voltage in op
    behind VCTL_OHM with no DAC, as the curve was first measured. Line R's
    tree is cut to its path at LINE_R_CODE unless line_r_whole.
    """
    if mode not in ("forced", "settled", "ideal"):
        raise ValueError(f"mode {mode!r} is not forced, settled or ideal")
    if sorted(op.levels) != list(range(CODES)) or op.line_r_code != LINE_R_CODE:
        raise ValueError(f"the curve needs the operating points of all {CODES} codes with line R at {LINE_R_CODE}")
    vdd = corner.vdd
    settle = SETTLED_S if mode == "settled" else SETTLE_DAC
    changes, falls, rises, stop = dac_plan(transits, settle, FORCED_WARMUP if mode == "forced" else 2)
    kitcells.write(corner.workdir, KIT)
    body = clock_and_line(line=False) + f"""
Vt1 t1src 0 {vdd * (trim >> 1)}
Rt1 t1src t1 {TRIM_OHM:g}
Vt0 t0src 0 {vdd * (trim & 1)}
Rt0 t0src t0 {TRIM_OHM:g}
Xline lin vctl t1 t0 lout vdd vss vernier_line
Xload vss vdd lout lnext INVx2_ASAP7_75t_R
"""
    probes = "v(lin) v(lout) v(vctl)"
    if mode == "ideal":
        body += (f"Vctl vctlsrc 0 {pwl(changes, [op.taps[c][c] for c in range(CODES)])}\n"
                 f"Rctl vctlsrc vctl {VCTL_OHM:g}\n")
        levels = ("vernier_line",)
    else:
        text, dac = dac_source(corner, (changes, range(CODES)), line_r_whole)
        body += text
        levels = (dac, "vernier_line")
        probes += " v(vctl_r)"
    if mode == "forced":
        body += force_sources(changes, START, [op.levels[c] for c in range(CODES)], vdd)
    body += OPTIONS
    control = (f"tran {STEP} {stop * 1e12:.1f}p uic\n"
               f"wrdata dac_curve.dat {probes}")
    result = spice.run(corner, title, body, control, levels=levels)
    wave = result.wave("dac_curve")
    t = wave["time"]
    ends = changes[1:] + [stop]
    return {
        "fall": delays_at(t, wave["v(lin)"], wave["v(lout)"], vdd, falls, ends, "fall"),
        "rise": delays_at(t, wave["v(lin)"], wave["v(lout)"], vdd, rises, ends, "rise"),
        "fall_bound": np.array(ends) - np.array(falls),
        "rise_bound": np.array(ends) - np.array(rises),
        "changes": np.array(changes),
        "cpu": result.cpu_s,
        "wave": wave,
    }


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
    """Range, largest step and reversals of a 64-code curve.

    A step whose delay does not increase counts as a reversal, as row
    vernier_monotonic reads.
    """
    curve_ps = np.asarray(curve_ps, dtype=float)
    if curve_ps.shape != (CODES,) or not np.all(np.isfinite(curve_ps)):
        raise ValueError("the curve needs 64 finite codes")
    steps = np.diff(curve_ps)
    return {
        "vernier_range_ps": float(curve_ps[-1] - curve_ps[0]),
        "vernier_step_max_ps": float(steps.max()),
        "vernier_reversals": float(np.sum(steps <= 0)),
    }


def edge_figures(rise_ps, fall_ps, rise_bound_ps, fall_bound_ps, off=()):
    """Rows on the worse of the rising and falling curves, and each edge's figures.

    A code whose edge never left the line (NaN), and every code in off (a
    tree output off its tap, op_off_codes), takes its read window as a
    lower bound on its delay, so that a dead or swallowing line or a broken
    tree fails the rows by figures; vernier_codes counts the codes read on
    both edges.
    """
    off = sorted(set(int(code) for code in off))
    if any(not 0 <= code < CODES for code in off):
        raise ValueError(f"off codes {off} are not 0 to {CODES - 1}")
    reading = np.ones(CODES, dtype=bool)
    reading[off] = False
    per, lost = {}, 0
    for name, curve, bound in (("rise", rise_ps, rise_bound_ps), ("fall", fall_ps, fall_bound_ps)):
        curve = np.asarray(curve, dtype=float)
        bound = np.asarray(bound, dtype=float)
        if curve.shape != (CODES,) or bound.shape != (CODES,) or not np.all(np.isfinite(bound)):
            raise ValueError(f"the {name} curve needs 64 codes and 64 finite read windows")
        read = np.isfinite(curve) & reading
        per[name] = (np.where(read, curve, bound), read)
        lost += int(np.sum(~np.isfinite(curve)))
    both = per["rise"][1] & per["fall"][1]
    edge = {name: curve_figures(curve) for name, (curve, _) in per.items()}
    flat = (np.diff(per["rise"][0]) <= 0) | (np.diff(per["fall"][0]) <= 0)
    figures = {
        "vernier_range_ps": min(edge["rise"]["vernier_range_ps"], edge["fall"]["vernier_range_ps"]),
        "vernier_step_max_ps": max(edge["rise"]["vernier_step_max_ps"], edge["fall"]["vernier_step_max_ps"]),
        "vernier_reversals": float(np.sum(flat)),
        "vernier_codes": float(np.sum(both)),
        "vernier_edges_lost": float(lost),
        "vernier_tree_off_codes": float(len(off)),
    }
    for name in ("rise", "fall"):
        figures[f"vernier_{name}_range_ps"] = edge[name]["vernier_range_ps"]
        figures[f"vernier_{name}_step_max_ps"] = edge[name]["vernier_step_max_ps"]
        figures[f"vernier_{name}_reversals"] = edge[name]["vernier_reversals"]
    return figures


# ----------------------------------------------------------------------------
# Block measurement
# ----------------------------------------------------------------------------
def trim_points(corner, op, trim=None):
    """Every trim at the point codes on both edges, vctl from rdac64.

    op is a DacOp of at least the point codes; the bench switches start line
    S's tree at each slot's code from it. Its range from the end codes
    chooses the trim in use, and the points shape the other trims' curves in
    the model. The slots run in order of rising delay, since a sudden large
    decrease squeezes the pulses in flight together and can swallow one. A
    point code whose tree output is off its tap (op_off_codes) is no
    reading, so the widest trim stands unless one is given.
    """
    order = sorted(((t, k) for t in range(4) for k in POINT_CODES),
                   key=lambda slot: slot[1] * TRIM_WEIGHT[slot[0]])
    trims = [t for t, _ in order]
    codes = [k for _, k in order]
    periods = [SLOT_PERIODS[k] for _, k in order]
    points = run_line(corner, "vernier_trims", trims, codes, periods, op, fall=True)
    rise, fall, high = (np.zeros((4, len(POINT_CODES))) for _ in range(3))
    for slot, (t, k) in enumerate(order):
        j = POINT_CODES.index(k)
        rise[t, j], fall[t, j], high[t, j] = points["rise"][slot], points["fall"][slot], points["high"][slot]
    ranges = (rise[:, -1] - rise[:, 0]) * 1e12
    off = sorted(set(op_off_codes(op)) & set(POINT_CODES))
    if trim is None:
        trim = WIDEST if off else choose_trim(ranges)
    elif trim not in range(4):
        raise ValueError(f"trim {trim} is not 0 to 3")
    return {"rise": rise, "fall": fall, "high": high, "ranges": ranges, "trim": trim, "off": off,
            "cpu": points["cpu"]}


def curve_transits(rise_points):
    """Rising transit at every code from a trim's points, with CURVE_TRANSIT_MARGIN."""
    return np.interp(np.arange(CODES), POINT_CODES, rise_points) + CURVE_TRANSIT_MARGIN


def measure(corner, trim=None):
    import sys

    op = dac_op_levels(corner, range(CODES))
    off = op_off_codes(op)
    vref, vref_drop, vref_cpu = vref_levels(corner)
    cpu = op.cpu_s + vref_cpu
    found = trim_points(corner, op, trim)
    cpu += found["cpu"]
    rise, fall, high, ranges, trim = (found[k] for k in ("rise", "fall", "high", "ranges", "trim"))

    # all codes at the trim in use with vctl from rdac64, both edges, each
    # code held long enough for its rising edge's transit
    line = dac_curve(corner, trim, op, curve_transits(rise[trim]))
    cpu += line["cpu"]

    ref_rise, ref_fall, ref_cpu = ref_delay(corner)
    cpu += ref_cpu
    curve = (line["rise"] - ref_rise) * 1e12
    fall_curve = (line["fall"] - ref_fall) * 1e12
    figures = edge_figures(curve, fall_curve, (line["rise_bound"] - ref_rise) * 1e12,
                           (line["fall_bound"] - ref_fall) * 1e12, off)
    if figures["vernier_edges_lost"]:
        print(f"at {corner.name}: {figures['vernier_edges_lost']:.0f} of {2 * CODES} line edges never "
              f"left the line within their read window, which stands as a lower bound on their delay",
              file=sys.stderr)
    if off:
        shown = ", ".join(f"{code} ({why})" for code, why in list(off.items())[:6])
        print(f"at {corner.name}: vernier_tree_off_codes = {len(off)}: at {len(off)} of {CODES} codes a tap "
              f"tree output of rdac64 is more than {TREE_OFF_V * 1e3:g} mV off its tap or the string does not "
              f"rise, so the tree is broken there; these codes are no reading, count out of vernier_codes and "
              f"stand at their read window as a lower bound: {shown}{' ...' if len(off) > 6 else ''}",
              file=sys.stderr)
    if found["off"]:
        print(f"at {corner.name}: point codes {found['off']} are off their taps, so the trim points are no "
              f"reading and trim {trim} stands", file=sys.stderr)

    drops = [d for pair in op_drops(op).values() for d in pair] + [vref_drop]
    figures.update({
        "vernier_trim": float(trim),
        "vernier_range_widest_ps": float(ranges[WIDEST]),
        "vernier_points_fall_range_ps": float((fall[trim, -1] - fall[trim, 0]) * 1e12),
        "vernier_high_code63_ps": float(high[trim, -1] * 1e12),
        "vernier_high_widest_ps": float(high[WIDEST, -1] * 1e12),
        "vernier_ref_ps": float(ref_rise * 1e12),
        "vernier_ref_fall_ps": float(ref_fall * 1e12),
        "vernier_codes_per_ui": float(UI_PS / (figures["vernier_range_ps"] / (CODES - 1))),
        "vref_step_mv": float(np.max(np.diff(vref)) * 1e3),
        "vernier_tree_drop_mv": float(max(drops, key=abs) * 1e3),
        "vernier_cpu_s": float(cpu),
    })
    for t in range(4):
        figures[f"vernier_range_trim{t}_ps"] = float(ranges[t])
        for j, k in enumerate(POINT_CODES):
            figures[f"vernier_point_trim{t}_code{k}_ps"] = float((rise[t, j] - ref_rise) * 1e12)
            figures[f"vernier_point_fall_trim{t}_code{k}_ps"] = float((fall[t, j] - ref_fall) * 1e12)
    if figures["vernier_codes"] == CODES:
        figures["vernier_curve_ps"] = [float(x) for x in curve]
        figures["vernier_fall_curve_ps"] = [float(x) for x in fall_curve]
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
# Accuracy of the bench's curve, outside CI (make vernier_dac)
# ----------------------------------------------------------------------------
MODES = ("forced", "settled", "ideal")


def _one_mode(args):
    corner, mode, trim, op, transits = args
    line = dac_curve(corner, trim, op, transits, mode=mode, title=f"vernier_{mode}")
    return mode, {"rise": line["rise"].tolist(), "fall": line["fall"].tolist(), "cpu": line["cpu"],
                  "time": line["wave"]["time"], "vctl": line["wave"]["v(vctl)"]}


def compare(curves):
    """Each curve against the settled one on both edges: largest difference, range and step."""
    settled = curves["settled"]
    out = {}
    for mode, curve in curves.items():
        for edge in ("rise", "fall"):
            values = np.asarray(curve[edge], dtype=float)
            if values.shape != (CODES,) or not np.all(np.isfinite(values)):
                raise spice.SimError(f"the {mode} curve lost {edge} edges")
            out[f"{mode}_{edge}_range_ps"] = float(values[-1] - values[0])
            out[f"{mode}_{edge}_step_max_ps"] = float(np.max(np.diff(values)))
            if mode != "settled":
                error = values - np.asarray(settled[edge], dtype=float)
                out[f"{mode}_{edge}_error_max_ps"] = float(np.max(np.abs(error)))
                out[f"{mode}_{edge}_error_mean_ps"] = float(np.mean(error))
    return out


def dac_check(corner, jobs=3, plot=None):
    """The bench's forced curve and the ideal-source curve against a settled one.

    All three run at the bench's trim at the corner, each in its own folder
    and ngspice process; figures are in ps against the reference chain.
    """
    import dataclasses
    from concurrent.futures import ProcessPoolExecutor

    op = dac_op_levels(corner, range(CODES))
    found = trim_points(corner, op)
    cpu = op.cpu_s + found["cpu"]
    transits = curve_transits(found["rise"][found["trim"]])
    work = []
    for mode in MODES:
        sub = Path(corner.workdir) / mode
        sub.mkdir(parents=True, exist_ok=True)
        work.append((dataclasses.replace(corner, workdir=sub), mode, found["trim"], op, transits))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        runs = dict(pool.map(_one_mode, work))
    ref_rise, ref_fall, ref_cpu = ref_delay(corner)
    curves = {mode: {"rise": ((np.asarray(r["rise"]) - ref_rise) * 1e12).tolist(),
                     "fall": ((np.asarray(r["fall"]) - ref_fall) * 1e12).tolist()} for mode, r in runs.items()}
    figures = compare(curves)
    for mode in MODES:
        figures[f"{mode}_cpu_s"] = float(runs[mode]["cpu"])
    figures["trim"] = float(found["trim"])
    figures["other_cpu_s"] = float(cpu + ref_cpu)
    if plot:
        _plot_check(curves, runs, corner.name, plot)
    return figures, curves


def _line_r_run(args):
    corner, whole, trim, op, transits = args
    line = dac_curve(corner, trim, op, transits, title="vernier_line_r_" + ("whole" if whole else "cut"),
                     line_r_whole=whole)
    return whole, {"rise": line["rise"], "fall": line["fall"], "cpu": line["cpu"]}


def line_r_cut_check(corner, record=None, jobs=2, run=""):
    """The bench's forced curve with line R's tree cut to its path at
    LINE_R_CODE against the same curve with it whole, code by code.

    One deck each, in their own folders and ngspice processes, at the trim
    the trim points choose; record, if given, is the JSON file written,
    with run, the name of the run.
    """
    import dataclasses
    import json
    from concurrent.futures import ProcessPoolExecutor

    op = dac_op_levels(corner, range(CODES))
    found = trim_points(corner, op)
    transits = curve_transits(found["rise"][found["trim"]])
    work = []
    for whole in (False, True):
        sub = Path(corner.workdir) / ("line_r_whole" if whole else "line_r_cut")
        sub.mkdir(parents=True, exist_ok=True)
        work.append((dataclasses.replace(corner, workdir=sub), whole, found["trim"], op, transits))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        runs = dict(pool.map(_line_r_run, work))
    figures = {"trim": found["trim"]}
    for edge in ("rise", "fall"):
        cut, whole = runs[False][edge], runs[True][edge]
        if not (np.all(np.isfinite(cut)) and np.all(np.isfinite(whole))):
            raise spice.SimError(f"a {edge} curve lost edges")
        error = (cut - whole) * 1e12
        figures[f"{edge}_difference_max_ps"] = float(np.max(np.abs(error)))
        figures[f"{edge}_difference_mean_ps"] = float(np.mean(error))
        figures[f"{edge}_difference_code"] = int(np.argmax(np.abs(error)))
        figures[f"{edge}_range_cut_ps"] = float((cut[-1] - cut[0]) * 1e12)
        figures[f"{edge}_range_whole_ps"] = float((whole[-1] - whole[0]) * 1e12)
    figures["cut_cpu_s"] = float(runs[False]["cpu"])
    figures["whole_cpu_s"] = float(runs[True]["cpu"])
    figures["cpu_saved"] = 1.0 - figures["cut_cpu_s"] / figures["whole_cpu_s"]
    if record:
        Path(record).write_text(json.dumps({
            "generator": "generated by nairn.blocks.vernier.line_r_cut_check", "run": run,
            "corner": corner.name, "kind": "schematic",
            "about": f"forced curve, line R's tree cut to its path at code {LINE_R_CODE} against whole; "
                     "differences cut less whole", "figures": figures}, indent=1) + "\n")
    return figures


def _plot_check(curves, runs, name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 1, figsize=(7.5, 6.0))
    codes = np.arange(CODES)
    for mode, style in (("forced", "-"), ("ideal", "--")):
        for edge, colour in (("rise", "C0"), ("fall", "C3")):
            error = np.asarray(curves[mode][edge]) - np.asarray(curves["settled"][edge])
            axes[0].plot(codes, error, style, color=colour, label=f"{mode}, {edge}")
    axes[0].set_xlabel("line S code")
    axes[0].set_ylabel("against settled, ps")
    axes[0].set_title(f"Vernier curve through rdac64 at {name}: bench and ideal source against settled")
    axes[0].legend(fontsize=7, ncol=2)
    axes[0].grid(alpha=0.3)
    for mode, colour in (("forced", "C0"), ("settled", "C2")):
        t = np.asarray(runs[mode]["time"])
        axes[1].plot(t * 1e9, np.asarray(runs[mode]["vctl"]) * 1e3, color=colour, lw=0.4, label=mode)
    axes[1].set_xlabel("time, ns")
    axes[1].set_ylabel("vctl, mV")
    axes[1].legend(fontsize=7)
    axes[1].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv=None):
    import argparse
    import json

    from .. import corners

    parser = argparse.ArgumentParser(prog="nairn.blocks.vernier",
                                     description="accuracy of the Vernier curve through rdac64 at one corner")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--record", help="JSON file for the figures and curves")
    parser.add_argument("--plot", help="PNG of the differences and of vctl")
    parser.add_argument("--run", default="", help="name of the run, kept in the record")
    args = parser.parse_args(argv)
    corner = corners.local(args.corner, args.workdir, cells=["rdac_tap", "vernier_cell", "vernier_ref"])
    figures, curves = dac_check(corner, jobs=args.jobs, plot=args.plot)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.record:
        record = {"generator": "generated by make vernier_dac (nairn.blocks.vernier)", "run": args.run,
                  "corner": args.corner, "kind": "schematic", "figures": figures, "curves_ps": curves}
        Path(args.record).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
