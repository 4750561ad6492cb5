import os

import pytest

from sourdine import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(*parts):
    with open(os.path.join(CASES, *parts)) as handle:
        return handle.read()


def with_slacks(text, setup, hold):
    lines = []
    for line in text.splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# routed reports: setup binds at slow, hold at fast

def test_slow_report_gives_its_setup_slack():
    worst, slacks = flow.worst_slack(case("flow_routed", "timing_slow.rpt"))
    assert slacks == {"max": pytest.approx(0.0912), "min": pytest.approx(0.1975)}
    assert worst == pytest.approx(0.0912)


def test_fast_report_gives_its_hold_slack():
    worst, slacks = flow.worst_slack(case("flow_routed", "timing_fast.rpt"))
    assert slacks == {"max": pytest.approx(0.5011), "min": pytest.approx(0.2110)}
    assert worst == pytest.approx(0.2110)


@pytest.mark.parametrize(
    "setup, hold, worst",
    [
        ("0.3000", "-0.1500", -0.15),
        ("-0.1500", "0.3000", -0.15),
        ("0.1200", "0.4800", 0.12),
        ("0.4800", "0.1200", 0.12),
    ],
)
def test_worst_of_setup_and_hold_in_both_orders(setup, hold, worst):
    text = with_slacks(case("flow_routed", "timing_slow.rpt"), setup, hold)
    assert flow.worst_slack(text)[0] == pytest.approx(worst)


def test_order_of_the_slack_lines_does_not_matter():
    lines = case("flow_routed", "timing_fast.rpt").splitlines()
    setup = next(index for index, line in enumerate(lines) if line.startswith("worst slack max"))
    hold = next(index for index, line in enumerate(lines) if line.startswith("worst slack min"))
    lines[setup], lines[hold] = lines[hold], lines[setup]
    assert flow.worst_slack("\n".join(lines))[1] == {"max": pytest.approx(0.5011), "min": pytest.approx(0.2110)}


# reports that must not give a figure

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_text(tmp_path / "timing_slow.rpt", "timing report")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.worst_slack("")


def test_report_cut_before_the_hold_slack_fails():
    text = case("flow_routed", "timing_slow.rpt")
    cut = text[: text.index("worst slack min")]
    with pytest.raises(flow.FlowError, match="no worst slack min"):
        flow.worst_slack(cut)


@pytest.mark.parametrize("value", ["0,0912", "0.09.12", "", "INF", "-INF", "nan"])
def test_garbled_setup_slack_fails(value):
    text = with_slacks(case("flow_routed", "timing_slow.rpt"), value, "0.1975")
    with pytest.raises(flow.FlowError, match="worst slack max"):
        flow.worst_slack(text)


def test_slack_given_twice_fails():
    text = case("flow_routed", "timing_slow.rpt") + "worst slack max 0.5000\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.worst_slack(text)


def test_unconstrained_endpoints_fail():
    # without output delays the report looks better (0.2914) and must still fail
    with pytest.raises(flow.FlowError, match="unconstrained endpoints"):
        flow.worst_slack(case("flow_unconstrained", "timing_slow.rpt"))


def test_net_without_parasitics_fails():
    with pytest.raises(flow.FlowError, match="1 nets have no parasitics"):
        flow.worst_slack(case("flow_unannotated", "timing_slow.rpt"))


def test_report_without_annotation_count_fails():
    text = "\n".join(line for line in case("flow_routed", "timing_slow.rpt").splitlines()
                     if not line.startswith("unannotated nets"))
    with pytest.raises(flow.FlowError, match="unannotated"):
        flow.worst_slack(text)


# detailed routing

def test_clean_route_has_no_violations():
    assert flow.route_violations(case("flow_routed", "5_2_route.log"), case("flow_routed", "5_route_drc.rpt")) == 0


def test_unfinished_route_counts_its_violations():
    log = case("flow_route_unfinished", "5_2_route.log")
    report = case("flow_route_unfinished", "5_route_drc.rpt")
    assert flow.route_violations(log, report) == 19


def test_last_iteration_counts():
    # the clean log passes through 19 violations on its way to 0
    log = case("flow_routed", "5_2_route.log")
    assert "Number of violations = 19." in log
    assert flow.route_violations(log, "") == 0


def test_log_and_report_that_disagree_fail():
    with pytest.raises(flow.FlowError, match="ends at 0 violations, its report lists 19"):
        flow.route_violations(case("flow_routed", "5_2_route.log"), case("flow_route_unfinished", "5_route_drc.rpt"))


def test_log_without_a_count_fails():
    log = case("flow_routed", "5_2_route.log")
    cut = log[: log.index("[INFO DRT-0199]")]
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(cut, "")


# step times

def test_step_times_read_the_closing_line(tmp_path):
    (tmp_path / "5_2_route.log").write_text(case("flow_routed", "5_2_route.log"))
    (tmp_path / "9_long.log").write_text(
        "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 3000.25 sys 10.75 (80%). Peak memory: 1KB.\n"
    )
    (tmp_path / "9_unfinished.log").write_text("detailed_route\n")
    steps = flow.step_times(tmp_path)
    assert steps[0] == ("5_2_route", pytest.approx(6.85), pytest.approx(6.85))
    assert steps[1] == ("9_long", pytest.approx(3723.5), pytest.approx(3011.0))
    assert len(steps) == 2


# the command itself

def test_missing_tool_gives_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "openroad" else "/bin/true")
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "openroad" in err


def test_missing_flow_home_gives_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: "/bin/true")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "FLOW_HOME" in err


# the routed block against the netlist that the macro simulates

def test_routed_block_matches_the_simulated_netlist():
    simulated = flow.spice_interface(case("flow_routed", "cells.spice"))
    routed = flow.verilog_interface(case("flow_routed", "6_final.v"))
    assert flow.compare_interfaces(simulated, routed) == (46, 22)
    assert "addr3" in routed[0] and "din15" in routed[0] and "clk" in routed[0]


def test_continued_subcircuit_line_reads_the_same():
    text = case("flow_routed", "cells.spice").replace(" din0 din1", "\n+ din0 din1")
    assert flow.spice_interface(text) == flow.spice_interface(case("flow_routed", "cells.spice"))


def test_narrower_bus_fails():
    routed = flow.verilog_interface(case("flow_routed", "6_final.v").replace("input [15:0] din;", "input [14:0] din;"))
    simulated = flow.spice_interface(case("flow_routed", "cells.spice"))
    with pytest.raises(flow.FlowError, match=r"only simulated \['din15'\]"):
        flow.compare_interfaces(simulated, routed)


def test_missing_flip_flop_fails():
    lines = case("flow_routed", "cells.spice").splitlines()
    first = next(index for index, line in enumerate(lines)
                 if line.startswith("x") and line.split()[-1].startswith("sg13g2_dfrbpq"))
    del lines[first]
    simulated = flow.spice_interface("\n".join(lines))
    routed = flow.verilog_interface(case("flow_routed", "6_final.v"))
    with pytest.raises(flow.FlowError, match="21 flip-flops, the routed block 22"):
        flow.compare_interfaces(simulated, routed)


def test_netlist_without_the_block_fails():
    text = case("flow_routed", "cells.spice").replace(".subckt sourdine_ctrl", ".subckt other_block")
    with pytest.raises(flow.FlowError, match="no subcircuit sourdine_ctrl"):
        flow.spice_interface(text)


def test_routed_netlist_without_ports_fails():
    with pytest.raises(flow.FlowError, match="no ports"):
        flow.verilog_interface("module sourdine_ctrl ();\nendmodule\n")


def test_foreign_work_folder_is_left_alone(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: "/bin/true")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    keep = tmp_path / "work" / "notes.txt"
    keep.parent.mkdir()
    keep.write_text("kept")
    assert flow.main(["--work", str(keep.parent)]) == 1
    assert keep.read_text() == "kept"
    assert "earlier flow run" in capsys.readouterr().err
