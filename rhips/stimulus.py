"""Counter and read stimulus."""

import math
from dataclasses import dataclass

from rhips.devices import VDD
from rhips.errors import RhipsError
from rhips.files import write_atomic
from rhips.gray import CYCLE_STEPS, FRAME_STEPS, gray, whole

STEP = 1e-6
EDGE = 20e-9
RESET_LOW = 2e-6
RESET_EDGE = 200e-9
READ_PULSE = 200e-9
PRECHARGE = 300e-9

# A held read-line precharge turns back on only this long after RMRE is fully low,
# so that it never meets a line that a stored 1 is still pulling down
RELEASE_GUARD = 30e-9

# The simulation starts inside the reset, so frame t = 0 (RST_B starts to rise) sits here
FRAME_OFFSET = RESET_LOW


def sim_time(frame_time):
    return FRAME_OFFSET + frame_time


def sense_time(read_time):
    """Frame time at which a read line is judged, the end of its enable pulse."""
    return read_time + READ_PULSE


def source(name, node, points):
    """One PWL voltage source to ground, wrapped onto continuation lines."""
    if len(points) == 1:
        return f"{name} {node} 0 dc {points[0][1]:.6g}"
    pairs = [f"{time:.10g} {value:.6g}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def edges(start_level, toggles, high, edge):
    """PWL points for a logic waveform that toggles at the given simulation times."""
    level = start_level
    points = [(0.0, high * level)]
    for time in toggles:
        if time < points[-1][0]:
            raise RhipsError(f"stimulus edges overlap at {time:.4g} s")
        if time > points[-1][0]:
            points.append((time, high * level))
        level = 1 - level
        points.append((time + edge, high * level))
    return points


def bus_sources(steps, high=VDD):
    """D0 to D3, the low nibble of the Gray count, changing at each whole microsecond."""
    lines = []
    for bit in range(4):
        toggles = [sim_time(step * STEP) for step in range(1, steps)
                   if (gray(step) ^ gray(step - 1)) >> bit & 1]
        lines.append(source(f"vd{bit}", f"D{bit}", edges(gray(0) >> bit & 1, toggles, high, EDGE)))
    return lines


def reset_sources(high=VDD):
    """RST_B low until frame t = 0 then rising over 200 ns, and RST as its complement."""
    release = [sim_time(0.0)]
    return [source("vrst_b", "RST_B", edges(0, release, high, RESET_EDGE)),
            source("vrst", "RST", edges(1, release, high, RESET_EDGE))]


def cclk_source(steps, high=VDD):
    """CCLK high for the last step of every cycle, falling at the cycle boundary."""
    toggles = []
    for last in range(CYCLE_STEPS - 1, steps, CYCLE_STEPS):
        toggles += [sim_time(last * STEP), sim_time((last + 1) * STEP)]
    return source("vcclk", "CCLK", edges(0, toggles, high, EDGE))


def enable_source(name, node, read_times, high=VDD):
    """Read enable pulses of 200 ns starting at each read time."""
    toggles = []
    for time in sorted(read_times):
        toggles += [sim_time(time), sim_time(time + READ_PULSE)]
    return source(name, node, edges(0, toggles, high, EDGE))


def precharge_source(name, node, read_times, high=VDD):
    """Active-low precharge gate, low for the 300 ns before each read time."""
    toggles = []
    for time in sorted(read_times):
        toggles += [sim_time(time - PRECHARGE), sim_time(time) - EDGE]
    return source(name, node, edges(1, toggles, high, EDGE))


def held_precharge_source(name, node, read_times, high=VDD):
    """Active-low precharge gate that holds the memory read lines at VDD.

    It is on from the start of the simulation, which lies inside the reset, and is
    released only from each read's start until RELEASE_GUARD after its enable falls.
    """
    toggles = []
    for time in sorted(read_times):
        toggles += [sim_time(time) - EDGE, sim_time(time + READ_PULSE + EDGE + RELEASE_GUARD)]
    return source(name, node, edges(0, toggles, high, EDGE))


# Frame

MIN_ROWS = 2
MAX_ROWS = 16
SCAN_DELAY = 100e-9
SCAN_WINDOW = (CYCLE_STEPS - 1) * STEP
PRDY_PRECHARGE = "PCH_B"
MEMORY_PRECHARGE = "HOLD_B"


@dataclass(frozen=True)
class Scan:
    """One R0 scan, with the RRRE start of each row. A first 1 at this scan records cycle."""
    cycle: int
    reads: tuple


@dataclass(frozen=True)
class Schedule:
    """Read times of one frame, in frame time."""
    rows: int
    steps: int
    scans: tuple
    readouts: tuple
    end: float

    def scan_reads(self, row):
        return [scan.reads[row] for scan in self.scans]

    def prdy_reads(self):
        return [read for scan in self.scans for read in scan.reads]


def frame_schedule(rows, steps=FRAME_STEPS):
    rows = whole(rows, "array height", MIN_ROWS, MAX_ROWS)
    steps = whole(steps, "frame length in steps", 1, FRAME_STEPS)
    spacing = SCAN_WINDOW / rows

    # Scan each whole cycle during the next, and the last one right after the frame's last step.
    # R0 closes whole cycles only, so a fire after the last whole cycle is read out as dark.
    whole_cycles = steps // CYCLE_STEPS
    scans = []
    for recorded in range(whole_cycles):
        boundary = (recorded + 1) * CYCLE_STEPS if recorded < whole_cycles - 1 else steps
        start = boundary * STEP + SCAN_DELAY
        scans.append(Scan(recorded, tuple(start + row * spacing for row in range(rows))))

    # Read the memory from the first whole microsecond after the last RRRE is low
    last_low = scans[-1].reads[-1] + READ_PULSE + EDGE if scans else steps * STEP
    readout_start = math.ceil(last_low / STEP - 1e-6) * STEP
    readouts = tuple(readout_start + row * STEP + PRECHARGE for row in range(rows))
    return Schedule(rows, steps, tuple(scans), readouts, readout_start + rows * STEP)


def frame_sources(schedule, high=VDD):
    lines = ["* reset", *reset_sources(high),
             "", "* counter", *bus_sources(schedule.steps, high), cclk_source(schedule.steps, high),
             "", "* cycle register scans"]
    for row in range(schedule.rows):
        lines.append(enable_source(f"vrrre_{row}", f"RRRE_{row}", schedule.scan_reads(row), high))
    lines.append(precharge_source("vpch", PRDY_PRECHARGE, schedule.prdy_reads(), high))

    lines += ["", "* memory readout"]
    for row, read in enumerate(schedule.readouts):
        lines.append(enable_source(f"vrmre_{row}", f"RMRE_{row}", [read], high))
    lines.append(held_precharge_source("vhold", MEMORY_PRECHARGE, schedule.readouts, high))
    return lines


def frame_text(schedule):
    lines = [f"* frame stimulus for {schedule.rows} rows and {schedule.steps} steps",
             f"* frame t = 0 is at {sim_time(0.0) * 1e6:g} us of simulation time, "
             f"and the readout ends at {sim_time(schedule.end):.10g} s",
             "", *frame_sources(schedule)]
    return "\n".join(lines) + "\n"


def write_frame(path, rows, steps=FRAME_STEPS):
    """Write the frame's PWL sources as an include file and return its schedule."""
    schedule = frame_schedule(rows, steps)
    write_atomic(path, frame_text(schedule))
    return schedule
