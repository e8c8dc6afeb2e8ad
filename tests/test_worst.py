"""Worst-case picks."""

import math

import pytest

from rhips.errors import RhipsError
from rhips.worst import greatest, least, worst


@pytest.mark.parametrize("values", [{"ss": 0.3, "ff": 5.2}, {"ff": 5.2, "ss": 0.3}])
def test_greatest_takes_the_leakiest_in_either_order(values):
    print(f"\n{values} -> {greatest(values)}", flush=True)
    assert greatest(values) == ("ff", 5.2)
    assert worst(values, "max") == ("ff", 5.2)


@pytest.mark.parametrize("values", [{"tt": 82.0, "ff": 37.9, "ss": 180.0},
                                    {"ss": 180.0, "ff": 37.9, "tt": 82.0}])
def test_least_takes_the_shortest_hold_in_either_order(values):
    print(f"\n{values} -> {least(values)}", flush=True)
    assert least(values) == ("ff", 37.9)
    assert worst(values, "min") == ("ff", 37.9)


def test_close_values_are_told_apart():
    assert greatest({"a": 1.0, "b": 1.0 + 1e-12}) == ("b", 1.0 + 1e-12)
    assert least({"a": 1.0, "b": 1.0 - 1e-12}) == ("b", 1.0 - 1e-12)


@pytest.mark.parametrize("values, pattern", [
    ({}, "no holds to pick from"),
    ({"tt": 1.0, "ss": None}, "holds at ss has no value"),
    ({"tt": math.nan}, "holds at tt has no value"),
])
def test_missing_figures_fail(values, pattern):
    for pick in (greatest, least):
        with pytest.raises(RhipsError, match=pattern):
            pick(values, "holds")


def test_unknown_sense_fails():
    with pytest.raises(RhipsError, match="unknown limit sense 'mean'"):
        worst({"tt": 1.0}, "mean")
