# ----------------------------------------------------------------------------
# test_model_cases.py : readers of the parameter-set generator
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from nairn.model import cases
from nairn.model.pda import ModelError

CASES = Path(__file__).parent / "cases"


def test_printed_figures_are_read(tmp_path):
    out = tmp_path / "blocks_tt.out"
    out.write_text("bench note without a figure\nvernier_range_ps = 106.5\ncpu_seconds = 1.2e+02\n")
    assert cases.read_printed(out) == {"vernier_range_ps": 106.5, "cpu_seconds": 120.0}


def test_garbled_figure_raises():
    with pytest.raises(ModelError, match="vernier_step_max_ps = 2.66x is not a number"):
        cases.read_printed(CASES / "model_blocks_garbled.out")


def test_missing_output_raises(tmp_path):
    with pytest.raises(ModelError, match="no bench output"):
        cases.read_printed(tmp_path / "blocks_ss_hot.out")


def test_vref_taps_in_order_and_millivolts(tmp_path):
    log = tmp_path / "vernier_vref.log"
    log.write_text("".join(f"v(xref.t{k}) = {0.2 + 0.004 * k:.6e}\n" for k in reversed(range(64))))
    taps = cases.read_vref_taps(log)
    assert taps[0] == pytest.approx(200.0) and taps[63] == pytest.approx(452.0)


def test_short_dac_log_raises():
    with pytest.raises(ModelError, match="3 of the 64 VREF taps"):
        cases.read_vref_taps(CASES / "model_dac_short.log")
