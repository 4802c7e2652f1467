# ----------------------------------------------------------------------------
# test_logic_dbi.py : DBI-AC and PRBS15 blocks in Icarus
# ----------------------------------------------------------------------------
import pytest

from nairn import prbs
from nairn.logic import runner, units_dbi


@pytest.mark.parametrize("top, testcase", [
    ("dbi_encode",   "dbi_encode_rule"),
    ("dbi_decode",   "dbi_decode_rule"),
    ("prbs_gen",     "prbs15_gen_rule"),
    ("prbs_check",   "prbs15_check_rule"),
])
def test_block(tmp_path, top, testcase):
    runner.run_unit(tmp_path, top, testcase, module="nairn.logic.units_dbi")


def test_references_refuse_garbled_words():
    with pytest.raises(ValueError):
        units_dbi.dbi_encode_reference([1 << units_dbi.DATA_BITS])
    with pytest.raises(ValueError):
        units_dbi.dbi_encode_reference([-1])
    with pytest.raises(ValueError):
        units_dbi.dbi_encode_reference([0.5])
    with pytest.raises(ValueError):
        units_dbi.dbi_encode_reference([0, 0], enables=[1])
    with pytest.raises(ValueError):
        units_dbi.dbi_encode_reference([0], enables=[2])
    with pytest.raises(ValueError):
        units_dbi.dbi_decode_reference(1 << units_dbi.WIRE_BITS)
    with pytest.raises(ValueError):
        units_dbi.data_word([0] * 15)
    with pytest.raises(ValueError):
        units_dbi.prbs15_check_reference([0x10000])
    with pytest.raises(ValueError):
        units_dbi.prbs15_reference(4, seed=0)


def test_references_agree():
    # the LFSR takes its seed as the Python model of the lane does
    for seed in (0x7FFF, 0x0001, 0x1234):
        bits = prbs.prbs15(64, seed=seed).tolist()
        words = [sum(bit << k for k, bit in enumerate(bits[16 * n:16 * n + 16])) for n in range(4)]
        assert units_dbi.prbs15_reference(4, seed=seed) == words

    # the decoder's reference undoes the encoder's
    words, enables = units_dbi.random_words(50, seed=7)
    wires = units_dbi.dbi_encode_reference(words, enables)
    assert [units_dbi.dbi_decode_reference(wire, enable) for wire, enable in zip(wires, enables)] == words
