# ----------------------------------------------------------------------------
# test_cpu_progress.py : progress of a long ngspice run on stderr
# ----------------------------------------------------------------------------
import os
import stat
import sys
from pathlib import Path

import pytest

from nairn import corners, spice

CASES = Path(__file__).parent / "cases"
BODY = "r1 a 0 1k\n.tran 1p 3.5n 0 1p uic\n"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    # a wrapper named ngspice first on PATH runs the stand-in
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    wrapper = bin_dir / "ngspice"
    wrapper.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("NAIRN_PROGRESS", raising=False)
    monkeypatch.setattr(spice, "pdk_root", lambda: tmp_path)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return corners.Corner("tt", 0.7, 25, 1, 1, 1, header, netlist, tmp_path)


def progress_lines(text):
    return [line for line in text.splitlines() if line.startswith("deck: ") and " of " in line]


def test_progress_reports_fraction_of_stop_time(corner, capsys):
    result = spice.run(corner, "deck", BODY, progress=True)
    err = capsys.readouterr().err
    lines = progress_lines(err)
    # 1.75 ns of 3.5 ns is half; 0.5 ns is 14 %
    assert lines[0].startswith("deck: 0.50 of 3.50 ns (14 %)")
    assert any("1.75 of 3.50 ns (50 %)" in line for line in lines)
    assert lines[-1].startswith("deck: 3.50 of 3.50 ns (100 %)")
    assert "deck: done" in err
    assert result["tpd"] == pytest.approx(7.1e-12)


def test_progress_is_quiet_unless_asked(corner, capsys):
    spice.run(corner, "deck", BODY)
    assert capsys.readouterr().err == ""


def test_progress_follows_the_environment(corner, capsys, monkeypatch):
    monkeypatch.setenv("NAIRN_PROGRESS", "1")
    spice.run(corner, "deck", BODY, quiet_s=0.0)
    assert len(progress_lines(capsys.readouterr().err)) == 5


def test_environment_keeps_short_runs_quiet(corner, capsys, monkeypatch):
    monkeypatch.setenv("NAIRN_PROGRESS", "1")
    spice.run(corner, "deck", BODY)
    assert capsys.readouterr().err == ""


def test_log_keeps_both_streams(corner):
    result = spice.run(corner, "deck", BODY, progress=True)
    text = result.log.read_text()
    assert "Reference value" in text and "note on stderr" in text


def test_cut_run_fails(corner, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "cut")
    with pytest.raises(spice.SimError, match="did not complete"):
        spice.run(corner, "deck", BODY, progress=True)


def test_hung_run_times_out(corner, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "hang")
    with pytest.raises(spice.SimError, match="no result after 1 s"):
        spice.run(corner, "deck", BODY, timeout=1, progress=True)
