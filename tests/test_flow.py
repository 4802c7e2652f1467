# ----------------------------------------------------------------------------
# test_flow.py : flow bench report parsing and failures
# ----------------------------------------------------------------------------
import os
import re
import stat

import pytest

from nairn import flow

SDC = """
create_clock -name clk -period 1333.0000 [get_ports {clk}]
create_clock -name clk_tx -period 666.5000 [get_ports {clk_tx}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

DRC = """violation type: Short
\tsrcs: net_a net_b
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
violation type: Metal Spacing
\tsrcs: net_c
\tbbox = ( 3.0, 2.0 ) - ( 3.1, 2.1 ) on Layer M3
violation type: Short
\tsrcs: net_d net_e
\tbbox = ( 5.0, 2.0 ) - ( 5.1, 2.1 ) on Layer M2
"""

# lane_logic's DAC code ports written out by hand: two trees of six bits and
# a sel for each of line R, line S and VREF, then trim
CODE_PORTS = ([f"{line}_{tree}[{bit}]" for line in ("code_r", "code_s", "vref_code") for tree in "ab"
               for bit in range(6)]
              + ["code_r_sel", "code_s_sel", "vref_code_sel", "trim[0]", "trim[1]"])


def arrival_table(arrivals, required, violated=()):
    lines = [f"{port} (output)                    {required:.2f}  {actual:.2f}   {actual - required:.2f} "
             f"({'VIOLATED' if port in violated else 'MET'})"
             for port, actual in arrivals.items()]
    return "\n".join(lines)


def report(late, early, setup="40.54", hold="-12.50", violated=()):
    return (f"nairn setup slack {setup}\nnairn hold slack {hold}\n"
            f"nairn code arrivals max\n{arrival_table(late, 330.0, violated)}\n"
            f"nairn code arrivals min\n{arrival_table(early, 120.0, violated)}\n"
            "nairn code arrivals end\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_route_violations_counts_markers():
    assert flow.route_violations(DRC) == 3
    assert flow.route_violations("") == 0


def test_clock_period_is_the_word_clock_in_ns():
    assert flow.clock_period_ns(SDC) == pytest.approx(1.333)
    assert flow.clock_period_ns(SDC, "clk_tx") == pytest.approx(0.6665)


def test_derate_takes_the_smaller_of_early_and_late():
    assert flow.derate_pct(SDC) == pytest.approx(5.0)
    # unequal derates in both orders
    wide_late = SDC.replace("-late 1.0500", "-late 1.1000")
    assert flow.derate_pct(wide_late) == pytest.approx(5.0)
    wide_early = SDC.replace("-early 0.9500", "-early 0.9000").replace("-late 1.0500", "-late 1.0200")
    assert flow.derate_pct(wide_early) == pytest.approx(2.0)


def test_slacks_keep_their_sign_and_become_ns():
    found = flow.slacks(report({p: 200.0 for p in CODE_PORTS}, {p: 150.0 for p in CODE_PORTS}))
    assert found == {"setup": pytest.approx(0.04054), "hold": pytest.approx(-0.0125)}


def test_bench_takes_every_code_port_of_the_netlist():
    # 41 ports: the old 20 (code_r, code_s and vref_code of 6 bits, trim of
    # 2) become two trees each and a sel
    assert len(CODE_PORTS) == 41
    assert sorted(flow.CODE_PORTS) == sorted(CODE_PORTS)


def test_code_skew_is_latest_late_less_earliest_early():
    late = {port: 200.0 for port in CODE_PORTS}
    early = {port: 150.0 for port in CODE_PORTS}
    late["code_s_b[3]"] = 230.0
    early["trim[1]"] = 140.0
    assert flow.code_skew_ps(report(late, early)) == pytest.approx(90.0)
    # the extremes on other bits, the other way round
    late = {port: 200.0 for port in CODE_PORTS}
    early = {port: 150.0 for port in CODE_PORTS}
    late["trim[1]"] = 230.0
    early["code_s_a[3]"] = 140.0
    assert flow.code_skew_ps(report(late, early)) == pytest.approx(90.0)


@pytest.mark.parametrize("late_port, early_port", [("code_r_sel", "vref_code_sel"), ("vref_code_sel", "code_s_sel"),
                                                   ("code_s_sel", "vref_code_b[5]")])
def test_code_skew_counts_the_sel_ports(late_port, early_port):
    # a step lands on sel's edge, so a late or early sel alone sets the skew
    late = {port: 200.0 for port in CODE_PORTS}
    early = {port: 150.0 for port in CODE_PORTS}
    late[late_port] = 261.5
    early[early_port] = 112.0
    assert flow.code_skew_ps(report(late, early)) == pytest.approx(149.5)


def test_code_skew_reads_violated_rows_and_other_ports():
    # a violated port still counts, and a port outside the DAC codes in the
    # table is not taken for one
    late = {port: 200.0 for port in CODE_PORTS}
    early = {port: 150.0 for port in CODE_PORTS}
    text = report(dict(late, code_r_sel=400.0), early, violated={"code_r_sel"})
    assert "code_r_sel (output)" in text and "(VIOLATED)" in text
    assert flow.code_skew_ps(text) == pytest.approx(250.0)
    text = report(dict(late, stb_en=900.0), early)
    assert flow.code_skew_ps(text) == pytest.approx(50.0)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_clock_fails():
    with pytest.raises(flow.FlowError):
        flow.clock_period_ns("create_clock -name other -period 1.0 [get_ports {x}]")


def test_missing_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(SDC.replace("set_timing_derate -late 1.0500", ""))
    with pytest.raises(flow.FlowError):
        flow.derate_pct("create_clock -name clk -period 1333 [get_ports clk]")


def test_missing_or_unconstrained_slack_fails():
    text = report({p: 200.0 for p in CODE_PORTS}, {p: 150.0 for p in CODE_PORTS})
    with pytest.raises(flow.FlowError):
        flow.slacks(text.replace("nairn hold slack -12.50\n", ""))
    with pytest.raises(flow.FlowError):
        flow.slacks(text.replace("nairn setup slack 40.54", "nairn setup slack INF"))
    with pytest.raises(flow.FlowError):
        flow.slacks("")


def test_short_arrival_table_fails():
    late = {port: 200.0 for port in CODE_PORTS}
    early = {port: 150.0 for port in CODE_PORTS[:-1]}
    with pytest.raises(flow.FlowError, match=r"1 of the 41 code ports have no early arrival in the report: trim\[1\]"):
        flow.code_skew_ps(report(late, early))
    with pytest.raises(flow.FlowError):
        flow.code_skew_ps("nairn setup slack 1.0\n")


@pytest.mark.parametrize("port", ["code_r_sel", "code_s_sel", "vref_code_sel", "code_r_b[0]", "vref_code_a[5]"])
def test_missing_code_port_fails_with_its_name(port):
    late = {name: 200.0 for name in CODE_PORTS if name != port}
    early = {name: 150.0 for name in CODE_PORTS}
    with pytest.raises(flow.FlowError, match=rf"1 of the 41 code ports have no late arrival.*{re.escape(port)}"):
        flow.code_skew_ps(report(late, early))


def test_report_of_the_old_ports_fails():
    # a report of the single-tree netlist (code_r[0] and so on) has none of
    # the ports the bench now needs
    old = [f"{name}[{bit}]" for name, bits in (("code_r", 6), ("code_s", 6), ("vref_code", 6), ("trim", 2))
           for bit in range(bits)]
    text = report({port: 200.0 for port in old}, {port: 150.0 for port in old})
    with pytest.raises(flow.FlowError, match="39 of the 41 code ports have no late arrival"):
        flow.code_skew_ps(text)


def test_flavour_is_read_from_the_settings(tmp_path):
    assert flow.threshold_flavour() == "SLVT"
    config = tmp_path / "config.mk"
    config.write_text("export PLATFORM = asap7\n")
    with pytest.raises(flow.FlowError):
        flow.threshold_flavour(config)


def fake_flow_home(tmp_path, recipe):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(f"grt finish:\n\t{recipe}\n")
    return home


def laid_out(work, stage, drc=True):
    places = flow.folders(work)
    for folder in places.values():
        folder.mkdir(parents=True, exist_ok=True)
    (places["results"] / ("6_final.sdc" if stage == "final" else "5_1_grt.sdc")).write_text(SDC)
    if drc:
        (places["reports"] / "5_route_drc.rpt").write_text(DRC)
    return {corner: {"setup": 0.01, "hold": 0.002, "code_skew": 40.0} for corner in flow.CORNERS}


def test_whole_flow_counts_route_violations(tmp_path):
    out = flow.figures(tmp_path, laid_out(tmp_path, "final"), "final")
    assert out["route_violations"] == 3 and out["clock_period_ns"] == pytest.approx(1.333)
    assert out["setup_slack_slow_ns"] == pytest.approx(0.01) and out["hold_slack_fast_ns"] == pytest.approx(0.002)


def test_global_route_stage_counts_no_violations(tmp_path):
    # a report left by another run must not be read as this run's
    out = flow.figures(tmp_path, laid_out(tmp_path, "grt"), "grt")
    assert "route_violations" not in out and out["derate_pct"] == pytest.approx(5.0)


def test_whole_flow_without_its_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path, laid_out(tmp_path, "final", drc=False), "final")


def test_failed_flow_step_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path, "@echo step failed; exit 3")))
    assert flow.main(["--workdir", str(tmp_path / "run")]) == 1
    err = capsys.readouterr().err
    assert "exit 2" in err and "step failed" in err


def test_flow_that_leaves_no_reports_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path, "@true")))
    # an openroad that prints nothing stands in for the timing report
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "openroad"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert flow.main(["--workdir", str(tmp_path / "run")]) == 1
    assert "slack lines" in capsys.readouterr().err


def test_no_flow_home_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--workdir", str(tmp_path / "run")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
