# ----------------------------------------------------------------------------
# test_vernier_trim.py : trim rule of the Vernier bench
# ----------------------------------------------------------------------------
import pytest

from nairn.blocks import vernier


def test_narrowest_trim_with_one_ui_in_32_codes():
    # 172 ps over 63 codes puts one UI in 30.5 codes, 142 ps in 37
    assert vernier.choose_trim([106.0, 142.0, 172.0, 205.0]) == 2
    assert vernier.choose_trim([134.0, 179.0, 212.0, 242.0]) == 1


def test_floor_is_two_ui_of_codes():
    assert vernier.TRIM_FLOOR_PS == pytest.approx(63 / 32 * 1e12 / 12e9)
    assert vernier.choose_trim([100.0, 130.0, 164.0, 200.0]) == 3
    assert vernier.choose_trim([100.0, 130.0, 164.1, 200.0]) == 2


def test_widest_when_none_reaches():
    assert vernier.choose_trim([90.0, 120.0, 150.0, 160.0]) == 3


def test_ranges_must_grow():
    with pytest.raises(ValueError):
        vernier.choose_trim([106.0, 172.0, 142.0, 205.0])
    with pytest.raises(ValueError):
        vernier.choose_trim([106.0, 142.0, 172.0])
