# ----------------------------------------------------------------------------
# test_edges.py : edge-response bench deck and measurement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nairn.blocks import edges
from nairn.spice import SimError

UI = edges.UI_PS
VDD = 0.7


def smooth_step(t_ps, at_ps, width_ps=12.0):
    return 0.5 * (1 + np.tanh((t_ps - at_ps) / width_ps))


def synthetic(rise_at=10.0, fall_at=14.0, left_peak=40.0, right_peak=-25.0, strobe_at=4.0, tail_mv=0.0):
    """Pad waveforms of the bench's bit plan with known, linear edges."""
    segments, bits = edges.plan()
    t = np.arange(0.0, edges.stop_ps(segments) + 20.0, 0.5)
    victim = np.zeros_like(t)
    for k in range(1, len(bits["victim"])):
        step = bits["victim"][k] - bits["victim"][k - 1]
        if step:
            victim += 700.0 * step * smooth_step(t, edges.bit_start(k) + (rise_at if step > 0 else fall_at), 6.0)
    for side, peak in (("left", left_peak), ("right", right_peak)):
        for k in range(1, len(bits[side])):
            step = bits[side][k] - bits[side][k - 1]
            if step:
                victim += step * peak * np.exp(-0.5 * ((t - edges.bit_start(k) - 35.0) / 15.0) ** 2)
    # a slow tail that has not settled by the end of a segment
    first = edges.bit_start(segments[0].edge_bit)
    victim += tail_mv * np.clip((t - first) / (edges.RESPONSE_UI * UI), 0, 1)

    strobe = edges.strobe_bits(len(bits["victim"]))
    level = np.zeros_like(t)
    for k in range(1, len(strobe)):
        if strobe[k] != strobe[k - 1]:
            level += (strobe[k] - strobe[k - 1]) * smooth_step(t, edges.bit_start(k) + strobe_at, 8.0)
    p = 700.0 * level
    wave = {"time": t * 1e-12, "v(rx_dq)": victim * 1e-3, "v(rx_sp)": p * 1e-3, "v(rx_sn)": (700.0 - p) * 1e-3}
    return wave, segments


def test_known_edges_are_recovered():
    figures = edges.measure_wave(*synthetic(), VDD)
    assert figures["edge_low_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["edge_high_mv"] == pytest.approx(700.0, abs=0.1)
    assert figures["edge_victim_rise_arrival_ps"] == pytest.approx(10.0, abs=0.1)
    assert figures["edge_victim_fall_arrival_ps"] == pytest.approx(14.0, abs=0.1)
    assert figures["edge_left_rise_peak_mv"] == pytest.approx(40.0, abs=0.2)
    assert figures["edge_left_fall_peak_mv"] == pytest.approx(-40.0, abs=0.2)
    assert figures["edge_right_rise_peak_mv"] == pytest.approx(-25.0, abs=0.2)
    assert figures["strobe_rise_arrival_ps"] == pytest.approx(4.0, abs=0.1)
    assert figures["strobe_fall_arrival_ps"] == pytest.approx(4.0, abs=0.1)
    rise = np.array(figures["edge_victim_rise_mv"])
    assert rise[-1] == pytest.approx(700.0, abs=0.1)
    assert len(rise) == len(edges.response_grid())
    assert figures["edge_history_bits"] == edges.HISTORY_BITS
    assert figures["edge_repeat_error_mv"] < 0.5


def test_histories_of_linear_edges_equal_the_settled_edge():
    # earlier edges of a segment are taken off at their own offsets, so a
    # linear line gives every history the settled response
    figures = edges.measure_wave(*synthetic(), VDD)
    rise = np.array(figures["edge_victim_rise_mv"])
    fall = np.array(figures["edge_victim_fall_mv"])
    names = [name for name in figures if name.startswith("edge_victim_") and "_h" in name]
    assert len(names) == 2 ** edges.HISTORY_BITS - 2
    for name in names:
        want = rise if "_rise_" in name else fall
        assert np.max(np.abs(np.array(figures[name]) - want)) < 0.5, name


def test_early_strobe_before_the_bit_start_is_found():
    figures = edges.measure_wave(*synthetic(strobe_at=-6.0), VDD)
    assert figures["strobe_rise_arrival_ps"] == pytest.approx(-6.0, abs=0.1)


def test_swapped_strobe_legs_raise():
    wave, segments = synthetic()
    wave["v(rx_sp)"], wave["v(rx_sn)"] = wave["v(rx_sn)"], wave["v(rx_sp)"]
    with pytest.raises(SimError, match="strobe bit"):
        edges.measure_wave(wave, segments, VDD)


def test_unsettled_response_raises():
    with pytest.raises(SimError, match="still moves"):
        edges.measure_wave(*synthetic(tail_mv=40.0), VDD)


def test_short_run_raises():
    wave, segments = synthetic()
    wave = {name: values[: values.size // 2] for name, values in wave.items()}
    with pytest.raises(SimError, match="does not cover"):
        edges.measure_wave(wave, segments, VDD)


def test_victim_that_never_switches_raises():
    wave, segments = synthetic()
    wave["v(rx_dq)"] = wave["v(rx_dq)"] * 0.1
    with pytest.raises(SimError, match="do not span the supply"):
        edges.measure_wave(wave, segments, VDD)


def test_deck_loads_the_victim_with_the_receiver_cells():
    body, control, cells, segments = edges.deck()
    assert "xch  tx_nl tx_dq tx_nr rx_nl rx_dq rx_nr channel3" in body
    assert body.count("rx_dq vref ck_") == 2 and "strongarm" in body
    assert "xedge rx_dq vref edge vdd_rx 0 dq_edge_rx" in body
    for node in ("tx_dq", "rx_dq", "tx_nl", "rx_nr", "tx_sp", "rx_sn"):
        assert f" {node} 0 '150f*cap_scale'" in body
    lines = body.splitlines()
    assert sum(line.startswith("X") and line.endswith(" tx_predrv") for line in lines) == 5
    assert sum(line.startswith("X") and line.endswith(" tx_drv") for line in lines) == 5
    assert "v(rx_dq)" in control


def test_plan_measures_every_history_once_from_a_settled_start():
    segments, bits = edges.plan()
    measured = [(s.edge, s.history) for s in segments if s.line == "victim" and not s.repeat]
    assert len(measured) == len(set(measured)) == 2 ** edges.HISTORY_BITS
    for segment in segments:
        victim = bits["victim"]
        before = victim[segment.first_bit - 1]
        if segment.line == "victim":
            # the segment starts settled at the oldest history bit
            assert before == int(segment.history[0])
            window = victim[segment.edge_bit - len(segment.history):segment.edge_bit]
            assert "".join(map(str, window)) == segment.history
            assert victim[segment.edge_bit] != victim[segment.edge_bit - 1]
        else:
            line = bits[segment.line]
            assert line[segment.edge_bit] != line[segment.edge_bit - 1]
            assert victim[segment.first_bit - edges.RESPONSE_UI:segment.first_bit + edges.RESPONSE_UI] == [1] * (2 * edges.RESPONSE_UI)


def test_each_neighbour_switches_once_each_way():
    _, bits = edges.plan()
    for line in edges.NEIGHBOURS:
        line_bits = bits[line]
        assert sum(b != a for a, b in zip(line_bits, line_bits[1:])) == 2
