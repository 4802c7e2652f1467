# ----------------------------------------------------------------------------
# tx_eye.py : PRBS7 eye of the driver through the channel
# ----------------------------------------------------------------------------
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import corners, kitcells, lane, measure, prbs, spice, txsource
from ..spice import SimError

CELLS = ("ser_mux2", "tx_predrv", "tx_drv", "strongarm", "dq_edge_rx")
LEVELS = ("ser_tree8", "channel3")
WORDS = lane.WORDS
T0_PS = lane.T0_PS
FIRST_BIT_PS = txsource.bit_start_ps(0, T0_PS)
SUPPLY_RAMP_PS = 50
STEP_PS = 1.0

# Slicer clock source edge after the nominal start of bit 0 at the pads.
# Line, clock inverter and slicer aperture put the sampling instant near the
# eye centre at the slow corners, so the kickback falls where the lane's
# does. The bench reports how far the clock edges land from the centre.
SAMPLE_PS = 42.0
ENERGY_SKIP_BITS = 8


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def patterns(words=WORDS):
    """Victim and neighbour bits, the same sequences as the lane's deck."""
    count = 8 * words
    victim = prbs.prbs7(count)
    left = prbs.prbs7(count + 8, seed=lane.NEIGHBOUR_SEEDS[0])[8:]
    right = prbs.prbs7(count + 16, seed=lane.NEIGHBOUR_SEEDS[1])[16:]
    return victim, left, right


def victim_source(bits):
    """The lane's data transmitter, with pre-driver and driver on their own supplies.

    The serializer tree runs from the bench supply, so the energy of the
    pre-driver and of the driver can each be read apart.
    """
    clocks, cells = txsource.clocks(T0_PS, vdd="vdd_b")
    data, more = txsource.parallel_data(bits, T0_PS, prefix="d", vdd="vdd_b")
    text = f"""{clocks}
{data}
xtree d0 d1 d2 d3 d4 d5 d6 d7 clk1p5 clk1p5b clk3 clk3b clk6 clk6b sdq vdd_b 0 ser_tree8
xpre  sdq 0 dq_pub dq_pd vdd_pre 0 tx_predrv
xdrv  dq_pub dq_pd tx_dq vdd_drv 0 tx_drv
"""
    return text, sorted(set(cells + more))


def slicer_clocks(first_bit_ps, sample_ps):
    """clk_e high from the middle of even bits at the slicer, clk_o from odd ones."""
    period = 2 * txsource.UI_PS
    edge = txsource.EDGE_PS
    rise = first_bit_ps + sample_ps
    lines = []
    for name, start in (("clk_e", rise), ("clk_o", rise + txsource.UI_PS)):
        # the kit inverter turns the source over, so the source falls at start
        delay = start - edge / 2 - period * np.floor((start - edge / 2) / period)
        lines += [f"v{name} {name}_src 0 PULSE({{vdd}} 0 {delay:.3f}p {edge:g}p {edge:g}p "
                  f"{period / 2 - edge:.3f}p {period:.3f}p)",
                  f"r{name} {name}_src {name}_in {txsource.SOURCE_OHM:g}",
                  f"x{name} 0 vdd_b {name}_in {name} INVx2_ASAP7_75t_R"]
    return "\n".join(lines) + "\n"


def deck(words=WORDS, sample_ps=SAMPLE_PS):
    victim, left, right = patterns(words)
    source, cells = victim_source(victim)
    nb_left, _ = txsource.neighbour(left, "tx_nl", FIRST_BIT_PS, vdd="vdd_b", prefix="nbl")
    nb_right, _ = txsource.neighbour(right, "tx_nr", FIRST_BIT_PS, vdd="vdd_b", prefix="nbr")
    stop_ps = FIRST_BIT_PS + (victim.size + 4) * txsource.UI_PS + 40
    ramp = f"PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})"
    body = f"""
* supplies: victim pre-driver, victim driver, bench and receiver
* The run starts from zero with the supplies ramping, because the slicer
* latches give the operating point no unique solution.
vpre  vdd_pre 0 {ramp}
vdrv  vdd_drv 0 {ramp}
vb    vdd_b   0 {ramp}
vrx   vdd_rx  0 {ramp}

{source}
{nb_left}
{nb_right}
* pads and channel
{lane.pads_and_channel(strobe=False)}

* receiver input load: both slicers and the edge receiver
vvref vref 0 'vdd/2'
{slicer_clocks(FIRST_BIT_PS, sample_ps)}
xsae rx_dq vref clk_e sep sen vdd_rx 0 strongarm
xsao rx_dq vref clk_o sop son vdd_rx 0 strongarm
xedge rx_dq vref edge vdd_rx 0 dq_edge_rx

* gear: trapezoidal ringing at ss_cold cost 8 times the CPU
.option method=gear
.tran {STEP_PS:g}p {stop_ps:.0f}p 0 {STEP_PS:g}p uic
"""
    control = ("run\nwrdata tx_eye.dat v(rx_dq) v(tx_dq) v(tx_nl) v(rx_nl) v(clk_e) v(clk_o) "
               "v(dq_pub) v(dq_pd) i(vpre) i(vdrv)\n")
    cells = sorted(set(cells + ["INVx2_ASAP7_75t_R"]))
    return body, control, cells, victim


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def clock_offset_ui(t, clock, threshold, start, middle, ui):
    """Mean slicer clock crossing against the eye centre, in UI, late positive."""
    edges = measure.crossings(t, clock, threshold, "rise")
    edges = edges[edges > start]
    if edges.size < 4:
        raise SimError(f"slicer clock rose {edges.size} times inside the eye")
    return float(np.mean(measure.centre_error(edges, start + middle - ui / 2, ui)))


VECTORS = ("time", "v(rx_dq)", "v(clk_e)", "i(vpre)", "i(vdrv)")


def analyse(wave, bits, vdd, first_bit_s):
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise SimError(f"tx_eye waveform lacks {', '.join(missing)}")
    t = wave["time"]
    ui = txsource.UI_PS * 1e-12
    start, opening = lane.pad_eye(wave, bits, vdd / 2, first_bit_s)
    figures = {
        "eye_height_mv": opening.height * 1e3,
        "eye_width_ui": opening.width,
    }
    if not np.isfinite(opening.centre):
        raise SimError("the eye is closed at the reference; no centre to place the clocks on")
    figures["eye_clock_offset_ui"] = clock_offset_ui(t, wave["v(clk_e)"], vdd / 2, start, opening.centre, ui)

    # energy of the victim's pre-driver and driver over whole bits
    first = first_bit_s + ENERGY_SKIP_BITS * ui
    count = bits.size - 2 * ENERGY_SKIP_BITS
    last = first + count * ui
    figures["eye_energy_predriver_pj"] = 1e12 * measure.energy_per_bit(t, wave["i(vpre)"], vdd, first, last, count)
    figures["eye_energy_driver_pj"] = 1e12 * measure.energy_per_bit(t, wave["i(vdrv)"], vdd, first, last, count)
    return start, opening, figures


def run(corner, words=WORDS, sample_ps=SAMPLE_PS):
    body, control, cells, bits = deck(words, sample_ps)
    kit = kitcells.write(corner.workdir, cells)
    body = f'.include "{kit}"\n' + body
    result = spice.run(corner, "tx_eye", body, control, levels=LEVELS)
    wave = result.wave("tx_eye")
    start, opening, figures = analyse(wave, bits, corner.vdd, FIRST_BIT_PS * 1e-12)
    figures["eye_cpu_s"] = result.cpu_s
    np.save(Path(corner.workdir) / "tx_eye_bits.npy", bits)
    return wave, bits, start, opening, figures


def plot(wave, start, opening, png, title, bits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ui = txsource.UI_PS * 1e-12
    t, v = wave["time"], wave["v(rx_dq)"]
    origin = start + opening.centre - ui
    figure, (eye_axes, wave_axes) = plt.subplots(2, 1, figsize=(7.0, 7.0), dpi=100)
    # The bits the eye was taken over, not the repeated last word after them
    count = min(int((t[-1] - origin) / ui) - 2, bits.size - 12)
    for k in range(count):
        window = (t >= origin + k * ui) & (t <= origin + (k + 2) * ui)
        eye_axes.plot((t[window] - origin - k * ui) / ui, v[window] * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    eye_axes.set_xlim(0, 2)
    eye_axes.set_xlabel("time (UI)")
    eye_axes.set_ylabel("slicer input (mV)")
    eye_axes.set_title(f"{title}: {opening.height * 1e3:.0f} mV x {opening.width:.2f} UI")

    # whole run, to show disturbances a folded eye hides
    window = t > start
    for name, colour in (("v(tx_dq)", "tab:grey"), ("v(rx_dq)", "tab:blue"), ("v(rx_nl)", "tab:green"),
                         ("v(dq_pub)", "tab:red"), ("v(dq_pd)", "tab:orange")):
        wave_axes.plot(t[window] * 1e9, wave[name][window], lw=0.5, color=colour, label=name)
    wave_axes.set_xlim(start * 1e9, start * 1e9 + 3.0)
    wave_axes.set_xlabel("time (ns)")
    wave_axes.set_ylabel("V")
    wave_axes.legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def _one(name, workdir, words):
    corner = corners.local(name, Path(workdir).resolve() / name, cells=CELLS)
    wave, bits, start, opening, figures = run(corner, words)
    plot(wave, start, opening, Path(corner.workdir) / "tx_eye.png", name, bits)
    return name, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.blocks.tx_eye")
    parser.add_argument("--corners", nargs="+", default=list(corners.CORNERS))
    parser.add_argument("--workdir", default="build/run/tx_eye")
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    failed = False
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(_one, name, args.workdir, args.words) for name in args.corners]
        for name, future in zip(args.corners, futures):
            try:
                _, figures = future.result()
            except (SimError, RuntimeError, ValueError) as err:
                print(f"tx_eye failed at {name}: {err}", file=sys.stderr)
                failed = True
                continue
            for key, value in figures.items():
                print(f"{name}.{key} = {value:.6g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
