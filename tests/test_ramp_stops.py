"""Tests of the supply-ramp stop count."""

from pathlib import Path

import pytest

from scripts import ramp_stops

CASES = Path(__file__).parent / "cases" / "ramp_stops"


def read(name):
    return (CASES / name).read_text()


def test_run_through_the_ramp_is_no_stop():
    assert ramp_stops.reached_us(read("through.log")) == pytest.approx(8.0)
    assert not ramp_stops.stopped(read("through.log"))


def test_step_too_small_is_a_stop():
    assert ramp_stops.reached_us(read("stopped.log")) == pytest.approx(3.5965, rel=1e-4)
    assert ramp_stops.stopped(read("stopped.log"))


def test_short_run_without_the_stop_message_fails():
    with pytest.raises(ramp_stops.RampError):
        ramp_stops.stopped(read("short_without_stop.log"))


@pytest.mark.parametrize("name", ["garbled.log", "twice.log"])
def test_garbled_or_repeated_line_fails(name):
    with pytest.raises(ramp_stops.RampError):
        ramp_stops.reached_us(read(name))


def test_missing_line_fails():
    with pytest.raises(ramp_stops.RampError):
        ramp_stops.reached_us("No. of Data Rows : 10\n")


def test_count_over_sample_folders(tmp_path):
    for sample, name in [(1, "through.log"), (2, "stopped.log"), (3, "through.log")]:
        folder = tmp_path / "spec" / "ramp_stops" / f"slow_cold_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(read(name))
    stops = ramp_stops.count_stops(tmp_path, 3)
    assert [seed for seed, _ in stops] == [2]


def test_missing_sample_fails(tmp_path):
    folder = tmp_path / "spec" / "ramp_stops" / "slow_cold_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(read("through.log"))
    with pytest.raises(ramp_stops.RampError):
        ramp_stops.count_stops(tmp_path, 2)
