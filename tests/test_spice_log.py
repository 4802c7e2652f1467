# ----------------------------------------------------------------------------
# test_spice_log.py : a failed or aborted ngspice run never passes
# ----------------------------------------------------------------------------
import pytest

from nairn import spice

GOOD = f"tpd = 7.1e-12\n{spice.DONE}\n"


def test_clean_log_passes():
    spice.check_log(GOOD, "deck.sp")
    assert spice.parse_values(GOOD)["tpd"] == pytest.approx(7.1e-12)


def test_abort_with_exit_code_zero_fails():
    # the kit's models can stop a run with exit code 0 and no result
    with pytest.raises(spice.SimError, match="did not complete"):
        spice.check_log("Doing analysis at TEMP = 25\n", "deck.sp", 0)


def test_timestep_too_small_fails():
    with pytest.raises(spice.SimError, match="timestep too small"):
        spice.check_log(f"Error: timestep too small\n{spice.DONE}\n", "deck.sp")


def test_nonzero_exit_fails():
    with pytest.raises(spice.SimError, match="exit code 1"):
        spice.check_log(GOOD, "deck.sp", 1)


def test_failed_measure_fails_unless_expected():
    text = f" meas tran tpd trig v(a) failed!\n{spice.DONE}\n"
    with pytest.raises(spice.SimError, match="failed"):
        spice.check_log(text, "deck.sp")
    spice.check_log(text, "deck.sp", may_fail=("tpd",))
