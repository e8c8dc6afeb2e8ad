"""Frame-average supply current from the current bench's run."""

import argparse
import os
import sys
from pathlib import Path

from rhips import spice, worst
from rhips.errors import RhipsError

NEEDED = ("frame", "window", "dark_charge", "bright_charge", "dark_static", "bright_static",
          "fired_static", "fired_peak", "fire_us")


def read_log_text(text, where):
    """The bench's figures from the text of its ngspice log, refusing a failed or incomplete run."""
    failed = spice.failures(text)
    if failed:
        raise RhipsError(f"{where}: the run failed: {failed[0]}")
    figures = spice.parse_figures(text)
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise RhipsError(f"{where}: no {', '.join(missing)}")
    return figures


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"current bench log {path} is missing")
    return read_log_text(path.read_text(errors="replace"), path)


def frame_average(charge, static, window, frame):
    """Average current over a frame from the window's charge and the static current after it."""
    if not 0 < window <= frame:
        raise RhipsError(f"window of {window:g} s does not fit a frame of {frame:g} s")
    return (charge + static * (frame - window)) / frame


def averages(figures):
    """Frame averages of the dark and the bright pixel, and the worse of the two.

    The dark pixel's static current holds through the frame. The bright pixel's PD drifts
    up after the fire, and its current with it, so the rest of its frame takes the most
    that a fired pixel draws at any PD below VREF.
    """
    frame, window = figures["frame"], figures["window"]
    found = {"dark": frame_average(figures["dark_charge"], figures["dark_static"], window, frame),
             "bright": frame_average(figures["bright_charge"], figures["fired_peak"], window, frame)}
    return found, worst.greatest(found, "frame-average currents")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.current")
    folder = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("log", nargs="?", default=str(Path(folder) / "run.log") if folder else None)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.log:
            raise RhipsError("no log given and SIGNOFF_DIR is not set")
        figures = read_log(arguments.log)
        found, (pixel, value) = averages(figures)
    except RhipsError as error:
        print(f"current: error: {error}", file=sys.stderr)
        return 1
    for name, average in found.items():
        print(f"{name}_na = {average * 1e9:.3f}")
    print(f"fired_static_na = {figures['fired_static'] * 1e9:.3f}")
    print(f"fired_peak_na = {figures['fired_peak'] * 1e9:.3f}")
    print(f"worse {pixel}, bright pixel fired at {figures['fire_us']:.2f} us")
    print(f"supply_na = {value * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
