# ----------------------------------------------------------------------------
# test_phase_det.py : detector sampling, late edge and readout figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nairn.blocks import phase_det

PS = 1e-12
UI = phase_det.UI


# ----------------------------------------------------------------------------
# Sampling instant
# ----------------------------------------------------------------------------
def test_sample_instant_between_last_taken_and_first_missed():
    offsets = np.array([-4, -2, 0, 2, 4, 6]) * PS
    took = np.array([True, True, True, False, False, False])
    assert phase_det.sample_instant(offsets, took) == pytest.approx(1 * PS, abs=1e-15)


def test_sample_instant_moves_with_the_change():
    offsets = np.array([-4, -2, 0, 2, 4, 6]) * PS
    early = phase_det.sample_instant(offsets, np.array([True, False, False, False, False, False]))
    late = phase_det.sample_instant(offsets, np.array([True, True, True, True, True, False]))
    assert early == pytest.approx(-3 * PS, abs=1e-15)
    assert late == pytest.approx(5 * PS, abs=1e-15)


def test_sample_instant_rejects_a_swapped_edge():
    offsets = np.array([-4, -2, 0, 2]) * PS
    with pytest.raises(ValueError, match="late strobe edge was taken"):
        phase_det.sample_instant(offsets, np.array([False, False, True, True]))


@pytest.mark.parametrize("took, message", [
    (np.array([True, True, True, True]), "changed 0 times"),
    (np.array([True, False, True, False]), "changed 3 times"),
    (np.array([1, 1, 0, 0]), "true or false"),
    (np.array([True, False]), "matching offsets"),
])
def test_sample_instant_rejects_garbled_scans(took, message):
    offsets = np.array([-4, -2, 0, 2]) * PS
    with pytest.raises(ValueError, match=message):
        phase_det.sample_instant(offsets, took)


def test_sample_instant_needs_rising_offsets():
    with pytest.raises(ValueError, match="rise strictly"):
        phase_det.sample_instant(np.array([0, -2, 2]) * PS, np.array([True, False, False]))


# ----------------------------------------------------------------------------
# Late edge position
# ----------------------------------------------------------------------------
def clocks(count=6, start=100 * PS):
    return start + np.arange(count) * UI


def test_late_position_known_answer():
    b = clocks()
    up = b[1:4] + 30 * PS
    position, settle = phase_det.late_position(b, up, b + 50 * PS, b)
    assert settle == pytest.approx(30 * PS, abs=1e-15)
    assert position == pytest.approx(20 / (UI / PS - 30), rel=1e-9)


@pytest.mark.parametrize("delays", [(25, 35), (35, 25)])
def test_late_position_takes_the_slowest_settling(delays):
    b = clocks()
    up = b[[1, 3]] + np.array(delays) * PS
    position, settle = phase_det.late_position(b, up, b + 60 * PS, b)
    assert settle == pytest.approx(35 * PS, abs=1e-15)
    assert position == pytest.approx(25 / (UI / PS - 35), rel=1e-9)


def test_late_position_beyond_one_ui_reads_above_one():
    b = clocks()
    position, _ = phase_det.late_position(b, b[1:3] + 40 * PS, b + 100 * PS, b)
    assert position > 1


def test_late_position_rejects_a_late_edge_before_its_clock():
    b = clocks()
    with pytest.raises(ValueError, match="before its own pair clock"):
        phase_det.late_position(b, b[1:3] + 30 * PS, b - 5 * PS, b)


@pytest.mark.parametrize("up, message", [
    (np.array([]), "missing"),
    (np.array([np.nan]), "not finite"),
    (np.array([50 * PS]), "before any pair clock"),
])
def test_late_position_rejects_garbled_changes(up, message):
    b = clocks()
    with pytest.raises(ValueError, match=message):
        phase_det.late_position(b, up, b + 50 * PS, b)


def test_late_position_needs_one_clock_per_late_edge():
    b = clocks()
    with pytest.raises(ValueError, match="its own pair clock"):
        phase_det.late_position(b, b[1:3] + 30 * PS, b + 50 * PS, b[:-1])


# ----------------------------------------------------------------------------
# Decision readout
# ----------------------------------------------------------------------------
def test_read_instants_follow_the_next_late_edge():
    late = np.array([0, 1, 3]) * UI + 200 * PS
    expected = np.array([1, 2, 4]) * UI + 200 * PS + phase_det.READ_AFTER
    assert np.allclose(phase_det.read_instants(late), expected, rtol=0, atol=1e-16)


@pytest.mark.parametrize("late", [np.array([]), np.array([2, 1]) * UI])
def test_read_instants_reject_missing_or_unordered_edges(late):
    with pytest.raises(ValueError, match="missing or out of order"):
        phase_det.read_instants(late)


# ----------------------------------------------------------------------------
# Retime race
# ----------------------------------------------------------------------------
def test_retime_slack_known_answer():
    a = clocks(4)
    qa = a + np.array([40, 42, 41, 43]) * PS
    assert phase_det.retime_slack(a, qa, a + 65 * PS) == pytest.approx(22 * PS, abs=1e-15)


@pytest.mark.parametrize("late_first", [True, False])
def test_retime_slack_takes_the_slowest_output(late_first):
    a = clocks(2)
    delays = (50, 30) if late_first else (30, 50)
    qa = a + np.array(delays) * PS
    assert phase_det.retime_slack(a, qa, a + 60 * PS) == pytest.approx(10 * PS, abs=1e-15)


def test_retime_slack_negative_when_qa_moves_after_the_r_clock():
    a = clocks(3)
    qa = a + np.array([40, 70, 40]) * PS
    assert phase_det.retime_slack(a, qa, a + 60 * PS) == pytest.approx(-10 * PS, abs=1e-15)


def test_retime_slack_reads_the_last_change_of_a_glitch_and_skips_a_held_output():
    a = clocks(3)
    qa = np.array([a[0] + 30 * PS, a[0] + 35 * PS, a[0] + 52 * PS, a[2] + 40 * PS])
    assert phase_det.retime_slack(a, qa, a + 60 * PS) == pytest.approx(8 * PS, abs=1e-15)


def test_retime_slack_takes_the_r_clock_after_its_a_clock():
    a = clocks(3)
    r = np.sort(np.append(a + 60 * PS, a[0] - 10 * PS))
    assert phase_det.retime_slack(a, a + 40 * PS, r) == pytest.approx(20 * PS, abs=1e-15)


@pytest.mark.parametrize("qa, r, message", [
    (np.array([]), clocks() + 60 * PS, "qa change times missing"),
    (np.array([np.nan]), clocks() + 60 * PS, "not finite"),
    (clocks()[::-1] + 40 * PS, clocks() + 60 * PS, "qa change times out of order"),
    (clocks()[0] - 20 * PS, clocks() + 60 * PS, "never moved"),
    (clocks() + 40 * PS, clocks()[:2] + 60 * PS, "no R clock"),
])
def test_retime_slack_rejects_garbled_input(qa, r, message):
    with pytest.raises(ValueError, match=message):
        phase_det.retime_slack(clocks(), qa, r)
