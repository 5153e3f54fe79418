"""Layout script tests"""
from pathlib import Path

import pytest

from layout import ctia as layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/layout"


def test_counts_two_units():
    print("layout: counting the Cint units of a two-unit schematic")
    assert layout.cint_units(CASES / "cint_two_units.spice") == (2, 68.3, 68.3)


def test_refuses_unequal_units():
    print("layout: refusing Cint units of two sizes")
    with pytest.raises(SystemExit):
        layout.cint_units(CASES / "cint_unequal_units.spice")


def test_refuses_missing_units():
    print("layout: refusing a schematic with no Cint unit")
    with pytest.raises(SystemExit):
        layout.cint_units(CASES / "cint_missing.spice")


def test_counts_the_product_schematic():
    print("layout: counting the Cint units of spice/ctia.spice")
    units, w, l = layout.cint_units(ROOT / "spice/ctia.spice")
    assert units * w * l * 1.5e-3 == pytest.approx(14.0, rel=0.01)


def test_pair_row_is_common_centroid():
    print("layout: checking that the input pair's fingers share one centroid")
    kind, bulk, fingers = layout.ROW_PAIR
    places = {"da": [], "db": []}
    for index, finger in enumerate(fingers):
        if not finger.get("dummy"):
            places[finger["right"]].append(index)
    assert len(places["da"]) == len(places["db"]) == 4
    assert sum(places["da"]) / 4 == sum(places["db"]) / 4
