"""Code error of the extracted pixel, one run a target."""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from rhips import frame, spice, worst
from rhips.bench import compose
from rhips.errors import RhipsError
from rhips.files import write_atomic
from rhips.gray import CYCLE_STEPS, FRAME_STEPS, cycle
from rhips.measure import dark
from rhips.models.code_error import target_steps, target_time
from rhips.stimulus import (SCAN_DELAY, SCAN_WINDOW, STEP, enable_source, frame_schedule, frame_text,
                            sim_time)

DECK = "code"

# Rows of the frame's scans
ROWS = 2

# A step whose low nibble is 1111, with a fired pixel of another row read just before the
# crossing, which puts the most bus and PRDY charge into PD (design review SR2 and RR4). The
# other row is row 5 of a 16-row column, whose scan starts 4.6875 us after the cycle's scan.
BUS_WORST_STEP = 4085
OTHER_ROW = 5
OTHER_SCAN = SCAN_DELAY + OTHER_ROW * SCAN_WINDOW / 16

# R0 read path of that fired pixel: select and read devices as the gain cell draws them, with
# the storage node at VDD
OTHER_ROW_LINES = [
    "xother_select PRDY_0 RRRE_OTHER OTHER_MID 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5",
    "xother_read OTHER_MID VDD 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.56 l=0.5"]

# Largest step of a run, and the figures that every run must print
MAX_STEP = 50e-9
FIGURES = ("cross_us",)

# The kick is read from a dark pixel, because a lit one has moved by then
KICK_DECK = "dark_pixel"
KICK_STOP = 4e-6


@dataclass(frozen=True)
class Target:
    step: int
    time: float
    photocurrent: float
    nodark_step: int
    other_row: bool = False


def make_targets(charge, dark_current, steps, into_step=0.5):
    """Targets whose ideal crossings fall into_step of a step after its start (the middle by
    default), with I = Q / t - I_dark.

    Without the dark current the same light would cross at Q / I, and nodark_step is the
    step of that crossing.
    """
    if not 0 <= into_step < 1:
        raise RhipsError(f"a crossing {into_step:g} of a step into it lies outside the step")
    if not charge > 0:
        raise RhipsError(f"the charge from VDD to VREF is {charge:g} C, not a positive charge")
    if not dark_current >= 0:
        raise RhipsError(f"the dark current is {dark_current:g} A, not a leakage")
    found = []
    for step in steps:
        if isinstance(step, bool) or not isinstance(step, int) or not 2 <= step <= FRAME_STEPS - 1:
            raise RhipsError(f"target step {step!r} is outside 2 to {FRAME_STEPS - 1}")
        crossing = target_time(step) + (into_step - 0.5) * STEP
        photocurrent = charge / crossing - dark_current
        if photocurrent <= 0:
            raise RhipsError(f"the target at step {step} needs a photocurrent of {photocurrent:g} A, "
                             f"because the dark current alone crosses sooner")
        nodark = min(math.floor(charge / photocurrent / STEP), FRAME_STEPS - 1)
        found.append(Target(step, crossing, photocurrent, nodark, step == BUS_WORST_STEP))
    return found


def frame_length(step):
    """Steps of a run: up to the end of the cycle after the one that holds the step.

    A target late in its cycle fires in the next one after the comparator's ramp lag, and a
    run that ended with the target's own cycle read that pixel back as dark.
    """
    return min((cycle(step) + 2) * CYCLE_STEPS, FRAME_STEPS)


def worst_error(errors):
    """The step and error of the target whose decoded step lies farthest from it, either way."""
    step, size = worst.greatest({step: abs(error) for step, error in errors.items()}, "code errors")
    return step, errors[step]


def longest_lag(lags, steps):
    """The step and the longest time from PD crossing VREF to the WWL fall, in us, or None
    when WWL did not fall in the run of one of the steps."""
    if not steps or any(step not in lags for step in steps):
        return None
    return worst.greatest(lags, "lags")


def decode(table, schedule):
    """The pixel of a run's line table, refusing a missing, cut or garbled table.

    A pixel that did not fire within its run reads back dark, which the decoder reports as
    step 4095, so its error is a decoded figure like any other.
    """
    return frame.decode_table(table, schedule, 1)[0]


def run_target(target, opening, vdd, folder, max_step=MAX_STEP, options=None):
    """Simulate one target and decode its word with the project's decoder."""
    steps = frame_length(target.step)
    schedule = frame_schedule(ROWS, steps)
    run = Path(folder) / f"step_{target.step}"
    stimulus = run.parent / f"frame_{target.step}.spice"
    write_atomic(stimulus, frame_text(schedule))
    stop = sim_time(schedule.end) + 0.5e-6
    lines = [*opening, f".include {stimulus}"]
    if target.other_row:
        scan = cycle(target.step) * CYCLE_STEPS * STEP + OTHER_SCAN
        lines += [*OTHER_ROW_LINES, enable_source("vother", "RRRE_OTHER", [scan], vdd)]
    text = compose(DECK, lines, {"vdd": vdd, "photocurrent": f"{target.photocurrent:.9g}"},
                   {"stop": f"{stop:.9g}", "max_step": f"{max_step:g}"}, options)
    figures = spice.run(text, run.name, run.parent, expect=FIGURES)
    return decode(run / "lines.txt", schedule), figures


def reset_kick(opening, vdd, folder):
    """PD minus VDD of a dark pixel 1.2 us after RST_B starts to rise, in millivolts."""
    text = compose(KICK_DECK, opening, {"vdd": vdd}, {"stop": f"{KICK_STOP:g}", "max_step": "20n"})
    return spice.run(text, KICK_DECK, folder, expect=["kick_mv"])["kick_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.code")
    parser.add_argument("--steps", default=None, help="comma-separated target steps, for runs by hand")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step of a run, in s")
    parser.add_argument("--chgtol", type=float, default=None, help="ngspice's chgtol, for runs by hand")
    parser.add_argument("--into-step", type=float, default=0.5,
                        help="where in its step each ideal crossing lies, 0 to below 1 (the middle by default)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        netlist, header, folder, vdd, _ = dark.environment()
        opening = ["* code bench", f".include {header}", f".include {netlist}"]
        steps = ([int(step) for step in arguments.steps.split(",")] if arguments.steps
                 else [*target_steps(), BUS_WORST_STEP])

        # Measure the photodiode node and the reset kick, then set the targets
        points, node = dark.measure_node(opening, vdd, folder)
        charge, dark_current = dark.charge(points), node["dark_mid_fa"] * 1e-15
        targets = make_targets(charge, dark_current, steps, arguments.into_step)
        kick = reset_kick(opening, vdd, folder)
        print(f"charge {charge * 1e15:.2f} fC from VDD to VREF, dark current {dark_current * 1e15:.1f} fA "
              f"at mid-swing, reset kick {kick:+.3f} mV", flush=True)
        for target in targets:
            print(f"target step {target.step}: {target.photocurrent * 1e12:.4f} pA, frame of "
                  f"{frame_length(target.step)} steps" + (", bus 1111 and PRDY pulled low by row "
                                                          f"{OTHER_ROW}" if target.other_row else ""), flush=True)
        print(f"each run stops after the readout that follows the cycle after its target's, not at step "
              f"{FRAME_STEPS}", flush=True)

        # Run and decode each target
        errors, nodark, lags, lines = {}, {}, {}, []
        for target in targets:
            begun = time.monotonic()
            pixel, figures = run_target(target, opening, vdd, folder, arguments.max_step,
                                        {"chgtol": arguments.chgtol} if arguments.chgtol else None)
            errors[target.step] = pixel.step - target.step
            nodark[target.step] = pixel.step - target.nodark_step
            read = "dark" if pixel.dark else f"cycle {pixel.cycle}"
            fall = "WWL did not fall"
            if figures.get("fall_us") is not None:
                lags[target.step] = figures["fall_us"] - figures["cross_us"]
                fall = f"WWL fell at {figures['fall_us']:.3f} us, {lags[target.step]:.3f} us after the crossing"
            lines.append(f"step {target.step}: crossing {figures['cross_us']:.3f} us, {fall}, read {read} nibble "
                         f"{pixel.nibble:04b}, decoded {pixel.step}, error {errors[target.step]:+d}, "
                         f"{time.monotonic() - begun:.0f} s")
            print(lines[-1], flush=True)
        step, error = worst_error(errors)
        _, error_nodark = worst_error(nodark)
    except (RhipsError, OSError) as error:
        print(f"code: error: {error}", file=sys.stderr)
        return 1

    print(f"kick_mv = {kick:.4f}")
    print(f"worst at step {step}")
    print(f"error_lsb = {abs(error)}")
    print(f"error_nodark_lsb = {abs(error_nodark)}")
    longest = longest_lag(lags, errors)
    if longest:
        print(f"lag_us = {longest[1]:.4f}")
    else:
        print("no lag_us, because WWL did not fall in every run")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
