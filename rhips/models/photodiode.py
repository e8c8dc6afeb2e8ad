"""Photodiode node and reset kick model."""

import numpy as np

from rhips.cells.comparator import fingers
from rhips.cells.pixel import photodiode_geometry
from rhips.models import interpolate, junction_capacitance
from rhips.stimulus import RESET_EDGE

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Time after the end of the reset edge at which the kick is judged
KICK_SETTLE = 1e-6
KICK_STEP = 0.1e-9

# Voltage step of the grid on which PD's capacitance is tabulated
GRID_STEP = 0.02


class Node:
    """Capacitance and dark current of PD against its voltage, with the reset off."""

    def __init__(self, tables, point, sizing, extra=0.0):
        self.tables, self.point, self.sizing, self.extra = tables, point, sizing, extra
        self.area, self.perimeter = photodiode_geometry(sizing)
        self.diode = tables.photodiode(point.corner, point.temperature)
        self.nfet = tables.dc("nfet", point.corner, point.temperature)
        self.pfet = tables.dc("pfet", point.corner, point.temperature)
        self.reset_leak = tables.off("pfet", "drain", point.corner, point.temperature)
        self.channel = tables.channel("pfet", point.corner, point.temperature)
        self.grid = None

    def clipped(self, v):
        return float(np.clip(v, 0.0, self.point.vdd))

    def diode_capacitance(self, v):
        v = self.clipped(v)
        return self.area * self.diode.value("c_area", v=v) + self.perimeter * self.diode.value("c_perim", v=v)

    def gate_capacitance(self, v):
        """The PD-side input device's gate, taken at the overdrive of half the tail current."""
        pair = self.sizing["pair"]
        count, width = fingers(pair)
        return count * self.nfet.capacitance("cgg_w", width, pair.l, 0.1, 0.7)

    def reset_capacitance(self, reset_gate, cancel_gate):
        """PD's capacitance to the reset and cancel gates, at their source-gate voltages.

        Both devices sit with PD within millivolts of VDD, at VDS of about zero, so the
        reset device's gate couples to PD through half of its gate-to-channel
        capacitance and the cancel device, with both diffusions on PD, through all of it.
        """
        reset, cancel = self.sizing["reset"], self.sizing["cancel"]
        to_reset = reset.w * self.channel.value("cgc_w", w=reset.w, l=reset.l, vgs=self.clipped(reset_gate)) / 2
        to_cancel = cancel.w * self.channel.value("cgc_w", w=cancel.w, l=cancel.l, vgs=self.clipped(cancel_gate))
        return to_reset, to_cancel

    def capacitance(self, v):
        """Total PD capacitance during integration, interpolated on a 20 mV grid of exact values."""
        if self.grid is None:
            voltages = np.linspace(0.0, self.point.vdd, int(round(self.point.vdd / GRID_STEP)) + 1)
            self.grid = (voltages.tolist(), [self.exact_capacitance(v) for v in voltages])
        return interpolate(self.clipped(v), *self.grid)

    def exact_capacitance(self, v):
        """Total PD capacitance during integration (RST_B high, RST low)."""
        reset, cancel = self.sizing["reset"], self.sizing["cancel"]
        to_reset, to_cancel = self.reset_capacitance(0.0, v)
        return (self.diode_capacitance(v) + self.gate_capacitance(v) + to_reset + to_cancel
                + junction_capacitance(self.tables, self.point, reset.w, self.point.vdd - v)
                + 2 * junction_capacitance(self.tables, self.point, cancel.w, self.point.vdd - v)
                + self.extra)

    def dark_current(self, v):
        """Current out of PD with no light: the photodiode's leakage less the reset device's."""
        v = self.clipped(v)
        reset = self.sizing["reset"]
        leak = self.area * self.diode.value("i_area", v=v) + self.perimeter * self.diode.value("i_perim", v=v)
        supply = self.reset_leak.current(reset.w, reset.l, float(np.clip(self.point.vdd - v, 0.1, 3.3)))
        return leak - supply

    def charge(self, top, bottom):
        """Charge taken from PD as it falls from top to bottom."""
        voltages = np.linspace(bottom, top, 200)
        return float(np.trapezoid([self.capacitance(v) for v in voltages], voltages))


def reset_kick(tables, point, sizing, edge=RESET_EDGE, settle=KICK_SETTLE, step=KICK_STEP):
    """PD minus VDD after RST_B rises and RST falls together over one edge.

    PD is integrated through the edge with the reset device's conductance and the
    coupling of both gates, so the charge that the reset device still restores while
    it turns off is counted.
    """
    node = Node(tables, point, sizing)
    vdd = point.vdd
    reset = sizing["reset"]
    pfet = node.pfet
    lowest = float(pfet.grid.axes["vds"][0])

    # Conductance and coupling curves against source-gate voltage. The reset device
    # lets go of PD in weak inversion, where the current at a few mV of VSD is the
    # saturated current times VSD / Ut, so its conductance is I(0.1 V) / Ut. Above
    # threshold this overstates the conductance, which no longer matters there.
    thermal = BOLTZMANN * (point.temperature + 273.15) / CHARGE
    gates = np.linspace(0.0, vdd, 331)
    conductance = np.array([pfet.current(reset.w, reset.l, lowest, vsg) / thermal for vsg in gates])
    couplings = [node.reset_capacitance(vsg, vsg) for vsg in gates]
    to_reset = np.array([pair[0] for pair in couplings])
    to_cancel = np.array([pair[1] for pair in couplings])
    fixed = (node.diode_capacitance(vdd) + node.gate_capacitance(vdd)
             + junction_capacitance(tables, point, reset.w, 0.0)
             + 2 * junction_capacitance(tables, point, sizing["cancel"].w, 0.0))

    gate_list, reset_list, cancel_list = gates.tolist(), to_reset.tolist(), to_cancel.tolist()
    conductance_list = conductance.tolist()

    # Integrate PD through the edge, implicit in the reset device's current
    slew = vdd / edge
    pd = vdd
    time = 0.0
    stop = edge + settle
    while time < stop:
        rising = time < edge
        reset_vsg = vdd - min(slew * time, vdd)
        cancel_vsg = vdd - reset_vsg
        c_reset = interpolate(reset_vsg, gate_list, reset_list)
        c_cancel = interpolate(cancel_vsg, gate_list, cancel_list)
        total = fixed + c_reset + c_cancel
        injected = (c_reset - c_cancel) * slew if rising else 0.0
        g = interpolate(reset_vsg, gate_list, conductance_list)
        pd = (total * pd + step * (g * vdd + injected)) / (total + g * step)
        time += step
    return pd - vdd
