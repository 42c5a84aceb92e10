import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# SNIPPETS

def path(slack, group="ref_clk", kind="max", corner="slow"):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"""\
Startpoint: counter.count[0]$_DFFE_PN0P_
            (rising edge-triggered flip-flop clocked by {group})
Endpoint: counter.count[1]$_DFFE_PN0P_
          (rising edge-triggered flip-flop clocked by {group})
Path Group: {group}
Path Type: {kind}
Corner: {corner}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                          0.00    0.00   clock {group} (rise edge)
                                  1.41   data arrival time
-----------------------------------------------------------------------------
                                  7.60   data required time
                                 -1.41   data arrival time
-----------------------------------------------------------------------------
{slack:34.2f}   slack ({verdict})

"""


def section(title, body):
    rule = "=" * 74
    return f"\n{rule}\n{title}\n{'-' * 74}\n{body}"


def report(setup_paths, hold_paths):
    return (section("finish report_tns", "tns max 0.00\n")
            + section("finish report_checks -path_delay min", "".join(hold_paths))
            + section("finish report_checks -path_delay max", "".join(setup_paths))
            + section("finish report_checks -unconstrained", path(3.0)))


def metrics(**values):
    return json.dumps(values)


DRC_TWO = """\
violation type: Short
\tsrcs: net:_0317_ net:net44
\tbbox = (27.7600, 12.0000) - (27.9000, 12.1400) on Layer met1
violation type: Short
\tsrcs: inst:window_logic.counter.count\\[3\\]$_DFFE_PN0P_ net:clknet_1_0__leaf_clk_div
\tbbox = (33.2100, 12.3400) - (33.2450, 12.4800) on Layer met1
"""


# PATH REPORT

def test_setup_and_hold_come_from_their_own_sections():
    text = report([path(3.1, kind="max")], [path(0.2, kind="min")])
    assert flow.worst_slack(text, "max") == 3.1
    assert flow.worst_slack(text, "min") == 0.2


@pytest.mark.parametrize("slacks", [(0.56, 1.2), (1.2, 0.56), (-0.12, 0.3), (0.3, -0.12)])
def test_worst_is_the_least_slack_in_either_order(slacks):
    text = report([path(slacks[0], "clk_div"), path(slacks[1], "ref_clk")], [path(0.4)])
    assert flow.worst_slack(text, "max") == min(slacks)


@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_hold_is_the_worst_over_both_corners(corners):
    holds = [path(0.31, "clk_div", "min", corners[0]), path(0.07, "ref_clk", "min", corners[1])]
    assert flow.worst_slack(report([path(2.0)], holds), "min") == 0.07
    assert flow.worst_slack(report([path(2.0)], holds[::-1]), "min") == 0.07


def test_missing_section_fails():
    text = section("finish report_checks -path_delay max", path(1.0))
    with pytest.raises(flow.FlowError, match="no section"):
        flow.worst_slack(text, "min")


def test_section_without_paths_fails():
    text = report(["No paths found.\n"], [path(0.2)])
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack(text, "max")


def test_path_cut_before_its_slack_fails():
    cut = path(0.9).split("slack (")[0].rsplit("\n", 2)[0]
    text = report([path(1.5), cut], [path(0.2)])
    with pytest.raises(flow.FlowError, match="2 paths but 1 slacks"):
        flow.worst_slack(text, "max")


def test_unreadable_slack_fails():
    text = report([path(1.5).replace("1.50   slack", "1.5x   slack")], [path(0.2)])
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.worst_slack(text, "max")


def test_slack_whose_sign_contradicts_its_verdict_fails():
    text = report([path(0.25).replace("(MET)", "(VIOLATED)")], [path(0.2)])
    with pytest.raises(flow.FlowError, match="marked VIOLATED"):
        flow.worst_slack(text, "max")


# METRICS

def test_figure_is_the_metric_once_the_report_agrees():
    text = report([path(2.34)], [path(0.12)])
    final = metrics(finish__timing__setup__ws=2.3412, finish__timing__hold__ws=0.1187)
    assert flow.checked_slack(text, final, "max") == 2.3412
    assert flow.checked_slack(text, final, "min") == 0.1187


def test_metric_that_disagrees_with_the_report_fails():
    text = report([path(2.34)], [path(0.12)])
    swapped = metrics(finish__timing__setup__ws=0.1187, finish__timing__hold__ws=2.3412)
    with pytest.raises(flow.FlowError, match="path report gives"):
        flow.checked_slack(text, swapped, "max")


@pytest.mark.parametrize("final", ["", "{\"finish__timing__setup__ws\": ", metrics(finish__timing__hold__ws=0.1),
                                   metrics(finish__timing__setup__ws="2.34"),
                                   metrics(finish__timing__setup__ws=None),
                                   metrics(finish__timing__setup__ws=float("nan")), "[2.34]"])
def test_missing_or_garbled_metric_fails(final):
    with pytest.raises(flow.FlowError):
        flow.checked_slack(report([path(2.34)], [path(0.12)]), final, "max")


def test_figure_rounds_down_to_a_tenth_of_a_picosecond():
    assert flow.figure(0.29) == "0.2900"
    assert flow.figure(1.23456) == "1.2345"
    assert flow.figure(-0.00004) == "-0.0001"


# ROUTE DRC

def test_route_violations_are_counted():
    assert flow.route_violations(DRC_TWO, metrics(detailedroute__route__drc_errors=2)) == 2


def test_empty_route_report_counts_zero_only_with_the_router_metric():
    assert flow.route_violations("", metrics(detailedroute__route__drc_errors=0)) == 0
    with pytest.raises(flow.FlowError, match="hold no"):
        flow.route_violations("", metrics())


def test_route_count_that_disagrees_with_the_router_fails():
    with pytest.raises(flow.FlowError, match="lists 2 violations"):
        flow.route_violations(DRC_TWO, metrics(detailedroute__route__drc_errors=3))


def test_violation_without_its_box_fails():
    cut = DRC_TWO.rsplit("\tbbox", 1)[0]
    with pytest.raises(flow.FlowError, match="2 violations but 1 boxes"):
        flow.route_violations(cut, metrics(detailedroute__route__drc_errors=2))


# FINAL SETTINGS

SDC = """\
set_clock_groups -name group1 -asynchronous \\
    -group [get_clocks {clk_div}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

LOG = "read_liberty -corner slow /kit/ss.lib\nread_liberty -corner fast /kit/ff.lib\n"


def test_final_settings_pass_with_derate_and_both_corners():
    flow.check_final_settings(SDC, LOG)


def test_missing_derate_fails():
    with pytest.raises(flow.FlowError, match="late derate to nothing"):
        flow.check_final_settings(SDC.replace("set_timing_derate -late 1.0500\n", ""), LOG)


@pytest.mark.parametrize("line", ["set_timing_derate -early 0.9000", "set_timing_derate -early 1.0500",
                                  "set_timing_derate -early 0.95x"])
def test_wrong_or_garbled_derate_fails(line):
    with pytest.raises(flow.FlowError, match="early derate"):
        flow.check_final_settings(SDC.replace("set_timing_derate -early 0.9500", line), LOG)


def test_second_derate_setting_fails():
    with pytest.raises(flow.FlowError, match="early derate"):
        flow.check_final_settings(SDC + "set_timing_derate -early 0.9000\n", LOG)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.check_final_settings(SDC, LOG.splitlines()[0])


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_text(tmp_path / "6_finish.rpt")
