# ----------------------------------------------------------------------------
# test_bench_wake.py : the lane bench's idle and wake figures on the model
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path
from types import SimpleNamespace

from nairn.bench import wake_figures

CASES = Path(__file__).resolve().parent / "cases"


def test_wake_on_the_typical_set_counts_word_clocks(tmp_path):
    shutil.copy(CASES / "model_tt.json", tmp_path / "model_params.json")
    out = wake_figures(SimpleNamespace(name="tt", workdir=tmp_path, seed=1))
    assert out["wake_error"] == 0
    assert 0 < out["wake_words"] <= 64
    assert out["wake_timed_out"] == 0 and out["wake_misaligned"] == 0
    assert out["wake_codes_held"] == 1


def test_missing_parameter_set_gives_no_count(tmp_path):
    out = wake_figures(SimpleNamespace(name="tt", workdir=tmp_path, seed=1))
    assert out == {"wake_error": 1}


def test_garbled_parameter_set_gives_no_count(tmp_path):
    (tmp_path / "model_params.json").write_text("{ not json")
    out = wake_figures(SimpleNamespace(name="tt", workdir=tmp_path, seed=1))
    assert out == {"wake_error": 1}
