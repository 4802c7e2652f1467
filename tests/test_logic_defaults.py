# ----------------------------------------------------------------------------
# test_logic_defaults.py : register defaults and supply sets from the corner sets
# ----------------------------------------------------------------------------
import dataclasses
import json
from pathlib import Path

import pytest

from nairn.logic import defaults, supply_sets
from nairn.model import params as model_params

CASES = Path(__file__).parent / "cases"
# a lag for sets made before the blocks bench measured one; a set that holds
# its own keeps it
LAG_PS = 350.0


def loaded(corner, line_lag_ps=None):
    """A corner set, with line_lag_ps added in memory (or replaced where given)."""
    raw = json.loads((CASES / f"model_{corner}.json").read_text())
    raw.setdefault("line_lag_ps", LAG_PS)
    if line_lag_ps is not None:
        raw["line_lag_ps"] = line_lag_ps
    return model_params.validate(raw)


def with_curves(params, ranges, shape=None):
    """params with trims of the given ranges, all on one shape from 0 to 1."""
    shape = shape or [code / 63 for code in range(64)]
    return dataclasses.replace(params, vernier_curves_ps=[[span * x for x in shape] for span in ranges])


@pytest.fixture(scope="module")
def tt():
    return loaded("tt")


# ----------------------------------------------------------------------------
# Trim limits and scales
# ----------------------------------------------------------------------------
def test_trim_defaults_known_answer(tt):
    # ratios 0.5, 0.7, 0.85 and 0.6, 0.8, 0.95 of the widest: limits from
    # the smaller (32 x 0.5 = 16, 22.4, 27.2), scales from the mean
    # (64 / 0.55 = 116.4, 64 / 0.75 = 85.3, 64 / 0.9 = 71.1, 64)
    sets = {"a": with_curves(tt, [100, 140, 170, 200]), "b": with_curves(tt, [120, 160, 190, 200])}
    assert defaults.trim_defaults(sets) == ([16, 22, 27], [116, 85, 71, 64])
    # the order of the sets does not matter
    assert defaults.trim_defaults(dict(reversed(list(sets.items())))) == ([16, 22, 27], [116, 85, 71, 64])


def test_trim_defaults_refuse_a_flat_curve(tt):
    with pytest.raises(model_params.ParamError, match="does not rise"):
        defaults.trim_defaults({"flat": with_curves(tt, [0, 140, 170, 200])})


# ----------------------------------------------------------------------------
# Step table
# ----------------------------------------------------------------------------
def test_even_curve_gives_eight_units_a_step(tt):
    steps = defaults.step_table({"even": with_curves(tt, [100, 140, 170, 200])})
    assert steps == [8] * 63


def test_uneven_curve_known_answer(tt):
    # steps of 1 below code 32 and 3 above: 32 + 93 = 125 in all, so a low
    # step is 504/125 = 4.03 units and a high one 12.1, and the table
    # keeps the whole at 504 with the low codes below the high ones
    shape = [min(code, 32) + 3 * max(code - 32, 0) for code in range(64)]
    shape = [x / shape[-1] for x in shape]
    steps = defaults.step_table({"uneven": with_curves(tt, [100, 140, 170, 200], shape)})
    assert sum(steps) == 504
    assert all(3 <= step <= 5 for step in steps[:32])
    assert all(11 <= step <= 13 for step in steps[32:])


def test_step_too_large_for_four_bits_raises(tt):
    shape = [0.0] * 62 + [0.5, 1.0]
    with pytest.raises(ValueError, match="does not fit"):
        defaults.step_table({"steep": with_curves(tt, [100, 140, 170, 200], shape)})


def test_step_registers_pack_low_code_in_low_bits():
    steps = list(range(1, 16)) * 4 + [1, 2, 3]
    words = defaults.step_registers(steps)
    assert len(words) == 16
    # steps 1, 2, 3, 4 of codes 0 to 3 read 0x4321, not 0x1234
    assert words[0] == 0x4321
    # code 63 has no step
    assert words[15] >> 12 == 0


# ----------------------------------------------------------------------------
# Decisions dropped after a step of C
# ----------------------------------------------------------------------------
def lagged(tt, *lags):
    """Hand-made sets, one a lag, on the tt set."""
    return {f"set{k}": dataclasses.replace(tt, line_lag_ps=lag) for k, lag in enumerate(lags)}


@pytest.mark.parametrize("lag, words", [
    (0.0, 6),      # 350 ps of sel after the edge alone: one word of settling
    (500.0, 6),    # 850 ps, within the word
    (983.0, 6),    # 1333 ps, just within it
    (984.0, 7),    # 1334 ps, past the word's end into the next
    (1000.0, 7),   # 1350 ps
    (2400.0, 8),   # 2750 ps, into a third word
])
def test_discard_is_the_pipeline_and_the_settling_words(tt, lag, words):
    # five words to the swap, then ceil((350 + lag) / 1333.33)
    assert defaults.discard_default(lagged(tt, lag)) == words


def test_discard_of_todays_lags_is_six(tt):
    # the blocks bench's code step measured 350 to 521 ps at the five corners
    assert defaults.discard_default(lagged(tt, 350.0, 421.0, 521.0, 380.0, 400.0)) == 6


@pytest.mark.parametrize("place", range(3))
def test_discard_takes_the_largest_lag_whichever_set_holds_it(tt, place):
    lags = [500.0, 500.0, 500.0]
    lags[place] = 1000.0
    assert defaults.discard_default(lagged(tt, *lags)) == 7
    # and the largest below a word's end gives the shorter discard in any place
    lags[place] = 900.0
    assert defaults.discard_default(lagged(tt, *lags)) == 6


@pytest.mark.parametrize("place", range(2))
def test_set_without_a_lag_raises(tt, place):
    sets = lagged(tt, 500.0, 500.0)
    name = f"set{place}"
    sets[name] = dataclasses.replace(tt, line_lag_ps=None)
    with pytest.raises(model_params.ParamError, match=rf"{name}: the set holds no line_lag_ps"):
        defaults.discard_default(sets)
    with pytest.raises(model_params.ParamError, match="line_lag_ps"):
        defaults.blocks(sets)


def test_negative_lag_raises(tt):
    with pytest.raises(model_params.ParamError, match="set1: line_lag_ps -5.0"):
        defaults.discard_default(lagged(tt, 500.0, -5.0))


def test_corner_set_file_without_a_lag_raises(tmp_path):
    for corner in defaults.CORNERS:
        raw = json.loads((CASES / f"model_{corner}.json").read_text())
        raw.pop("line_lag_ps", None)
        (tmp_path / f"model_{corner}.json").write_text(json.dumps(raw))
    with pytest.raises(model_params.ParamError, match="missing line_lag_ps"):
        defaults.corner_sets(tmp_path)


def test_discard_block_written_and_checked(tmp_path, monkeypatch, capsys):
    # the five corner sets with lags in memory, and a copy of the registers
    regs = tmp_path / "loop_regs.sv"
    original = defaults.REGS.read_text()
    regs.write_text(original)
    monkeypatch.setattr(defaults, "REGS", regs)
    lags = {corner: 400.0 for corner in defaults.CORNERS}
    monkeypatch.setattr(defaults, "corner_sets", lambda: {c: loaded(c, lags[c]) for c in defaults.CORNERS})
    text = "\n".join(defaults.blocks(defaults.corner_sets())["discard"])
    assert "localparam logic [5:0] DISCARD_DEFAULT = 6'd6;" in text

    # printed with the other blocks
    assert defaults.main([]) == 0
    assert "DISCARD_DEFAULT = 6'd6;" in capsys.readouterr().out

    # one corner's lag past the word: the block is stale, and rewritten alone
    lags["ff_cold"] = 1000.0
    assert defaults.main(["--check"]) == 1
    assert "discard defaults differ" in capsys.readouterr().err
    assert defaults.main(["--write"]) == 0
    written = regs.read_text()
    assert "  localparam logic [5:0] DISCARD_DEFAULT = 6'd7;" in written.splitlines()
    changed = [(a, b) for a, b in zip(original.splitlines(), written.splitlines()) if a != b]
    assert changed == [("  localparam logic [5:0] DISCARD_DEFAULT = 6'd6;",
                        "  localparam logic [5:0] DISCARD_DEFAULT = 6'd7;")]
    assert defaults.main(["--check"]) == 0


def test_rtl_defaults_match_the_corner_sets():
    assert defaults.main(["--check"]) == 0, "rerun python3 -m nairn.logic.defaults --write"


def test_missing_corner_set_raises(tmp_path):
    with pytest.raises(model_params.ParamError, match="no parameter set"):
        defaults.corner_sets(tmp_path)


# ----------------------------------------------------------------------------
# Supply sets
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("sign, delay, volts, vdd", [(-1, 1.05, 0.95, 0.665), (+1, 0.95, 1.05, 0.735)])
def test_supply_move_known_answer(tt, sign, delay, volts, vdd):
    moved = supply_sets.moved(tt, sign)
    assert moved.vdd == pytest.approx(vdd)
    assert moved.vernier_curves_ps[2][40] == pytest.approx(delay * tt.vernier_curves_ps[2][40])
    assert moved.strobe_s_fixed_ps["odd"] == pytest.approx(delay * tt.strobe_s_fixed_ps["odd"])
    assert moved.strobe_r_fixed_ps == pytest.approx(delay * tt.strobe_r_fixed_ps)
    assert moved.pd_sample_b_ps == pytest.approx(delay * tt.pd_sample_b_ps)
    assert moved.vref_mv[31] == pytest.approx(volts * tt.vref_mv[31])
    assert moved.eye_top_mv[10] == pytest.approx(volts * tt.eye_top_mv[10])
    assert moved.data_crossings_ps == tt.data_crossings_ps
    assert moved.dead_zone_ps == tt.dead_zone_ps
    assert "generated by python3 -m nairn.logic.supply_sets" in moved.generator


def test_supply_move_needs_the_nominal_set(tt):
    low = supply_sets.moved(tt, -1)
    with pytest.raises(model_params.ParamError, match="not the nominal"):
        supply_sets.moved(low, -1)
    with pytest.raises(ValueError, match="-1 or \\+1"):
        supply_sets.moved(tt, 2)


def test_committed_supply_sets_are_current():
    assert supply_sets.main(["--check"]) == 0, "rerun python3 -m nairn.logic.supply_sets"


def test_supply_sets_from_a_garbled_source_raise(tmp_path):
    raw = json.loads((CASES / "model_tt.json").read_text())
    raw.setdefault("line_lag_ps", LAG_PS)
    raw["vernier_curves_ps"][1] = raw["vernier_curves_ps"][1][:10]
    (tmp_path / "model_tt.json").write_text(json.dumps(raw))
    with pytest.raises(model_params.ParamError, match="64"):
        supply_sets.main(["--folder", str(tmp_path)])
    with pytest.raises(model_params.ParamError, match="no parameter set"):
        supply_sets.main(["--folder", str(tmp_path / "absent")])


def test_supply_sets_written_where_stale(tmp_path, tt):
    raw = json.loads((CASES / "model_tt.json").read_text())
    raw.setdefault("line_lag_ps", LAG_PS)
    (tmp_path / "model_tt.json").write_text(json.dumps(raw))
    assert supply_sets.main(["--check", "--folder", str(tmp_path)]) == 1
    assert supply_sets.main(["--folder", str(tmp_path)]) == 0
    assert supply_sets.main(["--check", "--folder", str(tmp_path)]) == 0
    low = model_params.load(tmp_path / "logic_tt_low.json")
    assert low.strobe_s_fixed_ps["even"] == pytest.approx(1.05 * tt.strobe_s_fixed_ps["even"])
