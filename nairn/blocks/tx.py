# ----------------------------------------------------------------------------
# tx.py : driver impedance, pattern, edges and energy of lane_tx
# ----------------------------------------------------------------------------
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import corners, kitcells, prbs, spice, txsource
from ..measure import crossings, energy_per_bit, eye, sample, worst
from ..spice import SimError

CELLS = ("ser_mux2", "tx_predrv", "tx_drv")
LEVELS = ("ser_tree8", "lane_tx")

# Two words holding a settled rise and fall and five alternating edges, with
# four rising edges in 16 bits (activity 0.25). Swapped or stuck inputs are
# left to the PRBS7 check of the characterisation.
PATTERN = [int(b) for b in "0001111001010100"]

T0_PS = 100.0
STEP_PS = 1.0
LOAD = "150f*cap_scale+1p"
RAIL_MV = 50.0
HISTORY = 5


# ----------------------------------------------------------------------------
# Impedance
# ----------------------------------------------------------------------------
# Output resistance at mid-swing, where it is judged, and the parked pad.
# A short run from zero stands in for an operating point, which meets a
# singular matrix on the idle devices at some corners.
IMPEDANCE = """
vsup vdd 0 'vdd'
vhigh high 0 'vdd'
vlow low 0 0

* pull-up and pull-down, pad at vdd/2
xmu_pre high low pub_mu pd_mu vdd 0 tx_predrv
xmu_drv pub_mu pd_mu pad_mu vdd 0 tx_drv
vpad_mu pad_mu 0 'vdd/2'
xmd_pre low low pub_md pd_md vdd 0 tx_predrv
xmd_drv pub_md pd_md pad_md vdd 0 tx_drv
vpad_md pad_md 0 'vdd/2'

* park with the input high, pad 50 mV above vss
xpk_pre high high pub_k pd_k vdd 0 tx_predrv
xpk_drv pub_k pd_k pad_k vdd 0 tx_drv
vpad_k pad_k 0 {rail}

* ngspice gives a source's current as positive into its + node
.tran 1p {settle}p uic
.meas tran vsupply find v(vdd) at={settle}p
.meas tran i_park find i(vpad_k) at={settle}p
.meas tran i_mid_up find i(vpad_mu) at={settle}p
.meas tran i_mid_down find i(vpad_md) at={settle}p
"""
SETTLE_PS = 200


def resistance(name, volts, amps):
    """V/I of a driver leg, which must source or sink, never both."""
    if amps <= 0:
        raise SimError(f"{name}: current {amps:.3g} A flows the wrong way")
    return volts / amps


def _impedance(corner):
    rail = RAIL_MV * 1e-3
    result = spice.run(corner, "tx_impedance", IMPEDANCE.format(rail=rail, settle=SETTLE_PS))
    vdd = result["vsupply"]

    # a pull-up drives current into the forcing source, a pull-down draws it out
    return {
        "driver_pullup_mid_ohm": resistance("driver_pullup_mid_ohm", vdd / 2, result["i_mid_up"]),
        "driver_pulldown_mid_ohm": resistance("driver_pulldown_mid_ohm", vdd / 2, -result["i_mid_down"]),
        "tx_park_ohm": resistance("tx_park_ohm", rail, -result["i_park"]),
    }


# Pad swept up and back down, so the capacitive current of each half cancels
# in the mean and the figure is the static resistance.
SWEEP = """
vsup vdd 0 'vdd'
vhigh high 0 'vdd'
vlow low 0 0
xsu_pre high low pub_u pd_u vdd 0 tx_predrv
xsu_drv pub_u pd_u pad_u vdd 0 tx_drv
vpad_u pad_u 0 PWL(0 0 {settle}p 0 {top}p {{vdd}} {end}p 0)
xsd_pre low low pub_d pd_d vdd 0 tx_predrv
xsd_drv pub_d pd_d pad_d vdd 0 tx_drv
vpad_d pad_d 0 PWL(0 0 {settle}p 0 {top}p {{vdd}} {end}p 0)
.tran 1p {end}p uic
"""
SWEEP_PS = 2000
SWEEP_FRACTIONS = (0.05, 0.25, 0.5, 0.75, 0.95)


def sweep_resistance(t, pad, current, vdd, fractions, settle, top, pull):
    """Resistance at each pad fraction of vdd, averaged over the up and down ramps.

    pull is "up" (resistance to vdd) or "down" (to ground); current is the
    forcing source's, positive into its + node.
    """
    if pull not in ("up", "down"):
        raise ValueError(f"pull must be 'up' or 'down', not {pull!r}")
    rising = (t >= settle) & (t <= top)
    falling = t >= top
    if rising.sum() < 2 or falling.sum() < 2:
        raise SimError("the sweep does not cover its up and down ramps")
    out = []
    for fraction in fractions:
        level = fraction * vdd
        amps = []
        for part in (rising, falling):
            order = np.argsort(pad[part])
            amps.append(np.interp(level, pad[part][order], current[part][order]))
        mean = float(np.mean(amps))
        volts, amps = (vdd - level, mean) if pull == "up" else (level, -mean)
        out.append(resistance(f"pull-{pull} at {fraction:g} vdd", volts, amps))
    return out


def impedance_sweep(corner):
    """Pull-up and pull-down resistance across the pad swing."""
    settle, top, end = SETTLE_PS, SETTLE_PS + SWEEP_PS // 2, SETTLE_PS + SWEEP_PS
    body = SWEEP.format(settle=settle, top=top, end=end)
    result = spice.run(corner, "tx_sweep", body, "run\nwrdata tx_sweep.dat v(pad_u) i(vpad_u) v(pad_d) i(vpad_d)\n")
    wave = result.wave("tx_sweep")
    t = wave["time"] * 1e12
    figures = {}
    for pull, pad, current in (("up", "v(pad_u)", "i(vpad_u)"), ("down", "v(pad_d)", "i(vpad_d)")):
        values = sweep_resistance(t, wave[pad], wave[current], corner.vdd, SWEEP_FRACTIONS, settle, top, pull)
        for fraction, ohms in zip(SWEEP_FRACTIONS, values):
            figures[f"driver_pull{pull}_{round(100 * fraction)}pct_ohm"] = ohms
    return figures


# ----------------------------------------------------------------------------
# Pattern through lane_tx
# ----------------------------------------------------------------------------
def _bench(corner, bits, title="tx_pattern"):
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
    control = f"run\nwrdata {title}.dat v(pad_dq) v(pad_sp) v(pad_sn) v(xtx.ssp) i(vdq) i(vstb)\n"
    return spice.run(corner, title, body, control, levels=LEVELS)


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


def duty_error_ps(t_ps, v, level, after_ps):
    """Mean high time less mean low time of a square wave, in ps.

    Each high time runs from a rising crossing to the next falling one, and
    each low time from a falling crossing to the next rising one.
    """
    rises = crossings(t_ps, v, level, "rise")
    falls = crossings(t_ps, v, level, "fall")
    rises, falls = rises[rises > after_ps], falls[falls > after_ps]
    high = [falls[falls > r][0] - r for r in rises[:-1] if np.any(falls > r)]
    low = [rises[rises > f][0] - f for f in falls[:-1] if np.any(rises > f)]
    if len(high) < 3 or len(low) < 3:
        raise SimError(f"{len(high)} high and {len(low)} low phases; the wave is not toggling")
    return float(np.mean(high) - np.mean(low))


def measure(corner):
    try:
        return _measure(corner)
    except ValueError as err:
        raise SimError(f"tx: {err}") from err


def _function(t_ps, data, strobe_p, strobe_n, bits, latency, vdd):
    """Bit and strobe errors and the eye on the lumped load."""
    count = len(bits)
    sent = np.array(bits)
    centres = np.array([txsource.bit_centre_ps(k, T0_PS, latency) for k in range(count)])

    # bits, and the strobe high in even bits
    received = sample(t_ps, data, centres) > vdd / 2
    strobe = sample(t_ps, strobe_p - strobe_n, centres) > 0
    figures = {
        "errors": float(np.sum(received != (sent == 1))),
        "bits": float(count),
        "strobe_errors": float(np.sum(strobe != (np.arange(count) % 2 == 0))),
    }
    start = txsource.bit_start_ps(0, T0_PS, latency)
    opening = eye(t_ps * 1e-12, data, txsource.UI_PS * 1e-12, start * 1e-12, sent, vdd / 2)
    figures["eye_height_mv"] = opening.height * 1e3
    figures["eye_width_ui"] = opening.width
    return figures


def _pads(result, title):
    wave = result.wave(title)
    return wave, wave["time"] * 1e12, wave["v(pad_dq)"], wave["v(pad_sp)"], wave["v(pad_sn)"]


def _measure(corner):
    figures = _impedance(corner)

    result = _bench(corner, PATTERN)
    wave, t_ps, data, strobe_p, strobe_n = _pads(result, "tx_pattern")
    vdd = corner.vdd
    latency = _latency(t_ps, strobe_p, vdd)
    figures["tx_latency_ps"] = latency
    function = _function(t_ps, data, strobe_p, strobe_n, PATTERN, latency, vdd)
    figures["tx_pattern_errors"] = function["errors"]
    figures["tx_pattern_bits"] = function["bits"]
    figures["tx_strobe_errors"] = function["strobe_errors"]

    # settled edges on the lumped load
    figures["tx_rise_ps"], figures["tx_fall_ps"] = _settled_edges(t_ps, data, PATTERN, latency, vdd)

    # Data edges move with the history on the lumped load, so only an edge
    # after five alternating bits, like the strobe's, is compared
    count = len(PATTERN)
    alternating = [k for k in range(HISTORY, count)
                   if all(PATTERN[j] != PATTERN[j - 1] for j in range(k - HISTORY + 1, k + 1))]
    figures["tx_strobe_skew_ps"] = _skew(t_ps, data, strobe_p, strobe_n, vdd / 2, PATTERN, latency, alternating)

    # Duty on the strobe pad, which toggles every UI through the same pair,
    # and the part the pre-driver and driver add to that of the last mux
    start = txsource.bit_start_ps(0, T0_PS, latency)
    after = start + 2 * txsource.UI_PS
    figures["tx_duty_error_ps"] = duty_error_ps(t_ps, strobe_p, vdd / 2, after)
    figures["tx_driver_duty_ps"] = figures["tx_duty_error_ps"] - duty_error_ps(t_ps, wave["v(xtx.ssp)"], vdd / 2, after)

    # Energy over the pattern, data path per bit and strobe pair per UI. The
    # window opens half a UI early so the first pad edge is counted whole.
    first = (start - txsource.UI_PS / 2) * 1e-12
    last = first + count * txsource.UI_PS * 1e-12
    time = wave["time"]
    figures["tx_energy_dq_pj"] = 1e12 * energy_per_bit(time, wave["i(vdq)"], vdd, first, last, count)
    figures["tx_energy_strobe_pj"] = 1e12 * energy_per_bit(time, wave["i(vstb)"], vdd, first, last, count)
    return figures


# ----------------------------------------------------------------------------
# Characterisation, run by make and kept out of the blocks bench
# ----------------------------------------------------------------------------
PRBS_BITS = 128


def pattern_check(corner):
    """A whole PRBS7 through the serializer, pre-driver and driver."""
    bits = [int(b) for b in prbs.prbs7(PRBS_BITS)]
    result = _bench(corner, bits, "tx_prbs")
    _, t_ps, data, strobe_p, strobe_n = _pads(result, "tx_prbs")
    latency = _latency(t_ps, strobe_p, corner.vdd)
    figures = {f"tx_prbs_{key}": value for key, value in
               _function(t_ps, data, strobe_p, strobe_n, bits, latency, corner.vdd).items()}
    figures["tx_prbs_cpu_s"] = result.cpu_s
    return figures


def characterise(name, workdir):
    corner = corners.local(name, Path(workdir).resolve() / name, cells=CELLS)
    try:
        figures = impedance_sweep(corner)
        figures.update(pattern_check(corner))
    except ValueError as err:
        raise SimError(f"tx at {name}: {err}") from err
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.blocks.tx")
    parser.add_argument("--corners", nargs="+", default=list(corners.CORNERS))
    parser.add_argument("--workdir", default="build/run/tx_char")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    failed = False
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(characterise, name, args.workdir) for name in args.corners]
        for name, future in zip(args.corners, futures):
            try:
                figures = future.result()
            except (SimError, RuntimeError) as err:
                print(f"tx failed at {name}: {err}", file=sys.stderr)
                failed = True
                continue
            for key, value in figures.items():
                print(f"{name}.{key} = {value:.6g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
