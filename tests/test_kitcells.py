# ----------------------------------------------------------------------------
# test_kitcells.py : kit cells rewritten for BSIM-CMG
# ----------------------------------------------------------------------------
import pytest

from nairn import kitcells


def devices(text):
    return [line for line in text.splitlines() if line[:1] in ("N", "M", "m")]


def test_devices_renamed_without_w_or_l():
    text = kitcells.extract(["INVx2_ASAP7_75t_R"])
    found = devices(text)
    assert len(found) == 4
    assert all(line.startswith("N") and "nfin=" in line for line in found)
    assert not any("W=" in line.upper() or " L=" in line.upper() for line in found)


def test_parasitic_subcircuits_come_along():
    # INVx1 names its parasitic subcircuits on the instance line itself
    for cell in ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"):
        text = kitcells.extract([cell])
        assert text.count(".subckt") == 3
        assert f".subckt PM_{cell}%A" in text


def test_unknown_cell_fails():
    with pytest.raises(RuntimeError, match="nokit_inverter"):
        kitcells.extract(["nokit_inverter"])
