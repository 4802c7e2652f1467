# ----------------------------------------------------------------------------
# test_lane_rules.py : trained codes, bit reading and CPU table
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nairn import cputime, lane

UI_PS = lane.UI_PS


def trained(**change):
    values = {"code_c": 34, "code_s": 26, "trim": 2, "vref_code": 31, "offset": -8}
    values.update(change)
    return {"trained": values}


# ----------------------------------------------------------------------------
# Trained codes and agreement
# ----------------------------------------------------------------------------
def test_trained_codes_map_to_the_lines():
    codes = lane.trained_codes(trained())
    assert codes == {"code_r": 34, "code_s": 26, "trim": 2, "vref_code": 31}


def test_trained_code_out_of_range_fails():
    with pytest.raises(ValueError, match="code_s"):
        lane.trained_codes(trained(code_s=64))
    with pytest.raises(ValueError, match="trim"):
        lane.trained_codes(trained(trim=4))
    with pytest.raises(ValueError, match="no trained codes"):
        lane.trained_codes({})


def test_agreement_against_the_transistors():
    assert lane.agreement_pct(360.0, 300.0) == pytest.approx(20.0)
    assert lane.agreement_pct(240.0, 300.0) == pytest.approx(20.0)
    assert lane.agreement_pct(300.0, 360.0) == pytest.approx(100 / 6)


def test_agreement_with_no_eye_fails():
    with pytest.raises(Exception, match="no eye"):
        lane.agreement_pct(300.0, 0.0)
    with pytest.raises(Exception, match="no eye"):
        lane.agreement_pct(float("nan"), 300.0)


def test_eye_code_moves_against_a_late_sample():
    figures = {"vernier_curve_ps": [2.0 * k for k in range(64)], "vernier_trim": 2,
               **{f"vernier_point_trim{t}_code{k}_ps": 2.0 * k for t in range(4) for k in (0, 16, 32, 48, 63)}}
    codes = {"code_s": 30, "trim": 2}
    # 0.12 UI late is 10 ps, five codes of 2 ps
    assert lane.eye_code(figures, codes, 0.12) == pytest.approx(25.0)
    assert lane.eye_code(figures, codes, -0.12) == pytest.approx(35.0)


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


def test_cpu_table_counts_the_fault_reruns(tmp_path):
    for folder, cpu in ((tmp_path / "spec" / "logic" / "tt", 86.0),
                        (tmp_path / "faults" / "unreset" / "run" / "spec" / "logic" / "tt", 92.0)):
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"failures = 2\ncpu_seconds = {cpu}\n")
    rows = cputime.table(tmp_path)
    assert [(r[0], r[1], r[2]) for r in rows] == [("logic", "tt", 86.0), ("logic", "tt fault unreset", 92.0)]
    cut = tmp_path / "faults" / "unreset" / "run" / "spec" / "logic" / "tt" / "command.log"
    cut.write_text("failures = 2\n")
    with pytest.raises(ValueError, match="cpu_seconds"):
        cputime.table(tmp_path)


def test_cpu_table_fails_on_a_cut_log(tmp_path):
    folder = tmp_path / "spec" / "lane" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("prbs_errors = 0\n")
    with pytest.raises(ValueError, match="cpu_seconds"):
        cputime.table(tmp_path)


def test_cpu_table_fails_with_no_logs(tmp_path):
    with pytest.raises(ValueError):
        cputime.table(tmp_path)


def test_cpu_table_prints_the_sum_against_the_budget(tmp_path, capsys):
    for run, cpu in (("tt", 7000.0), ("ss_hot", 6500.0)):
        folder = tmp_path / "spec" / "lane" / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"cpu_seconds = {cpu}\n")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "13500.0" in out
    assert "OVER by 500 s" in out


# ----------------------------------------------------------------------------
# VREF start level
# ----------------------------------------------------------------------------
def test_vref_nodes_start_at_the_trained_code_tap():
    taps = [300.0 + k for k in range(64)]
    level = lane.vref_level({"vref_taps_mv": taps}, 40)
    assert level == pytest.approx(0.340)
    body = lane.deck({"code_s": 30, "code_r": 20, "trim": 1, "vref_code": 40}, vref_v=level)[0]
    ic = [line for line in body.splitlines() if line.startswith(".ic")]
    assert ic == [".ic v(xrx.vref)=0.34000 v(xrx.vref_bit)=0.34000 v(xrx.vref_edge)=0.34000"]


def test_vref_level_needs_the_taps():
    with pytest.raises(ValueError, match="64 VREF taps"):
        lane.vref_level({"vref_taps_mv": [350.0] * 10}, 3)
    with pytest.raises(ValueError, match="64 VREF taps"):
        lane.vref_level({}, 3)
    with pytest.raises(ValueError, match="is 0.0 V"):
        lane.vref_level({"vref_taps_mv": [0.0] * 64}, 3)
    with pytest.raises(ValueError, match="tap voltage"):
        lane.deck({"code_s": 30, "code_r": 20, "trim": 1, "vref_code": 40})
