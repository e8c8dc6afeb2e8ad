"""Read-line capacitance of an extracted array."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rhips.errors import RhipsError

READ_LINES = ("RBL0", "RBL1", "RBL2", "RBL3", "PRDY")
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class LineLoad:
    name: str
    total_f: float
    supplies_f: float
    neighbours_f: float
    rows: int

    @property
    def per_row_f(self):
        return self.total_f / self.rows


def cards(text):
    """SPICE cards with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def value(word, card):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", word.lower())
    if not match:
        raise RhipsError(f"garbled capacitor value '{word}' in '{card}'")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2)]
    return float(match.group(1)) * scale


def read(path):
    """Array ports and capacitors of an extracted netlist: (ports, [(a, b, farads)])."""
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"extracted netlist {path} is missing (run signoff extract first)")
    ports, capacitors = None, []
    for card in cards(path.read_text(errors="replace")):
        words = card.split()
        if words[0].lower() == ".subckt":
            if len(words) < 3:
                raise RhipsError(f"{path}: garbled .subckt line '{card}'")
            ports = words[2:]
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise RhipsError(f"{path}: garbled capacitor '{card}'")
            capacitors.append((words[1], words[2], value(words[3], card)))
    if ports is None:
        raise RhipsError(f"{path} holds no .subckt line")
    if not capacitors:
        raise RhipsError(f"{path} holds no capacitor, so it is no extraction with wiring capacitance")
    return ports, capacitors


def array_size(ports, path=""):
    rows = len([port for port in ports if re.fullmatch(r"RST_B_\d+", port)])
    cols = len([port for port in ports if re.fullmatch(r"PRDY_\d+", port)])
    if not rows or not cols:
        raise RhipsError(f"{path}: the ports name no array rows or columns")
    return rows, cols


def loads(path, column=None):
    """Wiring capacitance of each read line of one column, and the column that was taken."""
    ports, capacitors = read(path)
    rows, cols = array_size(ports, path)
    column = cols // 2 if column is None else column
    if not 0 <= column < cols:
        raise RhipsError(f"{path}: column {column} is outside the array's {cols} columns")
    names = [f"{line}_{column}" for line in READ_LINES]
    missing = [name for name in names if name not in ports]
    if missing:
        raise RhipsError(f"{path}: the ports lack {', '.join(missing)}")

    found = []
    for name in names:
        total = supplies = neighbours = 0.0
        for a, b, farads in capacitors:
            if name not in (a, b) or a == b:
                continue
            other = b if a == name else a
            total += farads
            if other in SUPPLIES or other == "0":
                supplies += farads
            elif other in names:
                neighbours += farads
        if total <= 0:
            raise RhipsError(f"{path}: {name} has no capacitance")
        found.append(LineLoad(name, total, supplies, neighbours, rows))
    return rows, cols, column, found


def report(path, column=None):
    rows, cols, column, found = loads(path, column)
    lines = [f"{path}: {rows} x {cols} array, read lines of column {column}",
             "| Line | Total (fF) | Per row (fF) | To VDD and VSS (fF) | To the column's other read lines (fF) |",
             "|---|---|---|---|---|"]
    for load in found:
        lines.append(f"| {load.name} | {1e15 * load.total_f:.2f} | {1e15 * load.per_row_f:.3f} | "
                     f"{1e15 * load.supplies_f:.2f} | {1e15 * load.neighbours_f:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.lines",
                                     description="wiring capacitance of the read lines of an extracted array")
    parser.add_argument("netlists", nargs="+", help="flat extracted netlists (signoff extract writes them)")
    parser.add_argument("--column", type=int, default=None, help="column to measure (default: the middle one)")
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.netlists:
            print(report(path, arguments.column))
    except RhipsError as error:
        print(f"lines: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
