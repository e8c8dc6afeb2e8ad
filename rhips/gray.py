"""Gray counter and decoder."""

import operator
from dataclasses import dataclass

from rhips.errors import RhipsError

COUNTER_BITS = 12
FRAME_STEPS = 1 << COUNTER_BITS
CYCLE_STEPS = 16
CYCLES = FRAME_STEPS // CYCLE_STEPS
NIBBLE = CYCLE_STEPS - 1

# A pixel without a recorded cycle reads out as the last code, flagged dark
DARK_CODE = FRAME_STEPS - 1


@dataclass(frozen=True)
class Code:
    step: int
    dark: bool = False


def whole(value, name, low, high):
    """The value as an integer within low to high, or an error that names it."""
    if isinstance(value, bool):
        raise RhipsError(f"{name} {value!r} is not a whole number")
    try:
        number = operator.index(value)
    except TypeError:
        raise RhipsError(f"{name} {value!r} is not a whole number") from None
    if not low <= number <= high:
        raise RhipsError(f"{name} {number} is outside {low} to {high}")
    return number


def gray(n):
    return n ^ (n >> 1)


def gray_decode(code):
    step = 0
    while code:
        step ^= code
        code >>= 1
    return step


def gray8(recorded):
    return gray(whole(recorded, "cycle", 0, CYCLES - 1))


def word(step):
    """The counter word on the bus during a step."""
    return gray(whole(step, "step", 0, FRAME_STEPS - 1))


def nibble(step):
    return word(step) & NIBBLE


def cycle(step):
    return whole(step, "step", 0, FRAME_STEPS - 1) // CYCLE_STEPS


def decode_step(low, recorded):
    """Step of a pixel that holds the nibble low and whose R0 was first written at the end of cycle recorded."""
    low = whole(low, "nibble", 0, NIBBLE)
    return gray_decode(gray8(recorded) << 4 | low)


def decode(low, recorded):
    """Code of a pixel, dark when no cycle was recorded (recorded is None)."""
    if recorded is None:
        whole(low, "nibble", 0, NIBBLE)
        return Code(DARK_CODE, dark=True)
    return Code(decode_step(low, recorded))
