# ----------------------------------------------------------------------------
# test_strobe_gate.py : divider phase across idle, settling and the record
# ----------------------------------------------------------------------------
import json

import numpy as np
import pytest

from nairn import spice
from nairn.blocks import strobe_gate as gate

PS = 1e-12
T = gate.PERIOD_PS * PS
LATENCY = 400 * PS


# ----------------------------------------------------------------------------
# Synthetic strobe runs
# ----------------------------------------------------------------------------
def pad_runs(counts, gap=40 * T, start=1e-9):
    """Rising pad edges of strobe runs of the given cycle counts, with an
    idle gap between runs."""
    rises, t = [], start
    for count in counts:
        rises += list(t + np.arange(count) * T)
        t = rises[-1] + gap
    return np.array(rises)


def divider_rises(pad, modulus, phase=0, latency=LATENCY, slip_after=None, slip=0):
    """Rising divider edges: one every `modulus` strobe cycles, at cycle
    counts equal to phase modulo modulus, `latency` after their pad edge.
    From pad index slip_after on, the counter is moved by slip edges (+1 an
    extra edge, -1 a missing one)."""
    out = []
    for i, when in enumerate(pad):
        count = i + (slip if slip_after is not None and i >= slip_after else 0)
        if count % modulus == phase:
            out.append(when + latency)
    return np.array(out)


def verdict(pad, slip_after=None, slip=0, extra=()):
    div2 = divider_rises(pad, 2, 1, slip_after=slip_after, slip=slip)
    div4 = divider_rises(pad, 4, 3, slip_after=slip_after, slip=slip)
    div2 = np.sort(np.concatenate((div2, extra)))
    return gate.judge_phase(pad, div2, div4, T, cycle=0)


# ----------------------------------------------------------------------------
# Divider phase
# ----------------------------------------------------------------------------
def test_kept_phase_reads_right():
    pad = pad_runs([20, 20])
    found = verdict(pad)
    assert found.ok, found.reason
    assert found.shift_div2 == pytest.approx(0, abs=1e-9)
    assert found.shift_div4 == pytest.approx(0, abs=1e-9)


def test_settling_within_a_fraction_of_a_cycle_reads_right():
    pad = pad_runs([20, 20])
    div2 = divider_rises(pad, 2, 1)
    div4 = divider_rises(pad, 4, 3)
    # the first cycles after wake 33 ps early
    wake = pad[20]
    early = (div4 > wake) & (div4 < wake + 4 * T + LATENCY)
    div4[early] -= 33 * PS
    found = gate.judge_phase(pad, div2, div4, T, cycle=0)
    assert found.ok, found.reason


@pytest.mark.parametrize("slip", [1, -1, 2])
def test_gained_or_lost_edge_reads_wrong(slip):
    pad = pad_runs([20, 20])
    found = verdict(pad, slip_after=20, slip=slip)
    assert not found.ok
    assert round(found.shift_div4) % 4 == -slip % 4
    assert "strobe cycles" in found.reason


def test_extra_edge_moves_the_phase_by_minus_one_cycle():
    # an extra edge advances the counter, so the dividers rise a cycle early
    pad = pad_runs([20, 20])
    found = verdict(pad, slip_after=20, slip=1)
    assert found.shift_div4 == pytest.approx(-1, abs=1e-9)
    found = verdict(pad, slip_after=20, slip=-1)
    assert found.shift_div4 == pytest.approx(1, abs=1e-9)


def test_divider_edge_inside_idle_reads_wrong():
    pad = pad_runs([20, 20])
    stray = np.array([pad[19] + 20 * T])
    found = verdict(pad, extra=stray)
    assert not found.ok
    assert found.unexplained == 1


def test_the_cycle_after_the_right_idle_is_judged():
    pad = pad_runs([20, 20, 20])
    div2 = divider_rises(pad, 2, 1, slip_after=40, slip=1)
    div4 = divider_rises(pad, 4, 3, slip_after=40, slip=1)
    assert gate.judge_phase(pad, div2, div4, T, cycle=0).ok
    assert not gate.judge_phase(pad, div2, div4, T, cycle=1).ok


def test_a_run_without_divider_edges_reads_wrong():
    pad = pad_runs([20, 20])
    div2 = divider_rises(pad, 2, 1)
    div4 = divider_rises(pad, 4, 3)
    div4 = div4[div4 < pad[20]]
    found = gate.judge_phase(pad, div2, div4, T, cycle=0)
    assert not found.ok
    assert "no div4 edge" in found.reason


def test_half_cycle_shift_is_unclear_and_reads_wrong():
    pad = pad_runs([20, 20])
    div2 = divider_rises(pad, 2, 1)
    div4 = divider_rises(pad, 4, 3)
    div4[div4 > pad[20]] += T / 2
    found = gate.judge_phase(pad, div2, div4, T, cycle=0)
    assert not found.ok
    assert "neither kept nor a whole cycle" in found.reason


def test_judge_needs_a_run_after_the_idle():
    pad = pad_runs([20])
    with pytest.raises(ValueError, match="no strobe run after it"):
        gate.judge_phase(pad, divider_rises(pad, 2, 1), divider_rises(pad, 4, 3), T, cycle=0)


@pytest.mark.parametrize("pad", [np.array([1e-9]), np.array([2e-9, 1e-9, 3e-9])])
def test_cycle_count_rejects_garbled_pads(pad):
    with pytest.raises(ValueError):
        gate.cycle_count(pad, np.array([1.5e-9]), T)


def test_cycle_count_known_answer():
    pad = pad_runs([10])
    counts, run, last = gate.cycle_count(pad, np.array([pad[3] + T / 4, pad[9] + 2.5 * T, pad[0] - T]), T)
    assert counts[0] == pytest.approx(3.25)
    assert run[0] == 0 and last[0] == 3
    # after the last cycle the count runs on from it
    assert counts[1] == pytest.approx(11.5) and last[1] == 9
    assert np.isnan(counts[2]) and run[2] == -1 and last[2] == -1


# ----------------------------------------------------------------------------
# Edges with hysteresis
# ----------------------------------------------------------------------------
def square(edges, t_end, low=0.0, high=0.7, rise=10 * PS, dt=0.5 * PS):
    t = np.arange(0, t_end, dt)
    v = np.full(t.size, low)
    level = low
    for when in edges:
        target = high if level == low else low
        ramp = np.clip((t - when) / rise + 0.5, 0, 1)
        v = np.where(t >= when - rise / 2, level + (target - level) * ramp, v)
        level = target
    return t, v


def test_full_edges_known_answer():
    t, v = square([100 * PS, 200 * PS, 300 * PS, 400 * PS], 500 * PS)
    rises, runts = gate.full_edges(t, v, 0.21, 0.49, "rise")
    falls, _ = gate.full_edges(t, v, 0.21, 0.49, "fall")
    assert rises == pytest.approx([100 * PS, 300 * PS], abs=0.1 * PS)
    assert falls == pytest.approx([200 * PS, 400 * PS], abs=0.1 * PS)
    assert runts == 0


def test_runt_is_not_an_edge():
    t = np.arange(0, 400 * PS, 0.5 * PS)
    v = 0.4 * np.exp(-(((t - 200 * PS) / (20 * PS)) ** 2))
    rises, runts = gate.full_edges(t, v, 0.21, 0.49, "rise")
    assert rises.size == 0
    assert runts == 1


def test_parked_pads_give_no_edge():
    t = np.arange(0, 400 * PS, 0.5 * PS)
    pad = 1e-4 * np.sin(t / (7 * PS))
    rises, _ = gate.full_edges(t, pad, -0.17, 0.17, "rise")
    assert rises.size == 0


@pytest.mark.parametrize("bad", ["nan", "short", "direction"])
def test_full_edges_rejects_garbled_input(bad):
    t, v = square([100 * PS], 300 * PS)
    if bad == "nan":
        v[10] = np.nan
        with pytest.raises(ValueError, match="NaN"):
            gate.full_edges(t, v, 0.2, 0.5)
    elif bad == "short":
        with pytest.raises(ValueError, match="matching"):
            gate.full_edges(t, v[:-1], 0.2, 0.5)
    else:
        with pytest.raises(ValueError, match="direction"):
            gate.full_edges(t, v, 0.2, 0.5, "both")


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def line_edges(extra_ps, settled_ps=150.0, cycles=20, wake=5e-9):
    ins = wake + T / 2 + np.arange(cycles) * T
    extra = np.zeros(cycles)
    extra[: len(extra_ps)] = np.asarray(extra_ps) * PS
    # the line's edges from before idle, long gone
    before = np.array([1e-9, 1e-9 + settled_ps * PS])
    return np.concatenate(([before[0]], ins)), np.concatenate(([before[1]], ins + settled_ps * PS + extra)), wake


@pytest.mark.parametrize("extra", [[-33, -20, -9, -3], [12, 6, 2]])
def test_settling_reads_back_sign_and_size(extra):
    ins, outs, wake = line_edges(extra)
    values, settled = gate.settling(ins, outs, wake, wake + 30 * T, report=6)
    assert settled == pytest.approx(150 * PS, abs=1e-15)
    assert values[: len(extra)] * 1e12 == pytest.approx(extra, abs=1e-6)
    assert values[len(extra):] == pytest.approx(0, abs=1e-18)
    assert gate.worst_settling(values * 1e12) == pytest.approx(extra[0], abs=1e-6)


def test_settling_reads_the_settled_delay_from_the_last_cycles():
    ins, outs, wake = line_edges([], settled_ps=200.0)
    outs[-4:] += 4 * PS
    values, settled = gate.settling(ins, outs, wake, wake + 30 * T, report=6)
    assert settled == pytest.approx(204 * PS, abs=1e-15)
    assert values == pytest.approx(-4 * PS, abs=1e-18)


def test_settling_over_a_long_line_pairs_by_count():
    # 300 ps is nearly two periods, so an output edge follows a later input
    ins, outs, wake = line_edges([5], settled_ps=300.0)
    values, settled = gate.settling(ins, outs, wake, wake + 30 * T, report=4)
    assert settled == pytest.approx(300 * PS, abs=1e-15)
    assert values[0] == pytest.approx(5 * PS, abs=1e-18)


def test_lost_line_edge_fails():
    ins, outs, wake = line_edges([])
    outs = np.delete(outs, 6)
    with pytest.raises(ValueError, match="19 output edges"):
        gate.settling(ins, outs, wake, wake + 30 * T, report=6)


def test_lost_line_edge_inside_the_run_fails():
    ins, outs, wake = line_edges([])
    outs = np.delete(outs, 6)
    with pytest.raises(ValueError, match="pair"):
        gate.settling(ins, outs, wake, wake + 15.5 * T, report=6)


def test_too_few_cycles_after_wake_fail():
    ins, outs, wake = line_edges([], cycles=8)
    with pytest.raises(ValueError, match="fewer than"):
        gate.settling(ins, outs, wake, wake + 30 * T, report=6)


def test_worst_settling_keeps_sign_in_both_orders():
    assert gate.worst_settling([3.0, -5.0]) == -5.0
    assert gate.worst_settling([-5.0, 3.0]) == -5.0
    assert gate.worst_settling([5.0, -3.0]) == 5.0
    with pytest.raises(ValueError):
        gate.worst_settling([])
    with pytest.raises(ValueError):
        gate.worst_settling([1.0, np.nan])


# ----------------------------------------------------------------------------
# Sequence and deck parts
# ----------------------------------------------------------------------------
def test_schedule_places_en_in_the_middle_of_both_static_words():
    arrival = {"rise": 80.0, "fall": 78.0}
    cycles = [gate.Cycle((-10.0, 4.0), 6, 0)]
    sched = gate.schedule(cycles, 3, arrival)
    p = sched.plan
    k = p.idle_start[0]
    # the strobe stops low, the word is static, then parked, static again
    assert p.clk6[k - 2:k] == [1, 0]
    assert set(p.clk6[k:p.preamble_start[0]]) == {0}
    assert p.park[k:k + gate.WORD_UI] == [0] * gate.WORD_UI
    assert p.park[k + gate.WORD_UI:p.wake_start[0]] == [1] * 6
    assert p.clk6[p.preamble_start[0]:p.preamble_start[0] + 2] == [1, 0]
    idle_middle = gate.slot_ps(k) + 78.0 + 8 * gate.UI_PS
    wake_middle = gate.slot_ps(p.preamble_start[0]) + 80.0 - 8 * gate.UI_PS
    assert sched.falls_ps[0][0] == pytest.approx(idle_middle - 10.0)
    assert sched.rises_ps[1][0] == pytest.approx(wake_middle + 4.0)
    # the preamble and data run eight plus data cycles, and the burst runs on
    assert p.end - p.preamble_start[0] == 2 * (gate.PREAMBLE_CYCLES + cycles[0].data_cycles + gate.TAIL_CYCLES)
    assert set(p.clk6[p.preamble_start[0]:]) == {0, 1}


def test_sweep_offsets_cover_two_ui_in_2_ps_steps():
    offsets = np.array(gate.SWEEP_OFFSETS_PS)
    assert offsets[0] == pytest.approx(-gate.UI_PS, abs=1e-3)
    assert offsets[-1] == pytest.approx(gate.UI_PS, abs=1e-3)
    assert np.max(np.diff(offsets)) <= 2.0 + 1e-9
    assert 0.0 in offsets


def test_gate_cycles_deal_every_offset_once():
    cycles = gate.gate_cycles([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], 3)
    assert [c.offsets_ps for c in cycles] == [(1.0, 2.0, 3.0), (4.0, 5.0, 6.0), (7.0, 7.0, 7.0)]


def test_strobe_transmitter_keeps_the_strobe_legs_only():
    text = gate.strobe_transmitter()
    assert ".subckt lane_tx_strobe " in text
    for name in ("xmsp", "xpsp", "xdsp", "xmsn", "xpsn", "xdsn"):
        assert f"\n{name} " in text
    for name in ("xtree", "xpdq", "xddq"):
        assert f"\n{name} " not in text


def test_string_taps_known_ends_and_order():
    taps = gate.string_taps(0.7)
    assert len(taps) == 64
    assert taps[0] / 0.7 == pytest.approx(0.391, abs=1e-3)
    assert taps[-1] / 0.7 == pytest.approx(0.985, abs=1e-3)
    assert np.all(np.diff(taps) > 0)
    assert gate.string_taps(0.665)[0] == pytest.approx(taps[0] * 0.665 / 0.7)


def test_string_taps_reject_a_broken_string(tmp_path):
    text = (spice.LEVELS / "rdac64.sp").read_text()
    broken = tmp_path / "rdac64.sp"
    broken.write_text(text.replace("r17  t16  t17", "* r17  t16  t17"))
    with pytest.raises(ValueError, match="r1 to r64"):
        gate.string_taps(0.7, broken)


def test_pingpong_writes_the_idle_tree_a_word_before_the_swap():
    word = gate.WORD_CLOCK_UI
    codes = [0] * 40 + [32] * 40 + [63] * 40
    a, b, sel = gate.pingpong(codes)
    # both trees start on the first code, tree A driving
    assert a[0] == b[0] == 0 and sel[0] == 0
    # 0 to 32: tree B takes 32 a word before sel swaps to it at the change
    assert b[40 - word - 1] == 0 and b[40 - word] == 32
    assert sel[39] == 0 and sel[40] == 1
    assert a[:64] == [0] * 64
    # 32 to 63: now tree A is idle and takes the code, and sel swaps back
    assert a[80 - word - 1] == 0 and a[80 - word] == 63
    assert sel[79] == 1 and sel[80] == 0
    assert b[40 - word:] == [32] * (120 - 40 + word)
    # the driving tree's bits never move, and the output follows the plan
    driving = [bb if s else aa for aa, bb, s in zip(a, b, sel)]
    assert driving == codes
    for k in range(1, len(codes)):
        if (a[k] != a[k - 1]) or (b[k] != b[k - 1]):
            moved = "a" if a[k] != a[k - 1] else "b"
            assert moved == ("b" if sel[k] == 0 else "a")


def test_pingpong_holds_a_code_that_never_changes():
    a, b, sel = gate.pingpong([5] * 30)
    assert a == b == [5] * 30 and sel == [0] * 30


def test_pingpong_needs_a_word_before_each_change():
    word = gate.WORD_CLOCK_UI
    with pytest.raises(ValueError, match="slot 10"):
        gate.pingpong([0] * 10 + [1] * 40)
    # a word to write the idle tree, but no word after the last swap
    with pytest.raises(ValueError, match="idle tree"):
        gate.pingpong([0] * 20 + [1] * (word + 5) + [2] * 40)
    gate.pingpong([0] * 20 + [1] * (2 * word) + [2] * 40)


def test_dac_control_voltages_step_line_s_through_its_idle_tree():
    codes = [0] * 40 + [63] * 40
    text = gate.control_voltages(codes, gate.string_taps(0.7), 32, dac=True)
    lines = text.splitlines()
    xdac = next(i for i, line in enumerate(lines) if line.startswith("xdac "))
    nets = (lines[xdac] + " " + lines[xdac + 1].lstrip("+")).split()[1:]
    assert nets[:13] == [f"csa{b}" for b in range(6)] + [f"csb{b}" for b in range(6)] + ["ssel"]
    # line R held: both trees on one set of nets, sel at ground
    assert nets[13:26] == [f"cr{b}" for b in range(6)] * 2 + ["0"]
    assert nets[26:] == ["vctl_s", "vctl_r", "vdd_stb", "0", "rdac64"]
    # tree A's bits never move; tree B's and sel's do
    assert all("PWL(0 0)" in line or "PWL(0 {vdd})" in line for line in lines if line.startswith("vcsa"))
    assert all(line.count("p ") == 2 for line in lines if line.startswith("vcsb"))
    assert next(line for line in lines if line.startswith("vssel")).count("p ") == 2


def test_ideal_control_voltages_have_no_dac():
    text = gate.control_voltages([0] * 10, gate.string_taps(0.7), 32, dac=False)
    assert "rdac64" not in text and "vctls" in text


def test_trim_of_follows_the_rule(tmp_path):
    curves = [[0.0] * 63 + [r] for r in (120.0, 150.0, 170.0, 200.0)]
    (tmp_path / "model_tt.json").write_text(json.dumps({"vernier_curves_ps": curves}))
    assert gate.trim_of("tt", tmp_path) == 2
    with pytest.raises(ValueError, match="no model parameter set"):
        gate.trim_of("ss_hot", tmp_path)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def result(oks=(True, False)):
    entries = [{"offset_ps": float(i), "ok": ok, "reason": "" if ok else "div4 moved +1 strobe cycles",
                "en_fall_offset_ps": float(i) + 0.1, "en_rise_offset_ps": float(i) - 0.1,
                "shift_div2": 0.0, "shift_div4": 0.0 if ok else 1.0} for i, ok in enumerate(oks)]
    settle = {"0": {"ok": True, "reason": "", "settling_rise_ps": [1.5, 0.2], "settling_fall_ps": [-1.0, 0.0],
                    "settled_rise_ps": 90.0, "settled_fall_ps": 91.0}}
    return {"trim": 2, "arrival_ps": {"rise": 77.0, "fall": 77.5}, "gate": entries, "settle": settle,
            "cpu_s": {"arrival": 4.0, "gate": 100.0, "settle": 50.0}}


def test_record_round_trip_keeps_failures(tmp_path):
    path = tmp_path / "strobe_gate.json"
    gate.write_record(path, "tt", gate.record_entry(result(), "test run"))
    gate.write_record(path, "ss_hot", gate.record_entry(result((True, True)), "test run"))
    data = json.loads(path.read_text())
    assert data["generated"].startswith("generated by python3 -m nairn.blocks.strobe_gate")
    found = gate.read_record(path)
    assert found["tt"]["pass"] == [True, False]
    assert found["tt"]["gate_phase_errors"] == 1
    assert found["ss_hot"]["gate_phase_errors"] == 0
    assert found["tt"]["settling"]["0"]["rise_ps"] == [1.5, 0.2]


@pytest.mark.parametrize("damage", ["missing", "not_json", "short_pass", "miscount", "no_note", "nan"])
def test_garbled_record_fails(tmp_path, damage):
    path = tmp_path / "strobe_gate.json"
    if damage != "missing":
        gate.write_record(path, "tt", gate.record_entry(result(), "test run"))
        data = json.loads(path.read_text())
        entry = data["corners"]["tt"]
        if damage == "not_json":
            path.write_text(path.read_text()[:-20])
        else:
            if damage == "short_pass":
                entry["pass"] = entry["pass"][:1]
            elif damage == "miscount":
                entry["gate_phase_errors"] = 0
            elif damage == "no_note":
                data["generated"] = "by hand"
            elif damage == "nan":
                entry["settling"]["0"]["rise_ps"] = [float("nan")]
            path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="strobe-gate record"):
        gate.read_record(path)


# ----------------------------------------------------------------------------
# stb_rx output against the pads
# ----------------------------------------------------------------------------
def gated_output(pad_rises, delay=30 * PS, extra=(), drop=None, runt=None, dt=1 * PS):
    """stb_rx output: high from each pad rise plus delay for half a period,
    with extra pulses, one pulse left out, or one runt added."""
    t = np.arange(0, pad_rises[-1] + 4 * T, dt)
    v = np.zeros(t.size)
    starts = [p + delay for i, p in enumerate(pad_rises) if i != drop] + list(extra)
    for start in starts:
        v[(t >= start) & (t < start + T / 2)] = 0.7
    if runt is not None:
        v += 0.3 * np.exp(-(((t - runt) / (10 * PS)) ** 2))
    return t, v


def judge_output(pad, **kwargs):
    t, v = gated_output(pad, **kwargs)
    return gate.judge_output(t, pad, pad + T / 2, v, 0.7, T, cycle=0)


def test_clean_output_reads_right():
    pad = pad_runs([20, 20])
    found = judge_output(pad)
    assert found.ok, found.reason


def test_output_pulse_in_idle_reads_wrong():
    pad = pad_runs([20, 20])
    found = judge_output(pad, extra=[pad[19] + 10 * T])
    assert not found.ok
    assert "output rises with no pad edge" in found.reason


def test_lost_output_pulse_reads_wrong():
    pad = pad_runs([20, 20])
    found = judge_output(pad, drop=20)
    assert not found.ok
    assert "pad rises with no output edge" in found.reason


def test_output_runt_reads_wrong():
    pad = pad_runs([20, 20])
    found = judge_output(pad, runt=pad[19] + 10 * T)
    assert not found.ok
    assert "runts" in found.reason


def test_output_judgement_reads_only_its_idle():
    pad = pad_runs([20, 20, 20])
    t, v = gated_output(pad, extra=[pad[39] + 10 * T])
    assert gate.judge_output(t, pad, pad + T / 2, v, 0.7, T, cycle=0, before_cycles=6, after_cycles=10).ok
    assert not gate.judge_output(t, pad, pad + T / 2, v, 0.7, T, cycle=1).ok


def test_phase_before_idle_is_read_after_the_code_change():
    # the run-in moves the line's latency by a whole cycle 10 cycles before idle
    pad = pad_runs([30, 20])
    late = np.where(np.arange(pad.size) >= 20, LATENCY + T, LATENCY)
    div2 = np.array([p + d for i, (p, d) in enumerate(zip(pad, late)) if i % 2 == 1])
    div4 = np.array([p + d for i, (p, d) in enumerate(zip(pad, late)) if i % 4 == 3])
    found = gate.judge_phase(pad, div2, div4, T, cycle=0, before_cycles=6, after_cycles=10)
    assert found.ok, found.reason
    found = gate.judge_phase(pad, div2, div4, T, cycle=0)
    assert not found.ok
    assert "spreads" in found.reason


def test_analyse_without_a_vector_fails_clearly():
    sched = gate.schedule([gate.Cycle((0.0,), 4, 0)], 4, {"rise": 80.0, "fall": 80.0})
    wave = {"time": np.linspace(0, 1e-9, 100), "v(rx_sp)": np.zeros(100)}
    with pytest.raises(spice.SimError, match="no v\\(rx_sn\\)"):
        gate.analyse(wave, sched, 0.7)


# ----------------------------------------------------------------------------
# Arrival of the strobe at the pads
# ----------------------------------------------------------------------------
def arrival_pad(rise_ps, fall_ps, first_extra_ps=0.0, drop_last=False):
    """Differential pad of the arrival run: the start's fall, the cycles, the
    idle, and the cycles after it, whose first rise comes first_extra_ps late."""
    clk6, _, last_fall, first_rise = gate.arrival_levels()
    edges = []
    for k in range(1, len(clk6)):
        if clk6[k] != clk6[k - 1]:
            late = first_extra_ps if k == first_rise else 0.0
            edges.append(gate.slot_ps(k) + (rise_ps + late if clk6[k] else fall_ps))
    if drop_last:
        edges = edges[:-2]
    t, v = square(np.array(edges) * PS, (gate.slot_ps(len(clk6)) + 300) * PS)
    # the first edge falls; before it both legs are high, zero difference
    v = 0.7 - v
    v = np.where(t < edges[0] * PS - 20 * PS, 0.35, v) - 0.35
    return t, 2 * v


@pytest.mark.parametrize("rise, fall", [(80.0, 77.0), (95.0, 99.0)])
def test_arrival_known_answer(rise, fall):
    t, pad = arrival_pad(rise, fall, first_extra_ps=5.0)
    found = gate.arrival_delays(t, pad, 0.7)
    assert found["rise"] == pytest.approx(rise + 5.0, abs=0.3)
    assert found["fall"] == pytest.approx(fall, abs=0.3)


def test_arrival_with_a_missing_cycle_fails():
    t, pad = arrival_pad(80.0, 80.0, drop_last=True)
    with pytest.raises(spice.SimError, match="pad rises"):
        gate.arrival_delays(t, pad, 0.7)
