"""Tests of the logic figure reader."""

import pytest

from scripts import logic_figures

GOOD = """run 0: clock phase 0.0 us
reset_unknowns = 3
50 passed, 2 failed
"""


def test_reads_the_figure_and_counts():
    assert logic_figures.read_figure(GOOD, "reset_unknowns") == 3
    assert logic_figures.read_counts(GOOD) == (50, 2)


def test_counts_keep_their_order():
    assert logic_figures.read_counts("2 passed, 50 failed\n") == (2, 50)


def test_missing_figure_fails():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_figure("50 passed, 0 failed\n", "reset_unknowns")


def test_repeated_figure_fails():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_figure("reset_unknowns = 0\nreset_unknowns = 1\n", "reset_unknowns")


def test_garbled_figure_fails():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_figure("reset_unknowns = none\n", "reset_unknowns")


def test_missing_counts_fail():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_counts("reset_unknowns = 0\n")


def test_empty_run_fails():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_counts("0 passed, 0 failed\n")


BENCH = """logic bench: 363 sweep lanes, 15 frame lanes, 6 load lanes
at  0.5 ms: 384 of 384 lanes calibrated or loaded, 363 finished, 2 failures
miss: offset 405.0 uV, comparator 0.00 mV: code 12, found 7
miss: offset 390.0 uV, comparator 0.00 mV: code 13, found 7
calibration: 270 lanes inside the trim range, worst bias 10.25 uV with the comparator offset referred
failures = 2
382 passed, 2 failed
"""


def test_reads_the_bench():
    assert logic_figures.read_bench(BENCH) == (2, 382, 2)


def test_reads_a_clean_bench():
    clean = "failures = 0\n384 passed, 0 failed\n"
    assert logic_figures.read_bench(clean) == (0, 384, 0)


def test_bench_without_failures_line_fails():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_bench(BENCH.replace("failures = 2\n", ""))


def test_bench_without_counts_fails():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_bench(BENCH.replace("382 passed, 2 failed\n", ""))


def test_repeated_bench_failures_fail():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_bench(BENCH + "failures = 2\n")


def test_garbled_bench_failures_fail():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_bench(BENCH.replace("failures = 2", "failures = 2.0"))


def test_garbled_beside_a_good_line_fails():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_bench(BENCH + "failures =\n")


def test_failures_without_their_misses_fail():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_bench(BENCH.replace("failures = 2", "failures = 0"))


def test_failed_lanes_without_failures_fail():
    with pytest.raises(logic_figures.LogicOutputError):
        logic_figures.read_bench("failures = 0\n382 passed, 2 failed\n")


CANNED = {"reset_test": "reset_unknowns = 0\n50 passed, 0 failed\n",
          "sar_test": "misses = 0\n505 passed, 0 failed\n"}


def canned_tests(bench):
    """Stand in for the reset and SAR tests, and run the bench as given."""
    real_run = logic_figures.run_test

    def run(name, folder, extra=()):
        if name in CANNED:
            return CANNED[name]
        return bench(real_run, name, folder, extra)
    return run


def test_main_prints_the_bench_figure(monkeypatch, capsys):
    monkeypatch.setattr(logic_figures, "run_test", canned_tests(lambda real, *args: BENCH))
    assert logic_figures.main() == 0
    output = capsys.readouterr().out
    assert "failures = 2\n" in output
    assert "reset_unknowns = 0\n" in output


def test_main_fails_on_a_compile_error(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "broken_model.sv"
    broken.write_text("module channel_model (\n")
    monkeypatch.setattr(logic_figures, "MODEL", broken)
    monkeypatch.setattr(logic_figures, "run_test", canned_tests(lambda real, *args: real(*args)))
    assert logic_figures.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_main_fails_on_a_bench_that_prints_nothing(monkeypatch, capsys):
    silent = "logic bench: 363 sweep lanes, 15 frame lanes, 6 load lanes\n"
    monkeypatch.setattr(logic_figures, "run_test", canned_tests(lambda real, *args: silent))
    assert logic_figures.main() == 1
    assert "failures =" not in capsys.readouterr().out
