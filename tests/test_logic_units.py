# ----------------------------------------------------------------------------
# test_logic_units.py : known answers of single loop blocks in Icarus
# ----------------------------------------------------------------------------
import pytest

from nairn.logic import runner


@pytest.mark.parametrize("top, testcase", [
    ("eye_centre",  "eye_centre_rule"),
    ("run_middle",  "run_middle_rule"),
    ("trim_select", "trim_select_rule"),
    ("skew_divide", "skew_divide_rule"),
    ("word_align",  "word_align_rule"),
    ("idle_wake",   "idle_wake_rule"),
    ("idle_wake",   "idle_wake_failures"),
    ("idle_wake",   "idle_wake_move"),
    ("idle_wake",   "idle_wake_waits_for_lines"),
])
def test_block(tmp_path, top, testcase):
    runner.run_unit(tmp_path, top, testcase)
