"""Report readers of the OpenROAD flow"""

import importlib.util
import pathlib

import pytest

FLOW_SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "flow" / "run.py"
SPEC = importlib.util.spec_from_file_location("flow_run", FLOW_SCRIPT)
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def path(group, path_type, slack, state=None):
    state = state or ("VIOLATED" if slack.startswith("-") else "MET")
    return f"""Startpoint: reset_sync[1]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by CLK)
Endpoint: TRIM_ONE[1]$_DFFE_PN0P_ (recovery check against rising-edge clock CLK)
Path Group: {group}
Path Type: {path_type}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock CLK (rise edge)
   0.5421    0.5421   clock network delay (propagated)
   0.8696    1.4117 ^ reset_sync[1]$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_4)
             3.3761   data arrival time

  10.0000   10.0000   clock CLK (rise edge)
  -0.1000   10.3860   clock uncertainty
            10.8523   data required time
-------------------------------------------------------------
            10.8523   data required time
            -3.3761   data arrival time
-------------------------------------------------------------
             {slack}   slack ({state})


"""


DRC_REPORT = """violation type: Short
\tsrcs: net:_125_ net:width_bit\\[1\\]
\tbbox = (32.8200, 23.5600) - (32.9600, 23.7000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:net30
\tbbox = (34.3400, 54.8400) - (34.4300, 55.3200) on Layer met1
"""


def test_setup_report_gives_its_worst_path():
    print("reading a setup report with a recovery and a register path")
    report = path("asynchronous", "max", "7.4762") + path("CLK", "max", "5.5101")
    assert flow.worst_slack(report, "setup") == pytest.approx(5.5101, abs=1e-6)


def test_worst_path_is_found_in_either_order():
    print("reading two paths in both orders")
    first = path("CLK", "min", "0.6032")
    second = path("asynchronous", "min", "0.4335")
    assert flow.worst_slack(first + second, "hold") == pytest.approx(0.4335, abs=1e-6)
    assert flow.worst_slack(second + first, "hold") == pytest.approx(0.4335, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    print("reading a violated setup path")
    report = path("CLK", "max", "1.2000") + path("CLK", "max", "-0.0421")
    assert flow.worst_slack(report, "setup") == pytest.approx(-0.0421, abs=1e-6)


def test_setup_and_hold_reports_are_not_swapped():
    print("reading a hold report as setup and a setup report as hold")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(path("CLK", "min", "0.1083"), "setup")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(path("CLK", "max", "5.5101"), "hold")


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    path("CLK", "max", "5.5101").replace("slack (MET)", ""),
    path("CLK", "max", "5.5101").replace("Path Type: max\n", ""),
    path("CLK", "max", "5.5101", state="VIOLATED"),
    path("CLK", "max", "-5.5101", state="MET"),
    "Error: no design\n" + path("CLK", "max", "5.5101"),
])
def test_garbled_timing_report_is_refused(report):
    print("reading a garbled setup report")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(report, "setup")


def test_drc_violations_are_counted():
    print("counting DRC violations")
    assert flow.count_drc_violations(DRC_REPORT) == 2
    assert flow.count_drc_violations("") == 0


@pytest.mark.parametrize("report", [
    DRC_REPORT + "Error: DRT-0613\n",
    DRC_REPORT.replace("\tbbox = (34.3400, 54.8400) - (34.4300, 55.3200) on Layer met1\n", ""),
])
def test_garbled_drc_report_is_refused(report):
    print("reading a garbled DRC report")
    with pytest.raises(flow.ReportError):
        flow.count_drc_violations(report)


def test_antenna_violations_are_counted():
    print("counting antenna violations")
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
    assert flow.count_antenna_violations(log) == 3


@pytest.mark.parametrize("log", [
    "",
    "[INFO ANT-0001] Found 0 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 2 net violations.\n",
])
def test_antenna_log_without_one_summary_is_refused(log):
    print("reading an antenna log without one summary")
    with pytest.raises(flow.ReportError):
        flow.count_antenna_violations(log)


def test_missing_report_is_refused(tmp_path):
    print("reading a report that was not written")
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "setup.rpt")
