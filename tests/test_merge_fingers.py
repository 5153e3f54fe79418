"""Merged extracted netlist tests"""
import re
from pathlib import Path

import pytest

from layout import merge_fingers as merge

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/layout"


def merged_lines(case):
    header, devices, capacitors, end = merge.read_netlist(CASES / case)
    return merge.merge(devices), capacitors


def numbers(line):
    return {name: merge.value(text) for name, text in re.findall(r"(\w+)=(\S+)", line)}


def test_merges_fingers_drawn_both_ways():
    print("merge: two fingers drawn in opposite directions become one device with m=2")
    lines, capacitors = merged_lines("fingers_two_ways.spice")
    narrow = [line for line in lines if " w=1u " in line]
    assert len(narrow) == 1
    assert narrow[0].split()[1:5] == ["a", "g", "b", "vss"]
    figures = numbers(narrow[0])
    assert figures["m"] == 2
    # Drain a holds 1p of X1 and the 9p source of X2
    assert figures["ad"] == pytest.approx(5e-12)
    assert figures["as"] == pytest.approx(4e-12)
    assert figures["pd"] == pytest.approx(7e-6)
    assert figures["ps"] == pytest.approx(5e-6)


def test_keeps_other_sizes_apart():
    print("merge: a finger of another width stays its own device")
    lines, _ = merged_lines("fingers_two_ways.spice")
    wide = [line for line in lines if " w=2u " in line]
    assert len(wide) == 1 and numbers(wide[0])["m"] == 1


def test_drops_shorted_dummy():
    print("merge: a dummy with its four terminals on one net is dropped")
    lines, _ = merged_lines("fingers_two_ways.spice")
    assert len(lines) == 2
    assert not any(line.split()[1:5] == ["vss"] * 4 for line in lines)


def test_keeps_wiring_capacitance():
    print("merge: the wiring capacitors stay as extracted")
    _, capacitors = merged_lines("fingers_two_ways.spice")
    assert merge.total_capacitance(capacitors) == pytest.approx(2.5e-15)


def test_refuses_missing_netlist():
    print("merge: refusing a netlist that is not there")
    with pytest.raises(SystemExit):
        merge.read_netlist(CASES / "no_such_netlist.spice")


def test_refuses_garbled_number():
    print("merge: refusing a junction area that is no number")
    with pytest.raises(SystemExit):
        merged_lines("fingers_garbled.spice")


def test_refuses_cut_netlist():
    print("merge: refusing a netlist with no end line")
    with pytest.raises(SystemExit):
        merged_lines("fingers_cut.spice")
