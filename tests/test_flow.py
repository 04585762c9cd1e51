import os
import time

import pytest

from blenaro import MeasurementError, flow
from blenaro.flow import drc_markers, router_violations, sta_slacks, worst_slack

ROUTER_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 29 violations.
[INFO DRT-0199]   Number of violations = 29.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
Total wire length = 3786 um.
[INFO DRT-0198] Complete detail routing.
"""


def lyrdb(multiplicities, top="sequencer"):
    items = "".join(
        f"<item><category>'M1.b'</category><cell>{top}</cell>"
        f"<multiplicity>{m}</multiplicity><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>"
        f"</values></item>" for m in multiplicities)
    return (f"<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>"
            f"<description>DRC</description><top-cell>{top}</top-cell>"
            f"<categories/><cells/><items>{items}</items></report-database>\n")


def sta_output(setup_slow=8.7259, hold_slow=0.4048, setup_fast=9.4623,
               hold_fast=0.1393, unconstrained=0, done=True):
    lines = [
        "OpenROAD 26Q2",
        f"blenaro_sta setup slow {setup_slow}",
        f"blenaro_sta hold slow {hold_slow}",
        f"blenaro_sta setup fast {setup_fast}",
        f"blenaro_sta hold fast {hold_fast}",
        f"blenaro_sta unconstrained {unconstrained}",
        "Startpoint: rst_n (input port clocked by clk)",
        "                              8.726   slack (MET)",
    ]
    if done:
        lines.append("blenaro_sta done")
    return "\n".join(lines) + "\n"


# router log

def test_router_count_is_the_last_iteration():
    assert router_violations(ROUTER_LOG) == 3


def test_router_log_without_a_count_fails():
    with pytest.raises(MeasurementError, match="no violation count"):
        router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_router_log_cut_before_the_end_fails():
    cut = ROUTER_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(MeasurementError, match="did not complete"):
        router_violations(cut)


def test_empty_router_log_fails():
    with pytest.raises(MeasurementError):
        router_violations("")


# KLayout report

def test_drc_markers_add_their_multiplicities():
    assert drc_markers(lyrdb([1, 2, 4])) == 7


def test_clean_drc_report_is_zero():
    assert drc_markers(lyrdb([])) == 0


@pytest.mark.parametrize("text", ["", "<report-database><items>", "not xml"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(MeasurementError, match="does not parse"):
        drc_markers(text)


def test_drc_report_of_another_cell_fails():
    with pytest.raises(MeasurementError, match="not 'sequencer'"):
        drc_markers(lyrdb([1], top="feedback_array"))


def test_drc_report_without_items_fails():
    text = lyrdb([]).replace("<items></items>", "")
    with pytest.raises(MeasurementError, match="no items"):
        drc_markers(text)


# STA output

def test_sta_known_answer():
    slacks = sta_slacks(sta_output())
    assert slacks[("setup", "slow")] == pytest.approx(8.7259, abs=1e-9)
    assert slacks[("hold", "fast")] == pytest.approx(0.1393, abs=1e-9)
    assert worst_slack(slacks, "setup") == pytest.approx(8.7259, abs=1e-9)
    assert worst_slack(slacks, "hold") == pytest.approx(0.1393, abs=1e-9)


def test_negative_slack_stays_negative():
    slacks = sta_slacks(sta_output(setup_fast=-0.25, hold_slow=-0.031))
    assert worst_slack(slacks, "setup") == pytest.approx(-0.25, abs=1e-9)
    assert worst_slack(slacks, "hold") == pytest.approx(-0.031, abs=1e-9)


@pytest.mark.parametrize("slow_worse", [True, False])
def test_worst_is_taken_over_corners_in_both_orders(slow_worse):
    low, high = 0.12, 0.48
    slow, fast = (low, high) if slow_worse else (high, low)
    slacks = sta_slacks(sta_output(setup_slow=2 * slow, setup_fast=2 * fast,
                                   hold_slow=slow, hold_fast=fast))
    assert worst_slack(slacks, "hold") == pytest.approx(low, abs=1e-9)
    assert worst_slack(slacks, "setup") == pytest.approx(2 * low, abs=1e-9)


def test_missing_corner_fails():
    text = sta_output().replace("blenaro_sta hold fast 0.1393\n", "")
    with pytest.raises(MeasurementError, match="hold at fast"):
        sta_slacks(text)


@pytest.mark.parametrize("value", ["abc", "nan", "1e+30", "-1e+30", "inf"])
def test_unusable_slack_fails(value):
    with pytest.raises(MeasurementError):
        sta_slacks(sta_output(setup_slow=value))


def test_unparsed_marker_line_fails():
    text = sta_output().replace("blenaro_sta setup slow 8.7259", "blenaro_sta setup slow")
    with pytest.raises(MeasurementError, match="does not parse"):
        sta_slacks(text)


def test_repeated_line_fails():
    text = sta_output().replace("blenaro_sta done", "blenaro_sta hold fast 0.5\nblenaro_sta done")
    with pytest.raises(MeasurementError, match="twice"):
        sta_slacks(text)


def test_unconstrained_endpoints_fail():
    with pytest.raises(MeasurementError, match="not timed"):
        sta_slacks(sta_output(unconstrained=2))


def test_output_cut_before_its_end_fails():
    with pytest.raises(MeasurementError, match="end marker"):
        sta_slacks(sta_output(done=False))


def test_empty_sta_output_fails():
    with pytest.raises(MeasurementError):
        sta_slacks("")


# the command on a flow folder, with the tools' results given

def flow_folder(tmp_path, router_log=ROUTER_LOG):
    results = tmp_path / "results" / "ihp-sg13g2" / "sequencer" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "sequencer" / "base"
    results.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        (results / name).write_text("x")
    (logs / "5_2_route.log").write_text(router_log)
    later = time.time() + 60
    for path in [*results.iterdir(), *logs.iterdir()]:
        os.utime(path, (later, later))
    return tmp_path


@pytest.fixture
def tools(monkeypatch):
    given = {"drc": 0, "sta": sta_output()}
    monkeypatch.setattr(flow, "run_drc", lambda gds, work: given["drc"])
    monkeypatch.setattr(flow, "run_sta", lambda results, work: sta_slacks(given["sta"]))
    return given


def test_command_adds_router_and_drc_counts(tmp_path, capsys, tools):
    tools["drc"] = 5
    assert flow.main([str(flow_folder(tmp_path / "flow")), "--work", str(tmp_path / "w")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(lines["router_violations"]) == 3
    assert int(lines["drc_markers"]) == 5
    assert int(lines["route_violations"]) == 8
    assert float(lines["setup_slack_ns"]) == pytest.approx(8.7259, abs=1e-4)
    assert float(lines["hold_slack_ns"]) == pytest.approx(0.1393, abs=1e-4)


def test_command_fails_on_a_missing_report(tmp_path, capsys, tools):
    folder = flow_folder(tmp_path / "flow")
    (folder / "logs" / "ihp-sg13g2" / "sequencer" / "base" / "5_2_route.log").unlink()
    assert flow.main([str(folder), "--work", str(tmp_path / "w")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5_2_route.log" in captured.err


def test_command_fails_on_a_garbled_sta_output(tmp_path, capsys, tools):
    tools["sta"] = sta_output().replace("hold fast 0.1393", "hold fast ?")
    assert flow.main([str(flow_folder(tmp_path / "flow")), "--work", str(tmp_path / "w")]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_on_a_stale_flow(tmp_path, capsys, tools):
    folder = flow_folder(tmp_path / "flow")
    gds = folder / "results" / "ihp-sg13g2" / "sequencer" / "base" / "6_final.gds"
    os.utime(gds, (0, 0))
    assert flow.main([str(folder), "--work", str(tmp_path / "w")]) == 1
    assert "older than its sources" in capsys.readouterr().err
