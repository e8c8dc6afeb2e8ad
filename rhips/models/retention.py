"""Gain-cell retention model."""

import math
from dataclasses import dataclass

import numpy as np

from rhips.errors import RhipsError
from rhips.models import junction_capacitance, time_to_travel
from rhips.stimulus import EDGE, READ_PULSE, STEP

LINE_LOAD = 100e-15

# The bus rises one step before WWL falls, so a stable bit charges for one step
WRITE_WINDOW = STEP


@dataclass(frozen=True)
class Retention:
    written: float
    feedthrough: float
    start: float
    threshold: float
    hold: float
    start0: float
    hold0: float
    capacitance: float
    leakage: float


def storage_capacitance(tables, point, sizing, v, wiring=0.0):
    """Storage node capacitance at voltage v: read gate, write overlap and write junction."""
    nfet = tables.dc("nfet", point.corner, point.temperature)
    read, write = sizing["read"], sizing["write"]
    gate = nfet.capacitance("cgg_w", read.w, read.l, 0.1, float(np.clip(v, 0.0, 3.3)))
    overlap = nfet.capacitance("cgd_w", write.w, write.l, 0.1, 0.0)
    return gate + overlap + junction_capacitance(tables, point, write.w, abs(v)) + wiring


def leakage_one(tables, point, sizing, v, leak=1.0):
    """Current out of a storage node at v through the write device, with the bus low."""
    write = sizing["write"]
    off = tables.off("nfet", "drain", point.corner, point.temperature)
    return leak * off.current(write.w, write.l, float(np.clip(v, 0.1, 3.3)))


def leakage_zero(tables, point, sizing, v, leak=1.0):
    """Net current into a storage node at v from a bus held at VDD, less the junction's."""
    write = sizing["write"]
    off = tables.off("nfet", "source", point.corner, point.temperature)
    return leak * off.current(write.w, write.l, float(np.clip(v, 0.1, 3.3)))


def mismatch_leak(tables, point, sizing, sigmas):
    """Off-current factor of a write device whose threshold sits sigmas below nominal.

    The shift is the mismatch coefficient over the root of the gate area, and the
    current moves with the device's own gm/ID at VGS = 0. The whole off current is
    scaled, junction part included, which errs on the leaky side.
    """
    write = sizing["write"]
    nfet = tables.dc("nfet", point.corner, point.temperature)
    shift = sigmas * tables.mismatch("nfet") / math.sqrt(write.w * write.l)
    return math.exp(shift * nfet.figure("gm_id", write.w, write.l, 1.65, 0.0))


def written_level(tables, point, sizing, window=WRITE_WINDOW, wiring=0.0):
    """Storage node level after a write device in source-follower mode charges it for window."""
    write = sizing["write"]
    follower = tables.follower(point.corner, point.temperature)

    def charging(v):
        return follower.current(write.w, write.l, v, vg=point.vdd)

    def capacitance(v):
        return storage_capacitance(tables, point, sizing, v, wiring)

    # Find where the charging time crosses the window on a 2 mV grid
    resolution = 0.002
    voltages = np.arange(0.0, point.vdd, resolution)
    rates = np.array([charging(v) for v in voltages])
    stalled = np.nonzero(rates <= 0)[0]
    top = stalled[0] if len(stalled) else len(voltages)
    integrand = np.array([capacitance(v) for v in voltages[:top]]) / rates[:top]
    elapsed = np.concatenate([[0.0], np.cumsum(0.5 * (integrand[1:] + integrand[:-1]) * resolution)])
    return float(np.interp(window, elapsed, voltages[:top]))


def feedthrough(tables, point, sizing, level, wiring=0.0):
    """Step of the storage node when WWL falls from VDD to 0 with the write device off."""
    write = sizing["write"]
    nfet = tables.dc("nfet", point.corner, point.temperature)
    overlap = nfet.capacitance("cgd_w", write.w, write.l, 0.1, 0.0)
    return -overlap * point.vdd / storage_capacitance(tables, point, sizing, level, wiring)


def stack_current(tables, point, sizing, sn, line):
    """Current of the select and read devices in series, from the read line to ground.

    The select device is fully on, so it is taken as a resistor set by its current
    at 0.1 V, and the read device sees the rest of the line voltage.
    """
    nfet = tables.dc("nfet", point.corner, point.temperature)
    read, select = sizing["read"], sizing["select"]
    if line <= 0 or sn <= 0:
        return 0.0
    resistance = 0.1 / nfet.current(select.w, select.l, 0.1, point.vdd)
    current = nfet.current(read.w, read.l, line, min(sn, 3.3))
    for _ in range(4):
        current = nfet.current(read.w, read.l, max(line - current * resistance, 0.0), min(sn, 3.3))
    return current


def line_after_read(tables, point, sizing, sn, load=LINE_LOAD, pulse=READ_PULSE - EDGE / 2, steps=100):
    """Read line voltage at the end of the enable pulse, from a precharged line."""
    line = point.vdd
    dt = pulse / steps
    for _ in range(steps):
        line -= stack_current(tables, point, sizing, sn, line) * dt / load
        line = max(line, 0.0)
    return line


def read_threshold(tables, point, sizing, load=LINE_LOAD):
    """Lowest storage node level that still reads 1: the line ends at VDD/2."""
    low, high = 0.0, point.vdd
    if line_after_read(tables, point, sizing, high, load) > point.vdd / 2:
        raise RhipsError(f"{point}: even a storage node at VDD does not pull the read line to VDD/2")
    for _ in range(16):
        middle = 0.5 * (low + high)
        if line_after_read(tables, point, sizing, middle, load) > point.vdd / 2:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def predict(tables, point, sizing, wiring=0.0, window=WRITE_WINDOW, leak=1.0, load=LINE_LOAD):
    """Hold of a weak 1 with the bus low, and of a 0 with the bus high, to the read threshold.

    leak scales the write device's off current, for a device leakier than nominal, and
    load is the read line's capacitance.
    """
    threshold = read_threshold(tables, point, sizing, load)

    def capacitance(v):
        return storage_capacitance(tables, point, sizing, v, wiring)

    # Stored 1
    written = written_level(tables, point, sizing, window, wiring)
    step = feedthrough(tables, point, sizing, written, wiring)
    start = written + step
    if start <= threshold:
        hold = 0.0
    else:
        hold = time_to_travel(start, threshold, capacitance,
                              lambda v: leakage_one(tables, point, sizing, v, leak))

    # Stored 0, which WWL's fall pushes below ground
    start0 = feedthrough(tables, point, sizing, 0.0, wiring)
    hold0 = time_to_travel(start0, threshold, capacitance,
                           lambda v: leakage_zero(tables, point, sizing, v, leak))
    return Retention(written=written, feedthrough=step, start=start, threshold=threshold, hold=hold,
                     start0=start0, hold0=hold0, capacitance=capacitance(start),
                     leakage=leakage_one(tables, point, sizing, start, leak))


def droop_curve(tables, point, sizing, start, end=0.1, points=300, wiring=0.0):
    """Storage node levels from start down to end, and the time at which a stored 1 reaches each."""
    voltages = np.linspace(start, end, points)
    integrand = np.array([storage_capacitance(tables, point, sizing, v, wiring)
                          / leakage_one(tables, point, sizing, v) for v in voltages])
    steps = 0.5 * (integrand[1:] + integrand[:-1]) * (voltages[:-1] - voltages[1:])
    return voltages, np.concatenate([[0.0], np.cumsum(steps)])


def level_after(tables, point, sizing, start, hold, wiring=0.0):
    """Storage node level a given time after the write, from the droop of a stored 1."""
    voltages, times = droop_curve(tables, point, sizing, start, wiring=wiring)
    return float(np.interp(hold, times, voltages))


def droop_time(tables, point, sizing, start, end, wiring=0.0):
    """Time for a stored 1 to droop from start to end with the bus low."""
    if end >= start:
        raise RhipsError(f"droop from {start:.3f} V to {end:.3f} V does not fall")
    return time_to_travel(start, end, lambda v: storage_capacitance(tables, point, sizing, v, wiring),
                          lambda v: leakage_one(tables, point, sizing, v))


def format_hold(seconds):
    return "never" if math.isinf(seconds) else f"{seconds * 1e3:.3g} ms"
