"""Tests of the flow bench's report readers and its worst-corner pick."""

from pathlib import Path

import pytest

from scripts import flow_bench

CASES = Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_clean_route_counts_no_violation():
    print("flow test: reading a clean route log")
    text = read("route_clean.log")
    assert flow_bench.read_route_violations(text) == 0
    assert flow_bench.read_antenna_violations(text) == 0


def test_route_counts_come_from_the_last_iteration_and_check():
    print("flow test: reading a route log with violations left")
    text = read("route_violations.log")
    assert flow_bench.read_route_violations(text) == 3
    assert flow_bench.read_antenna_violations(text) == 2


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log"])
def test_unfinished_or_garbled_route_fails(name):
    print(f"flow test: reading {name}")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_route_violations(read(name))


def test_route_without_antenna_check_fails():
    print("flow test: reading a route log without an antenna check")
    text = read("route_without_antenna_check.log")
    assert flow_bench.read_route_violations(text) == 0
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_antenna_violations(text)


def test_empty_route_log_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_route_violations("")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_antenna_violations("")


def test_reads_each_corner_slack():
    print("flow test: reading the corner slacks")
    slacks = flow_bench.read_corner_slacks(read("timing_slow_worse.log"))
    assert slacks == {
        ("slow", "setup"): pytest.approx(4999.6749),
        ("slow", "hold"): pytest.approx(0.0412),
        ("fast", "setup"): pytest.approx(4999.8681),
        ("fast", "hold"): pytest.approx(0.1737),
    }


@pytest.mark.parametrize("name, setup, hold", [
    ("timing_slow_worse.log", 4999.6749, 0.0412),
    ("timing_fast_worse.log", -0.25, 0.1737),
])
def test_worst_corner_is_picked_in_either_order(name, setup, hold):
    print(f"flow test: picking the worst corner of {name}")
    worst = flow_bench.worst_slacks(flow_bench.read_corner_slacks(read(name)))
    assert worst == {"setup": pytest.approx(setup), "hold": pytest.approx(hold)}


@pytest.mark.parametrize("name", ["timing_missing_fast.log", "timing_untimed.log", "timing_garbled.log"])
def test_missing_untimed_or_garbled_slack_fails(name):
    print(f"flow test: reading {name}")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_corner_slacks(read(name))


def test_repeated_slack_fails():
    text = read("timing_fast_worse.log") + "corner fast hold_slack_ns = 0.5\n"
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_corner_slacks(text)


