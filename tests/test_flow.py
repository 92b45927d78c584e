"""Flow bench tests"""

from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases"


def report(name):
    return (CASES / name).read_text()


# timing report of one corner

def test_routed_report_gives_its_figures():
    print("flow bench: figures of a report from the routed logic at the slow corner")
    figures = flow.parse_timing(report("flow_timing_slow.rpt"), "slow")
    assert figures["setup"] == pytest.approx(5.1111)
    assert figures["hold"] == pytest.approx(0.6625)
    assert figures["constraint_warnings"] == 0
    assert figures["slew_cap"] == 0
    assert figures["area_um2"] == pytest.approx(16234.32)
    assert figures["cells"] == 1722


@pytest.mark.parametrize("name", ["flow_timing_small.rpt", "flow_timing_small_swapped.rpt"])
def test_worst_endpoint_is_picked_in_either_order(name):
    print(f"flow bench: worst setup and hold endpoints of {name}")
    figures = flow.parse_timing(report(name), "fast")
    assert figures["setup"] == pytest.approx(0.5)
    assert figures["hold"] == pytest.approx(0.1)


def test_violated_slack_keeps_its_sign():
    print("flow bench: violated setup and hold slack stay negative")
    figures = flow.parse_timing(report("flow_timing_violated.rpt"), "fast")
    assert figures["setup"] == pytest.approx(-0.25)
    assert figures["hold"] == pytest.approx(-0.05)


def test_check_warnings_and_slew_are_counted():
    print("flow bench: check_setup warnings and slew violations add up")
    figures = flow.parse_timing(report("flow_timing_checks.rpt"), "fast")
    assert figures["constraint_warnings"] == 3
    assert figures["slew_cap"] == 3


@pytest.mark.parametrize("name", [
    "flow_timing_no_hold.rpt",
    "flow_timing_garbled.rpt",
    "flow_timing_columns.rpt",
    "flow_timing_warning.rpt",
])
def test_broken_report_fails(name):
    print(f"flow bench: {name} must fail")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(report(name), "fast")


def test_report_of_another_corner_fails():
    print("flow bench: a fast report read as the slow corner fails")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(report("flow_timing_small.rpt"), "slow")


def test_worst_line_must_agree_with_endpoints():
    print("flow bench: a worst slack that no endpoint shows fails")
    text = report("flow_timing_small.rpt").replace("worst slack max 0.5000", "worst slack max 0.7000")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, "fast")


def test_marker_must_agree_with_sign():
    print("flow bench: a negative slack marked MET fails")
    text = report("flow_timing_violated.rpt").replace("-0.2500 (VIOLATED)", "-0.2500 (MET)")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, "fast")


def test_truncated_report_fails():
    print("flow bench: a report cut before its end fails")
    text = report("flow_timing_small.rpt")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text[:text.index("== netlist")], "fast")


# corner figures over the cold and hot libraries

@pytest.mark.parametrize("swap", [False, True])
def test_corner_takes_the_worse_library_in_either_order(swap):
    print(f"flow bench: worse of the cold and hot libraries, swapped {swap}")
    first, second = {"setup": 5.4, "hold": 0.2}, {"setup": 5.1, "hold": 0.6}
    if swap:
        first, second = second, first
    timing = {"slow_cold": first, "slow_hot": second,
              "fast_cold": {"setup": 9.0, "hold": -0.1}, "fast_hot": {"setup": 8.0, "hold": 0.3}}
    figures = flow.corner_slacks(timing)
    assert figures == {"setup_slack_slow_ns": pytest.approx(5.1), "hold_slack_slow_ns": pytest.approx(0.2),
                       "setup_slack_fast_ns": pytest.approx(8.0), "hold_slack_fast_ns": pytest.approx(-0.1)}


def test_corner_without_its_hot_library_fails():
    print("flow bench: a corner timed with one library only fails")
    timing = {"slow_cold": {"setup": 5.4, "hold": 0.2}, "fast_cold": {"setup": 9.0, "hold": 0.1},
              "fast_hot": {"setup": 8.0, "hold": 0.3}}
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(timing)


# routing, antenna and flow checks

def test_route_drc_counts_the_report():
    print("flow bench: routing DRC report with two violations")
    assert flow.route_drc_count(CASES / "flow_route_drc.rpt", CASES / "flow_metrics.json") == 2


def test_route_drc_disagreeing_with_the_router_fails(tmp_path):
    print("flow bench: an empty DRC report against a count of two fails")
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    with pytest.raises(flow.FlowError):
        flow.route_drc_count(empty, CASES / "flow_metrics.json")


def test_route_drc_without_report_fails(tmp_path):
    print("flow bench: a missing DRC report fails")
    with pytest.raises(flow.FlowError):
        flow.route_drc_count(tmp_path / "5_route_drc.rpt", CASES / "flow_metrics.json")


def test_antennas_add_nets_and_pins():
    print("flow bench: antenna net and pin violations add up")
    assert flow.antenna_count(report("flow_antennas.log")) == 5


def test_antennas_without_pin_line_fail():
    print("flow bench: check_antennas output without its pin line fails")
    with pytest.raises(flow.FlowError):
        flow.antenna_count(report("flow_antennas_cut.log"))


def test_flow_drv_adds_slew_cap_and_fanout():
    print("flow bench: the flow's slew, capacitance and fanout checks add up")
    assert flow.flow_drv_count(CASES / "flow_metrics.json") == 5


def test_flow_drv_with_text_value_fails():
    print("flow bench: a metric written as text fails")
    with pytest.raises(flow.FlowError):
        flow.flow_drv_count(CASES / "flow_metrics_garbled.json")


def test_missing_metric_fails(tmp_path):
    print("flow bench: a metrics file without the router's count fails")
    path = tmp_path / "metrics.json"
    path.write_text('{"finish__timing__drv__max_slew": 0}')
    with pytest.raises(flow.FlowError):
        flow.metric(path, "detailedroute__route__drc_errors")
