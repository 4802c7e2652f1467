# ----------------------------------------------------------------------------
# test_vref_settle.py : VREF settling fit, quarter-step time and figures
# ----------------------------------------------------------------------------
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from nairn import spice
from nairn.blocks import vref_settle

NS = 1e-9
T_STEP = vref_settle.T_STEP
START = 0.330
STEP = 4.375e-3


def grid(stop, seed=3, smallest=0.05 * NS, largest=1.0 * NS):
    """Uneven time points from zero to stop, crowded after the step, like an
    ngspice transient that refines at the code edge."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    fine = T_STEP + np.geomspace(1e-12, 2 * NS, 40)
    return np.union1d(t[t < stop], np.concatenate(([T_STEP, stop], fine)))


def response(t, tau, step=STEP, fast=None):
    """Level after a step at T_STEP with time constant tau, and a second,
    faster pole of the filter when fast is given."""
    after = np.clip(t - T_STEP, 0, None)
    if fast is None:
        remaining = np.exp(-after / tau)
    else:
        remaining = (tau * np.exp(-after / tau) - fast * np.exp(-after / fast)) / (tau - fast)
    return START + step * (1 - remaining)


def window(t):
    return t[-1] - T_STEP


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [15 * NS, 45 * NS, 90 * NS])
def test_tau_and_quarter_time_of_an_exponential(tau):
    t = grid(T_STEP + 800 * NS)
    found = vref_settle.settle(t, response(t, tau), T_STEP, START + STEP)
    assert found.fitted and found.settled
    assert found.tau == pytest.approx(tau, rel=0.01)
    assert found.quarter == pytest.approx(tau * math.log(4), rel=0.01)
    assert found.step == pytest.approx(STEP, rel=1e-6)


def test_tau_tells_a_factor_of_two():
    t = grid(T_STEP + 800 * NS)
    short = vref_settle.settle(t, response(t, 40 * NS), T_STEP, START + STEP)
    long = vref_settle.settle(t, response(t, 80 * NS), T_STEP, START + STEP)
    assert long.tau / short.tau == pytest.approx(2.0, rel=0.02)
    assert long.quarter / short.quarter == pytest.approx(2.0, rel=0.02)


def test_falling_step_gives_the_same_times_and_a_negative_step():
    t = grid(T_STEP + 800 * NS)
    rising = vref_settle.settle(t, response(t, 50 * NS, STEP), T_STEP, START + STEP)
    falling = vref_settle.settle(t, response(t, 50 * NS, -STEP), T_STEP, START - STEP)
    assert falling.step == pytest.approx(-STEP, rel=1e-6)
    assert rising.step == pytest.approx(STEP, rel=1e-6)
    assert falling.tau == pytest.approx(rising.tau, rel=1e-6)
    assert falling.quarter == pytest.approx(rising.quarter, rel=1e-6)
    assert falling.settled and falling.tau == pytest.approx(50 * NS, rel=0.01)


def test_fast_filter_pole_leaves_the_dominant_tau():
    t = grid(T_STEP + 800 * NS)
    found = vref_settle.settle(t, response(t, 60 * NS, fast=1.4 * NS), T_STEP, START + STEP)
    assert found.tau == pytest.approx(60 * NS, rel=0.01)


def test_kick_at_the_code_change_stays_out_of_the_fit():
    # the DAC node jumps half a step towards the end and back within 0.2 ns
    t = grid(T_STEP + 800 * NS)
    v = response(t, 50 * NS)
    kick = (t > T_STEP) & (t < T_STEP + 0.2 * NS)
    v[kick] += 0.5 * STEP
    found = vref_settle.settle(t, v, T_STEP, START + STEP)
    assert found.tau == pytest.approx(50 * NS, rel=0.01)
    assert found.quarter == pytest.approx(50 * NS * math.log(4), rel=0.01)


def test_late_disturbance_sets_the_quarter_time_whatever_the_fit():
    t = grid(T_STEP + 800 * NS)
    v = response(t, 30 * NS)
    bump = (t > T_STEP + 300 * NS) & (t < T_STEP + 305 * NS)
    v[bump] -= 0.5 * STEP
    found = vref_settle.settle(t, v, T_STEP, START + STEP)
    assert found.settled
    assert found.tau == pytest.approx(30 * NS, rel=0.01)
    assert found.quarter == pytest.approx(305 * NS, abs=1.1 * NS)


# ----------------------------------------------------------------------------
# Steps that do not settle in the window
# ----------------------------------------------------------------------------
def test_slow_step_gives_the_window_as_a_bound_and_the_fit_it_could_do():
    t = grid(T_STEP + 300 * NS)
    found = vref_settle.settle(t, response(t, 500 * NS), T_STEP, START + STEP)
    assert not found.settled
    assert found.quarter == pytest.approx(window(t))
    assert found.fitted and found.tau == pytest.approx(500 * NS, rel=0.02)


def test_step_that_hardly_moves_gives_the_window_for_tau():
    t = grid(T_STEP + 300 * NS)
    found = vref_settle.settle(t, response(t, 100e-6), T_STEP, START + STEP)
    assert not found.settled and not found.fitted
    assert found.quarter == pytest.approx(window(t))
    assert found.tau == pytest.approx(window(t))


def test_dead_dac_gives_failing_figures_not_an_error():
    t = grid(T_STEP + 300 * NS)
    found = vref_settle.settle(t, np.full(t.size, START), T_STEP, START)
    assert found.step == 0 and not found.settled
    assert found.quarter == pytest.approx(window(t))


# ----------------------------------------------------------------------------
# Unusable data
# ----------------------------------------------------------------------------
def test_garbled_waveforms_raise():
    t = grid(T_STEP + 300 * NS)
    v = response(t, 50 * NS)
    with_nan = v.copy()
    with_nan[len(v) // 2] = np.nan
    with_inf = v.copy()
    with_inf[-1] = np.inf
    reversed_time = t.copy()
    reversed_time[[5, 6]] = reversed_time[[6, 5]]
    cases = [
        (t, with_nan), (t, with_inf), (np.array([]), np.array([])), (t, v[:-1]), (t[:-3], v),
        (None, v), (t, None), (reversed_time, v), (t, ["a"] * t.size), (t.reshape(-1, 1), v),
    ]
    for times, values in cases:
        with pytest.raises(spice.SimError):
            vref_settle.settle(times, values, T_STEP, START + STEP)


@pytest.mark.parametrize("t_step, v_final", [(-1 * NS, START + STEP), (1e-3, START + STEP),
                                             (T_STEP, np.nan), (np.nan, START + STEP),
                                             (T_STEP, "high")])
def test_step_time_and_final_level_must_be_usable(t_step, v_final):
    t = grid(T_STEP + 300 * NS)
    with pytest.raises(spice.SimError):
        vref_settle.settle(t, response(t, 50 * NS), t_step, v_final)


# ----------------------------------------------------------------------------
# Figures of a step and the bench
# ----------------------------------------------------------------------------
ROUT = 48e3


def fake_run(tau, final=START + STEP, bits=vref_settle.BITS, stop=T_STEP + 800 * NS):
    """Printed values and waveform as one step's deck would leave them."""
    values = {"final_vref": final, "loaded_vref": final + ROUT * vref_settle.TEST_CURRENT}
    values.update({f"final_slc{bit}": final for bit in range(bits)})
    result = spice.Result(Path("vref_step.sp"), Path("vref_step.log"), values, cpu_s=1.0)
    t = grid(stop)
    wave = {"time": t, "v(vref)": response(t, tau, final - START, fast=0.1 * NS)}
    wave.update({f"v(slc{bit})": response(t, tau * (1 + 0.01 * bit), final - START, fast=1.4 * NS)
                 for bit in range(bits)})
    return result, wave


def test_step_figures_read_the_slowest_slicer_node():
    result, wave = fake_run(50 * NS)
    figures, trace, settled = vref_settle.step_figures("middle", result, wave, 0.7)
    slowest = 50 * NS * 1.08
    assert settled and trace["bit"] == vref_settle.BITS - 1
    assert figures["vref_tau_middle_ns"] == pytest.approx(slowest / NS, rel=0.01)
    assert figures["vref_dac_tau_middle_ns"] == pytest.approx(50, rel=0.01)
    # the filter's 1.4 ns pole delays the entry by ln(tau / (tau - 1.4 ns)) time constants
    quarter = slowest * math.log(4 * slowest / (slowest - 1.4 * NS))
    assert figures["vref_quarter_step_middle_ns"] == pytest.approx(quarter / NS, rel=0.005)
    assert figures["vref_step_middle_mv"] == pytest.approx(STEP * 1e3, rel=1e-6)
    assert figures["vref_rout_middle_kohm"] == pytest.approx(ROUT / 1e3, rel=1e-6)
    assert all(isinstance(value, float) for value in figures.values())


def test_missing_vector_or_value_raises():
    result, wave = fake_run(50 * NS)
    del wave["v(slc3)"]
    with pytest.raises(spice.SimError):
        vref_settle.step_figures("top", result, wave, 0.7)
    result, wave = fake_run(50 * NS)
    del result.values["loaded_vref"]
    with pytest.raises(spice.SimError):
        vref_settle.step_figures("top", result, wave, 0.7)


def test_moving_start_raises():
    result, wave = fake_run(50 * NS)
    before = wave["time"] < T_STEP
    wave["v(vref)"][before] += np.linspace(-2e-3, 0, np.count_nonzero(before))
    with pytest.raises(spice.SimError, match="before the step"):
        vref_settle.step_figures("bottom", result, wave, 0.7)


def test_bench_goes_on_past_a_step_that_does_not_settle(monkeypatch):
    taus = {"bottom": 30 * NS, "middle": 2000 * NS, "top": 30 * NS}
    monkeypatch.setattr(vref_settle, "simulate", lambda corner, position: fake_run(taus[position]))
    figures = vref_settle.measure(SimpleNamespace(vdd=0.7))
    assert figures["vref_settled"] == 0.0
    assert figures["vref_quarter_step_middle_ns"] == pytest.approx(800, rel=1e-6)
    assert figures["vref_quarter_step_bottom_ns"] < 100
    assert all(np.isfinite(value) for value in figures.values())
    assert set(figures) == {f"vref_{name}_{position}_{unit}" for position in vref_settle.STEPS
                            for name, unit in (("step", "mv"), ("tau", "ns"), ("dac_tau", "ns"),
                                               ("quarter_step", "ns"), ("rout", "kohm"))} | {"vref_settled"}


def test_bench_reports_settled_when_every_step_settles(monkeypatch):
    monkeypatch.setattr(vref_settle, "simulate", lambda corner, position: fake_run(40 * NS))
    assert vref_settle.measure(SimpleNamespace(vdd=0.7))["vref_settled"] == 1.0


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_deck_holds_a_byte_of_filters_and_one_detector_load():
    text = vref_settle.body(SimpleNamespace(vdd=0.7), 31, 32)
    filters = [line for line in text.splitlines() if line.startswith("Xf")]
    assert len(filters) == 9
    assert all(line.split()[1] == "vref" and line.endswith("vref_filter") for line in filters)
    edge_loads = [line for line in text.splitlines() if line.startswith("C") and " edg" in line]
    assert len(edge_loads) == 1 and f"edg{vref_settle.DETECTOR_BIT} " in edge_loads[0]
    assert "Xdac va0 va1 va2 va3 va4 va5 vb0 vb1 vb2 vb3 vb4 vb5 vsel vref vdd_stb vss vref_dac" in text
    assert "Rrep vref vref_rep" in text


def test_trees_hold_their_codes_from_the_start():
    # tree A on the first code, tree B on the second, neither moving: the
    # step is the sel edge alone
    lines = vref_settle.code_bits(31, 32, 0.7).splitlines()
    for tree, code in (("a", 31), ("b", 32)):
        sources = [line for line in lines if line.startswith(f"V{tree}")]
        assert len(sources) == 6
        for bit, line in enumerate(sources):
            fields = line.split()
            assert fields[:3] == [f"V{tree}{bit}", f"{tree}{bit}_src", "0"]
            assert float(fields[3]) == pytest.approx(0.7 if (code >> bit) & 1 else 0.0)
            assert "PWL" not in line
        resistors = [line.split()[2] for line in lines if line.startswith(f"R{tree}")]
        assert resistors == [f"v{tree}{bit}" for bit in range(6)]


def test_sel_starts_on_tree_a_and_holds_tree_b_for_op():
    lines = [line for line in vref_settle.code_bits(31, 32, 0.7).splitlines() if "sel" in line]
    source = next(line for line in lines if line.startswith("Vsel"))
    fields = source.split()
    assert float(fields[fields.index("dc") + 1]) == pytest.approx(0.7)
    points = [float(x.rstrip("n)")) for x in source.split("PWL(")[1].split()]
    times, levels = points[0::2], points[1::2]
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(0.7)
    # low up to the step, high one register edge after it
    assert times[1] == pytest.approx(vref_settle.T_STEP * 1e9)
    assert levels[1] == 0.0
    assert times[2] == pytest.approx((vref_settle.T_STEP + vref_settle.BIT_EDGE) * 1e9)
    assert any(line.startswith("Rsel sel_src vsel ") for line in lines)
