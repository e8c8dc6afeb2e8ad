"""Frame readout decoder."""

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rhips.devices import VDD
from rhips.errors import RhipsError
from rhips.gray import decode, whole
from rhips.stimulus import sense_time, sim_time

BITS = 4
MAX_COLUMNS = 16
HEADER_NAME = re.compile(r"^v\(([\w.]+)\)$", re.IGNORECASE)


@dataclass(frozen=True)
class Pixel:
    row: int
    column: int
    cycle: int | None
    nibble: int
    step: int
    dark: bool


def prdy_node(column):
    return f"PRDY_{column}"


def memory_node(bit, column):
    return f"RBL{bit}_{column}"


def line_nodes(columns):
    nodes = []
    for column in range(columns):
        nodes += [prdy_node(column)] + [memory_node(bit, column) for bit in range(BITS)]
    return nodes


def reads_one(volts):
    return volts < VDD / 2


def sense_times(schedule, node):
    """Simulation times at which a column line is judged, in the order that the decoder expects."""
    reads = schedule.prdy_reads() if node.startswith("PRDY") else schedule.readouts
    return [sim_time(sense_time(read)) for read in reads]


# Voltages at the sense times

def voltages(senses, node, count):
    if node not in senses:
        raise RhipsError(f"no sense voltages for {node}")
    values = list(senses[node])
    if len(values) != count:
        raise RhipsError(f"{node} has {len(values)} sense voltages, expected {count}")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise RhipsError(f"{node} sense {index} is {value!r}, not a finite voltage")
    return [float(value) for value in values]


def decode_frame(schedule, columns, senses):
    """Decode every pixel from senses, a dict of line node to its voltages at the schedule's sense times.

    PRDY_c holds one voltage per R0 read in time order (scan by scan, row 0 first), and RBL0_c to
    RBL3_c one per readout row.
    """
    columns = whole(columns, "array width", 1, MAX_COLUMNS)
    rows = schedule.rows
    pixels = []
    for column in range(columns):
        cycle_reads = voltages(senses, prdy_node(column), rows * len(schedule.scans))
        memory = [voltages(senses, memory_node(bit, column), rows) for bit in range(BITS)]
        for row in range(rows):
            recorded = next((scan.cycle for index, scan in enumerate(schedule.scans)
                             if reads_one(cycle_reads[index * rows + row])), None)
            low = sum(reads_one(memory[bit][row]) << bit for bit in range(BITS))
            code = decode(low, recorded)
            pixels.append(Pixel(row, column, recorded, low, code.step, code.dark))
    return pixels


# ngspice table

def wrdata_lines(path, columns):
    """Control lines that make a bench write the table that read_table reads."""
    vectors = " ".join(f"v({node})" for node in line_nodes(columns))
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {path} {vectors}"]


def read_table(path):
    """Time and node columns of an ngspice wrdata file written with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"table {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RhipsError(f"table {path} is empty")

    # Name the columns
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise RhipsError(f"{path}:1: expected a header that starts with time")
    names = []
    for name in header[1:]:
        match = HEADER_NAME.match(name)
        if not match:
            raise RhipsError(f"{path}:1: column {name} is not a node voltage v(NODE)")
        names.append(match.group(1).upper())

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise RhipsError(f"{path}:{number}: {len(words)} values, expected {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RhipsError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RhipsError(f"{path}:{number}: a value is not finite")
        if rows and values[0] < rows[-1][0]:
            raise RhipsError(f"{path}:{number}: time runs backwards")
        rows.append(values)
    if len(rows) < 2:
        raise RhipsError(f"table {path} has fewer than two time points")

    table = np.array(rows)
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def table_senses(path, schedule, columns):
    """Voltages of every column line at its sense times, interpolated from a wrdata table."""
    times, nodes = read_table(path)
    senses = {}
    for node in line_nodes(whole(columns, "array width", 1, MAX_COLUMNS)):
        if node not in nodes:
            raise RhipsError(f"table {path} has no column v({node})")
        at = sense_times(schedule, node)
        if at and (at[0] < times[0] or at[-1] > times[-1]):
            raise RhipsError(f"table {path} covers {times[0]:.6g} to {times[-1]:.6g} s, "
                             f"but {node} is judged from {at[0]:.6g} to {at[-1]:.6g} s")
        senses[node] = list(np.interp(at, times, nodes[node]))
    return senses


def decode_table(path, schedule, columns):
    return decode_frame(schedule, columns, table_senses(path, schedule, columns))
