"""Code error model."""

import math
from dataclasses import dataclass

import numpy as np

from rhips.bench import VREF
from rhips.errors import RhipsError
from rhips.models import comparator, photodiode
from rhips.stimulus import STEP
from rhips.worst import greatest

FIRST_TARGET = 2
LAST_TARGET = 3999
TARGET_COUNT = 8


def target_steps():
    """Eight steps spread logarithmically from step 2 to step 3999."""
    steps = np.geomspace(FIRST_TARGET, LAST_TARGET, TARGET_COUNT)
    return [int(round(step)) for step in steps]


def target_time(step):
    """Middle of a step, measured from RST_B rising."""
    return (step + 0.5) * STEP


@dataclass(frozen=True)
class Target:
    step: int
    photocurrent: float
    crossing: float
    lag: float
    kick: float
    offset: float
    decoded: int

    @property
    def error(self):
        return self.decoded - self.step

    @property
    def deviation(self):
        """Fire time less the ideal crossing, which lies in the middle of the target step, in LSB."""
        return (self.crossing + self.lag) / STEP - (self.step + 0.5)

    @property
    def worst_error(self):
        """The largest decoded error, in LSB, of the same light with its crossing anywhere in its step.

        The word is the count at the fire, so a crossing a fraction f into its step decodes
        floor(f + d) steps off for a fire d steps after the ideal crossing, which runs from
        floor(d) to ceil(d).
        """
        return max(abs(math.floor(self.deviation)), abs(math.ceil(self.deviation)))


@dataclass(frozen=True)
class Swing:
    """PD's capacitance and dark current on a grid from stop up to start."""
    voltages: np.ndarray
    capacitances: np.ndarray
    dark_currents: np.ndarray

    @classmethod
    def of(cls, node, start, stop):
        voltages = np.linspace(stop, start, 400)
        return cls(voltages, np.array([node.capacitance(v) for v in voltages]),
                   np.array([node.dark_current(v) for v in voltages]))

    def time(self, photocurrent):
        """Time for PD to fall over the swing under the photocurrent and its dark current."""
        rates = photocurrent + self.dark_currents
        if (rates <= 0).any():
            return math.inf
        return float(np.trapezoid(self.capacitances / rates, self.voltages))


def crossing_time(node, photocurrent, start, stop):
    """Time for PD to fall from start to stop under the photocurrent and its dark current."""
    return Swing.of(node, start, stop).time(photocurrent)


def predict(tables, point, sizing, steps=None, coupling=0.0, model=None, kick=None):
    """Decoded step of each target, as the code bench sets its photocurrents.

    The bench takes the charge from VDD to VREF and the dark current at mid-swing, and
    sets each photocurrent to Q / t - I_dark. The pixel then starts from VDD plus the
    reset kick, trips at VREF plus the comparator's systematic offset, and fires one
    ramp lag later, at the ramp rate of that crossing. Charge coupled into PD by nets
    that moved between the reset and the crossing (coupling, in coulombs, the bus_charge
    row's figure) is counted in the direction that delays the fire. A caller that has
    the comparator or the reset kick at hand may pass them in.
    """
    node = photodiode.Node(tables, point, sizing)
    model = model or comparator.build(tables, point, sizing)
    if kick is None:
        kick = photodiode.reset_kick(tables, point, sizing)
    kick += abs(coupling) / node.capacitance(VREF)
    offset = model.offset()
    charge = node.charge(point.vdd, VREF)
    dark_middle = node.dark_current((point.vdd + VREF) / 2)

    # The swing is the same for every target, so its tables are read once
    swing = Swing.of(node, point.vdd + kick, VREF + offset)
    targets = []
    for step in steps or target_steps():
        time = target_time(step)
        photocurrent = charge / time - dark_middle
        if photocurrent <= 0:
            raise RhipsError(f"{point}: the dark current alone ({dark_middle * 1e12:.1f} pA) brings PD to "
                             f"VREF before step {step}, so no photocurrent can place a crossing there")
        crossing = swing.time(photocurrent)
        rate = (photocurrent + node.dark_current(VREF)) / node.capacitance(VREF)
        lag = model.ramp_lag(rate)
        targets.append(Target(step=step, photocurrent=photocurrent, crossing=crossing, lag=lag, kick=kick,
                              offset=offset, decoded=math.floor((crossing + lag) / STEP)))
    return targets


def worst_error(targets):
    """Step and size of the largest error in LSB over the targets."""
    return greatest({target.step: abs(target.error) for target in targets}, "code errors")
