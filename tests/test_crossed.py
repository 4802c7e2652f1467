# ----------------------------------------------------------------------------
# test_crossed.py : crossed-corner table
# ----------------------------------------------------------------------------
import pytest

from nairn import corners, crossed


def test_crossings_cross_the_locked_corners():
    slow_cold = corners.CROSSINGS["slow_cold_high"]
    fast_hot = corners.CROSSINGS["fast_hot_low"]
    assert slow_cold[:3] == ("SS", 0.735, -40)
    assert fast_hot[:3] == ("FF", 0.665, 125)
    assert corners.CROSSINGS["slow_fast_passives"][3] == 0.8
    assert corners.CROSSINGS["fast_slow_passives"][3] == 1.2


def test_figures_and_failure_line():
    text = "vernier_range_ps = 101.5\nslicer_resolve_ps = 17\nbench blocks failed at x: no edge\n"
    found, failure = crossed.outcome(text, 1)
    assert found == {"vernier_range_ps": 101.5, "slicer_resolve_ps": 17.0}
    assert failure == "bench blocks failed at x: no edge"
    assert crossed.outcome(text, 0)[1] == ""


def test_table_marks_figures_not_reached():
    results = {name: ({"vernier_range_ps": 100.0}, "") for name in corners.CROSSINGS}
    results["fast_hot_low"] = ({}, "bench blocks failed")
    text = crossed.table(results)
    assert "- 100" in text
    assert "not reached" in text
    assert "failed: bench blocks failed" in text


def test_missing_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossed.main(["--workdir", str(tmp_path), "--read-only"])
