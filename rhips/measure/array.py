"""Array bench on the extracted 8x8 array."""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rhips import frame, spice, worst
from rhips.bench import BIAS_CURRENT, BIAS_DEVICE, VREF, compose
from rhips.devices import NFET, PFET, VDD
from rhips.errors import RhipsError
from rhips.files import write_atomic
from rhips.gray import CYCLE_STEPS, cycle, nibble
from rhips.measure import code, dark, pattern
from rhips.measure.pattern import environment, inner
from rhips.stimulus import READ_PULSE, frame_schedule, frame_text, sim_time

NODE_DECK = "array_node"

# Three whole cycles, so that the last scan records the cycle of step 32
STEPS = 3 * CYCLE_STEPS


@dataclass(frozen=True)
class Array:
    """One array that the bench runs: its cell, its size, its deck and the rest of the column it lacks.

    The target step of each corner pixel is fixed. The two targets of each cycle boundary sit on
    opposite corners, so every boundary is met in the first and the last scanned row and in both
    outer columns. The reference pixel, against which the neighbours' PD dips are taken, lies near
    the middle, away from every corner.
    """
    cell: str
    size: int
    deck: str
    load: str | None

    @property
    def rows(self):
        return self.size

    @property
    def columns(self):
        return self.size

    @property
    def corners(self):
        last = self.size - 1
        return {(0, 0): 15, (last, last): 16, (0, last): 31, (last, 0): 32}

    @property
    def reference(self):
        middle = self.size // 2 - 1
        return (middle, middle)


# The 8 x 8 array runs in CI with the rest of a 16-row column on every line. The 16 x 16 array
# is a whole column and runs once, outside CI.
ARRAY8 = Array("pwm_array8", 8, "array", "column_load_8x8")
ARRAY16 = Array("pwm_array16", 16, "array16", None)
ARRAYS = {array.size: array for array in (ARRAY8, ARRAY16)}
DECK, CELL, ROWS, COLUMNS = ARRAY8.deck, ARRAY8.cell, ARRAY8.rows, ARRAY8.columns
CORNERS, REFERENCE = ARRAY8.corners, ARRAY8.reference

LIGHT_FLOOR = 0.6

# The array's supply current runs through an ammeter of its own, so that the precharge devices
# and the bias reference are not counted, and a probe gives it as a voltage
AMMETER = "varray"
ARRAY_SUPPLY = "VDD_ARRAY"
CURRENT_NODE = "ISUP"

# Precharge device of every column line
PRECHARGE = f"{PFET} w=1 l=0.5"

# Ideal crossings 0.15 us into each target step. The comparator fires 0.55 to 0.7 us after the
# crossing at every corner, so each fire lands late in its own step, and the targets at steps
# 15 and 31 store their word before the cycle boundary.
INTO_STEP = 0.15

# Photodiode grid. Every point costs a cold operating point of the whole array for its
# small-signal run, so the grid is 20 times as coarse as the lone pixel's. The comparator's
# capacitance peaks at VREF, where a lone pixel's 50 mV grid overstated the charge by 0.1 %, and
# this grid's last interval overstates it by about twice that, 0.07 us of a 33 us crossing.
NODE_STEP = 0.1
NODE_FREQUENCY = 1e3

# Steps and breakpoints of the frame. A fire's breakpoints run from before its ideal crossing
# until after the slowest comparator has fallen. Against breakpoints every 10 ns across every
# fire and read with 100 ns steps, this setting decoded every pixel alike and moved each WWL fall
# by at most 4 ns at tt and 2 ns at ss. Breakpoints every 40 ns across the fires moved a fall by
# 10 ns at ss, and none at all by 53 ns at tt, because WWL then fell within a single step. The
# reads and the largest step moved no fall by more than 0.3 ns.
MAX_STEP = 200e-9
FIRE_GRID = 20e-9
READ_GRID = 0.0
FIRE_BEFORE = 200e-9
FIRE_AFTER = 1.5e-6
READ_BEFORE = 40e-9
READ_AFTER = 40e-9
STOP_MARGIN = 0.5e-6

# A neighbour's PD dip is taken from this long before a corner's crossing to this long after its
# fire, against a dark pixel far from every corner. Every dark PD moves by about 1 mV at the bus
# and scan edges, the same in every pixel, and the reference takes that out.
DIP_BEFORE = 200e-9
DIP_AFTER = 1e-6

# The array's quiet supply current is the average over a window that ends this long before the
# first fire's breakpoints and lasts this long, well after the bus edge that starts its step.
QUIET_GAP = 100e-9
QUIET_LENGTH = 500e-9

POINT = re.compile(r"^pd_point\s+(\d+)\s+(\d+)\s+(.*)$")
USAGE = {"time points": r"Transient timepoints", "rejected": r"Rejected timepoints",
         "iterations": r"Transient iterations", "equations": r"Circuit Equations",
         "analysis s": r"Transient analysis time", "load s": r"Transient load time",
         "factor s": r"Transient factor time", "solve s": r"Transient solve time",
         "truncation s": r"Transient trunc time"}


@dataclass(frozen=True)
class Corner:
    row: int
    column: int
    target: code.Target
    charge: float
    dark_current: float


@dataclass(frozen=True)
class Result:
    row: int
    column: int
    target: int
    crossing: float | None
    fall: float | None
    read: frame.Pixel

    @property
    def error(self):
        return self.read.step - self.target


# Photodiode nodes

def corner_name(row, column):
    return f"{row}_{column}"


def node_text(opening, netlist_text, vdd, step=NODE_STEP, frequency=NODE_FREQUENCY, array=ARRAY8):
    """A deck that holds every corner's PD on a grid from VDD to VREF inside the array and prints C and I.

    The corner rows are out of reset with their other pixels held dark at VDD, and the other rows
    stay in reset. One swept source drives each corner's PD through a follower and a sense
    source, so that one sweep and one small-signal run a point serve all four corners.
    """
    corners = array.corners
    corner_rows = sorted({row for row, _ in corners})
    rows = ["RUN_B LOW LOW LOW LOW" if row in corner_rows else "LOW RUN_B LOW LOW LOW" for row in range(array.rows)]
    columns = ["LOW LOW LOW LOW LINES LINES LINES LINES LINES"] * array.columns
    lines = [*opening, "", ".option gmin=1e-18 abstol=1e-18 klu", f".param vdd={vdd:g}", "",
             "* supplies and the VBN reference device",
             "vdd VDD 0 {vdd}", f"vref VREF 0 {VREF}", f"ibias VDD VBN {BIAS_CURRENT:g}",
             f"xbias VBN VBN 0 0 {NFET} {BIAS_DEVICE}", "",
             "* array with the bus and row lines quiet and the read lines precharged",
             "vrun_b RUN_B 0 {vdd}", "vlow LOW 0 0", "vlines LINES 0 {vdd}",
             f"xdut VDD 0 VREF VBN {' '.join(rows)}", f"+ {' '.join(columns)} {array.cell}", "",
             "* corner PD nodes on the swept source, the rest of their rows dark, every latch of those rows clear",
             "vsweep SWEEP 0 dc {vdd} ac 1"]
    for row in corner_rows:
        for column in range(array.columns):
            pd = inner(netlist_text, row, column, "pd")
            lines.append(f"vfired_{row}_{column} {inner(netlist_text, row, column, 'fired')} 0 0")
            if (row, column) in corners:
                name = corner_name(row, column)
                lines += [f"epd_{name} HOLD_{name} 0 SWEEP 0 1", f"vpd_{name} HOLD_{name} {pd} 0"]
            else:
                lines.append(f"vdark_{row}_{column} {pd} 0 {{vdd}}")

    # Sweep from VDD down, each point starting from the one before
    control = [".control", "set num_threads=1",
               "let top = @vdd[dc]", f"let bottom = {VREF}", "let half = top / 2",
               f"let count = floor((top - bottom) / {step:g} + 0.5) + 1",
               "let spacing = (top - bottom) / (count - 1)",
               "set top = $&top", "set bottom = $&bottom", "set spacing = $&spacing",
               "dc vsweep $top $bottom -$spacing", "set sweep = $curplot", "setplot const",
               "let volts = {$sweep}.v(SWEEP)"]
    for row, column in corners:
        name = corner_name(row, column)
        control += [f"let leak_{name} = {{$sweep}}.i(vpd_{name})",
                    f"let pd_{name} = {{$sweep}}.v({inner(netlist_text, row, column, 'pd')})",
                    f"let comp_{name} = {{$sweep}}.v({inner(netlist_text, row, column, 'comp')})",
                    f"let wwl_{name} = {{$sweep}}.v({inner(netlist_text, row, column, 'wwl')})",
                    f"let cap_{name} = volts * 0"]
    control += ["let swept = length(volts)", "if swept ne count",
                "  echo \"Error: the sweep gave $&swept points, not $&count\"", "  quit 1", "end", ""]

    # Take each corner's capacitance at every point
    control += ["let index = 0", "while index < count", "  let level = volts[index]",
                "  alter vsweep dc = level", f"  ac lin 1 {frequency:g} {frequency:g}",
                "  set small = $curplot", "  setplot const"]
    control += [f"  let cap_{corner_name(row, column)}[index] = imag({{$small}}.i(vpd_{corner_name(row, column)}))"
                f" / (2 * pi * {frequency:g})" for row, column in corners]
    control += ["  destroy $small", "  let index = index + 1", "end", ""]

    # Print the grid and check that every corner stayed before its fire
    control += ["let index = 0", "while index < count", "  let level = volts[index]"]
    for row, column in corners:
        name = corner_name(row, column)
        control += [f"  let point_c = cap_{name}[index]", f"  let point_i = leak_{name}[index]",
                    f"  let point_pd = pd_{name}[index]", f"  let point_comp = comp_{name}[index]",
                    f"  let point_wwl = wwl_{name}[index]",
                    f"  echo \"pd_point {row} {column} $&point_pd $&point_c $&point_i\"",
                    "  if point_wwl < half or (level > bottom + 0.02 and point_comp > half)",
                    f"    echo \"Error: pixel {row},{column} left its pre-fire state at PD $&level V "
                    f"(COMP $&point_comp V, WWL $&point_wwl V)\"",
                    "  end"]
    control += ["  let index = index + 1", "end",
                "let grid_points = count", "print grid_points", "rusage totalcputime", ".endc", ".end"]
    return "\n".join([*lines, "", *control]) + "\n"


def read_nodes(log, top, bottom=VREF, array=ARRAY8):
    """Grid points (volts, farads, amperes) of every corner from the node deck's log."""
    log = Path(log)
    text = dark.node_log(log)

    # Collect the points of each corner
    points = {place: [] for place in array.corners}
    for number, line in enumerate(text.splitlines(), start=1):
        match = POINT.match(line.strip())
        if not match:
            continue
        place = (int(match.group(1)), int(match.group(2)))
        try:
            values = tuple(float(field) for field in match.group(3).split())
        except ValueError:
            values = ()
        if place not in points or len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise RhipsError(f"{log}:{number}: garbled grid point '{line.strip()}'")
        points[place].append(values)

    # Check every grid against the printed count
    figures = spice.parse_figures(text)
    if "grid_points" not in figures:
        raise RhipsError(f"{log}: no grid_points")
    for (row, column), found in points.items():
        where = f"{log}, pixel {row},{column}"
        if len(found) != round(figures["grid_points"]):
            raise RhipsError(f"{where}: {len(found)} grid points against grid_points = {figures['grid_points']:g}")
        dark.check_grid(found, top, bottom, where)
    return points


def mid_current(points):
    """Dark current halfway between the grid's ends, interpolated between its points."""
    volts = np.array([point[0] for point in points])[::-1]
    leaks = np.array([point[2] for point in points])[::-1]
    return float(np.interp((volts[0] + volts[-1]) / 2, volts, leaks))


def make_corners(points, array=ARRAY8):
    """Each corner's target from its own charge and dark current, with I = Q / t - I_dark."""
    corners = []
    for (row, column), step in array.corners.items():
        found = points[(row, column)]
        charge, dark_current = dark.charge(found), mid_current(found)
        target, = code.make_targets(charge, dark_current, [step], INTO_STEP)
        corners.append(Corner(row, column, target, charge, dark_current))
    return corners


# Frame deck

def wwl_node(row, column):
    return f"WWL_{row}_{column}"


def pd_node(row, column):
    return f"PD_{row}_{column}"


def neighbours(row, column, array=ARRAY8):
    """Dark pixels beside a corner pixel, diagonals included."""
    return [(near_row, near_column) for near_row in range(row - 1, row + 2) for near_column in range(column - 1, column + 2)
            if 0 <= near_row < array.rows and 0 <= near_column < array.columns
            and (near_row, near_column) not in array.corners]


def watched(array=ARRAY8):
    """PD nodes that the run writes: the corners', their dark neighbours' and the reference pixel's."""
    found = list(array.corners)
    for row, column in array.corners:
        found += [place for place in neighbours(row, column, array) if place not in found]
    return found + [array.reference]




def pixel_lines(netlist_text, corners, vdd, array=ARRAY8):
    """Probes of every WWL, of the array's supply current and of the watched PD nodes, and the corner lights.

    Each light is on from the start, as in the code bench, and ends as its WWL falls or as PD
    reaches LIGHT_FLOOR below VREF, because an ideal light left on drives PD below ground and
    stops the run.
    """
    lines = ["* probes of every WWL"]
    for row in range(array.rows):
        for column in range(array.columns):
            node = wwl_node(row, column)
            lines.append(f"e{node.lower()} {node} 0 {inner(netlist_text, row, column, 'wwl')} 0 1")
    lines += ["* probe of the array's own supply current, 1 V per ampere",
              f"h{CURRENT_NODE.lower()} {CURRENT_NODE} 0 {AMMETER} 1"]
    lines.append("* probes of the watched PD nodes")
    for row, column in watched(array):
        node = pd_node(row, column)
        lines.append(f"e{node.lower()} {node} 0 {inner(netlist_text, row, column, 'pd')} 0 1")
    lines.append("* lights")
    for corner in corners:
        wwl = inner(netlist_text, corner.row, corner.column, "wwl")
        pd = inner(netlist_text, corner.row, corner.column, "pd")
        lines.append(f"bph_{corner.row}_{corner.column} {pd} 0 i={corner.target.photocurrent:.9g} * 0.25 * "
                     f"(1 + tanh((v({wwl}) - {vdd / 2:g}) / 0.05)) * "
                     f"(1 + tanh((v({pd}) - {VREF - LIGHT_FLOOR:g}) / 0.05))")
    return lines


def fire_window(corner, before=FIRE_BEFORE, after=FIRE_AFTER):
    return sim_time(corner.target.time) - before, sim_time(corner.target.time) + after


def grid_windows(schedule, corners, fire_step=FIRE_GRID, read_step=READ_GRID, before=FIRE_BEFORE,
                 after=FIRE_AFTER):
    """Simulation times (start, stop, spacing) across which breakpoints are placed, a spacing of 0 for none."""
    windows = []
    if fire_step:
        windows += [(*fire_window(corner, before, after), fire_step) for corner in corners]
    if read_step:
        windows += [(sim_time(read) - READ_BEFORE, sim_time(read + READ_PULSE) + READ_AFTER, read_step)
                    for read in [*schedule.prdy_reads(), *schedule.readouts]]
    return sorted(windows)


def grid_times(windows):
    """Breakpoints of every window. Where windows overlap, no two lie closer than half the finer spacing."""
    found = []
    for start, stop, step in windows:
        count = math.ceil((stop - start) / step)
        found += [(start + index * step, step) for index in range(count + 1)]
    kept = []
    for moment, step in sorted(found):
        if kept and moment - kept[-1][0] < min(step, kept[-1][1]) / 2:
            continue
        kept.append((moment, step))
    return [moment for moment, _ in kept]


def grid_lines(times):
    if not times:
        return ["* no breakpoint grid"]
    pairs = [f"{moment:.10g} {1e-3 * (index % 2):g}" for index, moment in enumerate(times)]
    lines = ["* breakpoints across the fires and reads", "vgrid GRID 0 pwl("]
    lines += ["+ " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return lines + ["+ )", "rgrid GRID 0 1k"]


def places(array):
    return [(row, column) for row in range(array.rows) for column in range(array.columns)]


def saved(array=ARRAY8):
    """Vectors that the run keeps, by table. Keeping every node of the array would hold some 22 000 vectors."""
    return {"lines.txt": [f"v({node})" for node in frame.line_nodes(array.columns)],
            "wwl.txt": [f"v({wwl_node(*place)})" for place in places(array)],
            "pd.txt": [f"v({pd_node(*place)})" for place in watched(array)],
            "supply.txt": [f"v({CURRENT_NODE})"]}


def save_lines(array=ARRAY8):
    vectors = [vector for table in saved(array).values() for vector in table]
    return [".save " + " ".join(vectors[start:start + 10]) for start in range(0, len(vectors), 10)]


def run(opening, netlist_text, corners, vdd, folder, max_step=MAX_STEP, grid=(FIRE_GRID, READ_GRID),
        window=(FIRE_BEFORE, FIRE_AFTER), options=None, array=ARRAY8):
    """Run the array through its frame and return the schedule and the run's folder."""
    schedule = frame_schedule(array.rows, STEPS)
    folder = Path(folder)
    stimulus = folder / f"{array.deck}_frame.spice"
    write_atomic(stimulus, frame_text(schedule))
    times = grid_times(grid_windows(schedule, corners, *grid, *window))
    lines = [*opening, f".include {stimulus}", *pixel_lines(netlist_text, corners, vdd, array), *grid_lines(times),
             *save_lines(array)]
    stop = sim_time(schedule.end) + STOP_MARGIN
    deck = compose(array.deck, lines, {"vdd": vdd}, {"stop": f"{stop:.9g}", "max_step": f"{max_step:g}"}, options)
    spice.run(deck, array.deck, folder)
    return schedule, folder / array.deck


# Bench decks

def deck_text(array):
    """The bench deck of an array: supplies, the array on the frame's lines, the column periphery and the tables."""
    schedule = frame_schedule(array.rows, STEPS)
    stop = (sim_time(schedule.end) + STOP_MARGIN) * 1e6
    rows = [f"RST_B RST CCLK RMRE_{row} RRRE_{row}" for row in range(array.rows)]
    columns = [f"D0 D1 D2 D3 RBL0_{column} RBL1_{column} RBL2_{column} RBL3_{column} PRDY_{column}"
               for column in range(array.columns)]
    lit = len(array.corners)
    rest = ["* and the rest of a 16-row column."] if array.load else []
    lines = [f"* {array.cell} array bench, four corner pixels lit across the first two cycle boundaries and "
             f"{array.rows * array.columns - lit} dark",
             f"* Written by python3 -m rhips.measure.array --deck --size {array.size} > benches/{array.deck}.sp; "
             "tests/test_array_bench.py",
             "* checks that the committed deck is what this writes.", "",
             "* The array bench places the corner lights, the WWL, current and PD probes, the breakpoint grid and",
             f"* the frame's sources before this deck. Every column line has its precharge device{'' if rest else '.'}",
             *rest, "",
             ".param vdd=3.3 vref=1.3 ibias=50n", f".csparam stop={stop:g}u max_step=200n", "",
             "* KLU solved the 8 x 8 array's 22 000 equations in two thirds of the time that the default",
             "* solver took, with the same waveforms", ".option klu", "",
             "* supplies and the VBN reference device", "vdd VDD 0 {vdd}", "vref VREF 0 {vref}",
             "ibias VDD VBN {ibias}", f"xbias VBN VBN 0 0 {NFET} {BIAS_DEVICE}", "",
             "* array on an ammeter of its own, rows and columns sharing the frame's row and bus sources",
             f"{AMMETER} VDD {ARRAY_SUPPLY} 0", f"xdut {ARRAY_SUPPLY} 0 VREF VBN"]
    lines += [f"+ {' '.join(rows[start:start + 2])}" for start in range(0, len(rows), 2)]
    lines += [f"+ {' '.join(columns[start:start + 2])}" for start in range(0, len(columns), 2)]
    lines += [f"+ {array.cell}", "", "* precharge of the memory lines (HOLD_B) and the PRDY lines (PCH_B)"]
    for column in range(array.columns):
        for line, gate in [*((f"RBL{bit}_{column}", "HOLD_B") for bit in range(4)), (f"PRDY_{column}", "PCH_B")]:
            lines.append(f"xpch_{line.lower()} {line} {gate} VDD VDD {PRECHARGE}")
    if array.load:
        lines += ["", "* rest of a 16-row column on every line, from the extracted pwm_array16",
                  f".include {array.cell.replace('pwm_', '')}_column_load.spice", "xload VDD 0"]
        lines += [f"+ {' '.join(columns[start:start + 2])}" for start in range(0, len(columns), 2)]
        lines.append(f"+ {array.load}")
    lines += ["", ".control", "set num_threads=1", "set stop = $&stop", "set max_step = $&max_step",
              "tran 10n $stop 0 $max_step", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"wrdata {table} {' '.join(vectors)}" for table, vectors in saved(array).items()]
    return "\n".join([*lines, "rusage all", ".endc", ".end"]) + "\n"


# Tables

def first_fall(times, volts, level, node, path):
    """Frame time of a node's first fall through level after frame t = 0, or None."""
    start = np.searchsorted(times, sim_time(0.0))
    below = np.nonzero(volts[start:] < level)[0]
    if not len(below):
        return None
    index = start + below[0]
    if index == 0 or volts[index - 1] < level:
        raise RhipsError(f"table {path}: {node} is already below {level:g} V at frame t = 0")
    t0, t1, v0, v1 = times[index - 1], times[index], volts[index - 1], volts[index]
    return t0 + (v0 - level) / (v0 - v1) * (t1 - t0) - sim_time(0.0)


def falls(path, schedule, nodes, level):
    """First fall of each named probe through level, from a table that must cover the frame."""
    times, columns = frame.read_table(path)
    end = sim_time(schedule.end)
    if times[0] > sim_time(0.0) or times[-1] < end:
        raise RhipsError(f"table {path} covers {times[0]:.6g} to {times[-1]:.6g} s, not the frame up to {end:.6g} s")
    found = {}
    for place, node in nodes.items():
        if node not in columns:
            raise RhipsError(f"table {path} has no column v({node})")
        found[place] = first_fall(times, columns[node], level, node, path)
    return found


def decode(path, schedule, array=ARRAY8):
    """Every pixel of the array from its line table, refusing a missing, cut or garbled table."""
    reads = frame.decode_table(path, schedule, array.columns)
    if len(reads) != array.rows * array.columns:
        raise RhipsError(f"table {path} decoded into {len(reads)} pixels, not {array.rows * array.columns}")
    return reads


def false_fires(reads, array=ARRAY8):
    """Dark pixels that report a fire, which is a 1 in any of their R0 reads.

    The nibble is not used, because a pixel that never fires keeps WWL high and its memory
    follows the bus, which holds 1000 after step 47.
    """
    return [read for read in reads if (read.row, read.column) not in array.corners and read.cycle is not None]


def worst_corner(results):
    """The corner whose decoded step lies farthest from its target, either way."""
    place, _ = worst.greatest({(result.row, result.column): abs(result.error) for result in results},
                              "corner errors")
    return next(result for result in results if (result.row, result.column) == place)


def measure(run_folder, schedule, array=ARRAY8):
    """Decode every pixel of a finished run and time the corners' crossings and every WWL fall."""
    run_folder = Path(run_folder)
    reads = decode(run_folder / "lines.txt", schedule, array)
    fall = falls(run_folder / "wwl.txt", schedule, {place: wwl_node(*place) for place in places(array)}, VDD / 2)
    cross = falls(run_folder / "pd.txt", schedule, {place: pd_node(*place) for place in array.corners}, VREF)
    by_place = {(read.row, read.column): read for read in reads}
    results = [Result(row, column, step, cross[(row, column)], fall[(row, column)], by_place[(row, column)])
               for (row, column), step in array.corners.items()]
    return results, reads, fall


def pd_dips(path, results, before=DIP_BEFORE, after=DIP_AFTER, array=ARRAY8):
    """How far each dark neighbour's PD falls while its corner pixel crosses and fires.

    Returns {(neighbour, corner): volts}, the largest fall of the neighbour's PD below the reference
    pixel's, from before the corner's crossing until after its WWL has fallen.
    """
    times, columns = frame.read_table(path)
    reference = pd_node(*array.reference)
    if reference not in columns:
        raise RhipsError(f"table {path} has no column v({reference})")
    found = {}
    for result in results:
        if result.crossing is None:
            raise RhipsError(f"pixel {result.row},{result.column} never crossed VREF, so no dip is defined")
        start = sim_time(result.crossing) - before
        stop = sim_time(result.fall if result.fall is not None else result.crossing) + after
        if times[0] > start or times[-1] < stop:
            raise RhipsError(f"table {path} does not cover {start:.6g} to {stop:.6g} s")
        for place in neighbours(result.row, result.column, array):
            node = pd_node(*place)
            if node not in columns:
                raise RhipsError(f"table {path} has no column v({node})")
            volts = columns[node] - columns[reference]
            inside = (times >= start) & (times <= stop)
            level = float(np.interp(start, times, volts))
            found[(place, (result.row, result.column))] = level - float(min(volts[inside].min(), level))
    if not found:
        raise RhipsError("no dark pixel lies beside a corner pixel")
    return found


def fall_steps(result):
    """Steps whose word the WWL fall may have stored, the code model applied to the simulated fall."""
    return pattern.candidate_steps(result.fall, STEPS)


def off_the_fall(results):
    """Corner pixels whose decoded step is none of the steps that their WWL fall may store."""
    return [result for result in results if result.read.step not in fall_steps(result)]


def usage(log):
    """ngspice's own counts and times of the frame's transient."""
    text = Path(log).read_text(errors="replace")
    found = {}
    for name, label in USAGE.items():
        match = re.search(rf"^{label}\s*=\s*([\d.]+)", text, re.MULTILINE)
        if match:
            found[name] = float(match.group(1))
    return found


def quiet_window(corners):
    """Frame times (start, stop) of a stretch with every pixel dark and no line moving, before the first fire."""
    stop = min(corner.target.time for corner in corners) - FIRE_BEFORE - QUIET_GAP
    return stop - QUIET_LENGTH, stop


def supply_current(path, window):
    """The array's average supply current over a window of frame time, and its largest over the frame.

    Returns (amperes, amperes, frame time of the largest).
    """
    times, columns = frame.read_table(path)
    if CURRENT_NODE not in columns:
        raise RhipsError(f"table {path} has no column v({CURRENT_NODE})")
    start, stop = (sim_time(moment) for moment in window)
    inside = (times >= start) & (times <= stop)
    if times[0] > start or times[-1] < stop or inside.sum() < 2:
        raise RhipsError(f"table {path} does not cover the window {start:.6g} to {stop:.6g} s")
    values, moments = columns[CURRENT_NODE][inside], times[inside]
    average = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(moments)) / (moments[-1] - moments[0]))
    framed = times >= sim_time(0.0)
    index = int(np.argmax(columns[CURRENT_NODE][framed]))
    return average, float(columns[CURRENT_NODE][framed][index]), float(times[framed][index]) - sim_time(0.0)


# Report

def microseconds(value):
    return "never" if value is None else f"{value * 1e6:.3f} us"


def spacing(step):
    return f"every {step * 1e9:g} ns" if step else "none"


def describe(result):
    read = "dark" if result.read.dark else f"cycle {result.read.cycle}"
    return (f"pixel {result.row},{result.column}: target step {result.target}, PD crossed VREF at "
            f"{microseconds(result.crossing)}, WWL fell at {microseconds(result.fall)}, read {read} nibble "
            f"{result.read.nibble:04b}, decoded step {result.read.step} in cycle {cycle(result.read.step)}, "
            f"error {result.error:+d}")


def outside_grid(result, corner, window):
    """A note for a WWL fall that lies outside its fire's breakpoints, or None."""
    start, stop = fire_window(corner, *window)
    if result.fall is not None and start <= sim_time(result.fall) <= stop:
        return None
    return (f"note: pixel {result.row},{result.column}: WWL fell at {microseconds(result.fall)}, outside its "
            f"breakpoints from {(start - sim_time(0.0)) * 1e6:.3f} to {(stop - sim_time(0.0)) * 1e6:.3f} us, so "
            f"only the largest step resolved it")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.array")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step of the frame, in s")
    parser.add_argument("--fire-grid", type=float, default=FIRE_GRID,
                        help="breakpoint spacing across each fire, in s, or 0 for none")
    parser.add_argument("--read-grid", type=float, default=READ_GRID,
                        help="breakpoint spacing across each read, in s, or 0 for none")
    parser.add_argument("--fire-before", type=float, default=FIRE_BEFORE,
                        help="start of each fire's breakpoints before its ideal crossing, in s")
    parser.add_argument("--fire-after", type=float, default=FIRE_AFTER,
                        help="end of each fire's breakpoints after its ideal crossing, in s")
    parser.add_argument("--option", action="append", default=[], metavar="NAME=VALUE",
                        help="an ngspice option of the frame's run, for runs by hand, such as reltol=1e-4")
    parser.add_argument("--size", type=int, choices=sorted(ARRAYS), default=ARRAY8.size,
                        help="the array to run, one of the tiler's (default 8; 16 runs outside CI)")
    parser.add_argument("--deck", action="store_true", help="print the array's bench deck and stop")
    parser.add_argument("--nodes", type=Path, default=None, metavar="LOG",
                        help="take the corners' photodiode grid from the node deck's log of an earlier run of the "
                             "same array at the same corner, in place of running it")
    arguments = parser.parse_args(argv)
    array = ARRAYS[arguments.size]
    if arguments.deck:
        print(deck_text(array), end="")
        return 0
    window = (arguments.fire_before, arguments.fire_after)
    started = time.monotonic()
    try:
        options = {}
        for option in arguments.option:
            name, _, value = option.partition("=")
            if not name or not value:
                raise RhipsError(f"--option '{option}' is not NAME=VALUE")
            options[name] = value
        netlist, header, folder, vdd = environment()
        netlist_text = pattern.check_netlist(netlist, array.cell)
        opening = ["* array bench", f".include {header}", f".include {netlist}"]

        # Measure each corner's photodiode node inside the array, or take it from an earlier run, and set its light
        log = arguments.nodes
        if log is None:
            spice.run(node_text(opening, netlist_text, vdd, array=array), NODE_DECK, folder, expect=["grid_points"])
            log = Path(folder) / NODE_DECK / "run.log"
        else:
            print(f"photodiode grid taken from {log}", flush=True)
        corners = make_corners(read_nodes(log, vdd, array=array), array)
        node_seconds = time.monotonic() - started
        for corner in corners:
            print(f"pixel {corner.row},{corner.column}: charge {corner.charge * 1e15:.2f} fC from VDD to VREF, "
                  f"dark current {corner.dark_current * 1e15:.1f} fA at mid-swing, target step "
                  f"{corner.target.step}, light {corner.target.photocurrent * 1e9:.4f} nA", flush=True)
        print(f"photodiode nodes in {node_seconds:.1f} s; frame of {STEPS} steps on {array.rows} rows, largest step "
              f"{arguments.max_step * 1e9:g} ns, breakpoints {spacing(arguments.fire_grid)} from "
              f"{arguments.fire_before * 1e9:g} ns before to {arguments.fire_after * 1e9:g} ns after each ideal "
              f"crossing and {spacing(arguments.read_grid)} across each read", flush=True)

        # Run the frame and judge every pixel
        schedule, run_folder = run(opening, netlist_text, corners, vdd, folder, arguments.max_step,
                                   (arguments.fire_grid, arguments.read_grid), window, options or None, array)
        simulated = time.monotonic() - started - node_seconds
        results, reads, fall = measure(run_folder, schedule, array)
        fired = false_fires(reads, array)
        fell = sorted(place for place, moment in fall.items() if place not in array.corners and moment is not None)
        chosen = worst_corner(results)
        dips = pd_dips(run_folder / "pd.txt", results, array=array)
        (dipped, beside), dip = worst.greatest(dips, "PD dips")
        apart = off_the_fall(results)
        quiet = quiet_window(corners)
        current, peak, peak_time = supply_current(run_folder / "supply.txt", quiet)
        counts = usage(run_folder / "run.log")
    except (RhipsError, OSError) as error:
        print(f"array: error: {error}", file=sys.stderr)
        return 1

    for result, corner in zip(results, corners):
        print(describe(result))
        note = outside_grid(result, corner, window) if arguments.fire_grid else None
        if note:
            print(note)
    for read in fired:
        print(f"dark pixel {read.row},{read.column} reports a fire: read cycle {read.cycle} nibble {read.nibble:04b}")
    unlit = [read for read in reads if (read.row, read.column) not in array.corners]
    bus = nibble(STEPS - 1)
    print(f"dark pixels that read back the bus nibble {bus:04b} of step {STEPS - 1}: "
          f"{sum(read.nibble == bus for read in unlit)} of {len(unlit)}")
    print(f"dark pixels whose WWL fell: {len(fell)}"
          + (f" ({', '.join(f'{row},{column}' for row, column in fell)})" if fell else ""))
    print("frame transient: " + (", ".join(f"{name} {value:g}" for name, value in counts.items())
                                 or "no counts in the log"))
    for result in results:
        steps = " or ".join(map(str, fall_steps(result))) or "none"
        print(f"pixel {result.row},{result.column}: WWL fell at {microseconds(result.fall)}, which stores the word of "
              f"step {steps}; decoded {result.read.step}")
    print(f"largest PD dip of a dark pixel against pixel {array.reference[0]},{array.reference[1]}: {dip * 1e3:.3f} mV "
          f"at pixel "
          f"{dipped[0]},{dipped[1]} as pixel {beside[0]},{beside[1]} crossed and fired, against {VDD - VREF:g} V "
          f"that would fire it")
    cells = (array.rows + 2) * (array.columns + 2)
    print(f"array supply current: {current * 1e6:.3f} uA on average from {quiet[0] * 1e6:.2f} to "
          f"{quiet[1] * 1e6:.2f} us with every pixel dark ({current / cells * 1e9:.1f} nA in each of the {cells} "
          f"cells, dummies included), largest {peak * 1e6:.3f} uA at {peak_time * 1e6:.3f} us; the supply droop "
          f"is not simulated here, because this netlist gives the wiring no resistance (python3 -m "
          f"rhips.measure.droop)")
    print(f"worst at pixel {chosen.row},{chosen.column}")
    print(f"error_lsb = {abs(chosen.error)}")
    print(f"false_fires = {len(fired)}")
    print(f"pd_dip_mv = {dip * 1e3:.4f}")
    print(f"decoded_off_fall = {len(apart)}")
    print(f"supply_quiet_ua = {current * 1e6:.4f}")
    print(f"supply_peak_ua = {peak * 1e6:.4f}")
    print(f"sim_s = {simulated:.1f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
