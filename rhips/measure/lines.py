"""Read-line capacitance of an extracted array."""

import argparse
import hashlib
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rhips.array.netlist import COLUMN_PORTS
from rhips.errors import RhipsError
from rhips.files import output_file, write_atomic

READ_LINES = ("RBL0", "RBL1", "RBL2", "RBL3", "PRDY")
SUPPLIES = ("VDD", "VSS")
REPO = Path(__file__).resolve().parents[2]
READ_LINE = re.compile(r"(?:RBL[0-3]|PRDY)_\d+")

# Couplings smaller than this are left out of the printed list of neighbours
LISTED_F = 0.01e-15


@dataclass(frozen=True)
class LineLoad:
    name: str
    total_f: float
    supplies_f: float
    neighbours_f: float
    rows: int
    coupled: dict = field(default_factory=dict)

    @property
    def per_row_f(self):
        return self.total_f / self.rows

    @property
    def coupled_share(self):
        """Part of the line's capacitance that goes to read lines of any column."""
        return sum(self.coupled.values()) / self.total_f

    def largest_couplings(self, floor=LISTED_F):
        return sorted(((farads, name) for name, farads in self.coupled.items() if farads >= floor),
                      key=lambda item: (-item[0], item[1]))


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
        coupled = {}
        for a, b, farads in capacitors:
            if name not in (a, b) or a == b:
                continue
            other = b if a == name else a
            total += farads
            if other in SUPPLIES or other == "0":
                supplies += farads
            elif other in names:
                neighbours += farads
            if READ_LINE.fullmatch(other):
                coupled[other] = coupled.get(other, 0.0) + farads
        if total <= 0:
            raise RhipsError(f"{path}: {name} has no capacitance")
        found.append(LineLoad(name, total, supplies, neighbours, rows, coupled))
    return rows, cols, column, found


def report(path, column=None):
    rows, cols, column, found = loads(path, column)
    lines = [f"{path}: {rows} x {cols} array, read lines of column {column}",
             "| Line | Total (fF) | Per row (fF) | To VDD and VSS (fF) | To the column's other read lines (fF) "
             "| To read lines of any column (%) | Read lines coupled (fF) |",
             "|---|---|---|---|---|---|---|"]
    for load in found:
        listed = ", ".join(f"{name} {1e15 * farads:.2f}" for farads, name in load.largest_couplings()) or "none"
        lines.append(f"| {load.name} | {1e15 * load.total_f:.2f} | {1e15 * load.per_row_f:.3f} | "
                     f"{1e15 * load.supplies_f:.2f} | {1e15 * load.neighbours_f:.2f} | "
                     f"{100 * load.coupled_share:.1f} | {listed} |")
    return "\n".join(lines)


# Column load of a tile bench

# The tile's own extraction holds its rows and the two dummy rows, and the extracted array's
# column holds its rows and two dummy rows, so the rest of the column is the array's column
# scaled by the cell heights that the tile lacks
TILE_ROWS = 4
TILE_COLUMNS = 4


@dataclass(frozen=True)
class ColumnLoad:
    """Capacitance of one column's lines in farads, already scaled to the rest of the column.

    supplies maps (line, supply), pairs (line, other line of the column), boundary (line of
    this column, line of the next column) and other maps a loaded line to what it sees of
    every remaining net, which holds still during a read. devices maps a loaded line to the
    device cards on it in the rows outside the tile, as (model, parameters) pairs.
    """
    source: Path
    array_rows: int
    column: int
    tile_rows: int
    scale: float
    supplies: dict
    pairs: dict
    boundary: dict
    other: dict
    devices: dict = field(default_factory=dict)


def line_devices(path, column, rows, lines=READ_LINES):
    """Kit devices with a drain or source on a read line of a column, in the given pixel rows.

    Returns {line: [(model, parameters)]}, the devices of the extracted netlist whose instance
    nets name a pixel of those rows.
    """
    found = {line: [] for line in lines}
    nets = {f"{line}_{column}": line for line in lines}
    inner = re.compile(rf"xpixel_(\d+)_{column}_")
    for card in cards(Path(path).read_text(errors="replace")):
        words = card.split()
        if words[0][0] not in "Xx" or len(words) < 6 or "=" in words[5]:
            continue
        drain, gate, source, bulk, model = words[1:6]
        line = nets.get(drain) or nets.get(source)
        if not line or gate in nets:
            continue
        row = next((int(match.group(1)) for match in map(inner.match, (drain, source)) if match), None)
        if row is None:
            raise RhipsError(f"{path}: a device on {line}_{column} names no pixel of the column: '{card}'")
        if row in rows:
            found[line].append((model, " ".join(words[6:])))
    return found


def column_load(path, tile_rows=TILE_ROWS, column=None):
    """The rest of an extracted array's column for a tile of tile_rows rows."""
    ports, capacitors = read(path)
    rows, cols = array_size(ports, path)
    column = cols // 2 if column is None else column
    if not 0 <= column < cols - 1:
        raise RhipsError(f"{path}: column {column} has no next column among the array's {cols}")
    if not 1 <= tile_rows < rows:
        raise RhipsError(f"{path}: a tile of {tile_rows} rows is not part of the array's {rows} rows")
    own = {f"{line}_{column}": line for line in COLUMN_PORTS}
    after = {f"{line}_{column + 1}": line for line in COLUMN_PORTS}
    missing = [name for name in [*own, *after] if name not in ports]
    if missing:
        raise RhipsError(f"{path}: the ports lack {', '.join(missing)}")
    others = {name for name in ports if re.fullmatch(rf"({'|'.join(COLUMN_PORTS)})_\d+", name)}
    scale = (rows - tile_rows) / (rows + 2)

    # Sort every capacitor on a loaded line of the column
    supplies, pairs, boundary, other = {}, {}, {}, {}
    loaded = {f"{line}_{column}" for line in READ_LINES}
    for a, b, farads in capacitors:
        if a == b:
            continue
        for name, far in ((a, b), (b, a)):
            if name in own and own[name] in READ_LINES:
                line = own[name]
                if far in SUPPLIES or far == "0":
                    key = (line, "VDD" if far == "VDD" else "VSS")
                    supplies[key] = supplies.get(key, 0.0) + farads
                elif far in own:
                    if far in loaded and far < name:
                        continue
                    key = (line, own[far])
                    pairs[key] = pairs.get(key, 0.0) + farads
                elif far in after:
                    key = (line, after[far])
                    boundary[key] = boundary.get(key, 0.0) + farads
                elif far in others:
                    continue
                else:
                    other[line] = other.get(line, 0.0) + farads
            elif name in own and far in after and after[far] in READ_LINES:
                key = (own[name], after[far])
                boundary[key] = boundary.get(key, 0.0) + farads
    for line in READ_LINES:
        if not sum(value for (name, _), value in supplies.items() if name == line):
            raise RhipsError(f"{path}: {line}_{column} has no capacitance to the supplies")

    # Take the select devices of the rows that the tile lacks
    devices = line_devices(path, column, range(tile_rows, rows))
    for line, found in devices.items():
        if len(found) != rows - tile_rows:
            raise RhipsError(f"{path}: {line}_{column} holds {len(found)} devices in rows {tile_rows} to "
                             f"{rows - 1}, not one a row")

    def scaled(values):
        return {key: value * scale for key, value in sorted(values.items())}

    return ColumnLoad(Path(path), rows, column, tile_rows, scale, scaled(supplies), scaled(pairs),
                      scaled(boundary), scaled(other), devices)


def farads_text(farads):
    return f"{farads * 1e15:.4f}f"


def subckt_name(tile_rows, tile_columns):
    return f"column_load_{tile_rows}x{tile_columns}"


def subckt_ports(tile_columns):
    return ["VDD", "VSS"] + [f"{line}_{column}" for column in range(tile_columns) for line in COLUMN_PORTS]


def provenance(path):
    """Where the netlist came from: its digest and the checkout that drew it."""
    digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                                text=True, timeout=30).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "rhips/cells", "sizing"], cwd=REPO,
                                 capture_output=True, text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        commit, changed = "", ""
    if not commit:
        return f"sha256 {digest}, checkout unknown"
    state = "with uncommitted changes in rhips/cells or sizing" if changed else "rhips/cells and sizing as committed"
    return f"sha256 {digest}, drawn on commit {commit}, {state}"


def column_load_text(load, tile_columns, command):
    name = subckt_name(load.tile_rows, tile_columns)
    lines = [f"* {name}, the rest of a {load.array_rows}-row column on each column of the "
             f"{load.tile_rows} x {tile_columns} tile",
             f"* written by {command}",
             f"* from column {load.column} of {load.source} ({provenance(load.source)})",
             f"* every value is the extracted column's capacitance times {load.array_rows - load.tile_rows} / "
             f"{load.array_rows + 2}, the cell heights that the tile lacks",
             "* the lines beyond the tile's outer columns are taken as held at VDD, and the select",
             "* devices of the missing rows are off, with their inner node taken to VSS",
             f".subckt {name} {' '.join(subckt_ports(tile_columns))}"]
    for column in range(tile_columns):
        lines.append(f"* column {column}")
        for (line, supply), farads in load.supplies.items():
            lines.append(f"c_{line}_{column}_{supply} {line}_{column} {supply} {farads_text(farads)}")
        for (line, far), farads in load.pairs.items():
            lines.append(f"c_{line}_{column}_{far}_{column} {line}_{column} {far}_{column} {farads_text(farads)}")
        for line, farads in load.other.items():
            lines.append(f"c_{line}_{column}_other {line}_{column} VSS {farads_text(farads)}")
        for line, found in load.devices.items():
            for index, (model, parameters) in enumerate(found):
                lines.append(f"x_{line}_{column}_{index} {line}_{column} VSS VSS VSS {model} {parameters}")

    # Join each column to the next, and the outer columns to lines held at VDD
    lines.append("* column boundaries")
    if not load.boundary:
        lines.append("* no extracted capacitance between the lines of adjacent columns")
    for left in range(-1, tile_columns):
        for (line, far), farads in load.boundary.items():
            near = f"{line}_{left}" if left >= 0 else "VDD"
            beyond = f"{far}_{left + 1}" if left + 1 < tile_columns else "VDD"
            card = f"c_{near if left >= 0 else line + '_edge'}_{beyond if left + 1 < tile_columns else far + '_edge'}"
            lines.append(f"{card} {near} {beyond} {farads_text(farads)}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def write_column_load(out, netlist, tile_rows=TILE_ROWS, tile_columns=TILE_COLUMNS, column=None, command=""):
    out = output_file(out, "--column-load")
    load = column_load(netlist, tile_rows, column)
    write_atomic(out, column_load_text(load, tile_columns, command))
    return load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.lines",
                                     description="wiring capacitance of the read lines of an extracted array")
    parser.add_argument("netlists", nargs="+", help="flat extracted netlists (signoff extract writes them)")
    parser.add_argument("--column", type=int, default=None, help="column to measure (default: the middle one)")
    parser.add_argument("--column-load", metavar="OUT", default=None,
                        help="write the rest of the netlist's column as a tile bench's include")
    parser.add_argument("--rows", type=int, default=TILE_ROWS, help="rows of the tile that the include loads")
    parser.add_argument("--columns", type=int, default=TILE_COLUMNS, help="columns of that tile")
    arguments = parser.parse_args(argv)
    try:
        if arguments.column_load:
            if len(arguments.netlists) != 1:
                raise RhipsError("--column-load takes exactly one extracted netlist")
            if not 1 <= arguments.columns <= 16:
                raise RhipsError(f"--columns {arguments.columns} is outside 1 to 16")
            command = shlex.join(["python3", "-m", "rhips.measure.lines", *(sys.argv[1:] if argv is None else argv)])
            load = write_column_load(arguments.column_load, arguments.netlists[0], arguments.rows,
                                     arguments.columns, arguments.column, command)
            print(f"wrote {arguments.column_load}: column {load.column} of {arguments.netlists[0]} times "
                  f"{load.scale:.4f}")
            return 0
        for path in arguments.netlists:
            print(report(path, arguments.column))
    except RhipsError as error:
        print(f"lines: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
