"""The log parser of block/met2_cost.py, on short logs written here."""
import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("met2_cost", ROOT / "block" / "met2_cost.py")
met2_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(met2_cost)

LOGS = CASES / "met2_cost"
UNDER_TEST = {f"test_{k}" for k in range(8)}


def parse(name):
    return met2_cost.parse_log((LOGS / name).read_text(), UNDER_TEST)


def test_routed_log_gives_its_counts():
    assert parse("routed.txt") == {
        "instances_under_test": 8, "met2_obstructions": 3, "pins_without_access": 0,
        "pins_without_access_all": 0, "drc_violations": 4, "drc_violations_initial": 6,
        "drc_iterations": 3, "access_points_CLK": 12, "access_points_D": 6,
    }


@pytest.mark.parametrize("name, last", [("falling.txt", 2), ("rising.txt", 9)])
def test_last_iteration_is_reported(name, last):
    assert parse(name)["drc_violations"] == last


def test_pins_are_split_by_instance():
    # This OpenROAD stops at the first DRT-0073, but a router that only warns is counted too
    figures = parse("warned.txt")
    assert figures["pins_without_access"] == 2
    assert figures["pins_without_access_all"] == 3
    assert figures["drc_violations"] == 11


@pytest.mark.parametrize("name, message", [
    ("no_summary.txt", "Number of violations"),
    ("garbled.txt", "4O"),
    ("stopped.txt", "test_4/D"),
    ("no_points.txt", "no 'access_points' line"),
    ("bad_points.txt", "access points of pin D"),
    ("twice_points.txt", "two 'access_points' lines for pin D"),
])
def test_unreadable_log_fails(name, message):
    with pytest.raises(met2_cost.MeasureError, match=message):
        parse(name)
