"""Analytical models of the pixel."""

from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

from rhips.devices import DIFFUSION_LENGTH, VDD


@dataclass(frozen=True)
class Point:
    """One corner, temperature and supply at which a model is evaluated."""
    corner: str
    temperature: int = 27
    vdd: float = VDD

    def __str__(self):
        return f"{self.corner} {self.temperature} C {self.vdd:g} V"


def junction_capacitance(tables, point, w, v):
    """Capacitance of one drawn n+ diffusion of a device of width w at reverse voltage v.

    The photodiode is the same n+ to p-well junction, so its area and perimeter terms
    stand in for the device's own.
    """
    diode = tables.photodiode(point.corner, point.temperature)
    v = float(np.clip(v, 0.0, diode.axes["v"][-1]))
    area = DIFFUSION_LENGTH * w
    perimeter = 2 * (w + DIFFUSION_LENGTH)
    return area * diode.value("c_area", v=v) + perimeter * diode.value("c_perim", v=v)


def time_to_travel(start, end, capacitance, current, points=400):
    """Time for a node to move from start to end, integrating C(V) / I(V) over V.

    current(v) is the current that moves the node towards end. Returns infinity when
    it stops or reverses on the way.
    """
    voltages = np.linspace(start, end, points)
    rates = np.array([current(v) for v in voltages])
    if (rates <= 0).any():
        return float("inf")
    integrand = np.array([capacitance(v) for v in voltages]) / rates
    return float(abs(np.trapezoid(integrand, voltages)))


def interpolate(x, xs, ys):
    """Linear interpolation of one point on an ascending axis, held at the ends like np.interp."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    upper = bisect_right(xs, x)
    fraction = (x - xs[upper - 1]) / (xs[upper] - xs[upper - 1])
    return ys[upper - 1] + fraction * (ys[upper] - ys[upper - 1])
