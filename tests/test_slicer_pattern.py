# ----------------------------------------------------------------------------
# test_slicer_pattern.py : rx_slice pattern words and its make entry
# ----------------------------------------------------------------------------
import pytest

from nairn.blocks import slicer


# ----------------------------------------------------------------------------
# Expected words
# ----------------------------------------------------------------------------
def test_word_follows_the_pattern():
    # q0 is the oldest bit, five div4 edges after edge 0
    assert slicer.expected_word(5) == [0, 0, 0, 0, 1, 0, 0, 1]
    assert slicer.expected_word(6) == [0, 0, 1, 0, 0, 1, 1, 0]
    assert slicer.expected_word(13) == slicer.expected_word(5)


def test_pattern_words_all_differ():
    words = {tuple(slicer.expected_word(update)) for update in range(8)}
    assert len(words) == 8


# ----------------------------------------------------------------------------
# Make entry
# ----------------------------------------------------------------------------
def test_unknown_corner_fails_the_target(tmp_path, capsys):
    assert slicer.main(["pattern", "--corner", "ss_warm", "--workdir", str(tmp_path)]) == 1
    assert "rx_slice pattern failed at ss_warm" in capsys.readouterr().err


def test_unknown_check_is_refused():
    with pytest.raises(SystemExit):
        slicer.main(["eye", "--corner", "tt"])
