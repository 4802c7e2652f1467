# ----------------------------------------------------------------------------
# test_lane_rules.py : lane code rule, bit reading and CPU table
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nairn import cputime, lane

UI_PS = lane.UI_PS


def figures(offset_ps, step_ps=2.0, aperture_ps=5.0, pd_b_ps=60.0):
    curve = step_ps * np.arange(64)
    codes = [0, 32, 63]
    even = [offset_ps + curve[c] for c in codes]
    return {
        "vernier_curve_ps": list(curve),
        "strobe_codes": codes,
        "strobe_even_ps": even,
        "strobe_odd_ps": even,
        "strobe_replica_ps": even,
        "slicer_aperture_ps": aperture_ps,
        "pd_sample_b_ps": pd_b_ps,
        "vernier_trim": 2,
    }


# ----------------------------------------------------------------------------
# Code rule
# ----------------------------------------------------------------------------
def test_code_puts_sample_half_ui_after_strobe():
    # 100 ps at code 0, 2 ps a code, 5 ps aperture: 105 + 2c = 41.67 + k UI
    # holds at codes 10 and 51.7, and the one nearer mid-range is taken
    chosen = lane.choose_codes(figures(100.0))
    instant = 100.0 + 2.0 * chosen["code_s"] + 5.0
    assert abs(lane.wrap_ui(instant - UI_PS / 2)) <= 1.0
    assert chosen["code_s"] == 52


def test_code_moves_the_right_way_with_insertion_delay():
    early = lane.choose_codes(figures(100.0))["code_s"]
    late = lane.choose_codes(figures(110.0))["code_s"]
    assert late == early - 5


def test_replica_code_meets_b_clock():
    chosen = lane.choose_codes(figures(100.0, pd_b_ps=60.0))
    assert abs(lane.wrap_ui(100.0 + 2.0 * chosen["code_r"] - 60.0)) <= 1.0


def test_worse_slicer_sets_the_code():
    base = figures(100.0)
    base["strobe_odd_ps"] = [v + 10.0 for v in base["strobe_even_ps"]]
    chosen = lane.choose_codes(base)
    even = 105.0 + 2.0 * chosen["code_s"] - UI_PS / 2
    odd = even + 10.0
    assert abs(abs(lane.wrap_ui(even)) - abs(lane.wrap_ui(odd))) <= 2.0


def test_short_curve_fails():
    broken = figures(100.0)
    broken["vernier_curve_ps"] = broken["vernier_curve_ps"][:40]
    with pytest.raises(ValueError):
        lane.choose_codes(broken)


def test_missing_figure_fails():
    broken = figures(100.0)
    del broken["slicer_aperture_ps"]
    with pytest.raises(KeyError):
        lane.choose_codes(broken)


# ----------------------------------------------------------------------------
# Reading the demux outputs
# ----------------------------------------------------------------------------
def demux_wave(bits, order, word_s=8 * UI_PS * 1e-12, vdd=0.7):
    words = len(bits) // 8
    t = np.arange(0, (words + 2) * word_s, 1e-12)
    wave = {"time": t, "v(xrx.div4)": np.where((t % word_s) < word_s / 2, vdd, 0.0)}
    index = np.minimum((t // word_s).astype(int), words - 1)
    for slot, output in enumerate(order):
        wave[f"v(q{output})"] = vdd * np.asarray(bits).reshape(words, 8)[:, slot][index]
    return wave


def test_received_bits_in_order():
    bits = np.random.default_rng(3).integers(0, 2, 64)
    order = (3, 1, 0, 2, 7, 5, 4, 6)
    got = lane.received_bits(demux_wave(bits, order), order, 0.35)
    assert list(got[:56]) == list(bits[:56])


def test_received_bits_wrong_order_differs():
    bits = np.random.default_rng(4).integers(0, 2, 64)
    order = (3, 1, 0, 2, 7, 5, 4, 6)
    got = lane.received_bits(demux_wave(bits, order), tuple(range(8)), 0.35)
    assert list(got[:56]) != list(bits[:56])


def test_dead_divider_fails():
    wave = demux_wave([0, 1] * 32, tuple(range(8)))
    wave["v(xrx.div4)"] = np.zeros_like(wave["time"])
    with pytest.raises(Exception, match="div4"):
        lane.received_bits(wave, tuple(range(8)), 0.35)


# ----------------------------------------------------------------------------
# CPU table
# ----------------------------------------------------------------------------
def test_cpu_table_reads_every_run(tmp_path):
    for bench, run, cpu in (("blocks", "tt", 120.5), ("lane", "ss_hot", 300.0)):
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"vernier_range_ps = 120\ncpu_seconds = {cpu}\n")
    rows = cputime.table(tmp_path)
    assert [(r[0], r[1], r[2]) for r in rows] == [("blocks", "tt", 120.5), ("lane", "ss_hot", 300.0)]


def test_cpu_table_fails_on_a_cut_log(tmp_path):
    folder = tmp_path / "spec" / "lane" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("prbs_errors = 0\n")
    with pytest.raises(ValueError, match="cpu_seconds"):
        cputime.table(tmp_path)


def test_cpu_table_fails_with_no_logs(tmp_path):
    with pytest.raises(ValueError):
        cputime.table(tmp_path)
