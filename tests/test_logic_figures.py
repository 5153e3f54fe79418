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
