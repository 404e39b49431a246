"""Rows of the locked specification and their margins."""

import pytest

from monodel import limits
from tests.conftest import CASES


def test_rows_come_from_the_locked_file():
    rows = limits.load()
    print("rows:", sorted(rows))
    assert rows["area"]["max"] == 5000
    assert rows["fmax"]["min"] == 500


@pytest.mark.parametrize("value,met", [(5000, True), (5000.1, False), (10, True)])
def test_max_row(value, met):
    assert limits.margin({"name": "area", "max": 5000}, value)[0] is met


@pytest.mark.parametrize("value,met", [(500, True), (499.99, False)])
def test_min_row(value, met):
    assert limits.margin({"name": "fmax", "min": 500}, value)[0] is met


@pytest.mark.parametrize("value,met", [(44.9, False), (45, True), (55, True), (55.1, False)])
def test_two_sided_row_takes_the_nearer_bound(value, met):
    assert limits.margin({"name": "duty", "min": 45, "max": 55}, value)[0] is met


def test_zero_bound():
    assert limits.margin({"name": "monotonic", "max": 0}, 0)[0] is True
    assert limits.margin({"name": "monotonic", "max": 0}, 1)[0] is False


def test_row_without_a_bound_fails():
    with pytest.raises(limits.LimitsError):
        limits.margin({"name": "odd"}, 1)


@pytest.mark.parametrize("case", ["limits_garbled.toml", "limits_no_rows.toml", "no_such_limits.toml"])
def test_bad_limits_files_fail(case):
    with pytest.raises(limits.LimitsError):
        limits.load(CASES / case)


def test_corners_are_the_three_of_the_specification():
    found = {c["name"]: (c["process"], c["vdd"], c["temp"]) for c in limits.corners()}
    print(found)
    assert found == {"tt": ("tt", 1.2, 27), "ss": ("ss", 1.14, 125), "ff": ("ff", 1.26, -40)}


def test_corners_of_a_garbled_file_fail():
    with pytest.raises(limits.LimitsError):
        limits.corners(CASES / "limits_garbled.toml")
