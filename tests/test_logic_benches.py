"""Known-answer tests of the logic benches' parsing"""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fr_measure as m
import logic_bench
import logic_flow
import logic_model_power
import logic_reset

ANNOTATED = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
DRC_ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


# route violations

def test_route_violations_agree_with_the_report():
    metrics = json.dumps({"detailedroute__route__drc_errors": 2})
    assert logic_flow.route_violations(metrics, DRC_ENTRY * 2) == 2
    assert logic_flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0


def test_route_report_that_disagrees_fails():
    with pytest.raises(m.MeasureError, match="lists 1"):
        logic_flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 3}), DRC_ENTRY)
    with pytest.raises(m.MeasureError):
        logic_flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), DRC_ENTRY)


def test_garbled_or_missing_route_metrics_fail():
    for text in ["", "{", "[]", json.dumps({"other": 0}), json.dumps({"detailedroute__route__drc_errors": -1}),
                 json.dumps({"detailedroute__route__drc_errors": "0"})]:
        with pytest.raises(m.MeasureError):
            logic_flow.route_violations(text, "")


# slack

def test_corner_slacks_keep_sign_and_unit():
    output = ANNOTATED + "flow_timing_setup_ns = 35.0504\nflow_timing_hold_ns = -0.0421\n"
    assert logic_flow.corner_slacks(output) == {"setup": 35.0504, "hold": -0.0421}


def test_worst_slack_in_either_order():
    assert logic_flow.worst_slack({"setup": 35.0, "hold": 0.42}) == 0.42
    assert logic_flow.worst_slack({"hold": 0.42, "setup": -1.5}) == -1.5
    with pytest.raises(m.MeasureError):
        logic_flow.worst_slack({})


def test_missing_slack_or_annotation_fails():
    for output in [ANNOTATED + "flow_timing_setup_ns = 1.0\n",
                   "flow_timing_setup_ns = 1.0\nflow_timing_hold_ns = 0.2\n",
                   "Found 2 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
                   "flow_timing_setup_ns = 1.0\nflow_timing_hold_ns = 0.2\n",
                   ANNOTATED + "flow_timing_setup_ns = 1.0\nflow_timing_hold_ns = nan0x\n"]:
        with pytest.raises(m.MeasureError):
            logic_flow.corner_slacks(output)


# reset test

def test_unknown_outputs_read_from_a_finished_run():
    log = "logic_reset: 8 cases, switch enables unknown in reset 0\nunknown_outputs = 3\n"
    assert logic_reset.unknown_outputs(log) == 3


def test_unfinished_or_garbled_reset_run_fails():
    for log in ["unknown_outputs = 0\n", "logic_reset: 7 cases\nunknown_outputs = 0\n",
                "logic_reset: 8 cases\n", "logic_reset: 8 cases\nunknown_outputs = x\n"]:
        with pytest.raises(m.MeasureError):
            logic_reset.unknown_outputs(log)


# logic bench

def bench_log(passes, fails, count=None, checks=None):
    lines = [f"PASS check {index}" for index in range(passes)] + [f"FAIL check {index} detail" for index in range(fails)]
    lines.append(f"logic_bench: {passes + fails if checks is None else checks} checks")
    lines.append(f"failures = {fails if count is None else count}")
    return "\n".join(lines) + "\n"


def test_failures_counted():
    assert logic_bench.failures(bench_log(42, 2), expected_checks=44) == 2
    assert logic_bench.failures(bench_log(44, 0), expected_checks=44) == 0


def test_bench_log_that_disagrees_fails():
    for log in [bench_log(43, 1, count=0), bench_log(44, 0, checks=40), bench_log(40, 0),
                bench_log(44, 0).replace("failures = 0", ""), bench_log(44, 0).replace("logic_bench: 44 checks", "")]:
        with pytest.raises(m.MeasureError):
            logic_bench.failures(log, expected_checks=44)


# model power


def test_model_fire_rate_read_from_a_finished_run():
    assert logic_model_power.fire_rate("window_us = 8.0\nfire_rate = 0.4844\n") == pytest.approx(0.4844)
    assert logic_model_power.fire_rate("fire_rate = 0.0000\n") == 0.0


def test_missing_or_impossible_fire_rate_fails():
    for output in ["", "fire_rate = x\n", "fire_rate = 1.5\n", "fire_rate = -0.1\n", "window_us = 8.0\n"]:
        with pytest.raises(m.MeasureError):
            logic_model_power.fire_rate(output)
