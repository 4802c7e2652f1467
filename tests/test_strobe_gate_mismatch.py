# ----------------------------------------------------------------------------
# test_strobe_gate_mismatch.py : stb_rx over mismatch seeds at the strobe gate
# ----------------------------------------------------------------------------
import json
import re

import numpy as np
import pytest

from nairn import spice
from nairn.blocks import strobe_gate as gate

PS = 1e-12
T = gate.PERIOD_PS * PS
VDD = 0.7
DT = 1 * PS


# ----------------------------------------------------------------------------
# Synthetic idle and wake
# ----------------------------------------------------------------------------
def smooth(v, samples=10):
    """Edges of about samples x DT, so that every edge passes between samples."""
    kernel = np.ones(samples) / samples
    return np.convolve(np.pad(v, (samples, samples), mode="edge"), kernel, mode="same")[samples:-samples]


def idle_and_wake(extra_out=(), drop=None, park_bp=0.42, gated_leak=0.0, cycles=20, gap_cycles=20):
    """Pads, en, stb_rx's output and bp across one idle: cycles of strobe,
    a static word with the legs parked in its middle, cycles of strobe. The
    output is high for half a period 30 ps after each pad rise, with extra
    pulses starting at extra_out and the pulse of pad rise `drop` left out."""
    start = 0.5e-9
    rises = list(start + np.arange(cycles) * T)
    rises += list(rises[-1] + gap_cycles * T + np.arange(cycles) * T)
    rises = np.array(rises)
    t = np.arange(0, rises[-1] + 4 * T, DT)
    padp = np.zeros(t.size)
    for r in rises:
        padp[(t >= r) & (t < r + T / 2)] = VDD
    padn = VDD - padp
    gap_from, gap_to = rises[cycles - 1] + T, rises[cycles]
    middle = (gap_from + gap_to) / 2
    park = (t > middle - 2 * T) & (t < middle + 2 * T)
    padn[park] = 0.0
    en = np.where((t > gap_from + 4 * T) & (t < gap_to - 4 * T), 0.0, VDD)
    out = np.zeros(t.size)
    starts = [r + 30 * PS for i, r in enumerate(rises) if i != drop] + list(extra_out)
    for s in starts:
        out[(t >= s) & (t < s + T / 2)] = VDD
    out = np.where(en < VDD / 2, np.maximum(out, gated_leak), out)
    # bp follows the park a few tens of ps late, as it does behind stb_rx's first stages
    bp = np.where((t > middle - 2 * T + 30 * PS) & (t < middle + 2 * T + 30 * PS), park_bp, 0.0)
    waves = {"padp": smooth(padp), "padn": smooth(padn), "out": smooth(out), "en": smooth(en), "bp": smooth(bp)}
    return t, waves, rises, middle


def judge(t, waves, **kwargs):
    return gate.judge_seed(t, waves["padp"], waves["padn"], waves["out"], waves["en"], waves["bp"], VDD, 0,
                           before_cycles=6, after_cycles=10, **kwargs)


# ----------------------------------------------------------------------------
# Judging one seed
# ----------------------------------------------------------------------------
def test_clean_cycle_reads_right_with_the_park_levels():
    t, waves, _, _ = idle_and_wake(park_bp=0.42)
    found = judge(t, waves)
    assert found.ok, found.reason
    assert found.parked_bp_v == pytest.approx(0.42, abs=1e-3)
    assert found.parked_bp_peak_v == pytest.approx(0.42, abs=1e-3)
    assert found.gated_out_peak_v == pytest.approx(0.0, abs=1e-6)


def test_gained_edge_at_the_park_reads_wrong():
    _, _, _, middle = idle_and_wake()
    t, waves, _, _ = idle_and_wake(extra_out=[middle - T])
    found = judge(t, waves)
    assert not found.ok
    assert "output rises with no pad edge" in found.reason
    assert found.gated_out_peak_v == pytest.approx(VDD, abs=1e-3)


def test_lost_edge_after_wake_reads_wrong():
    t, waves, _, _ = idle_and_wake(drop=21)
    found = judge(t, waves)
    assert not found.ok
    assert "pad rises with no output edge" in found.reason


def test_gated_output_peak_is_read_while_en_is_low():
    t, waves, _, _ = idle_and_wake(gated_leak=0.05)
    found = judge(t, waves)
    assert found.ok, found.reason
    assert found.gated_out_peak_v == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("bad", ["length", "nan", "no_park", "no_gate", "one_run"])
def test_judge_seed_rejects_garbled_input(bad):
    t, waves, rises, _ = idle_and_wake()
    if bad == "length":
        waves["bp"] = waves["bp"][:-1]
    elif bad == "nan":
        waves["out"] = waves["out"].copy()
        waves["out"][100] = np.nan
    elif bad == "no_park":
        waves["padn"] = smooth(VDD - np.where(waves["padp"] > VDD / 2, VDD, 0.0))
    elif bad == "no_gate":
        waves["en"] = np.full(t.size, VDD)
    elif bad == "one_run":
        keep = t < rises[19] + 3 * T
        t = t[keep]
        waves = {k: v[keep] for k, v in waves.items()}
    with pytest.raises(ValueError):
        judge(t, waves)


# ----------------------------------------------------------------------------
# Thresholds on the ramps
# ----------------------------------------------------------------------------
def ramp(switch_v, direction="rise", start_state=None):
    """vd ramping -0.25 to 0.25 V (rise) or back (fall) over 3 ns, out
    switching where vd passes switch_v (None: never)."""
    t = np.arange(0, 3e-9, DT)
    vd = np.linspace(-0.25, 0.25, t.size) if direction == "rise" else np.linspace(0.25, -0.25, t.size)
    if switch_v is None:
        high = np.zeros(t.size, bool)
    elif direction == "rise":
        high = vd >= switch_v
    else:
        high = vd > switch_v
    out = np.where(high, VDD, 0.0)
    if start_state is not None:
        out[:] = start_state
    return t, vd, smooth(out)


def test_threshold_from_low_known_answer():
    t, vd, out = ramp(0.03)
    assert gate.ramp_threshold(t, vd, out, VDD, 0, t[-1], "rise") == pytest.approx(0.03, abs=1e-3)


def test_threshold_from_high_known_answer():
    t, vd, out = ramp(-0.02, "fall")
    assert gate.ramp_threshold(t, vd, out, VDD, 0, t[-1], "fall") == pytest.approx(-0.02, abs=1e-3)


def test_threshold_beyond_the_ramp():
    t, vd, out = ramp(None, start_state=VDD)
    assert gate.ramp_threshold(t, vd, out, VDD, 0, t[-1], "rise") == float("-inf")
    t, vd, out = ramp(None)
    assert gate.ramp_threshold(t, vd, out, VDD, 0, t[-1], "rise") == float("inf")
    t, vd, out = ramp(None, "fall")
    assert np.isnan(gate.ramp_threshold(t, vd, out, VDD, 0, t[-1], "fall"))


@pytest.mark.parametrize("bad", ["shape", "window", "direction"])
def test_ramp_threshold_rejects_garbled_input(bad):
    t, vd, out = ramp(0.0)
    with pytest.raises(ValueError):
        if bad == "shape":
            gate.ramp_threshold(t, vd[:-1], out, VDD, 0, t[-1], "rise")
        elif bad == "window":
            gate.ramp_threshold(t, vd, out, VDD, t[-1], 0, "rise")
        else:
            gate.ramp_threshold(t, vd, out, VDD, 0, t[-1], "up")


def test_ramp_mv_holds_the_ramp_ends():
    assert gate.ramp_mv(0.0123) == pytest.approx(12.3)
    assert gate.ramp_mv(float("-inf")) == -gate.RAMP_SPAN_V * 1e3
    assert gate.ramp_mv(float("inf")) == gate.RAMP_SPAN_V * 1e3
    assert gate.ramp_mv(float("nan")) is None


# ----------------------------------------------------------------------------
# Seeds and deck
# ----------------------------------------------------------------------------
CELL = """.subckt stb_rx padp padn en out vdd vss
Nn1p ap padp vss vss nmos_lvt nfin=2
Np1p ap padp vdd vdd pmos_lvt nfin=8
Cw1 ap vss '0.15f*cap_scale' m=1
.ends"""


def draws(text):
    return [float(x) for x in re.findall(r"delvtrand=(-?[\d.]+)", text)]


def test_seeded_copies_are_fixed_named_and_drawn_on_every_device():
    one = gate.seeded_stb_rx(CELL, (6101, 6102))
    assert one == gate.seeded_stb_rx(CELL, (6101, 6102))
    assert ".subckt stb_rx_s6101 " in one and ".subckt stb_rx_s6102 " in one
    assert len(draws(one)) == 4
    assert draws(one)[:2] != draws(one)[2:]
    # the same seed draws the same values alone or beside another
    assert draws(gate.seeded_stb_rx(CELL, (6102,))) == draws(one)[2:]


def test_seeded_draws_follow_the_fin_count():
    text = gate.seeded_stb_rx(CELL, gate.MISMATCH_SEEDS)
    values = np.array(draws(text)).reshape(-1, 2)
    assert np.std(values[:, 0]) == pytest.approx(0.020, rel=0.3)
    assert np.std(values[:, 1]) == pytest.approx(0.010, rel=0.3)


def test_seeded_copy_rejects_a_device_without_fins():
    with pytest.raises(ValueError):
        gate.seeded_stb_rx(CELL.replace(" nfin=8", ""), (6101,))


def test_mismatch_deck_gives_each_receiver_its_seed():
    seeds = (6101, 6102, 6103)
    sched = gate.schedule(gate.mismatch_cycles(len(seeds)), gate.MISMATCH_LEAD_CYCLES, {"rise": 80.0, "fall": 80.0})
    body, control, _ = gate.mismatch_deck(sched, 2, gate.string_taps(VDD), seeds)
    assert "xstb0  rx_sp rx_sn en0 stb0 vdd_stb 0 stb_rx_s6101" in body
    for i, seed in enumerate(seeds[1:], 1):
        assert f"esp{i} rx_sp{i} 0 rx_sp 0 1" in body
        assert f"xstb{i}  rx_sp{i} rx_sn{i} en{i} stb{i} vdd_stb 0 stb_rx_s{seed}" in body
    assert not re.search(r"\sstb_rx\s*$", body, re.M)
    assert "v(xstb2.bp)" in control.splitlines()[-1]
    with pytest.raises(ValueError):
        gate.mismatch_deck(sched, 2, gate.string_taps(VDD), seeds[:2])


def test_mismatch_cycles_run_both_end_offsets():
    cycles = gate.mismatch_cycles(4)
    assert len(cycles) == 2
    for cycle, offset in zip(cycles, (-gate.UI_PS, gate.UI_PS)):
        assert cycle.offsets_ps == pytest.approx((offset,) * 4, abs=1e-3)
        assert cycle.idle_ui == gate.GATE_IDLE_UI and cycle.code == gate.GATE_CODE


# ----------------------------------------------------------------------------
# Record and summary
# ----------------------------------------------------------------------------
def result(oks=((True, True), (True, False), (True, True)), lows=(0.05, -0.03, float("-inf")),
           peaks=(0.2, 0.25, 0.3)):
    seeds = list(gate.MISMATCH_SEEDS[:len(oks)])
    gate_rows = [[{"ok": ok, "reason": "" if ok else "1 output rises with no pad edge",
                   "judged_on": "dividers and stb_rx output" if k == 0 else "stb_rx output",
                   "shift_div2": 0.0 if k == 0 else float("nan"), "shift_div4": 0.0 if k == 0 else float("nan"),
                   "en_fall_offset_ps": o, "en_rise_offset_ps": o, "parked_bp_v": 0.1, "parked_bp_peak_v": peak,
                   "gated_out_peak_v": 0.001} for ok, o in zip(row, gate.MISMATCH_OFFSETS_PS)]
                 for k, (row, peak) in enumerate(zip(oks, peaks))]
    thresholds = [{"seed": s, "threshold_from_low_v": low, "threshold_from_high_v": -0.01,
                   "offset_v": (low - 0.01) / 2 if gate.inside_ramp(low) else float("nan"),
                   "parked_open_out_v": 0.0} for s, low in zip(seeds, lows)]
    return {"corner": "ss_cold", "vdd": 0.665, "trim": 2, "arrival_ps": {"fall": 80.0, "rise": 80.0},
            "seeds": seeds, "gate": gate_rows, "thresholds": thresholds,
            "cpu_s": {"arrival": 10.0, "offset": 40.0, "gate": 900.0}}


def test_entry_counts_wrong_phases_and_names_the_failed_seed_worst():
    entry = gate.mismatch_entry(result(), "test", "commit 0000000")
    assert entry["wrong_phases"] == 1
    assert entry["worst_seed"] == gate.MISMATCH_SEEDS[1]
    assert entry["threshold_from_low_mv"] == [50.0, -30.0, -gate.RAMP_SPAN_V * 1e3]
    assert entry["offset_mv"][2] is None


def test_worst_seed_without_failure_has_the_highest_park_peak():
    seeds = [1, 2, 3]
    peaks = [[0.1, 0.2], [0.31, 0.05], [0.3, 0.3]]
    assert gate.worst_seed(seeds, [[True, True]] * 3, peaks) == 2
    assert gate.worst_seed(seeds, [[True, True], [True, True], [True, False]], peaks) == 3
    with pytest.raises(ValueError):
        gate.worst_seed(seeds, [[True, True]] * 2, peaks)
    with pytest.raises(ValueError):
        gate.worst_seed(seeds, [[True, True]] * 3, [[0.1, 0.2], [np.nan, 0.1], [0.3, 0.3]])


def test_summary_counts_runs_and_wrong_phases():
    clean = gate.mismatch_entry(result(oks=((True, True),) * 3), "test", "commit 0000000")
    failed = gate.mismatch_entry(result(), "test", "commit 0000000")
    summary = gate.mismatch_summary({"ss_cold": failed, "ss_hot": clean})
    assert summary["corners"] == ["ss_cold", "ss_hot"]
    assert summary["seeds"] == {"ss_cold": 3, "ss_hot": 3}
    assert summary["runs"] == 12
    assert summary["wrong_phases"] == 1
    assert summary["failures"] == [("ss_cold", gate.MISMATCH_SEEDS[1], pytest.approx(gate.UI_PS, abs=1e-3),
                                    "1 output rises with no pad edge")]
    assert summary["worst"]["ss_hot"]["seed"] == gate.MISMATCH_SEEDS[2]
    lines = gate.summary_lines(summary)
    assert "12 seed and offset runs, 1 wrong phases" in lines[1]


def test_summary_rejects_garbled_entries():
    entry = gate.mismatch_entry(result(), "test", "commit 0000000")
    with pytest.raises(ValueError):
        gate.mismatch_summary({})
    with pytest.raises(ValueError):
        gate.mismatch_summary({"ss_cold": {**entry, "wrong_phases": 0}})
    with pytest.raises(ValueError):
        gate.mismatch_summary({"ss_cold": {k: v for k, v in entry.items() if k != "pass"}})
    other = {**entry, "offsets_ps": [0.0, 1.0]}
    with pytest.raises(ValueError):
        gate.mismatch_summary({"ss_cold": entry, "ss_hot": other})


def test_record_round_trip_keeps_other_corners(tmp_path):
    path = tmp_path / "record.json"
    entry = gate.mismatch_entry(result(), "test", "commit 0000000")
    gate.write_mismatch_record(path, {"ss_cold": entry})
    gate.write_mismatch_record(path, {"ss_hot": entry})
    found = gate.read_mismatch_record(path)
    assert set(found) == {"ss_cold", "ss_hot"}
    assert found["ss_cold"]["pass"] == entry["pass"]
    assert json.loads(path.read_text())["generated"].startswith("generated by")


@pytest.mark.parametrize("damage", ["json", "generated", "pass", "rows", "worst"])
def test_garbled_record_fails(tmp_path, damage):
    path = tmp_path / "record.json"
    entry = gate.mismatch_entry(result(), "test", "commit 0000000")
    data = {"generated": gate.MISMATCH_NOTE, "corners": {"ss_cold": entry}}
    if damage == "generated":
        data["generated"] = "by hand"
    elif damage == "pass":
        entry["pass"][0][0] = "yes"
    elif damage == "rows":
        entry["parked_bp_v"] = entry["parked_bp_v"][:1]
    elif damage == "worst":
        entry["worst_seed"] = 1
    path.write_text("{" if damage == "json" else json.dumps(data))
    with pytest.raises(ValueError, match="not a strobe-gate mismatch record"):
        gate.read_mismatch_record(path)


def test_plot_seed_needs_both_gates():
    t = np.linspace(0, 1e-9, 100)
    wave = {"time": t, "v(en0)": np.full(t.size, VDD)}
    with pytest.raises(spice.SimError):
        gate.plot_seed(wave, VDD, "unused.png", "test", 0)
