"""Pattern bench on the extracted tile."""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rhips import frame, spice, worst
from rhips.bench import VREF, compose
from rhips.devices import VDD
from rhips.errors import RhipsError
from rhips.files import write_atomic
from rhips.gray import CYCLE_STEPS, cycle, nibble
from rhips.stimulus import EDGE, READ_PULSE, STEP, frame_schedule, frame_text, sim_time

DECK = "pattern"
CELL = "pwm_tile4"
ROWS = COLUMNS = 4
BITS = frame.BITS

# Two whole cycles, so that the final scan records cycle 1
STEPS = 2 * CYCLE_STEPS

# Step of each pixel's fire. Every nibble appears once, in both cycles, and every row's read holds
# a 0 line between two lines that discharge, both inside a pixel (0101, 1101, 1010, 1011) and
# across a column boundary. Steps 15 and 16 share the nibble 1000, so only 15 is used.
PLACEMENT = {
    (0, 0): 15, (0, 1): 19, (0, 2): 3, (0, 3): 21,
    (1, 0): 31, (1, 1): 13, (1, 2): 27, (1, 3): 8,
    (2, 0): 5, (2, 1): 17, (2, 2): 6, (2, 3): 29,
    (3, 0): 24, (3, 1): 1, (3, 2): 22, (3, 3): 11,
}

# Each light starts 100 ns into its step with 1 uA, which brings PD to VREF in about 0.25 us at
# every corner, so the fire lands near the middle of the step whatever PD's capacitance
LIGHT = 1e-6
LIGHT_DELAY = 100e-9
LIGHT_RISE = 10e-9
LIGHT_FLOOR = 0.6

# A fall this close to a change of the counter word may store either neighbouring word
WINDOW = 30e-9

MAX_STEP = 100e-9
STOP_MARGIN = 0.5e-6

# Breakpoints this far apart across every read, from just before its enable rises to just
# after its sense point, because a 0 line's dip as its neighbours discharge is resolved only
# with steps of 20 ns or less there
GRID_STEP = 10e-9
GRID_BEFORE = 40e-9
GRID_AFTER = 40e-9
FIRE_WINDOW = 700e-9

ENDS = re.compile(r"^\.ends\b", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Judged:
    row: int
    column: int
    fall: float | None
    candidates: tuple
    step: int | None
    read: frame.Pixel
    errors: int


@dataclass(frozen=True)
class ZeroLine:
    volts: float
    node: str
    read: str
    time: float


# Expected words

def changes(steps=STEPS):
    """Frame times at which the counter word changes: every data edge and every fall of CCLK."""
    edges = set(range(1, steps))
    edges |= set(range(CYCLE_STEPS, steps + 1, CYCLE_STEPS))
    return [edge * STEP for edge in sorted(edges)]


def candidate_steps(fall, steps=STEPS):
    """Steps whose word a WWL fall at this frame time may store, or () for no fire in the frame.

    A change occupies its 20 ns edge, and a fall within WINDOW of that edge may store the word
    on either side of it.
    """
    if fall is None or not math.isfinite(fall):
        return ()
    found = set()
    step = math.floor(fall / STEP)
    if 0 <= step < steps:
        found.add(step)
    for change in changes(steps):
        if change - WINDOW <= fall <= change + EDGE + WINDOW:
            edge = round(change / STEP)
            found |= {edge - 1, edge} & set(range(steps))
    return tuple(sorted(found))


def bit_errors(read, step):
    """Bits of a read-back pixel that differ from the word of a step: the nibble's four and R0."""
    wrong = bin((read.nibble ^ nibble(step)) & (1 << BITS) - 1).count("1")
    return wrong + (read.cycle != cycle(step))


def judge(read, fall, steps=STEPS):
    """A pixel's errors against the word at its WWL fall, the nearer word where two may be stored.

    A pixel whose WWL did not fall within the frame has stored no word, so all five of its bits
    count as errors.
    """
    candidates = candidate_steps(fall, steps)
    if not candidates:
        return Judged(read.row, read.column, fall, (), None, read, BITS + 1)
    step, errors = worst.least({step: bit_errors(read, step) for step in candidates}, "candidate words")
    return Judged(read.row, read.column, fall, candidates, step, read, errors)


def covered(judged):
    """Nibbles and cycles of the words that the pixels stored, where each word is certain."""
    steps = [entry.candidates[0] for entry in judged if len(entry.candidates) == 1]
    return {nibble(step) for step in steps}, {cycle(step) for step in steps}


# Tables

def wwl_node(row, column):
    return f"WWL_{row}_{column}"


def falls(path, schedule):
    """Frame time of each pixel's first WWL fall through VDD/2, or None, from the probe table."""
    times, nodes = frame.read_table(path)
    end = sim_time(schedule.end)
    if times[0] > sim_time(0.0) or times[-1] < end:
        raise RhipsError(f"table {path} covers {times[0]:.6g} to {times[-1]:.6g} s, not the frame up to {end:.6g} s")
    found = {}
    for row, column in PLACEMENT:
        node = wwl_node(row, column)
        if node not in nodes:
            raise RhipsError(f"table {path} has no column v({node})")
        volts = nodes[node]
        start = np.searchsorted(times, sim_time(0.0))
        below = np.nonzero(volts[start:] < VDD / 2)[0]
        if not len(below):
            found[(row, column)] = None
            continue
        index = start + below[0]
        if index == 0 or volts[index - 1] < VDD / 2:
            raise RhipsError(f"table {path}: {node} is already low at frame t = 0")
        t0, t1, v0, v1 = times[index - 1], times[index], volts[index - 1], volts[index]
        found[(row, column)] = t0 + (v0 - VDD / 2) / (v0 - v1) * (t1 - t0) - sim_time(0.0)
    return found


def stored_zero(entry, bit):
    """Whether every word that the pixel may hold has a 0 in this nibble bit."""
    return bool(entry.candidates) and all(not nibble(step) >> bit & 1 for step in entry.candidates)


def fired_by(entry, recorded):
    """Whether every word that the pixel may hold lies in a cycle up to the recorded one, or None."""
    if not entry.candidates:
        return False
    answers = {cycle(step) <= recorded for step in entry.candidates}
    return answers.pop() if len(answers) == 1 else None


def lowest_in(times, volts, start, stop):
    inside = (times > start) & (times < stop)
    edge_volts = np.interp([start, stop], times, volts)
    candidates = [*volts[inside], *edge_volts]
    return float(min(candidates))


def zero_lines(path, schedule, judged):
    """The lowest voltage that each line holding a 0 reaches from its read's start to its sense point."""
    times, nodes = frame.read_table(path)
    by_place = {(entry.row, entry.column): entry for entry in judged}
    found = {}
    for column in range(COLUMNS):
        for row, read in enumerate(schedule.readouts):
            for bit in range(BITS):
                if stored_zero(by_place[(row, column)], bit):
                    node = frame.memory_node(bit, column)
                    start, stop = sim_time(read), sim_time(read + READ_PULSE)
                    found[(node, f"readout of row {row}")] = ZeroLine(
                        lowest_in(times, nodes[node], start, stop), node, f"readout of row {row}", read)
        node = frame.prdy_node(column)
        for scan in schedule.scans:
            for row, read in enumerate(scan.reads):
                if fired_by(by_place[(row, column)], scan.cycle) is False:
                    start, stop = sim_time(read), sim_time(read + READ_PULSE)
                    where = f"scan of cycle {scan.cycle}, row {row}"
                    found[(node, where)] = ZeroLine(lowest_in(times, nodes[node], start, stop), node, where, read)
    if not found:
        raise RhipsError("no line held a 0 in any read")
    return found


# Deck

def inner(netlist_text, row, column, net):
    """A pixel's inner net from the top level: flat in an extraction, hierarchical in a schematic."""
    flat = f"xpixel_{row}_{column}_{net}"
    if re.search(rf"\b{flat}\b", netlist_text):
        return f"xdut.{flat}"
    return f"xdut.xpixel_{row}_{column}.{net}"


def pixel_lines(netlist_text, vdd):
    """WWL probes and the lights, each starting in its step and ended as its WWL falls.

    A light left on drives PD below ground and stops the run, so it also ends as PD reaches
    LIGHT_FLOOR below VREF, where a slow comparator still sees enough overdrive to fire. The
    floor is written as a number, because {vref - 0.6} inside the B source's expression did
    not take the deck's vref and held PD near 1.8 V.
    """
    lines = ["* probes of every WWL"]
    for row, column in PLACEMENT:
        wwl = inner(netlist_text, row, column, "wwl")
        lines.append(f"e{wwl_node(row, column).lower()} {wwl_node(row, column)} 0 {wwl} 0 1")
    lines.append("* lights")
    for (row, column), step in PLACEMENT.items():
        start = sim_time(step * STEP + LIGHT_DELAY)
        wwl, pd = inner(netlist_text, row, column, "wwl"), inner(netlist_text, row, column, "pd")
        gate = f"LIGHT_{row}_{column}"
        lines += [f"vlight_{row}_{column} {gate} 0 pwl(0 0 {start:.9g} 0 {start + LIGHT_RISE:.9g} 1)",
                  f"bph_{row}_{column} {pd} 0 i={LIGHT:g} * v({gate}) * 0.25 * "
                  f"(1 + tanh((v({wwl}) - {vdd / 2:g}) / 0.05)) * "
                  f"(1 + tanh((v({pd}) - {VREF - LIGHT_FLOOR:g}) / 0.05))"]
    return lines


def grid_windows(schedule):
    """Simulation times across which the run takes steps of at most GRID_STEP: each fire and each read."""
    windows = []
    for step in PLACEMENT.values():
        start = sim_time(step * STEP + LIGHT_DELAY)
        windows.append((start - GRID_BEFORE, start + FIRE_WINDOW))
    for read in sorted([*schedule.prdy_reads(), *schedule.readouts]):
        windows.append((sim_time(read) - GRID_BEFORE, sim_time(read + READ_PULSE) + GRID_AFTER))

    # Merge overlapping windows, because a PWL source needs increasing times
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
        else:
            merged.append((start, stop))
    return merged


def grid_lines(schedule, step=GRID_STEP):
    """A source whose corners put a breakpoint every step across each window."""
    points = []
    for start, stop in grid_windows(schedule):
        count = math.ceil((stop - start) / step)
        points += [(start + index * step, 1e-3 * (index % 2)) for index in range(count + 1)]
    pairs = [f"{time:.10g} {value:g}" for time, value in points]
    lines = ["* breakpoints across the fires and reads", "vgrid GRID 0 pwl("]
    lines += ["+ " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return lines + ["+ )", "rgrid GRID 0 1k"]


def check_netlist(path, cell=CELL):
    """The text of a netlist that holds a complete subcircuit of the cell."""
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"netlist {path} is missing")
    text = path.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE) or not ENDS.search(text):
        raise RhipsError(f"netlist {path} holds no complete .subckt {cell}")
    return text


def run(opening, netlist, vdd, folder, max_step=MAX_STEP, options=None, name=DECK):
    """Run the tile through its frame and return the schedule and the run's folder."""
    text = check_netlist(netlist)
    schedule = frame_schedule(ROWS, STEPS)
    folder = Path(folder)
    stimulus = folder / f"{name}_frame.spice"
    write_atomic(stimulus, frame_text(schedule))
    lines = [*opening, f".include {stimulus}", *pixel_lines(text, vdd), *grid_lines(schedule)]
    stop = sim_time(schedule.end) + STOP_MARGIN
    deck = compose(DECK, lines, {"vdd": vdd}, {"stop": f"{stop:.9g}", "max_step": f"{max_step:g}"}, options)
    spice.run(deck, name, folder)
    return schedule, folder / name


def measure(run_folder, schedule):
    """Judge every pixel of a finished run and find the lowest 0 line."""
    run_folder = Path(run_folder)
    reads = frame.decode_table(run_folder / "lines.txt", schedule, COLUMNS)
    fall = falls(run_folder / "wwl.txt", schedule)
    judged = [judge(read, fall[(read.row, read.column)], schedule.steps) for read in reads]
    return judged, zero_lines(run_folder / "lines.txt", schedule, judged)


def describe(entry):
    place = f"pixel {entry.row},{entry.column}: placed in step {PLACEMENT[(entry.row, entry.column)]}"
    if not entry.candidates:
        fell = "WWL did not fall in the frame" if entry.fall is None else f"WWL fell at {entry.fall * 1e6:.3f} us"
        word = "no word stored"
    else:
        fell = f"WWL fell at {entry.fall * 1e6:.3f} us"
        word = " or ".join(f"cycle {cycle(step)} nibble {nibble(step):04b}" for step in entry.candidates)
    read = "dark" if entry.read.cycle is None else f"cycle {entry.read.cycle}"
    return f"{place}, {fell}, word {word}, read {read} nibble {entry.read.nibble:04b}, {entry.errors} errors"


def environment():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RhipsError(f"{', '.join(missing)} not set; run this as a signoff command bench")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise RhipsError(f"SIGNOFF_VDD '{os.environ['SIGNOFF_VDD']}' is not a number") from None
    netlist, header, folder = (Path(os.environ[name]) for name in names[:3])
    if not header.is_file():
        raise RhipsError(f"model header {header} is missing")
    return netlist, header, folder, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.pattern")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step of the run, in s")
    parser.add_argument("--reltol", type=float, default=None, help="ngspice's reltol, for runs by hand")
    parser.add_argument("--chgtol", type=float, default=None, help="ngspice's chgtol, for runs by hand")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        netlist, header, folder, vdd = environment()
        opening = ["* pattern bench", f".include {header}", f".include {netlist}"]
        print(f"pwm_tile4 through {STEPS} steps, lights of {LIGHT * 1e6:g} uA from {LIGHT_DELAY * 1e9:g} ns "
              f"into each placed step, largest step {arguments.max_step * 1e9:g} ns", flush=True)
        options = {name: value for name, value in (("reltol", arguments.reltol), ("chgtol", arguments.chgtol))
                   if value is not None} or None
        schedule, run_folder = run(opening, netlist, vdd, folder, arguments.max_step, options)
        simulated = time.monotonic() - started
        judged, zeros = measure(run_folder, schedule)
        lowest = worst.least({key: line.volts for key, line in zeros.items()}, "0 lines")[0]
        nibbles, cycles = covered(judged)
    except (RhipsError, OSError) as error:
        print(f"pattern: error: {error}", file=sys.stderr)
        return 1

    for entry in judged:
        print(describe(entry))
    line = zeros[lowest]
    print(f"lowest 0 line: {line.node} in the {line.read}, {line.volts:.3f} V before its sense at "
          f"{(line.time + READ_PULSE) * 1e6:.2f} us")
    print(f"errors = {sum(entry.errors for entry in judged)}")
    print(f"zero_line_min_v = {line.volts:.4f}")
    print(f"sim_s = {simulated:.1f}")
    print(f"run_s = {time.monotonic() - started:.1f}")

    # Refuse a run whose fires did not cover what the bench is meant to test
    if len(nibbles) < 1 << BITS or len(cycles) < 2:
        missing = sorted(set(range(1 << BITS)) - nibbles)
        print(f"pattern: error: the stored words cover {len(nibbles)} nibbles (missing "
              f"{', '.join(f'{value:04b}' for value in missing) or 'none'}) in {len(cycles)} cycles, "
              f"against all 16 in 2", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
