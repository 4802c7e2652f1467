# ----------------------------------------------------------------------------
# txsource.py : bench clocks, data and neighbour sources for lane_tx
# ----------------------------------------------------------------------------
# Every source is a PULSE or PWL with 15 ps edges behind 50 ohm, buffered by
# a kit inverter and drawn inverted to suit it. Times are in ps. t0_ps is the
# middle of a source edge that makes clk6 rise, and every other source is
# phased from it.
UI_PS = 1e12 / 12e9
WORD_PS = 8 * UI_PS
PERIOD_PS = {"clk1p5": 8 * UI_PS, "clk3": 4 * UI_PS, "clk6": 2 * UI_PS}
EDGE_PS = 15.0
SOURCE_OHM = 50.0
CHAIN = ("INVx2_ASAP7_75t_R",)
INVERTS = len(CHAIN) % 2 == 1
CELLS = sorted(set(CHAIN))

# tt delays that centre the phase plan
SELECT_PS = 8.0         # mux clock pin to q
BUFFER_PS = 6.0         # extra clock delay ahead of the data pins
LATENCY_PS = 72.7       # 6 GHz source edge to the driver output, 1.15 pF load
NEIGHBOUR_PS = 62.3     # neighbour source edge to its driver output, same load

# bit 0 starts at the driver output 6 UI plus the latency after t0_ps
LAUNCH_UI = 6


def _chain(name, source, out, vdd, vss):
    """Source behind 50 ohm, then the kit inverters into node out."""
    lines = [f"V{name} {name}_src {vss} {source}", f"R{name} {name}_src {name}_0 {SOURCE_OHM:g}"]
    for stage, cell in enumerate(CHAIN):
        node = out if stage == len(CHAIN) - 1 else f"{name}_{stage + 1}"
        lines.append(f"X{name}_{stage} {vss} {vdd} {name}_{stage} {node} {cell}")
    return "\n".join(lines)


def _pulse(rise_ps, period_ps, invert):
    """Square wave of 50 % duty whose rising edge is centred at rise_ps.

    A PULSE holds its first level until its first edge, so the wave starts
    on whichever edge comes first. Otherwise a clock would miss its first
    high phase and the tree would start from the state of the operating point.
    """
    rise = (rise_ps - EDGE_PS / 2) % period_ps
    fall = (rise + period_ps / 2) % period_ps
    high_first = fall < rise
    delay = fall if high_first else rise
    start, end = ("{vdd}", "0") if high_first != invert else ("0", "{vdd}")
    width = period_ps / 2 - EDGE_PS
    return (f"PULSE({start} {end} {delay:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p "
            f"{width:.3f}p {period_ps:.3f}p)")


def _pwl(levels, starts_ps, initial):
    """PWL that moves to levels[k] at starts_ps[k], edges centred there.

    The levels are those wanted after the kit inverters.
    """
    if INVERTS:
        levels, initial = [1 - v for v in levels], 1 - initial
    points = [(0.0, initial)]
    level = initial
    for start, value in zip(starts_ps, levels):
        if value == level:
            continue
        points += [(start - EDGE_PS / 2, level), (start + EDGE_PS / 2, value)]
        level = value
    if points[1:] and points[1][0] <= 0:
        raise ValueError("first edge falls before time zero; raise t0_ps")
    volts = {0: "0", 1: "{vdd}"}
    return "PWL(" + " ".join(f"{t:.3f}p {volts[v]}" for t, v in points) + ")"


def clock_edges(t0_ps, select_ps=SELECT_PS):
    """Rising-edge times of the three clock sources, in ps."""
    return {
        "clk6": t0_ps,
        "clk3": t0_ps + 1.5 * UI_PS - select_ps,
        "clk1p5": t0_ps + 4.5 * UI_PS - 2 * select_ps,
    }


def clocks(t0_ps, vdd="vdd", vss="0", prefix="", select_ps=SELECT_PS):
    """The 1.5, 3 and 6 GHz clocks and their complements.

    Returns (SPICE text, kit cells). Nodes are prefix + clk1p5, clk1p5b, clk3,
    clk3b, clk6 and clk6b. Each rank's outputs change in the middle of the
    next rank's clock-low phase, a quarter of its period from either edge.
    """
    if t0_ps < EDGE_PS:
        raise ValueError(f"t0_ps {t0_ps} leaves no room for the first edge")
    lines = ["* bench clocks"]
    for name, rise in clock_edges(t0_ps, select_ps).items():
        period = PERIOD_PS[name]
        lines.append(_chain(f"{prefix}{name}", _pulse(rise, period, INVERTS), f"{prefix}{name}", vdd, vss))
        lines.append(_chain(f"{prefix}{name}b", _pulse(rise, period, not INVERTS), f"{prefix}{name}b", vdd, vss))
    return "\n".join(lines) + "\n", list(CELLS)


def word_start_ps(t0_ps, word, select_ps=SELECT_PS):
    """Instant at which parallel word `word` is applied at the sources."""
    return t0_ps + 2.5 * UI_PS - 2 * select_ps + BUFFER_PS + word * WORD_PS


def parallel_data(bits, t0_ps, prefix="d", vdd="vdd", vss="0", select_ps=SELECT_PS):
    """Eight 1.5 Gb/s sources that serialize to `bits` in order.

    Bit k of the stream is d(k mod 8) of word k // 8. Every input sits at 0
    before word 0. Returns (SPICE text, kit cells); nodes prefix0..prefix7.
    """
    bits = [int(b) for b in bits]
    if not bits or len(bits) % 8:
        raise ValueError(f"{len(bits)} bits is not a whole number of 8-bit words")
    if any(b not in (0, 1) for b in bits):
        raise ValueError("bits must be 0 or 1")
    words = len(bits) // 8
    starts = [word_start_ps(t0_ps, w, select_ps) for w in range(words)]
    lines = ["* bench parallel data"]
    for pin in range(8):
        levels = [bits[8 * w + pin] for w in range(words)]
        lines.append(_chain(f"{prefix}{pin}", _pwl(levels, starts, 0), f"{prefix}{pin}", vdd, vss))
    return "\n".join(lines) + "\n", list(CELLS)


def bit_start_ps(k, t0_ps, latency_ps=LATENCY_PS):
    """Instant at which serial bit k begins at the driver output."""
    return t0_ps + LAUNCH_UI * UI_PS + latency_ps + k * UI_PS


def bit_centre_ps(k, t0_ps, latency_ps=LATENCY_PS):
    """Instant at which serial bit k is centred at the driver output.

    latency_ps is the corner's figure tx_latency_ps; the default is tt.
    """
    return bit_start_ps(k, t0_ps, latency_ps) + UI_PS / 2


def neighbour(bits, node, t0_ps, vdd="vdd", vss="0", prefix="nb"):
    """A 12 Gb/s PWL source, kit inverters, tx_predrv and tx_drv into node.

    Bit k begins at the driver output near t0_ps + k UI at tt. The line
    sits at 0 before bit 0. Returns (SPICE text, kit cells).
    """
    bits = [int(b) for b in bits]
    if not bits or any(b not in (0, 1) for b in bits):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    start = t0_ps - NEIGHBOUR_PS
    starts = [start + k * UI_PS for k in range(len(bits))]
    lines = [f"* neighbour {node}",
             _chain(prefix, _pwl(bits, starts, 0), f"{prefix}_in", vdd, vss),
             f"X{prefix}pre {prefix}_in {vss} {prefix}_pub {prefix}_pd {vdd} {vss} tx_predrv",
             f"X{prefix}drv {prefix}_pub {prefix}_pd {node} {vdd} {vss} tx_drv"]
    return "\n".join(lines) + "\n", list(CELLS)
