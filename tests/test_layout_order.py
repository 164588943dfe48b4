"""Common-centroid order of the trim DAC's unit array, as layout/core.py places it."""

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

pytest.importorskip("gdstk")
SPEC = importlib.util.spec_from_file_location("core", Path(__file__).resolve().parents[1] / "layout/core.py")
core = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core)

GROUPS = {"b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "b5": 32, "fa": 48, "fb": 48, "ref": 16}


def test_each_group_has_its_units_and_its_centroid_at_the_centre():
    order = core.centroid_order(GROUPS, 7, 25)
    assert Counter(order.values()) == Counter(GROUPS)
    for group in GROUPS:
        cells = [cell for cell, each in order.items() if each == group]
        row = sum(cell[0] for cell in cells) / len(cells)
        column = sum(cell[1] for cell in cells) / len(cells)
        assert (row, column) == pytest.approx((3, 12))
    assert order[3, 12] == "b0"


def test_spare_cells_stay_empty():
    order = core.centroid_order({"b0": 1, "fa": 4}, 3, 3)
    assert len(order) == 5 and order[1, 1] == "b0"


def test_two_odd_groups_do_not_fit():
    with pytest.raises(SystemExit):
        core.centroid_order({"b0": 1, "b1": 3}, 7, 25)


def test_too_many_units_do_not_fit():
    with pytest.raises(SystemExit):
        core.centroid_order({"fa": 200}, 7, 25)
