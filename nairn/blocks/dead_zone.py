# ----------------------------------------------------------------------------
# dead_zone.py : detector dead zone on the lane's pad waveform
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from .. import corners, kitcells, prbs, spice, txsource
from ..lane import NEIGHBOUR_SEEDS, pad_eye, pads_and_channel
from ..measure import crossings, sample
from . import phase_det

UI = 1 / 12e9
UI_PS = UI * 1e12
PERIOD_BITS = 127

# transmitter run: PRBS7 words, and the bit at which one period is cut out
WORDS = 20
FIRST_BIT = 16
T0_PS = 100.0
SUPPLY_RAMP_PS = 50.0
TX_LEVELS = ("ser_tree8", "channel3")
RESAMPLE = 2e-12

# detector run
SOURCE_OHM = 45.0
STEPS = np.arange(-16e-12, 16.1e-12, 2e-12)
LEAD_UI = 6
GUARD_UI = 3
VOTES = 16
THRESHOLD = 12

# VREF DAC: 4.8 kohm, 64 x 100 ohm and 4.8 kohm from vss to vdd
VREF_FIRST = 0.3
VREF_STEP = 1 / 160
VREF_CODES = 64
VREF_OHM = 4000.0


# ----------------------------------------------------------------------------
# Vote and dead zone
# ----------------------------------------------------------------------------
def vote_probability(p_up, votes=VOTES, threshold=THRESHOLD):
    """Probability that at least threshold of votes decisions are UP."""
    p_up = np.asarray(p_up, dtype=float)
    if not np.all(np.isfinite(p_up)) or np.any((p_up < 0) | (p_up > 1)):
        raise ValueError("UP probabilities must lie in 0 to 1")
    if not 0 < threshold <= votes:
        raise ValueError(f"threshold {threshold} of {votes} votes is not possible")
    return sum(math.comb(votes, k) * p_up ** k * (1 - p_up) ** (votes - k)
               for k in range(threshold, votes + 1))


def dead_zone(phases, p_up, votes=VOTES, threshold=THRESHOLD, grid=0.01e-12):
    """Half width of the phase span in which neither an UP vote nor a DOWN
    vote fires with probability above one half, and its middle.

    P(UP) is interpolated linearly between the phases, which must rise
    strictly, and must fall from early to late strobe phases. The span must
    lie inside the phases given, so both votes must fire at its ends.
    """
    phases = np.asarray(phases, dtype=float)
    p_up = np.asarray(p_up, dtype=float)
    if phases.ndim != 1 or phases.size < 3 or p_up.shape != phases.shape:
        raise ValueError("dead zone needs matching phases and probabilities, three or more")
    if not np.all(np.isfinite(phases)) or np.any(np.diff(phases) <= 0):
        raise ValueError("phases must rise strictly")
    if p_up[0] < p_up[-1]:
        raise ValueError("P(UP) rises with strobe phase; the strobe or the decision is inverted")
    fine = np.arange(phases[0], phases[-1] + grid / 2, grid)
    p_fine = np.interp(fine, phases, p_up)
    up = vote_probability(p_fine, votes, threshold) > 0.5
    down = vote_probability(1 - p_fine, votes, threshold) > 0.5
    quiet = ~up & ~down
    if not up[0] or not down[-1]:
        raise ValueError("the phases do not reach a firing UP vote early and DOWN vote late")
    if not np.any(quiet):
        return 0.0, float(np.interp(0.5, p_up[::-1], phases[::-1]))
    inside = np.flatnonzero(quiet)
    start, end = fine[inside[0]], fine[inside[-1]]
    return (end - start + grid) / 2, (start + end) / 2


# ----------------------------------------------------------------------------
# Pad waveform
# ----------------------------------------------------------------------------
def crossing_spread(times, ui=UI):
    """Spread of crossing instants folded into one UI about their circular
    mean: (spread, mean phase in [0, ui))."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)):
        raise ValueError("crossing spread needs two or more finite crossing times")
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / ui)))
    if abs(np.mean(np.exp(2j * np.pi * times / ui))) < 0.5:
        raise ValueError("crossings are spread over most of a UI")
    centre = (angle / (2 * np.pi)) % 1.0 * ui
    folded = (times - centre + ui / 2) % ui - ui / 2
    return float(folded.max() - folded.min()), centre


def transmitter_deck(words=WORDS):
    """Data transmitter, both neighbours, pads and channel3, as the lane."""
    bits = prbs.prbs7(8 * words)
    left = prbs.prbs7(8 * words + 8, seed=NEIGHBOUR_SEEDS[0])[8:]
    right = prbs.prbs7(8 * words + 16, seed=NEIGHBOUR_SEEDS[1])[16:]
    clocks, cells_a = txsource.clocks(T0_PS, vdd="vdd_b")
    data, cells_b = txsource.parallel_data(bits, T0_PS, prefix="d", vdd="vdd_b")
    first_bit = txsource.bit_start_ps(0, T0_PS)
    nb_left, _ = txsource.neighbour(left, "tx_nl", first_bit, vdd="vdd_b", prefix="nbl")
    nb_right, _ = txsource.neighbour(right, "tx_nr", first_bit, vdd="vdd_b", prefix="nbr")
    stop_ps = txsource.bit_start_ps(8 * words, T0_PS) + 4 * UI_PS
    body = f"""
* supplies ramp from zero, since the serializer latches have no unique operating point
vdq   vdd_dq   0 PWL(0 0 {SUPPLY_RAMP_PS:.0f}p {{vdd}})
vb    vdd_b    0 PWL(0 0 {SUPPLY_RAMP_PS:.0f}p {{vdd}})

{clocks}
{data}
* data transmitter, the data half of lane_tx
vpark park 0 0
xtree d0 d1 d2 d3 d4 d5 d6 d7 clk1p5 clk1p5b clk3 clk3b clk6 clk6b sdq vdd_dq 0 ser_tree8
xpdq  sdq park pub_dq pd_dq vdd_dq 0 tx_predrv
xddq  pub_dq pd_dq tx_dq vdd_dq 0 tx_drv
{nb_left}
{nb_right}
* pads and channel
{pads_and_channel(strobe=False)}

* gear, as the lane deck
.option method=gear
.tran 1p {stop_ps:.0f}p 0 1p uic
"""
    cells = sorted(set(cells_a + cells_b))
    return body, cells, bits


def record(corner):
    """One PRBS7 period of the receive pad, from bit FIRST_BIT on, on a
    uniform grid: (time from the period start, volts, first bit start)."""
    body, cells, bits = transmitter_deck()
    kit = kitcells.write(corner.workdir, cells)
    body = f'.include "{kit}"\n' + body
    result = spice.run(corner, "dz_transmitter", body, "run\nwrdata dz_transmitter.dat v(rx_dq)",
                       levels=TX_LEVELS)
    wave = result.wave("dz_transmitter")
    return wave, bits, result.cpu_s


def vref_level(wave, bits, vdd):
    """Trained VREF: the DAC level nearest the middle of the eye's vertical
    opening at its centre, with the eye framed at half the supply."""
    first = txsource.bit_start_ps(0, T0_PS) * 1e-12
    start, eye = pad_eye(wave, bits, vdd / 2, first)
    if eye.height <= 0:
        raise spice.SimError(f"the pad eye is closed ({eye.height * 1e3:.0f} mV)")
    middle = eye.centre if np.isfinite(eye.centre) else eye.best_phase
    index = int(np.argmin(np.abs(eye.phase - middle)))
    level = (eye.one_low[index] + eye.zero_high[index]) / 2
    code = int(np.clip(round((level / vdd - VREF_FIRST) / VREF_STEP), 0, VREF_CODES - 1))
    return (VREF_FIRST + code * VREF_STEP) * vdd, code, eye


def period(wave, vref):
    """One whole PRBS7 period of the pad on a uniform grid. It starts half a
    UI after a crossing, where the pad is far from VREF, so the wrap is clean."""
    t, v = wave["time"], wave["v(rx_dq)"]
    after = crossings(t, v, vref)
    after = after[after > txsource.bit_start_ps(FIRST_BIT, T0_PS) * 1e-12]
    if after.size == 0:
        raise spice.SimError("the pad never crosses VREF after the settling bits")
    first = after[0] + UI / 2
    length = PERIOD_BITS * UI
    if first + length > t[-1]:
        raise spice.SimError("the transmitter run is shorter than one PRBS7 period")
    # a whole number of steps spans exactly one period, since the detector
    # deck repeats the points: a period 0.67 ps long on a 2 ps grid moved
    # the data 11 ps against the strobe over a 17-step scan
    count = int(round(length / RESAMPLE))
    grid = first + np.arange(count + 1) * (length / count)
    volts = np.interp(grid, t, v)
    wrap = abs(volts[-1] - volts[0])
    if wrap > 0.01:
        raise spice.SimError(f"the pad does not repeat after one PRBS7 period ({wrap * 1e3:.1f} mV)")
    return grid - first, volts


def load_or_record(corner, path):
    """The transmitter run's pad and bits, from path or a fresh run saved there."""
    path = Path(path)
    if path.is_file():
        saved = np.load(path)
        if str(saved["corner"]) != corner.name:
            raise ValueError(f"{path} holds the {saved['corner']} pad, not {corner.name}")
        return {"time": saved["time"], "v(rx_dq)": saved["pad"]}, saved["bits"], None
    wave, bits, cpu = record(corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, time=wave["time"], pad=wave["v(rx_dq)"], bits=bits, corner=corner.name)
    return wave, bits, cpu


# ----------------------------------------------------------------------------
# Detector run
# ----------------------------------------------------------------------------
def detector_body(corner, pad_points, vref, strobe_edges, stop):
    vdd = corner.vdd
    times, volts = pad_points
    lead = LEAD_UI * UI
    points = [(0.0, volts[0]), (lead, volts[0])] + [(lead + t, v) for t, v in zip(times[1:], volts[1:])]
    pwl = " ".join(f"{t * 1e12:.4f}p {v:.4f}" for t, v in points)
    return f"""
.include "kitcells.spice"

* supply ramps from zero; five bistable stages have no unique operating point
Vdd vdd 0 PWL(0 0 {phase_det.SUPPLY_RAMP * 1e12:.0f}p {vdd})
Vss vss 0 0

* recorded pad, repeated every PRBS7 period, behind the channel's 45 ohm
Vpad padsrc 0 PWL({pwl}) r={lead * 1e12:.2f}p
Rpad padsrc pad {SOURCE_OHM:g}

* per-bit VREF at the trained code, the DAC's middle resistance and local decoupling
Vref refsrc 0 {vref:.5f}
Rref refsrc vref '{VREF_OHM:g}*res_scale'
Cref vref vss '200f*cap_scale'
* the decoupling starts charged, since its time constant is over a nanosecond
.ic v(vref)={vref:.5f}

* replica strobe, as strong as a split output
Vstb stbsrc 0 {phase_det.pwl(strobe_edges, vdd, ramp=phase_det.STROBE_RAMP)}
Rstb stbsrc stb0 50
Xs vss vdd stb0 strobe INVx4_ASAP7_75t_R

* flag clear held off
Vclr clrsrc 0 0
Rclr clrsrc clr0 50
Xc vss vdd clr0 clr INVx2_ASAP7_75t_R

Xpd pad vref strobe clr dec flag vdd vss phase_det

* retiming flop inputs
Xl1 vss vdd dec decl INVxp67_ASAP7_75t_R
Xl2 vss vdd flag flagl INVxp67_ASAP7_75t_R

* a 2 ps step limit costs a third less than 1 ps on this deck
.tran 1p {stop * 1e12:.1f}p 0 2p uic
"""


def strobe_schedule(centre, steps=STEPS, lead=LEAD_UI * UI):
    """Strobe crossings every UI, each step held for a guard and one PRBS7
    period: (crossing times, step start times, step end times)."""
    length = (GUARD_UI + PERIOD_BITS) * UI
    starts = lead + np.arange(len(steps)) * length
    edges = []
    for start, step in zip(starts, steps):
        count = GUARD_UI + PERIOD_BITS
        first = start + ((centre + step - start) % UI)
        edges += list(first + np.arange(count) * UI)
    edges = np.asarray(edges)
    return edges, starts, starts + length


def vector(wave, name):
    if name not in wave:
        raise spice.SimError(f"the detector run wrote no {name}")
    return wave[name]


def count_up(t, wave, vdd, vref, starts, ends):
    """UP decisions and data edges counted in each step after its guard."""
    pad = crossings(t, vector(wave, "v(pad)"), vref)
    late = crossings(t, vector(wave, "v(xpd.late)"), vdd / 2)
    # the pad runs on past the last step, so its last crossings have no late edge yet
    begin = starts[0] - GUARD_UI * UI
    pad, late = pad[(pad > begin) & (pad < ends[-1])], late[late > begin]
    if pad.size == 0 or late.size < pad.size or late.size > pad.size + 3:
        raise spice.SimError(f"{pad.size} pad crossings gave {late.size} late edges")
    late = late[:pad.size]
    if np.any(late - pad <= 0) or np.any(late - pad > 3 * UI):
        raise spice.SimError("late edges do not follow their pad crossings")
    reads = phase_det.read_instants(late)
    if reads[-1] > t[-1]:
        raise spice.SimError("the run ends before the last decision is read")
    levels = sample(t, vector(wave, "v(dec)"), reads)

    # a decision still resolving when read counts for neither direction
    resolved = (levels < phase_det.LOW * vdd) | (levels > phase_det.HIGH * vdd)
    ups, totals, unresolved = [], [], 0
    for start, end in zip(starts, ends):
        inside = (pad >= start + GUARD_UI * UI) & (pad < end)
        unresolved += int(np.count_nonzero(inside & ~resolved))
        inside &= resolved
        totals.append(int(inside.sum()))
        ups.append(int((levels[inside] > vdd / 2).sum()))
    if unresolved > 0.01 * sum(totals):
        raise spice.SimError(f"{unresolved} decisions were not at a rail when read")
    return np.array(ups), np.array(totals), unresolved


def measure(corner, recording, steps=STEPS):
    """P(UP) against strobe phase about the lock point, and the dead zone.

    The transmitter has no wire_scale loads, so one recording of the pad
    serves both wire loads of a corner.
    """
    figures = {}
    tx_corner = corners.local(corner.name, Path(corner.workdir) / "transmitter", wire_scale=1.0)
    wave, bits, cpu = load_or_record(tx_corner, recording)
    if cpu is not None:
        figures["dz_transmitter_cpu_s"] = cpu
    vref, code, eye = vref_level(wave, bits, corner.vdd)
    times, volts = period(wave, vref)
    spread, centre = crossing_spread(crossings(times, volts, vref))
    figures.update({"dz_vref_code": code, "dz_vref_mv": vref * 1e3, "dz_eye_width_ui": eye.width,
                    "dz_eye_height_mv": eye.height * 1e3, "dz_crossing_spread_ps": spread * 1e12})

    # detector delays and sampling instants at this corner and wire load
    kitcells.write(corner.workdir, phase_det.KIT)
    edges, bench = phase_det.timing(corner)
    edges.update(phase_det.check(corner, edges, bench))
    for key in ("pd_half_ui_ps", "pd_sample_a_ps", "pd_sample_b_ps", "pd_window_ps", "pd_up_correct",
                "pd_down_correct", "pd_late_position"):
        figures[f"dz_{key[3:]}"] = edges[key]
    figures["dz_up_window_margin_ps"] = edges["pd_window_ps"] - spread * 1e12
    figures["dz_down_window_margin_ps"] = UI_PS - edges["pd_window_ps"] - spread * 1e12

    # strobe about the lock point: B samples at the mean data crossing
    strobe_delay = (bench["strobe_rise"] + bench["strobe_fall"]) / 2
    lock = LEAD_UI * UI + centre + edges["pd_sample_b_ps"] * 1e-12
    crossings_at, starts, ends = strobe_schedule(lock, steps)
    # the last decision is read up to 3 UI (late edge) and 1 UI more after its pad crossing
    stop = ends[-1] + 5 * UI
    body = detector_body(corner, (times, volts), vref, crossings_at - strobe_delay, stop)
    vectors = "v(pad) v(strobe) v(xpd.late) v(dec)"
    # the whole scan costs about an hour of CPU at ss_hot
    result = spice.run(corner, "dz_detector", body, f"run\nwrdata dz_detector.dat {vectors}",
                       levels=("phase_det",), timeout=4 * 3600)
    wave = result.wave("dz_detector")
    ups, totals, unresolved = count_up(wave["time"], wave, corner.vdd, vref, starts, ends)
    if np.any(totals == 0):
        raise spice.SimError("a strobe step saw no data edge")
    p_up = ups / totals
    figures["dz_detector_cpu_s"] = result.cpu_s
    figures["dz_edges_per_step"] = float(totals.min())
    figures["dz_unresolved_decisions"] = float(unresolved)
    for step, p in zip(steps, p_up):
        figures[f"dz_p_up_{'m' if step < 0 else 'p'}{abs(step) * 1e12:.0f}ps"] = float(p)

    # a vote that never fires leaves no dead zone to give, and fails
    failure = None
    try:
        half_width, middle = dead_zone(steps, p_up)
        figures["dz_half_width_ps"] = half_width * 1e12
        figures["dz_middle_ps"] = middle * 1e12
    except ValueError as err:
        failure = str(err)
    return figures, (steps, p_up), failure


# ----------------------------------------------------------------------------
# Plot and entry
# ----------------------------------------------------------------------------
def plot(path, steps, p_up, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(np.asarray(steps) * 1e12, p_up, "o-")
    p_fine = np.linspace(0, 1, 201)
    axis.axhline(np.interp(0.5, vote_probability(p_fine), p_fine), color="grey", ls="--", lw=0.8)
    axis.axhline(1 - np.interp(0.5, vote_probability(p_fine), p_fine), color="grey", ls="--", lw=0.8)
    axis.set_xlabel("strobe phase from lock point, ps")
    axis.set_ylabel("P(UP)")
    axis.set_ylim(-0.03, 1.03)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.blocks.dead_zone")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--recording", required=True, help="pad recording, made when missing")
    parser.add_argument("--steps", help="strobe steps in ps, comma separated, instead of -16 to 16 by 2")
    parser.add_argument("--record", help="record file whose entry for this corner the result replaces")
    parser.add_argument("--run", default="", help="what the run was made on, for the record")
    args = parser.parse_args(argv)

    workdir = Path(args.workdir).resolve()
    corner = corners.local(args.corner, workdir, wire_scale=args.wire_scale)
    where = f"{args.corner}, wire_scale {args.wire_scale:g}"
    try:
        steps = STEPS if args.steps is None else np.array([float(x) for x in args.steps.split(",")]) * 1e-12
        figures, (steps, p_up), failure = measure(corner, args.recording, steps)
    except (spice.SimError, ValueError) as err:
        print(f"dead zone failed at {where}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    zone = f"dead zone ±{figures['dz_half_width_ps']:.1f} ps" if failure is None else "no dead zone"
    plot(args.plot, steps, p_up, f"{where}: {zone}")
    if failure is not None:
        print(f"dead zone failed at {where}: {failure}", file=sys.stderr)
        return 1
    if args.record:
        write_record(args.record, args.corner, args.wire_scale, figures, steps, args.run)
    return 0


# ----------------------------------------------------------------------------
# Record read by the blocks bench
# ----------------------------------------------------------------------------
RECORD_NOTE = ("generated by python3 -m nairn.blocks.dead_zone --record (make dead_zone); "
               "transistor dead-zone half width of phase_det on a recorded pad, by corner")


def write_record(path, corner_name, wire_scale, figures, steps, run):
    path = Path(path)
    record = read_record(path) if path.is_file() else {}
    record[corner_name] = {"wire_scale": float(wire_scale), "half_width_ps": float(figures["dz_half_width_ps"]),
                           "middle_ps": float(figures["dz_middle_ps"]),
                           "steps_ps": [round(float(x) * 1e12, 3) for x in steps], "run": run}
    path.write_text(json.dumps({"generated": RECORD_NOTE, "corners": record}, indent=1) + "\n")


def read_record(path):
    """{corner: entry} of a dead-zone record; a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no dead-zone record at {path}")
    try:
        data = json.loads(path.read_text())
        corners_found = data["corners"]
        for name, entry in corners_found.items():
            for key in ("wire_scale", "half_width_ps"):
                value = float(entry[key])
                if not np.isfinite(value) or value < 0:
                    raise ValueError(f"{name}.{key} is {value}")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as err:
        raise ValueError(f"{path}: not a dead-zone record ({err})") from err
    return corners_found


def recorded_half_width(path, corner_name, wire_scale):
    """The recorded transistor half width at this corner and wire load, or None."""
    entry = read_record(path).get(corner_name)
    if entry is None or float(entry["wire_scale"]) != float(wire_scale):
        return None
    return float(entry["half_width_ps"])


if __name__ == "__main__":
    sys.exit(main())
