# ----------------------------------------------------------------------------
# test_tx_eye.py : eye bench deck and figures on known waveforms
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from nairn import spice
from nairn.blocks import tx_eye
from nairn.spice import SimError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = 1 / 12e9
VDD = 0.7
FIRST = tx_eye.FIRST_BIT_PS * PS
FLIGHT = 30 * PS
EDGE = 20 * PS


def nrz(t, bits, rise_late):
    """Bits with 20 ps linear edges centred on each boundary, rising ones late."""
    points_t, points_v = [0.0], [float(bits[0]) * VDD]
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        centre = FIRST + FLIGHT + k * UI + (rise_late if bits[k] else 0.0)
        points_t += [centre - EDGE / 2, centre + EDGE / 2]
        points_v += [float(bits[k - 1]) * VDD, float(bits[k]) * VDD]
    return np.interp(t, points_t, points_v)


def wave(rise_late=10 * PS, clock_late=5 * PS):
    bits = tx_eye.patterns()[0]
    t = np.arange(0.0, FIRST + (bits.size + 4) * UI, 0.25 * PS)
    centre = FIRST + FLIGHT + (rise_late + UI) / 2
    phase = np.mod(t - centre - clock_late, 2 * UI)
    clock = np.where(phase < UI, VDD, 0.0)
    return {
        "time": t,
        "v(rx_dq)": nrz(t, bits, rise_late),
        "v(clk_e)": clock,
        "i(vpre)": np.full(t.size, -2e-3),
        "i(vdrv)": np.full(t.size, -1e-3),
    }, bits


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_late_rising_edges_narrow_the_eye():
    signal, bits = wave(rise_late=10 * PS)
    _, opening, figures = tx_eye.analyse(signal, bits, VDD, FIRST)
    assert figures["eye_width_ui"] == pytest.approx(1 - 10 * PS / UI, abs=0.01)
    assert figures["eye_height_mv"] == pytest.approx(700.0, abs=2.0)


def test_twice_the_skew_twice_the_loss():
    signal, bits = wave(rise_late=20 * PS)
    _, _, figures = tx_eye.analyse(signal, bits, VDD, FIRST)
    assert figures["eye_width_ui"] == pytest.approx(1 - 20 * PS / UI, abs=0.01)


@pytest.mark.parametrize("late", [5 * PS, -8 * PS])
def test_clock_offset_keeps_its_sign(late):
    signal, bits = wave(clock_late=late)
    _, _, figures = tx_eye.analyse(signal, bits, VDD, FIRST)
    assert figures["eye_clock_offset_ui"] == pytest.approx(late / UI, abs=0.01)


def test_energy_of_each_supply_per_bit():
    # 2 mA and 1 mA from 0.7 V for one UI
    signal, bits = wave()
    _, _, figures = tx_eye.analyse(signal, bits, VDD, FIRST)
    assert figures["eye_energy_predriver_pj"] == pytest.approx(0.7 * 2e-3 * UI * 1e12, rel=1e-3)
    assert figures["eye_energy_driver_pj"] == pytest.approx(0.7 * 1e-3 * UI * 1e12, rel=1e-3)


def test_flat_slicer_input_raises():
    signal, bits = wave()
    signal["v(rx_dq)"] = np.full(signal["time"].size, VDD / 2 + 0.1)
    with pytest.raises(SimError, match="crossed the reference"):
        tx_eye.analyse(signal, bits, VDD, FIRST)


def test_waveform_without_the_slicer_clock_raises():
    signal = spice.read_wave(CASES / "tx_eye_no_clock.dat")
    with pytest.raises(SimError, match="v\\(clk_e\\)"):
        tx_eye.analyse(signal, tx_eye.patterns()[0], VDD, FIRST)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_victim_draws_from_its_own_supplies():
    text, _ = tx_eye.victim_source(tx_eye.patterns()[0])
    assert re.search(r"^xpre .* vdd_pre 0 tx_predrv$", text, re.M)
    assert re.search(r"^xdrv .* tx_dq vdd_drv 0 tx_drv$", text, re.M)
    assert re.search(r"^xtree .* sdq vdd_b 0 ser_tree8$", text, re.M)


def test_slicer_clocks_are_one_ui_apart():
    text = tx_eye.slicer_clocks(150.0, 42.0)
    delays = [float(d) for d in re.findall(r"PULSE\(\{vdd\} 0 ([0-9.]+)p", text)]
    period = 2 * UI / PS
    assert len(delays) == 2
    wrap = lambda ps: np.mod(ps + period / 2, period) - period / 2
    assert wrap(delays[1] - delays[0] - UI / PS) == pytest.approx(0.0, abs=0.01)
    # source edges centred at 150 + 42 ps, a whole period apart or not at all
    assert wrap(delays[0] + 7.5 - 192.0) == pytest.approx(0.0, abs=0.01)


def test_neighbours_and_victim_carry_different_bits():
    victim, left, right = tx_eye.patterns()
    assert victim.size == left.size == right.size == 8 * tx_eye.WORDS
    assert np.any(victim != left) and np.any(victim != right) and np.any(left != right)
