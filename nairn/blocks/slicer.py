# ----------------------------------------------------------------------------
# slicer.py : StrongARM resolve time, aperture, sensitivity and rx_slice
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from .. import kitcells, spice
from ..measure import crossings, sample

UI = 1 / 12e9
PERIOD = 2 * UI
EDGE = 15e-12
SUPPLY_RAMP = 30e-12
KIT = ("INVx2_ASAP7_75t_R",)

# slicer bench
FIRST_EDGE = 150e-12
INPUT_RAMP = 10e-12
RESOLVE_V = 15e-3
PRIOR_V = 100e-3
LOSER_LEVEL = 0.1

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

# offset: delvtrand on every slicer device, one copy per seed
OFFSET_SEEDS = 30
SIGMA_2FIN = 20e-3
OFFSET_SPAN = 60e-3
OFFSET_STEPS = 8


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


def slicer_run(corner, title, levels, cycles, demux=True):
    """One StrongARM with its latch and demux, clocked for the given cycles.

    The bisection runs leave the demux out. It sits behind the latch, whose
    slicer-side gate load does not depend on what follows, and it would treble
    the run time.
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
{"Xdemux q vss q0 q1 vdd vss demux2" if demux else ""}

.tran 1p {stop * 1e12:.1f}p 0 1p uic
"""
    control = f"run\nwrdata {title}.dat v(clk) v(outp) v(outn) v(q)"
    result = spice.run(corner, title, body, control)
    return result, result.wave(title)


def decisions(corner, wave, cycles):
    """Per cycle: clock crossing, latch output, and the time the loser fell."""
    t, vdd = wave["time"], corner.vdd
    rises = crossings(t, wave["v(clk)"], vdd / 2, "rise")
    if rises.size != cycles:
        raise spice.SimError(f"expected {cycles} clock edges, found {rises.size}")
    out = []
    for k, edge in enumerate(rises):
        end = edge + 0.45 * PERIOD
        q = sample(t, wave["v(q)"], end) > vdd / 2
        loser = wave["v(outn)"] if q else wave["v(outp)"]
        falls = crossings(t, loser, LOSER_LEVEL * vdd, "fall")
        falls = falls[(falls > edge) & (falls < end)]
        out.append((edge, q, falls[0] - edge if falls.size else None))
    return out


def resolve_ps(corner):
    """Clock crossing to the losing output at 10 % of vdd, worse of +-15 mV."""
    values = (-PRIOR_V, RESOLVE_V, PRIOR_V, -RESOLVE_V)
    levels = [(0.0, 0.0, values[0])]
    levels += [(edge_time(k) - PERIOD / 4, INPUT_RAMP, v) for k, v in enumerate(values) if k]
    result, wave = slicer_run(corner, "slicer_resolve", levels, len(values))

    times = []
    for k, (edge, q, delay) in enumerate(decisions(corner, wave, len(values))):
        if q != (values[k] > 0):
            raise spice.SimError(f"slicer decided wrongly on {values[k] * 1e3:+.0f} mV")
        if delay is None:
            raise spice.SimError(f"slicer did not resolve {values[k] * 1e3:+.0f} mV")
        if abs(values[k]) == RESOLVE_V:
            times.append(delay)
    return max(times) * 1e12, result.cpu_s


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
        result, wave = slicer_run(corner, "slicer_aperture", levels, 3, demux=False)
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
        result, wave = slicer_run(corner, "slicer_sensitivity", levels, len(values), demux=False)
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


def mismatched(text, name, rng):
    """Copy of a subcircuit with a threshold draw on every device."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = name
            line = " ".join(fields)
        elif fields and fields[0][0] in "Nn":
            fins = re.search(r"nfin=(\d+)", line)
            if not fins:
                raise spice.SimError(f"no nfin on {fields[0]}")
            sigma = SIGMA_2FIN * np.sqrt(2 / int(fins.group(1)))
            line += f" delvtrand={rng.normal(0, sigma):.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def offset_mv(corner, seeds=OFFSET_SEEDS):
    """Input offset of the slicer on each seed, by a bisection run on all seeds at once.

    Each copy has its own clock buffer and input sources, so that the copies
    do not load one another. The seed comes from the corner.
    """
    text = subckt_text(corner.netlist, "strongarm")
    if text is None:
        raise spice.SimError(f"no strongarm in {corner.netlist}")
    rng = np.random.default_rng(corner.seed)
    copies = "".join(mismatched(text, f"strongarm_seed{k}", rng) for k in range(seeds))
    (Path(corner.workdir) / "strongarm_seeds.spice").write_text(copies)

    vdd = corner.vdd
    start = edge_time(0) - 2 * CLOCK_BUFFER - EDGE / 2
    read = edge_time(0) + 0.45 * PERIOD
    low, high = np.full(seeds, -OFFSET_SPAN), np.full(seeds, OFFSET_SPAN)
    cpu = 0.0
    for _ in range(OFFSET_STEPS):
        middle = (low + high) / 2
        body = f"""
.include "kitcells.spice"
.include "strongarm_seeds.spice"
Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})
Vss vss 0 0
Vck ck_src 0 PULSE(0 {vdd} {start * 1e12:.3f}p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p {(PERIOD / 2 - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.3f}p)
Rck ck_src ck_in 50
"""
        for k, v in enumerate(middle):
            body += (f"Xa{k} vss vdd ck_in ck_mid{k} INVx2_ASAP7_75t_R\n"
                     f"Xb{k} vss vdd ck_mid{k} clk{k} INVx2_ASAP7_75t_R\n"
                     f"Vp{k} p_src{k} 0 {vdd / 2 + v / 2:.7f}\nRp{k} p_src{k} inp{k} 50\n"
                     f"Vn{k} n_src{k} 0 {vdd / 2 - v / 2:.7f}\nRn{k} n_src{k} inn{k} 50\n"
                     f"Xsa{k} inp{k} inn{k} clk{k} outp{k} outn{k} vdd vss strongarm_seed{k}\n"
                     f"Xl{k} outn{k} outp{k} q{k} qb{k} vdd vss sr_latch\n")
        body += f".tran 1p {(read + 5e-12) * 1e12:.1f}p 0 1p uic\n"
        control = "run\n" + "\n".join(f"meas tran d{k} find v(q{k}) at={read * 1e12:.1f}p" for k in range(seeds))
        result = spice.run(corner, "slicer_offset", body, control)
        cpu += result.cpu_s
        high_side = np.array([result[f"d{k}"] > vdd / 2 for k in range(seeds)])
        high = np.where(high_side, middle, high)
        low = np.where(high_side, low, middle)
    offsets = (low + high) / 2
    resolution = 2 * OFFSET_SPAN / 2 ** OFFSET_STEPS
    if np.any(np.abs(offsets) > OFFSET_SPAN - resolution):
        raise spice.SimError(f"a seed has an offset beyond +-{OFFSET_SPAN * 1e3:.0f} mV")
    return offsets * 1e3, cpu


def offset_figures(corner, seeds=OFFSET_SEEDS):
    offsets, cpu = offset_mv(corner, seeds)
    return {
        "slicer_offset_mean_mv": float(np.mean(offsets)),
        "slicer_offset_sigma_mv": float(np.std(offsets, ddof=1)),
        "slicer_offset_worst_mv": float(np.max(np.abs(offsets))),
        "slicer_offset_cpu_s": cpu,
    }


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------
def measure(corner):
    kitcells.write(corner.workdir, KIT)
    figures, cpu = {}, {}
    try:
        figures["slicer_resolve_ps"], cpu["resolve"] = resolve_ps(corner)
        figures["slicer_aperture_ps"], cpu["aperture"] = aperture_ps(corner)
        figures["slicer_sensitivity_mv"], cpu["sensitivity"] = sensitivity_mv(corner)
        figures["rx_slice_pattern_errors"], cpu["pattern"] = pattern_errors(corner)
    except ValueError as err:
        raise spice.SimError(f"slicer: {err}") from err
    for name, seconds in cpu.items():
        figures[f"slicer_{name}_cpu_s"] = seconds
    return figures
