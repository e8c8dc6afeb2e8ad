"""Two-stage comparator model."""

from bisect import bisect_left
import math
from dataclasses import dataclass

import numpy as np

from rhips.bench import BIAS_CURRENT, BIAS_LENGTH, BIAS_WIDTH, VREF
from rhips.cells.comparator import fingers
from rhips.errors import RhipsError
from rhips.models import interpolate, junction_capacitance

OVERDRIVES = (2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 200e-3)
STEP_START = 100e-3
RAMP_RATE = 0.5e-3 / 1e-6
RAMP_START = 25e-3

# Largest move of either node in one integration step
VOLTAGE_STEP = 2e-3
LONGEST_RUN = 200e-6


@dataclass
class Comparator:
    """Bias point, node capacitances and device curves of the comparator at one point."""
    point: object
    vdd: float
    vbn: float
    tail: float
    tail_node: float
    slope: float
    stage1: float
    output: float
    miller: float
    load_ratio: object
    drive: object
    sink: object
    sigma: float
    vref: float
    tail_curve: object

    def tail_current(self, pd):
        """Tail current with PD held at pd and VREF on the other input."""
        return self.tail_curve(pd)

    def pair_currents(self, difference):
        """Currents of the VREF-side and PD-side input devices for VREF - PD = difference."""
        split = math.tanh(self.slope * difference / 2)
        return 0.5 * self.tail * (1 + split), 0.5 * self.tail * (1 - split)

    def derivatives(self, difference, stage1, output):
        reference_side, pd_side = self.pair_currents(difference)
        into_stage1 = pd_side * self.load_ratio(self.vdd - stage1) - reference_side
        into_output = self.drive(stage1, output) - self.sink(output)

        # Solve the two nodes' charge balance through the Miller capacitance
        a, b = self.stage1 + self.miller, self.output + self.miller
        determinant = a * b - self.miller * self.miller
        return ((b * into_stage1 + self.miller * into_output) / determinant,
                (self.miller * into_stage1 + a * into_output) / determinant)

    def static(self, difference):
        """Node voltages with the input held at VREF - PD = difference."""
        reference_side, pd_side = self.pair_currents(difference)
        stage1 = settle(lambda v: pd_side * self.load_ratio(self.vdd - v) - reference_side,
                        self.tail_node, self.vdd)
        output = settle(lambda v: self.drive(stage1, v) - self.sink(v), 0.0, self.vdd)
        return stage1, output

    def run(self, difference, start, stop=LONGEST_RUN):
        """Time at which the output rises through VDD/2 for an input difference(t)."""
        stage1, output = self.static(start)
        time = 0.0
        while time < stop:
            rates = self.derivatives(difference(time), stage1, output)
            fastest = max(abs(rates[0]), abs(rates[1]), 1e-3)
            step = min(VOLTAGE_STEP / fastest, 50e-9)
            next_output = output + rates[1] * step
            if next_output >= self.vdd / 2 > output:
                return time + step * (self.vdd / 2 - output) / (next_output - output)
            stage1 = min(max(stage1 + rates[0] * step, self.tail_node), self.vdd)
            output = min(max(next_output, 0.0), self.vdd)
            time += step
        raise RhipsError(f"{self.point}: the comparator model did not fire within {stop * 1e6:g} us")

    def delay(self, overdrive):
        return self.run(lambda time: overdrive, -STEP_START)

    def ramp_lag(self, rate=RAMP_RATE):
        crossing = RAMP_START / rate
        return self.run(lambda time: -RAMP_START + rate * time, -RAMP_START) - crossing

    def offset(self):
        """Systematic input offset: PD minus VREF at which the output sits at VDD/2."""
        difference = bisect(lambda d: self.static(d)[1] - self.vdd / 2, -0.2, 0.2)
        return -difference


def bisect(function, low, high, iterations=50):
    """Root of a function that changes sign between low and high."""
    rising = function(high) > function(low)
    if (function(low) > 0) == (function(high) > 0):
        raise RhipsError(f"no root between {low:g} and {high:g}")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if (function(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def settle(charging, low, high):
    """Voltage at which a node's charging current is zero, or the rail that it runs to."""
    if charging(high) >= 0:
        return high
    if charging(low) <= 0:
        return low
    return bisect(charging, low, high)


def diode_voltage(table, w, l, current):
    """Gate voltage of a diode-connected device carrying current."""
    voltage = 1.0
    for _ in range(20):
        voltage = table.gate_voltage(w, l, voltage, current)
    return voltage


def finger_current(table, size, vds, vgs):
    count, width = fingers(size)
    return count * table.current(width, size.l, vds, vgs)


def build(tables, point, sizing, vref=VREF, wiring=(0.0, 0.0)):
    """The comparator of the sizing at one point, biased as the benches bias it."""
    nfet = tables.dc("nfet", point.corner, point.temperature)
    pfet = tables.dc("pfet", point.corner, point.temperature)
    vdd = point.vdd
    pair, load, tail, drive, sink = (sizing[name] for name in ("pair", "load", "tail", "stage2_p", "stage2_n"))

    # Bias from the bench's reference device
    vbn = diode_voltage(nfet, BIAS_WIDTH, BIAS_LENGTH, BIAS_CURRENT)

    # Tail and pair at balance, with the tail node found by iteration. The pair's
    # sources sit on the tail node, so their threshold carries the body effect.
    body = tables.body("nfet", point.corner, point.temperature)
    pair_count, pair_width = fingers(pair)

    def pair_gate_voltage(current, drain, source):
        """Gate-source voltage of the input device at its source level."""
        shift = body.shift(pair_width, pair.l, max(source, 0.0))
        return nfet.gate_voltage(pair_width, pair.l, max(drain, 0.1), current / pair_count) + shift

    tail_node = 0.5
    for _ in range(10):
        tail_current = finger_current(nfet, tail, max(tail_node, 0.01), vbn)
        load_gate = diode_voltage(pfet, load.w, load.l, tail_current / 2)
        pair_drain = vdd - load_gate - tail_node
        pair_gate = pair_gate_voltage(tail_current / 2, pair_drain, tail_node)
        tail_node = vref - pair_gate
    if tail_node <= 0:
        raise RhipsError(f"{point}: the input pair leaves no headroom for the tail")
    pair_channel = pair_gate - body.shift(pair_width, pair.l, tail_node)
    slope = nfet.figure("gm_id", pair_width, pair.l, max(pair_drain, 0.1), pair_channel)

    # Load mirror as a ratio against its own diode
    diode_current = pfet.current(load.w, load.l, load_gate, load_gate)
    drains = np.linspace(0.0, vdd, 166)
    ratios = np.array([pfet.current(load.w, load.l, v, load_gate) for v in drains]) / diode_current

    drain_list, ratio_list = drains.tolist(), ratios.tolist()

    def load_ratio(vsd):
        return interpolate(vsd, drain_list, ratio_list)

    # Stage 2 driver and sink as curves
    count, width = fingers(drive)
    gates, surface = pfet.surface(width, drive.l, drains)
    surface += math.log(count)

    gate_list, surface_rows = gates.tolist(), surface.tolist()

    def drive_current(stage1, output):
        vsd = min(max(vdd - output, 0.0), vdd)
        upper = min(max(bisect_left(drain_list, vsd), 1), len(drain_list) - 1)
        fraction = (vsd - drain_list[upper - 1]) / (drain_list[upper] - drain_list[upper - 1])
        low = interpolate(vdd - stage1, gate_list, surface_rows[upper - 1])
        high = interpolate(vdd - stage1, gate_list, surface_rows[upper])
        return math.exp(low + fraction * (high - low))

    sinks = [finger_current(nfet, sink, v, vbn) for v in drains]

    def sink_current(output):
        return interpolate(output, drain_list, sinks)

    # Node capacitances at the trip point
    trip_gate = pfet.gate_voltage(width, drive.l, vdd / 2, sink_current(vdd / 2) / count)
    drive_total = count * pfet.capacitance("cgg_w", width, drive.l, vdd / 2, trip_gate)
    miller = count * pfet.capacitance("cgd_w", width, drive.l, vdd / 2, trip_gate)
    load_count, load_width = fingers(load)
    sink_count, sink_width = fingers(sink)
    latch = sizing["latch"]
    stage1_node = vdd - trip_gate
    stage1 = (drive_total - miller
              + pair_count * (nfet.capacitance("cgd_w", pair_width, pair.l, stage1_node - tail_node, pair_channel)
                              + junction_capacitance(tables, point, pair_width, stage1_node))
              + load_count * (pfet.capacitance("cgd_w", load_width, load.l, vdd - stage1_node, load_gate)
                              + junction_capacitance(tables, point, load_width, vdd - stage1_node))
              + wiring[0])
    # Before the fire the stage-2 switch is on, so its channel and both its diffusions load OUT
    switch = sizing["stage2_switch"]
    output = (sink_count * (nfet.capacitance("cgd_w", sink_width, sink.l, vdd / 2, vbn)
                            + junction_capacitance(tables, point, sink_width, vdd / 2))
              + count * junction_capacitance(tables, point, width, vdd / 2)
              + nfet.capacitance("cgg_w", switch.w, switch.l, 0.1, vdd / 2)
              + 2 * junction_capacitance(tables, point, switch.w, vdd / 2)
              + nfet.capacitance("cgg_w", latch.w, latch.l, 0.1, vdd / 2)
              + pfet.capacitance("cgg_w", latch.w, latch.l, 0.1, vdd / 2)
              + wiring[1])

    # Random offset from the pair and the load mirror
    pair_area = pair.w * pair.l
    load_area = load.w * load.l
    load_slope = pfet.figure("gm_id", load.w, load.l, load_gate, load_gate)
    sigma = math.sqrt(2) * math.hypot(tables.mismatch("nfet") / math.sqrt(pair_area),
                                      load_slope / slope * tables.mismatch("pfet") / math.sqrt(load_area))

    # Tail current against PD. Above VREF the PD-side device takes it all. Below VREF
    # the VREF side can only sink what the load mirrors from the PD side, so the tail
    # is starved as PD falls and the tail node with it.
    def pair_current(gate, source):
        channel = gate - source - body.shift(pair_width, pair.l, max(source, 0.0))
        return pair_count * nfet.current(pair_width, pair.l, 1.0, float(np.clip(channel, 0.0, 3.3)))

    def tail_curve(pd):
        if pd >= vref:
            node = 0.5
            for _ in range(10):
                node = pd - pair_gate_voltage(tail_current, 1.0, node)
            return finger_current(nfet, tail, max(node, 0.0), vbn)
        if pd <= 0:
            return 0.0

        # Below a few hundred millivolts the pair passes less than the tail takes even with
        # its node at ground, so the pair sets the current
        balance = lambda v: finger_current(nfet, tail, v, vbn) - 2 * pair_current(pd, v)
        if balance(1e-4) > 0:
            return 2 * pair_current(pd, 1e-4)
        node = bisect(balance, 1e-4, pd)
        return finger_current(nfet, tail, node, vbn)

    return Comparator(point=point, vdd=vdd, vbn=vbn, tail=tail_current, tail_node=tail_node, slope=slope,
                      stage1=stage1, output=output, miller=miller, load_ratio=load_ratio,
                      drive=drive_current, sink=sink_current, sigma=sigma, vref=vref, tail_curve=tail_curve)
