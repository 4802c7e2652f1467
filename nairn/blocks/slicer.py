# ----------------------------------------------------------------------------
# slicer.py : StrongARM resolve, aperture, sensitivity, offset and rx_slice
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .. import corners, kitcells, spice
from ..measure import crossings, sample

UI = 1 / 12e9
PERIOD = 2 * UI
EDGE = 15e-12
SUPPLY_RAMP = 30e-12
KIT = ("INVx2_ASAP7_75t_R",)

# slicer bench
FIRST_EDGE = 75e-12
INPUT_RAMP = 10e-12
RESOLVE_V = 15e-3
PRIOR_V = 100e-3
LOSER_LEVEL = 0.1
# a decision is read this long after its clock edge, before the next edge
READ_WINDOW = 0.45 * PERIOD

# aperture: a step of 2 x STEP_V swept across the clock edge
STEP_V = 10e-3
STEP_RAMP = 2e-12
APERTURE_SPAN = 30e-12
APERTURE_STEPS = 7

# sensitivity: log bisection of the input, after full decisions of both signs
SENSITIVITY_FLOOR = 10e-6
SENSITIVITY_TOP = 8e-3
SENSITIVITY_STEPS = 6

# rx_slice pattern, a de Bruijn sequence so that every rotation differs
PATTERN = "0000100110101111"
DIV2_DELAY = 20e-12
DIV4_DELAY = 28e-12
CLOCK_BUFFER = 6e-12

# demux2 d pin on each latch output, 0.95 to 1.01 fF at tt of which 0.3 fF is wire
DEMUX_LOAD = "'0.7f+0.3f*cap_scale'"

# offset: one threshold draw on every device of the pair, sigma 20 mV x sqrt(2 / nfin)
SIGMA_2FIN = 20e-3
VREF_CODE = 32
SIDES = ("even", "odd")

# Six halvings of +-64 mV leave a 2 mV bracket, so each offset is known to +-1 mV.
OFFSET_SPAN = 64e-3
OFFSET_STEPS = 6

# The known decision is held 35 ps, twice its resolve time, and the precharge
# before the trial keeps the lane's half period. The trial is read 50 ps after
# its edge: at the last step of the search every loser is below 10 % of vdd
# within 26 ps, and the slowest latch (ss_hot) passes 0.75 of vdd by 40 ps.
OFFSET_PRIOR_EDGE = 40e-12
OFFSET_PRIOR_HIGH = 35e-12
OFFSET_CLOCK_EDGE = 10e-12
OFFSET_READ = 50e-12

# A step limit of 3 ps or more aborts at a clock edge.
OFFSET_STEP_LIMIT = 2e-12

# Fixed names and seeds of the mismatch loop, apart from any corner or sign-off seed
OFFSET_SEEDS = (
    ("alder",    4211), ("ash",      7349), ("aspen",    1093), ("beech",    5527),
    ("birch",    8861), ("cedar",    2377), ("cherry",   6143), ("chestnut", 9931),
    ("cypress",  3319), ("elder",    7717), ("elm",      1459), ("fir",      4787),
    ("hawthorn", 8293), ("hazel",    2963), ("hemlock",  6529), ("holly",    9157),
    ("hornbeam", 3671), ("juniper",  5099), ("larch",    1741), ("laurel",   8447),
    ("linden",   2699), ("maple",    6857), ("oak",      9377), ("olive",    3187),
    ("pine",     5653), ("poplar",   1283), ("rowan",    7583), ("spruce",   4091),
    ("walnut",   9719), ("willow",   2521),
)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def pwl(points):
    return "PWL(" + " ".join(f"{t * 1e12:.3f}p {v:.6f}" for t, v in points) + ")"


def differential(levels, vcm):
    """inp and inn PWL strings from (time, ramp, differential volts) changes."""
    t_prev, v_prev = 0.0, levels[0][2]
    p, n = [(0.0, vcm + v_prev / 2)], [(0.0, vcm - v_prev / 2)]
    for when, ramp, value in levels[1:]:
        if when - ramp / 2 <= t_prev:
            raise ValueError("input changes overlap")
        for points, sign in ((p, 1), (n, -1)):
            points.append((when - ramp / 2, vcm + sign * v_prev / 2))
            points.append((when + ramp / 2, vcm + sign * value / 2))
        t_prev, v_prev = when + ramp / 2, value
    return pwl(p), pwl(n)


def clock(name, period, rise, vdd, delay=CLOCK_BUFFER):
    """Pulse behind 50 ohm and one kit inverter, rising at about rise.

    The source starts at the level that puts the clock in its right phase at
    time zero, so that a complement keeps its first edge.
    """
    high_at_zero = (-rise) % period < period / 2
    first = rise + (period / 2 if high_at_zero else 0.0)
    start = (first - delay - EDGE / 2) % period
    low, high = (0, vdd) if high_at_zero else (vdd, 0)
    return (f"V{name} {name}_src 0 PULSE({low} {high} {start * 1e12:.3f}p {EDGE * 1e12:.1f}p "
            f"{EDGE * 1e12:.1f}p {(period / 2 - EDGE) * 1e12:.3f}p {period * 1e12:.3f}p)\n"
            f"R{name} {name}_src {name}_in 50\n"
            f"X{name} vss vdd {name}_in {name} INVx2_ASAP7_75t_R\n")


# ----------------------------------------------------------------------------
# Slicer bench
# ----------------------------------------------------------------------------
def edge_time(k):
    return FIRST_EDGE + k * PERIOD


def slicer_run(corner, title, levels, cycles):
    """One StrongARM with its latch, clocked for the given cycles.

    The latch output carries the d pin of the demux as a capacitor, because
    the demux would treble the run time and its gate load on the latch does
    not reach the slicer.
    """
    vdd = corner.vdd
    inp, inn = differential(levels, vdd / 2)
    start = edge_time(0) - 2 * CLOCK_BUFFER - EDGE / 2
    stop = edge_time(cycles - 1) + 0.5 * PERIOD
    body = f"""
.include "kitcells.spice"
Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})
Vss vss 0 0

* clock through two kit inverters
Vck ck_src 0 PULSE(0 {vdd} {start * 1e12:.3f}p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p {(PERIOD / 2 - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.3f}p)
Rck ck_src ck_in 50
Xck1 vss vdd ck_in ck_mid INVx2_ASAP7_75t_R
Xck2 vss vdd ck_mid clk INVx2_ASAP7_75t_R

* inputs behind 50 ohm
Vinp inp_src 0 {inp}
Vinn inn_src 0 {inn}
Rinp inp_src inp 50
Rinn inn_src inn 50

Xsa inp inn clk outp outn vdd vss strongarm
Xlatch outn outp q qb vdd vss sr_latch
Cd q vss {DEMUX_LOAD}

.tran 1p {stop * 1e12:.1f}p 0 1p uic
"""
    control = f"run\nwrdata {title}.dat v(clk) v(outp) v(outn) v(q)"
    result = spice.run(corner, title, body, control)
    return result, result.wave(title)


def decisions(corner, wave, cycles):
    """Per cycle: clock crossing, latch output, and the time the loser fell."""
    t, vdd = wave["time"], corner.vdd
    # the clock pin can cross mid-rail while the supply ramps, before any edge
    rises = crossings(t, wave["v(clk)"], vdd / 2, "rise")
    rises = rises[rises > SUPPLY_RAMP]
    if rises.size != cycles:
        raise spice.SimError(f"expected {cycles} clock edges, found {rises.size}")
    out = []
    for k, edge in enumerate(rises):
        end = edge + READ_WINDOW
        q = sample(t, wave["v(q)"], end) > vdd / 2
        loser = wave["v(outn)"] if q else wave["v(outp)"]
        falls = crossings(t, loser, LOSER_LEVEL * vdd, "fall")
        falls = falls[(falls > edge) & (falls < end)]
        out.append((edge, q, falls[0] - edge if falls.size else None))
    return out


def resolve_figures(values, cycles, window=READ_WINDOW):
    """(resolve time in s, unresolved cycles, wrong decisions) of a resolve run.

    values are the inputs of the cycles and cycles what decisions() read of
    them. The time is the worse of the cycles at +-RESOLVE_V. A cycle whose
    losing output never fell within the read window did not resolve, which is
    tested first, since the SR latch then still shows the decision before;
    it reads the window, a lower bound of its resolve time. A resolved cycle
    that decided wrongly reads the window too, so either fails the row by a
    figure.
    """
    if len(cycles) != len(values) or not values:
        raise ValueError(f"{len(cycles)} decisions read for {len(values)} inputs")
    times, unresolved, wrong = [], 0, 0
    for value, (_, q, delay) in zip(values, cycles):
        if delay is None:
            unresolved += 1
            taken = window
        elif q != (value > 0):
            wrong += 1
            taken = window
        else:
            taken = delay
        if abs(value) == RESOLVE_V:
            times.append(taken)
    if not times:
        raise ValueError(f"no input of +-{RESOLVE_V * 1e3:.0f} mV among the cycles")
    return max(times), unresolved, wrong


def resolve_ps(corner):
    """Clock crossing to the losing output at 10 % of vdd, worse of +-15 mV,
    in ps, with the unresolved cycles, the wrong decisions and the CPU s."""
    values = (-PRIOR_V, RESOLVE_V, PRIOR_V, -RESOLVE_V)
    levels = [(0.0, 0.0, values[0])]
    levels += [(edge_time(k) - PERIOD / 4, INPUT_RAMP, v) for k, v in enumerate(values) if k]
    result, wave = slicer_run(corner, "slicer_resolve", levels, len(values))
    worst, unresolved, wrong = resolve_figures(values, decisions(corner, wave, len(values)))
    return worst * 1e12, unresolved, wrong, result.cpu_s


def aperture_ps(corner):
    """Step time at which the decision flips, less the clock crossing.

    A rising step in cycle 1 and a falling one in cycle 2 are bisected in the
    same runs, and the two flip instants are averaged.
    """
    low = [-APERTURE_SPAN, -APERTURE_SPAN]
    high = [APERTURE_SPAN, APERTURE_SPAN]
    crossing, cpu = None, 0.0
    for _ in range(APERTURE_STEPS):
        offset = [(a + b) / 2 for a, b in zip(low, high)]
        levels = [(0.0, 0.0, PRIOR_V),
                  (edge_time(1) - PERIOD / 4, INPUT_RAMP, -STEP_V),
                  (edge_time(1) + offset[0], STEP_RAMP, STEP_V),
                  (edge_time(2) + offset[1], STEP_RAMP, -STEP_V)]
        result, wave = slicer_run(corner, "slicer_aperture", levels, 3)
        cpu += result.cpu_s
        cycle = decisions(corner, wave, 3)
        crossing = np.array([cycle[1][0] - edge_time(1), cycle[2][0] - edge_time(2)])

        # an early step wins the decision
        for i, early in enumerate((cycle[1][1], not cycle[2][1])):
            if early:
                low[i] = offset[i]
            else:
                high[i] = offset[i]
    flips = np.array([(a + b) / 2 for a, b in zip(low, high)])
    resolution = 2 * APERTURE_SPAN / 2 ** APERTURE_STEPS
    if np.any(np.abs(flips) > APERTURE_SPAN - resolution):
        raise spice.SimError(f"aperture outside +-{APERTURE_SPAN * 1e12:.0f} ps of the clock")
    return float(np.mean(flips - crossing)) * 1e12, cpu


def sensitivity_mv(corner):
    """Smallest input resolved within a UI after full decisions of either sign.

    The latch keeps about 0.2 mV of memory of the last decision, so each
    small input follows a full decision of the same sign and of the other.
    """
    low, high = np.log(SENSITIVITY_FLOOR), np.log(SENSITIVITY_TOP)
    passed, cpu = False, 0.0
    for _ in range(SENSITIVITY_STEPS):
        amplitude = float(np.exp((low + high) / 2))
        values = (PRIOR_V, amplitude, -PRIOR_V, -amplitude, -PRIOR_V, amplitude, PRIOR_V, -amplitude)
        levels = [(0.0, 0.0, values[0])]
        levels += [(edge_time(k) - PERIOD / 4, INPUT_RAMP, v) for k, v in enumerate(values) if k]
        result, wave = slicer_run(corner, "slicer_sensitivity", levels, len(values))
        cpu += result.cpu_s
        good = all(q == (values[k] > 0) and delay is not None and delay <= UI
                   for k, (_, q, delay) in enumerate(decisions(corner, wave, len(values))) if k % 2)
        if good:
            high, passed = np.log(amplitude), True
        else:
            low = np.log(amplitude)
    if not passed:
        raise spice.SimError(f"no input up to {SENSITIVITY_TOP * 1e3:.0f} mV resolves within a UI")
    return float(np.exp(high)) * 1e3, cpu


# ----------------------------------------------------------------------------
# rx_slice pattern
# ----------------------------------------------------------------------------
def expected_word(update):
    """Bits q0..q7 after div4 rises at clk_e edge update (edge 0 at the first div4 rise)."""
    return [int(PATTERN[(2 * update - 10 + k) % len(PATTERN)]) for k in range(8)]


def pattern_errors(corner, div2_delay=DIV2_DELAY, div4_delay=DIV4_DELAY):
    """Bit errors of rx_slice over two words of the pattern at 12 Gb/s.

    Edge 0 of clk_e is where div2 and div4 first rise. The pad carries bit n
    of the repeated pattern centred on the n-th slicer edge after it.
    """
    vdd = corner.vdd
    edge0 = 100e-12 + PERIOD
    words = (4, 8)
    stop = edge0 + (words[-1] + 1) * PERIOD + div4_delay + 20e-12

    # pad bits from before the first slicer edge to the end
    points, level = [], None
    for n in range(-3, int((stop - edge0) / UI) + 2):
        bit = int(PATTERN[n % len(PATTERN)])
        when = edge0 + (n - 0.5) * UI
        if level is None:
            points.append((0.0, bit * vdd))
        elif bit != level:
            points.append((when - EDGE / 2, level * vdd))
            points.append((when + EDGE / 2, bit * vdd))
        level = bit

    outputs = " ".join(f"q{k}" for k in range(8))
    body = f"""
.include "kitcells.spice"
Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})
Vss vss 0 0

* clocks, each behind one kit inverter
{clock("clk_e", PERIOD, edge0, vdd)}{clock("clk_o", PERIOD, edge0 + UI, vdd)}
{clock("div2", 2 * PERIOD, edge0 + div2_delay, vdd)}{clock("div2b", 2 * PERIOD, edge0 + div2_delay + PERIOD, vdd)}
{clock("div4", 4 * PERIOD, edge0 + div4_delay, vdd)}{clock("div4b", 4 * PERIOD, edge0 + div4_delay + 2 * PERIOD, vdd)}
* pad rail to rail, reference at mid-supply
Vpad pad_src 0 {pwl(points)}
Rpad pad_src pad 50
Vref vref_src 0 {vdd / 2}
Rref vref_src vref 50

Xrx pad vref clk_e clk_o div2 div2b div4 div4b {outputs} vdd vss rx_slice

.tran 1p {stop * 1e12:.1f}p 0 1p uic
"""
    vectors = "v(clk_e) v(div4) " + " ".join(f"v(q{k})" for k in range(8))
    result = spice.run(corner, "rx_slice_pattern", body, f"run\nwrdata rx_slice_pattern.dat {vectors}",
                       levels=("rx_slice",))
    wave = result.wave("rx_slice_pattern")
    t = wave["time"]

    # read each word one slicer period after its div4 edge
    rises = crossings(t, wave["v(div4)"], vdd / 2, "rise")
    errors = 0
    for update in words:
        nominal = edge0 + update * PERIOD + div4_delay
        near = rises[np.abs(rises - nominal) < PERIOD / 2]
        if near.size != 1:
            raise spice.SimError(f"no div4 edge near {nominal * 1e12:.0f} ps")
        read = near[0] + PERIOD
        got = [int(sample(t, wave[f"v(q{k})"], read) > vdd / 2) for k in range(8)]
        errors += sum(a != b for a, b in zip(got, expected_word(update)))
    return errors, result.cpu_s


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------
def subckt_text(path, name, depth=0):
    """The .subckt block of name in a netlist, following its .include lines."""
    if depth > 4:
        raise spice.SimError(f"includes nested too deep at {path}")
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if match:
        return match.group(0)
    for include in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
        child = Path(include) if Path(include).is_absolute() else Path(path).parent / include
        if child.is_file():
            found = subckt_text(child, name, depth + 1)
            if found:
                return found
    return None


def vref_fraction(path=spice.LEVELS / "vref_dac.sp", code=VREF_CODE):
    """Tap of the VREF string selected by code, as a fraction of vdd.

    Every resistor of the string carries the same res_scale, so the
    fraction comes from the numbers in front of it.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing VREF string {path}")
    resistors = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "rR":
            value = re.match(r"'?([0-9.]+(?:[eE][-+]?[0-9]+)?)", fields[3])
            if not value:
                raise ValueError(f"{path.name}: no value on {fields[0]}")
            resistors[(fields[1].lower(), fields[2].lower())] = float(value.group(1))

    # walk the string from vss to vdd
    below, node, total = None, "vss", 0.0
    for _ in range(len(resistors)):
        step = [(pair, value) for pair, value in resistors.items() if pair[0] == node]
        if len(step) != 1:
            raise ValueError(f"{path.name}: the string does not run from vss to vdd at {node}")
        (_, node), value = step[0]
        total += value
        if node == f"t{code}":
            below = total
        if node == "vdd":
            break
    else:
        raise ValueError(f"{path.name}: the string does not reach vdd")
    if below is None:
        raise ValueError(f"{path.name}: no tap t{code}")
    return below / total


def mismatched(text, name, rng):
    """Copy of a subcircuit with a threshold draw on every device."""
    lines, devices = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = name
            line = " ".join(fields)
        elif fields and fields[0][0] in "Nn":
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins or int(fins.group(1)) < 1:
                raise ValueError(f"no fin count on {fields[0]} of {name}")
            sigma = SIGMA_2FIN * np.sqrt(2 / int(fins.group(1)))
            line += f" delvtrand={rng.normal(0, sigma):.6f}"
            devices += 1
        elif fields and fields[0][0] in "MmXx":
            raise ValueError(f"{fields[0]} of {name} takes no threshold draw")
        lines.append(line)
    if devices == 0:
        raise ValueError(f"no devices in {name}")
    return "\n".join(lines) + "\n"


def seed_cells(strongarm, latch):
    """Both slicers of the pair on every seed, each with its own draws."""
    text = ""
    for name, seed in OFFSET_SEEDS:
        rng = np.random.default_rng(seed)
        for side in SIDES:
            text += mismatched(strongarm, f"strongarm_{side}_{name}", rng)
            text += mismatched(latch, f"sr_latch_{side}_{name}", rng)
    return text


def bisect(low, high, middle, above):
    """Bracket after one step: an input above the offset gives a high decision."""
    low, high, middle = (np.asarray(x, dtype=float) for x in (low, high, middle))
    above = np.asarray(above, dtype=bool)
    if not (low.shape == high.shape == middle.shape == above.shape):
        raise ValueError("bracket, middle and decisions differ in shape")
    if np.any(middle < low) or np.any(middle > high):
        raise ValueError("middle outside its bracket")
    return np.where(above, low, middle), np.where(above, middle, high)


def settled(low, high, span=OFFSET_SPAN):
    """Middle of each final bracket, refused where the search met its end."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if np.any(high <= low):
        raise ValueError("empty bracket")
    width = np.max(high - low)
    hit = (low <= -span + width / 2) | (high >= span - width / 2)
    if np.any(hit):
        raise ValueError(f"{int(np.sum(hit))} offsets at the end of the +-{span * 1e3:.0f} mV search")
    return (low + high) / 2


def three_sigma(offsets):
    """|mean| + 3 sigma of one slicer over the seeds."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3:
        raise ValueError("three sigma needs at least three offsets")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is not a number")
    return abs(float(np.mean(offsets))) + 3 * float(np.std(offsets, ddof=1))


def pair_figures(offsets):
    """Figures of the pair from {side: offsets in volts}; the worse slicer rules.

    The specification's 3-sigma untrimmed offset of the slicer pair is taken
    as that of the worse slicer, each slicer over its own seeds, as the
    voltage budget counts it. Mean and sigma are the worse slicer's.
    """
    if set(offsets) != set(SIDES):
        raise ValueError(f"offsets needed for {', '.join(SIDES)}")
    figures = {side: three_sigma(offsets[side]) for side in SIDES}
    worse = max(SIDES, key=figures.get)
    values = np.asarray(offsets[worse], dtype=float)
    every = np.concatenate([np.asarray(offsets[side], dtype=float) for side in SIDES])
    return {
        "slicer_offset_3sigma_mv": figures[worse] * 1e3,
        "slicer_offset_mean_mv":   float(np.mean(values)) * 1e3,
        "slicer_offset_sigma_mv":  float(np.std(values, ddof=1)) * 1e3,
        "slicer_offset_worst_mv":  float(np.max(np.abs(every))) * 1e3,
        **{f"slicer_offset_{side}_3sigma_mv": figures[side] * 1e3 for side in SIDES},
    }


def offset_times():
    """Clock shape, input change, both reads and the stop of a trial."""
    rise, fall = OFFSET_PRIOR_EDGE, OFFSET_PRIOR_EDGE + OFFSET_PRIOR_HIGH
    test = fall + PERIOD / 2
    half = OFFSET_CLOCK_EDGE / 2
    shape = [(0.0, 0.0), (rise - half, 0.0), (rise + half, 1.0), (fall - half, 1.0),
             (fall + half, 0.0), (test - half, 0.0), (test + half, 1.0)]
    return shape, test - PERIOD / 4, test - OFFSET_CLOCK_EDGE, test + OFFSET_READ, test + OFFSET_READ + 2e-12


def offset_deck(vdd, vcm, middle):
    """Every seed's pair, one decision of known sign, then the trial input."""
    shape, change, _, _, stop = offset_times()
    clock = pwl([(t, level * vdd) for t, level in shape])
    ramp = f"0 0 {SUPPLY_RAMP * 1e12:.0f}p"
    body = f"""
Vdd vdd 0 PWL({ramp} {vdd})
Vss vss 0 0

* one ideal clock, so that no copy loads another
Vck clk 0 {clock}

* reference at the lane's VREF, each slicer through its own 50 ohm
Vref vref 0 PWL({ramp} {vcm:.6f})
"""
    tags = [f"{side}_{name}" for name, _ in OFFSET_SEEDS for side in SIDES]
    if len(middle) != len(tags):
        raise ValueError(f"{len(middle)} trial inputs for {len(tags)} slicers")
    prior = vcm - PRIOR_V
    for tag, value in zip(tags, middle):
        trial = vcm + value
        body += (f"\n* {tag}\n"
                 f"Vp_{tag} p_{tag} 0 PWL({ramp} {prior:.6f} {(change - INPUT_RAMP / 2) * 1e12:.3f}p {prior:.6f} "
                 f"{(change + INPUT_RAMP / 2) * 1e12:.3f}p {trial:.7f})\n"
                 f"Rp_{tag} p_{tag} inp_{tag} 50\n"
                 f"Rn_{tag} vref inn_{tag} 50\n"
                 f"Xsa_{tag} inp_{tag} inn_{tag} clk outp_{tag} outn_{tag} vdd vss strongarm_{tag}\n"
                 f"Xl_{tag} outn_{tag} outp_{tag} q_{tag} qb_{tag} vdd vss sr_latch_{tag}\n"
                 f"Cd_{tag} q_{tag} vss {DEMUX_LOAD}\n")
    body += f"\n.option method=gear\n.tran 1p {stop * 1e12:.1f}p 0 {OFFSET_STEP_LIMIT * 1e12:.1f}p uic\n"
    return body, tags


def offset_search(corner, steps=OFFSET_STEPS):
    """Offset of every slicer on every seed, in volts by side, and CPU seconds.

    All seeds run in one deck per step of the search. Before each trial the
    slicer makes one full decision low, so the SR latch holds a known state
    and loads the slicer as it would after a zero bit.
    """
    texts = [subckt_text(corner.netlist, cell) for cell in ("strongarm", "sr_latch")]
    if None in texts:
        raise spice.SimError(f"no strongarm or sr_latch in {corner.netlist}")
    try:
        cells = seed_cells(*texts)
    except ValueError as err:
        raise spice.SimError(str(err)) from err
    (Path(corner.workdir) / "slicer_seeds.spice").write_text(cells)

    vdd = corner.vdd
    vcm = vref_fraction() * vdd
    _, _, prior_read, read, _ = offset_times()
    count = len(OFFSET_SEEDS) * len(SIDES)
    low, high = np.full(count, -OFFSET_SPAN), np.full(count, OFFSET_SPAN)
    cpu = 0.0
    for step in range(steps):
        middle = (low + high) / 2
        body, tags = offset_deck(vdd, vcm, middle)
        shown = " ".join(f"v({node}_{tag})" for tag in tags[:len(SIDES)] for node in ("inp", "inn", "outp", "outn", "q"))
        control = "\n".join(["run"] + [f"meas tran prior_{tag} find v(q_{tag}) at={prior_read * 1e12:.3f}p\n"
                                       f"meas tran trial_{tag} find v(q_{tag}) at={read * 1e12:.3f}p" for tag in tags]
                            + [f"wrdata slicer_offset_step{step}.dat v(clk) {shown}"])
        result = spice.run(corner, f"slicer_offset_step{step}", '.include "slicer_seeds.spice"\n' + body, control)
        cpu += result.cpu_s

        # known decision held
        missed = [tag for tag in tags if result[f"prior_{tag}"] > vdd / 2]
        if missed:
            raise spice.SimError(f"slicer {missed[0]} missed its known decision ({len(missed)} in all)")
        above = np.array([result[f"trial_{tag}"] for tag in tags]) > vdd / 2
        low, high = bisect(low, high, middle, above)

    try:
        offsets = settled(low, high)
    except ValueError as err:
        raise spice.SimError(f"slicer offset: {err}") from err
    return {side: offsets[k::len(SIDES)] for k, side in enumerate(SIDES)}, cpu


def offset_figures(corner):
    offsets, cpu = offset_search(corner)
    rows = ["name,seed," + ",".join(f"{side}_mv" for side in SIDES)]
    rows += [f"{name},{seed}," + ",".join(f"{offsets[side][k] * 1e3:.1f}" for side in SIDES)
             for k, (name, seed) in enumerate(OFFSET_SEEDS)]
    (Path(corner.workdir) / "slicer_offsets.csv").write_text("\n".join(rows) + "\n")
    figures = pair_figures(offsets)
    figures["slicer_offset_cpu_s"] = cpu
    return figures


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------
def measure(corner):
    """Slicer figures. A slicer that does not resolve, or decides wrongly,
    prints its read window as the resolve time (a lower bound), counts of
    the failed cycles and slicer_resolved = 0, and the figures that need a
    decision (aperture, sensitivity, offset) are not measured."""
    kitcells.write(corner.workdir, KIT)
    figures, cpu = {}, {}
    try:
        resolve, unresolved, wrong, cpu["resolve"] = resolve_ps(corner)
        figures["slicer_resolve_ps"] = resolve
        figures["slicer_unresolved_cycles"] = float(unresolved)
        figures["slicer_wrong_decisions"] = float(wrong)
        figures["slicer_resolved"] = float(unresolved == 0 and wrong == 0)
        if not figures["slicer_resolved"]:
            print(f"at {corner.name}: the slicer left {unresolved} cycles unresolved and decided {wrong} "
                  f"wrongly; slicer_resolve_ps is its read window of {READ_WINDOW * 1e12:.1f} ps, a lower "
                  f"bound, and its aperture, sensitivity and offset are not measured", file=sys.stderr)
            figures["slicer_resolve_cpu_s"] = cpu["resolve"]
            return figures
        figures["slicer_aperture_ps"], cpu["aperture"] = aperture_ps(corner)
        figures["slicer_sensitivity_mv"], cpu["sensitivity"] = sensitivity_mv(corner)
        offsets = offset_figures(corner)
    except ValueError as err:
        raise spice.SimError(f"slicer: {err}") from err
    cpu["offset"] = offsets.pop("slicer_offset_cpu_s")
    figures.update(offsets)
    for name, seconds in cpu.items():
        figures[f"slicer_{name}_cpu_s"] = seconds
    return figures


def pattern_check(name, workdir):
    """rx_slice pattern errors at one corner, run by make outside the blocks bench."""
    # ngspice runs in the folder of its deck, so the header path must be absolute
    corner = corners.local(name, Path(workdir).resolve(), cells=("strongarm", "sr_latch", "demux2"))
    kitcells.write(corner.workdir, KIT)
    try:
        errors, cpu = pattern_errors(corner)
    except ValueError as err:
        raise spice.SimError(f"rx_slice pattern: {err}") from err
    return {"rx_slice_pattern_errors": errors, "slicer_pattern_cpu_s": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.blocks.slicer")
    parser.add_argument("check", choices=("pattern",))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = args.workdir or f"build/run/slicer_pattern_{args.corner}"
    try:
        figures = pattern_check(args.corner, workdir)
    except (spice.SimError, RuntimeError, KeyError) as err:
        print(f"rx_slice pattern failed at {args.corner}: {err}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")

    # errors fail the target, so that a recorded run shows them
    return 1 if figures["rx_slice_pattern_errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
