# ----------------------------------------------------------------------------
# test_bench_lag.py : the model's line lag where the code step does not run
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from nairn import bench
from nairn.model.params import ParamError

CASES = Path(__file__).parent / "cases"


def write_sets(folder, lags):
    raw = json.loads((CASES / "logic_tt.json").read_text())
    for corner, lag in lags.items():
        (folder / f"model_{corner}.json").write_text(json.dumps({**raw, "corner": corner, "line_lag_ps": lag}))


def test_a_corner_takes_its_own_set(tmp_path):
    write_sets(tmp_path, {"tt": 435.0, "ss_hot": 521.0, "ss_cold": 437.0, "ff_hot": 350.0, "ff_cold": 349.0})
    assert bench.committed_lag("ss_cold", tmp_path) == (437.0, "tests/cases/model_ss_cold.json")
    assert bench.committed_lag("ff_hot", tmp_path)[0] == 350.0


@pytest.mark.parametrize("largest", ["tt", "ff_cold"])
def test_a_corner_without_a_set_takes_the_largest_wherever_it_is(tmp_path, largest):
    lags = {"tt": 300.0, "ss_hot": 310.0, "ss_cold": 320.0, "ff_hot": 330.0, "ff_cold": 340.0}
    lags[largest] = 600.0
    write_sets(tmp_path, lags)
    lag, source = bench.committed_lag("nokit_corner", tmp_path)
    assert lag == 600.0 and "largest" in source


def test_a_missing_or_garbled_set_fails(tmp_path):
    write_sets(tmp_path, {"tt": 435.0, "ss_hot": 521.0, "ss_cold": 437.0, "ff_hot": 350.0})
    with pytest.raises(ParamError):
        bench.committed_lag("sf", tmp_path)
    raw = json.loads((tmp_path / "model_tt.json").read_text())
    del raw["line_lag_ps"]
    (tmp_path / "model_tt.json").write_text(json.dumps(raw))
    with pytest.raises(ParamError, match="line_lag_ps"):
        bench.committed_lag("tt", tmp_path)
