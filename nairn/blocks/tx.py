# ----------------------------------------------------------------------------
# tx.py : driver impedance, serializer pattern and edges of lane_tx
# ----------------------------------------------------------------------------
import numpy as np

from .. import kitcells, spice, txsource
from ..measure import crossings, energy_per_bit, eye, sample, worst
from ..spice import SimError

CELLS = ("ser_mux2", "tx_predrv", "tx_drv")
LEVELS = ("ser_tree8", "lane_tx")

# Three words whose columns are the eight 3-bit codes, so a swapped or stuck
# data input shows as errors. Six rising edges in 24 bits is activity 0.25.
PATTERN = [int(b) for b in "101110000110101000011110"]

T0_PS = 100.0
STEP_PS = 1.0
LOAD = "150f*cap_scale+1p"
RAIL_MV = 50.0
HISTORY = 5

# Output resistance, V/I with the pad forced near the rail or at mid-swing.
# A short run from zero stands in for an operating point, which meets a
# singular matrix on the idle devices at some corners.
IMPEDANCE = """
vsup vdd 0 'vdd'
vhigh high 0 'vdd'
vlow low 0 0

* pull-up, 50 mV below vdd
xpu_pre high low pub_u pd_u vdd 0 tx_predrv
xpu_drv pub_u pd_u pad_u vdd 0 tx_drv
vpad_u pad_u 0 'vdd-{rail}'

* pull-down, 50 mV above vss
xpd_pre low low pub_d pd_d vdd 0 tx_predrv
xpd_drv pub_d pd_d pad_d vdd 0 tx_drv
vpad_d pad_d 0 {rail}

* park with the input high
xpk_pre high high pub_k pd_k vdd 0 tx_predrv
xpk_drv pub_k pd_k pad_k vdd 0 tx_drv
vpad_k pad_k 0 {rail}

* mid-swing
xmu_pre high low pub_mu pd_mu vdd 0 tx_predrv
xmu_drv pub_mu pd_mu pad_mu vdd 0 tx_drv
vpad_mu pad_mu 0 'vdd/2'
xmd_pre low low pub_md pd_md vdd 0 tx_predrv
xmd_drv pub_md pd_md pad_md vdd 0 tx_drv
vpad_md pad_md 0 'vdd/2'

* ngspice gives a source's current as positive into its + node
.tran 1p {settle}p uic
.meas tran vsupply find v(vdd) at={settle}p
.meas tran i_up find i(vpad_u) at={settle}p
.meas tran i_down find i(vpad_d) at={settle}p
.meas tran i_park find i(vpad_k) at={settle}p
.meas tran i_mid_up find i(vpad_mu) at={settle}p
.meas tran i_mid_down find i(vpad_md) at={settle}p
"""
SETTLE_PS = 200


def _impedance(corner):
    rail = RAIL_MV * 1e-3
    result = spice.run(corner, "tx_impedance", IMPEDANCE.format(rail=rail, settle=SETTLE_PS))
    vdd = result["vsupply"]

    # a pull-up drives current into the forcing source, a pull-down draws it out
    currents = {
        "driver_pullup_ohm": (rail, result["i_up"]),
        "driver_pulldown_ohm": (rail, -result["i_down"]),
        "tx_park_ohm": (rail, -result["i_park"]),
        "driver_pullup_mid_ohm": (vdd / 2, result["i_mid_up"]),
        "driver_pulldown_mid_ohm": (vdd / 2, -result["i_mid_down"]),
    }
    figures = {}
    for name, (volts, amps) in currents.items():
        if amps <= 0:
            raise SimError(f"{name}: current {amps:.3g} A flows the wrong way")
        figures[name] = volts / amps
    return figures


def _bench(corner, bits):
    clocks, cells = txsource.clocks(T0_PS)
    data, more = txsource.parallel_data(bits, T0_PS)
    kit = kitcells.write(corner.workdir, sorted(set(cells + more)))
    stop = txsource.bit_start_ps(len(bits) + 2, T0_PS) + 60
    # The run starts from zero without an operating point, which fails at
    # ss_cold with the drivers at a rail, and Gear integration avoids the
    # trapezoidal ringing that multiplies the iterations there.
    body = f"""
.option method=gear
.include "{kit}"
vbench vdd 0 'vdd'
vdq vdd_dq 0 'vdd'
vstb vdd_stb 0 'vdd'
vpark park 0 0
{clocks}
{data}
xtx d0 d1 d2 d3 d4 d5 d6 d7 clk1p5 clk1p5b clk3 clk3b clk6 clk6b park
+ pad_dq pad_sp pad_sn vdd_dq vdd_stb 0 lane_tx

* pad, line and far-end pad
cdq pad_dq 0 '{LOAD}'
csp pad_sp 0 '{LOAD}'
csn pad_sn 0 '{LOAD}'
.tran {STEP_PS:g}p {stop:.0f}p uic
"""
    control = "run\nwrdata tx_wave.dat v(pad_dq) v(pad_sp) v(pad_sn) i(vdq) i(vstb)\n"
    return spice.run(corner, "tx_pattern", body, control, levels=LEVELS)


def _latency(t_ps, strobe_p, vdd):
    """6 GHz source edge to the strobe P output, unwrapped around the tt figure."""
    period = 2 * txsource.UI_PS
    rises = crossings(t_ps, strobe_p, vdd / 2, "rise")
    late = rises[rises > T0_PS + 4 * period]
    if late.size < 4:
        raise SimError(f"strobe P rose {rises.size} times; the transmitter is not toggling")
    phase = np.mod(late - T0_PS - txsource.LATENCY_PS + period / 2, period) - period / 2
    if np.ptp(phase) > 5.0:
        raise SimError(f"strobe P edges wander by {np.ptp(phase):.1f} ps")
    return txsource.LATENCY_PS + float(np.median(phase))


def _settled_edges(t_ps, data, bits, latency, vdd):
    """20-80 % times of edges that leave a run of three bits or more.

    A single-UI bit on the lumped load at ss never reaches 80 %, so
    shorter runs would pair crossings of different edges.
    """
    rise, fall = [], []
    for k in range(3, len(bits)):
        if not (bits[k - 3] == bits[k - 2] == bits[k - 1] != bits[k]):
            continue
        start = txsource.bit_start_ps(k, T0_PS, latency)
        window = (t_ps > start - txsource.UI_PS) & (t_ps < start + 2 * txsource.UI_PS)
        direction = "rise" if bits[k] else "fall"
        low = crossings(t_ps[window], data[window], 0.2 * vdd, direction)
        high = crossings(t_ps[window], data[window], 0.8 * vdd, direction)
        if low.size != 1 or high.size != 1:
            raise SimError(f"bit {k}: edge does not pass 20 % and 80 % once")
        if bits[k]:
            rise.append(high[0] - low[0])
        else:
            fall.append(low[0] - high[0])
    if not rise or not fall:
        raise SimError("pattern lacks a settled rising or falling edge")
    if min(rise + fall) <= 0:
        raise SimError("an edge passes its levels in the wrong order")
    return float(np.mean(rise)), float(np.mean(fall))


def _skew(t_ps, data, strobe_p, strobe_n, level, bits, latency, edges):
    """Data crossing minus the strobe leg crossing in the same direction.

    Strobe P rises at the start of even bits and N at the start of odd
    ones, so that leg shares the clock phase and driver leg of the data edge.
    """
    times = crossings(t_ps, data, level)
    if times.size == 0:
        raise SimError("no data crossing")
    skews = []
    for k in edges:
        rising = bits[k] == 1
        leg = strobe_p if rising == (k % 2 == 0) else strobe_n
        marks = crossings(t_ps, leg, level, "rise" if rising else "fall")
        start = txsource.bit_start_ps(k, T0_PS, latency)
        near = times[np.abs(times - start) < txsource.UI_PS / 2]
        mark = marks[np.abs(marks - start) < txsource.UI_PS / 2]
        if near.size != 1 or mark.size != 1:
            raise SimError(f"bit {k}: {near.size} data and {mark.size} strobe crossings near its start")
        skews.append(near[0] - mark[0])
    if not skews:
        raise SimError("no data edge to compare with the strobe")
    return worst(skews, "absmax")


def measure(corner):
    try:
        return _measure(corner)
    except ValueError as err:
        raise SimError(f"tx: {err}") from err


def _measure(corner):
    figures = _impedance(corner)

    result = _bench(corner, PATTERN)
    wave = result.wave("tx_wave")
    t_ps = wave["time"] * 1e12
    vdd = corner.vdd
    data, strobe_p, strobe_n = wave["v(pad_dq)"], wave["v(pad_sp)"], wave["v(pad_sn)"]

    latency = _latency(t_ps, strobe_p, vdd)
    bits = np.array(PATTERN)
    count = len(PATTERN)
    centres = np.array([txsource.bit_centre_ps(k, T0_PS, latency) for k in range(count)])

    # bits, and the strobe high in even bits
    received = sample(t_ps, data, centres) > vdd / 2
    figures["tx_pattern_errors"] = float(np.sum(received != (bits == 1)))
    figures["tx_pattern_bits"] = float(count)
    strobe = sample(t_ps, strobe_p - strobe_n, centres) > 0
    figures["tx_strobe_errors"] = float(np.sum(strobe != (np.arange(count) % 2 == 0)))
    figures["tx_latency_ps"] = latency

    # eye and settled edges on the lumped load
    start = txsource.bit_start_ps(0, T0_PS, latency)
    opening = eye(t_ps * 1e-12, data, txsource.UI_PS * 1e-12, start * 1e-12, bits, vdd / 2)
    figures["tx_eye_height_mv"] = opening.height * 1e3
    figures["tx_eye_width_ui"] = opening.width
    figures["tx_rise_ps"], figures["tx_fall_ps"] = _settled_edges(t_ps, data, PATTERN, latency, vdd)

    # Data edges move with the history on the lumped load, so only an edge
    # after five alternating bits, like the strobe's, is compared
    alternating = [k for k in range(HISTORY, count)
                   if all(PATTERN[j] != PATTERN[j - 1] for j in range(k - HISTORY + 1, k + 1))]
    figures["tx_strobe_skew_ps"] = _skew(t_ps, data, strobe_p, strobe_n, vdd / 2, PATTERN, latency, alternating)

    # Energy over the pattern, data path per bit and strobe pair per UI. The
    # window opens half a UI early so the first pad edge is counted whole.
    first = (start - txsource.UI_PS / 2) * 1e-12
    last = first + count * txsource.UI_PS * 1e-12
    time = wave["time"]
    figures["tx_energy_dq_pj"] = 1e12 * energy_per_bit(time, wave["i(vdq)"], vdd, first, last, count)
    figures["tx_energy_strobe_pj"] = 1e12 * energy_per_bit(time, wave["i(vstb)"], vdd, first, last, count)
    return figures
