# ----------------------------------------------------------------------------
# test_cpu_run_settings.py : lane length and the step shared by its benches
# ----------------------------------------------------------------------------
import re

import pytest

from nairn import lane, txsource
from nairn.blocks import strobe_path, vernier

CODES = {"trim": 0, "code_s": 30, "code_r": 20, "vref_code": 32}

# the last word of a tt run was read 17.95 UI after its last bit left the driver
LATENCY_UI = 17.95


def tran(text):
    found = re.findall(r"^\s*\.?tran\s+(\S+)\s+(\S+)\s*(\S*)\s*(\S*)", text, re.M)
    if not found:
        raise ValueError("no tran line")
    return found[-1]


def test_lane_compares_at_least_127_bits():
    _, _, _, bits, stop_ps = lane.deck(CODES, vref_v=0.35)
    assert 127 <= len(bits) < 160
    last_bit = txsource.bit_start_ps(len(bits) - 1, lane.T0_PS)
    assert stop_ps > last_bit + (LATENCY_UI + 1) * lane.UI_PS


def test_energy_window_ends_inside_the_run():
    _, _, _, _, stop_ps = lane.deck(CODES, vref_v=0.35)
    first = txsource.bit_start_ps(0, lane.T0_PS)
    window_end = first + 8 * (lane.SETTLE_WORDS + lane.ENERGY_WORDS) * lane.UI_PS
    # the deck rounds its stop time to whole ps
    assert round(stop_ps) > window_end + 10


def test_lane_runs_at_its_step_method_and_solver():
    body = lane.deck(CODES, vref_v=0.35)[0]
    step, stop, _, limit = tran(body)
    assert step == limit == f"{lane.STEP_PS:g}p"
    assert float(stop[:-1]) == pytest.approx(lane.deck(CODES, vref_v=0.35)[4], abs=1)
    assert re.search(rf"^\.option method={lane.METHOD} {lane.SOLVER}$", body, re.M)


def test_strobe_path_uses_the_lane_step():
    body = strobe_path.deck(0, 0.35, 32, strobe_path.string_taps(0.7))[0]
    step, _, _, limit = tran(body)
    assert step == limit == f"{lane.STEP_PS:g}p"
    assert f".option method={lane.METHOD} {lane.SOLVER}" in body


def test_vernier_uses_the_lane_step():
    assert vernier.STEP == f"{lane.STEP_PS:g}p"
    assert vernier.OPTIONS.strip() == f".option method={lane.METHOD} {lane.SOLVER}"


def test_missing_tran_raises():
    with pytest.raises(ValueError, match="no tran"):
        tran("r1 a 0 1k\n")
