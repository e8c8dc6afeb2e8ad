"""Dark crossing of the photodiode node."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from rhips import spice
from rhips.bench import VREF, compose
from rhips.errors import RhipsError

NODE_DECK = "pd_node"
TRANSIENT_DECK = "dark_pixel"
TRANSIENT_TEMPERATURE = 85.0
RESET_END = 2e-6

# The transient stops this many times the integral's crossing after the reset, so a run that
# lands far from the integral ends with PD above VREF and fails
STOP_FACTOR = 1.5
MAX_STEP = 2e-6

# Frame time at which the transient deck samples PD after the reset kick
START_TIME = 1.2e-6

# Largest distance of the grid's ends from VDD and VREF
END_TOLERANCE = 1e-3

POINT = re.compile(r"^pd_point\b(.*)$")

# ngspice falls back to a transient start when every stepping method fails, and such a start
# gave nanoamperes of false dark current
FALLBACK = re.compile(r"source stepping failed|transient op started", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+pwm_pixel\b", re.IGNORECASE | re.MULTILINE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE | re.MULTILINE)


def read_grid(text, where):
    """Points (volts, farads, amperes, COMP volts) of the node deck's log, in the order printed."""
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = POINT.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            values = ()
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise RhipsError(f"{where}:{number}: garbled grid point '{line.strip()}'")
        points.append(values)
    if not points:
        raise RhipsError(f"{where}: no grid point (pd_point lines)")
    return points


def pre_fire(grid, vdd, where):
    """The grid as (volts, farads, amperes), with the capacitance of the pixel before its fire.

    The comparator trips a fraction of a millivolt from VREF, and at a point past its trip
    (COMP above VDD/2) the small-signal capacitance holds the trip's Miller peak, about 9 fF
    at tt. A lit pixel's PD reaches VREF with the comparator still lagging, so that peak is
    not charge that the light must remove. At such points the capacitance is extrapolated
    from the two points above.
    """
    points = []
    for index, (voltage, capacitance, leakage, comp) in enumerate(grid):
        if comp >= vdd / 2:
            if len(points) < 2:
                raise RhipsError(f"{where}: COMP is high at {voltage:g} V with fewer than two points before "
                                 f"it, so the pre-fire capacitance there is unknown")
            (upper, c_upper, _), (lower, c_lower, _) = points[-2], points[-1]
            capacitance = c_lower + (c_lower - c_upper) * (voltage - lower) / (lower - upper)
        elif points and grid[index - 1][3] >= vdd / 2:
            raise RhipsError(f"{where}: COMP is high at {grid[index - 1][0]:g} V but low again at "
                             f"{voltage:g} V below it")
        points.append((voltage, capacitance, leakage))
    return points


def check_grid(points, top, bottom, where):
    """Refuse a grid that does not fall from top to bottom, or a node that would not fall."""
    if len(points) < 2:
        raise RhipsError(f"{where}: the grid has {len(points)} point, at least 2 are needed")
    for (upper, _, _), (lower, _, _) in zip(points, points[1:]):
        if not lower < upper:
            raise RhipsError(f"{where}: the grid is not monotonic ({upper:g} V then {lower:g} V)")
    if abs(points[0][0] - top) > END_TOLERANCE or abs(points[-1][0] - bottom) > END_TOLERANCE:
        raise RhipsError(f"{where}: the grid runs from {points[0][0]:g} to {points[-1][0]:g} V, "
                         f"not from VDD ({top:g} V) to VREF ({bottom:g} V)")
    for voltage, capacitance, leakage in points:
        if capacitance <= 0:
            raise RhipsError(f"{where}: the capacitance at {voltage:g} V is {capacitance:g} F")
        if leakage <= 0:
            raise RhipsError(f"{where}: the dark current at {voltage:g} V is {leakage:g} A, so PD would "
                             f"not fall to VREF in the dark")


def crossing_time(points, start=None):
    """Integral of C(V) / I(V) dV from start (the grid's top by default) to its foot, by the
    trapezoidal rule, with C / I taken as linear between points."""
    total = 0.0
    for (upper, c_upper, i_upper), (lower, c_lower, i_lower) in zip(points, points[1:]):
        rate_upper, rate_lower = c_upper / i_upper, c_lower / i_lower
        if start is not None and start < upper:
            if start <= lower:
                continue
            rate_upper = rate_lower + (rate_upper - rate_lower) * (start - lower) / (upper - lower)
            upper = start
        total += (rate_upper + rate_lower) / 2 * (upper - lower)
    return total


def charge(points):
    """Charge taken from PD as it falls over the grid."""
    return sum((c_upper + c_lower) / 2 * (upper - lower)
               for (upper, c_upper, _), (lower, c_lower, _) in zip(points, points[1:]))


def node_log(log):
    """The text of a photodiode node deck's log, refusing a missing or failed run."""
    log = Path(log)
    if not log.is_file():
        raise RhipsError(f"photodiode node log {log} is missing")
    text = log.read_text(errors="replace")
    failed = spice.failures(text)
    if failed:
        raise RhipsError(f"{log}: the run failed: {failed[0]}")
    fallback = FALLBACK.search(text)
    if fallback:
        raise RhipsError(f"{log}: an operating point did not converge ({fallback.group(0)})")
    return text


def read_node(log, top, bottom=VREF):
    """The checked pre-fire grid and the printed figures of a node deck's log."""
    text = node_log(log)
    grid = read_grid(text, log)
    check_grid([point[:3] for point in grid], top, bottom, log)
    figures = spice.parse_figures(text)
    missing = [name for name in ("grid_points", "charge_fc", "dark_mid_fa") if name not in figures]
    if missing:
        raise RhipsError(f"{log}: no {', '.join(missing)}")
    if round(figures["grid_points"]) != len(grid):
        raise RhipsError(f"{log}: {len(grid)} grid points printed against grid_points = "
                         f"{figures['grid_points']:g}")
    printed = charge([point[:3] for point in grid])
    if not math.isclose(printed * 1e15, figures["charge_fc"], rel_tol=1e-3):
        raise RhipsError(f"{log}: the grid holds {printed * 1e15:.4g} fC against charge_fc = "
                         f"{figures['charge_fc']:g}")
    points = pre_fire(grid, top, log)
    check_grid(points, top, bottom, log)
    if figures["dark_mid_fa"] <= 0:
        raise RhipsError(f"{log}: the dark current at mid-swing is {figures['dark_mid_fa']:g} fA")
    return points, figures


def check_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"netlist {path} is missing")
    text = path.read_text(errors="replace")
    if not SUBCIRCUIT.search(text) or not ENDS.search(text):
        raise RhipsError(f"netlist {path} holds no complete .subckt pwm_pixel")


def environment():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RhipsError(f"{', '.join(missing)} not set; run this as a signoff command bench")
    try:
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise RhipsError(f"SIGNOFF_VDD '{os.environ['SIGNOFF_VDD']}' or SIGNOFF_TEMP "
                         f"'{os.environ['SIGNOFF_TEMP']}' is not a number") from None
    netlist, header, folder = (Path(os.environ[name]) for name in names[:3])
    if not header.is_file():
        raise RhipsError(f"model header {header} is missing")
    check_netlist(netlist)
    return netlist, header, folder, vdd, temperature


def measure_node(opening, vdd, folder):
    """The checked grid and figures of the photodiode node deck, run in folder."""
    spice.run(compose(NODE_DECK, opening, {"vdd": vdd}), NODE_DECK, folder,
              expect=["grid_points", "charge_fc", "dark_mid_fa"])
    return read_node(Path(folder) / NODE_DECK / "run.log", vdd)


def run_transient(opening, vdd, crossing, folder):
    """Crossing of a dark pixel in a transient, bounded a margin past the integral's."""
    stop = RESET_END + STOP_FACTOR * crossing
    text = compose(TRANSIENT_DECK, opening, {"vdd": vdd}, {"stop": f"{stop:.6g}", "max_step": MAX_STEP})
    figures = spice.run(text, TRANSIENT_DECK, folder, expect=["final_pd", "final_ms", "start_pd"])
    log = Path(folder) / TRANSIENT_DECK / "run.log"
    fallback = FALLBACK.search(log.read_text(errors="replace"))
    if fallback:
        raise RhipsError(f"{log}: the operating point did not converge ({fallback.group(0)})")
    if "crossing_ms" not in figures:
        raise RhipsError(f"the dark pixel's PD ended at {figures['final_pd']:.4g} V, above VREF, "
                         f"{figures['final_ms']:.4g} ms after reset, against {crossing * 1e3:.4g} ms "
                         f"from the integral (see {log})")
    return figures["crossing_ms"] * 1e-3, figures["start_pd"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.dark")
    parser.add_argument("--transient-temp", type=float, default=TRANSIENT_TEMPERATURE,
                        help="temperature at which a dark-pixel transient is run beside the integral")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        netlist, header, folder, vdd, temperature = environment()
        opening = ["* dark bench", f".include {header}", f".include {netlist}"]

        # Measure the node from VDD down to VREF
        points, figures = measure_node(opening, vdd, folder)
        crossing = crossing_time(points)
        node_seconds = time.monotonic() - started
        print(f"photodiode node: {len(points)} points from {points[0][0]:g} to {points[-1][0]:g} V "
              f"in {node_seconds:.1f} s", flush=True)

        # Compare with a dark pixel in a transient at the hot corner
        transient = None
        if abs(temperature - arguments.transient_temp) < 0.5:
            transient, start = run_transient(opening, vdd, crossing, folder)
            from_start = START_TIME + crossing_time(points, start)
            print(f"dark pixel transient in {time.monotonic() - started - node_seconds:.1f} s", flush=True)
    except (RhipsError, OSError) as error:
        print(f"dark: error: {error}", file=sys.stderr)
        return 1

    top, bottom = points[0], points[-1]
    print(f"cap_vdd_ff = {top[1] * 1e15:.5g}")
    print(f"cap_vref_ff = {bottom[1] * 1e15:.5g}")
    print(f"dark_vdd_fa = {top[2] * 1e15:.5g}")
    print(f"dark_vref_fa = {bottom[2] * 1e15:.5g}")
    print(f"charge_fc = {charge(points) * 1e15:.5g}")
    print(f"dark_mid_fa = {figures['dark_mid_fa']:.5g}")
    print(f"crossing_mid_ms = {charge(points) / (figures['dark_mid_fa'] * 1e-15) * 1e3:.5g}")
    print(f"crossing_ms = {crossing * 1e3:.5g}")
    if transient is not None:
        print(f"kick_mv = {(start - vdd) * 1e3:.3f}")
        print(f"crossing_kick_ms = {from_start * 1e3:.5g}")
        print(f"crossing_transient_ms = {transient * 1e3:.5g}")
        print(f"transient_ratio = {transient / crossing:.4f}")
        print(f"transient_kick_ratio = {transient / from_start:.4f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
