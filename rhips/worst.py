"""Worst-case picks."""

import math

from rhips.errors import RhipsError


def _checked(values, what):
    if not values:
        raise RhipsError(f"no {what} to pick from")
    for key, value in values.items():
        if value is None or (isinstance(value, float) and math.isnan(value)):
            raise RhipsError(f"{what} at {key} has no value")
    return values


def greatest(values, what="figures"):
    """The key and value of the largest figure, such as the leakiest or slowest corner."""
    key = max(_checked(values, what), key=lambda name: values[name])
    return key, values[key]


def least(values, what="figures"):
    """The key and value of the smallest figure, such as the shortest hold."""
    key = min(_checked(values, what), key=lambda name: values[name])
    return key, values[key]


def worst(values, sense, what="figures"):
    """The worst figure against a limit: the largest under a max, the smallest under a min."""
    if sense == "max":
        return greatest(values, what)
    if sense == "min":
        return least(values, what)
    raise RhipsError(f"unknown limit sense '{sense}', expected max or min")
