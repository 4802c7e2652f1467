# ----------------------------------------------------------------------------
# test_logic_main.py : logic bench command exits on bad inputs
# ----------------------------------------------------------------------------
from pathlib import Path

from nairn.logic import __main__ as command
from nairn.logic import cases

CASES = Path(__file__).parent / "cases"


def test_garbled_set_exits_without_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cases, "parameter_set", lambda corner: CASES / "logic_garbled.json")
    assert command.main(["--workdir", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert "logic:" in out.err and "64" in out.err
    assert "failures =" not in out.out


def test_missing_set_exits_without_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cases, "parameter_set", lambda corner: CASES / "logic_absent.json")
    assert command.main(["--workdir", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert "no parameter set" in out.err
    assert "cases =" not in out.out
