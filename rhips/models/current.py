"""Pixel supply current model."""

from dataclasses import dataclass

from rhips.models import comparator, photodiode
from rhips.stimulus import FRAME_STEPS, RESET_LOW, STEP
from rhips.worst import greatest

FRAME = FRAME_STEPS * STEP
EARLY_FIRE = 2e-6


# PD of a fired pixel in the model check's bench, well below VREF
FIRED_PD = 0.8

# PD levels at which a fired pixel may sit, from ground to just below VREF in 10 mV steps. A
# light that ends right after the fire leaves PD near VREF, where the tail is whole.
FIRED_LEVELS = tuple(0.01 * index for index in range(1, 130))


@dataclass(frozen=True)
class Current:
    dark_static: float
    fired_static: float
    fired_low: float
    fired_peak: float
    fired_peak_pd: float
    dark_average: float
    fired_average: float

    @property
    def worst(self):
        """The case and frame average of the pixel that draws more."""
        return greatest({"dark": self.dark_average, "fired at 2 us": self.fired_average}, "frame currents")


def predict(tables, point, sizing, fired_pd=FIRED_PD):
    """Static and frame-average VDD current of a dark pixel and of one that fires at 2 us.

    A dark pixel carries only the tail, through the mirror, because stage 2's driver is
    off. Once a pixel has fired, WWL is low and stage 2's sink is switched off, so a fired
    pixel carries only the tail, which shrinks as PD falls. Where PD sits after the fire
    depends on when the light ends, and PD then drifts up on the reset device's leakage, so
    the rest of the frame of a pixel that fires at 2 us takes the worst fired state at any
    PD below VREF. Each frame also recharges PD from about ground.
    """
    model = comparator.build(tables, point, sizing)
    dark = model.tail_current(point.vdd)
    fired = model.tail_current(fired_pd)
    low = model.tail_current(0.0)
    levels = {level: model.tail_current(level) for level in FIRED_LEVELS if level < model.vref}
    peak_pd, peak = greatest(levels, "fired currents")
    recharge = photodiode.Node(tables, point, sizing).charge(point.vdd, 0.0)
    length = RESET_LOW + FRAME
    fired_average = ((RESET_LOW + EARLY_FIRE) * dark + (FRAME - EARLY_FIRE) * peak + recharge) / length
    return Current(dark_static=dark, fired_static=fired, fired_low=low, fired_peak=peak, fired_peak_pd=peak_pd,
                   dark_average=dark, fired_average=fired_average)
