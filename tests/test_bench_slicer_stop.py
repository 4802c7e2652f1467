# ----------------------------------------------------------------------------
# test_bench_slicer_stop.py : blocks bench ends after a dead slicer
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from nairn import bench
from nairn.blocks import edges, phase_det, slicer, strobe_path, vernier, vref_settle


@pytest.fixture
def corner(tmp_path):
    return SimpleNamespace(name="ss_hot", workdir=tmp_path, wire_scale=1)


def stub(monkeypatch, resolved):
    ran = []
    monkeypatch.setattr(slicer, "measure", lambda c: ran.append("slicer") or
                        {"slicer_resolve_ps": 75.0 if not resolved else 18.7, "slicer_resolved": float(resolved)})
    for module in (vernier, phase_det, edges, vref_settle, strobe_path):
        name = module.__name__.rsplit(".", 1)[1]
        monkeypatch.setattr(module, "measure", lambda *args, name=name: ran.append(name) or {})
    monkeypatch.setattr(bench, "sub_corner", lambda c, name: c)
    return ran


def test_a_dead_slicer_ends_the_bench_with_its_figures(monkeypatch, corner):
    ran = stub(monkeypatch, resolved=False)
    figures = bench.run_blocks(corner)
    assert ran == ["slicer"]
    assert figures["slicer_resolve_ps"] == 75.0 and figures["slicer_resolved"] == 0
    assert figures["trained"] is None and figures["model_skipped"] == 1
    assert "cpu_slicer_s" in figures


def test_a_working_slicer_lets_the_bench_go_on(monkeypatch, corner):
    ran = stub(monkeypatch, resolved=True)
    monkeypatch.setattr(bench, "model_and_training", lambda c, f: ({}, None))
    bench.run_blocks(corner)
    assert ran[:5] == ["slicer", "vernier", "phase_det", "edges", "vref_settle"]
