"""Static supply drop of an array on the wiring resistance of its extraction.

A transient of the whole array on a resistance extraction did not reach its first time point
(see README, Array), so this bench keeps only the extracted VDD and VSS wiring and solves it
with the comparators' currents in place of the devices. Every cell, dummy or pixel, draws its
first stage's tail current: it enters the VDD wiring at the source of the diode-connected load
device, which carries all of it while PD sits above VREF, and leaves the VSS wiring at the
sources of the two tail devices, half each. The array is fed at its only VDD and VSS labels, at
the top of the left strap.
"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from rhips import frame, spice, worst
from rhips.array import supply
from rhips.cells.comparator import fingers
from rhips.errors import RhipsError
from rhips.measure.array import ARRAYS, CURRENT_NODE
from rhips.sizing import load_sizing

DECK = "droop"

# Current of every cell, the tiler's figure, so that the drop compares with its table
CELL_CURRENT = supply.PIXEL_CURRENT

# The tiler's figure bounds the VDD wiring from above, because it leaves out the pixels' column
# lines and the second strap, so the extracted drop must lie below it, and above half of it: a
# hand figure off by a factor of 2 either way falls outside. VSS is not compared, because the
# light shield and the read-line shields tie metal 2, 4 and 5 over the whole array to it.
HAND_BAND = (0.5, 1.0)

DEVICE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([pn])fet_g5v0d10v5\s+(.*)$",
                    re.IGNORECASE)
RESISTOR = re.compile(r"^r\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)")
PIXEL_NET = re.compile(r"xpixel_(\d+)_(\d+)_xcomp_(mirror|tail)")
DROP = re.compile(r"^drop\s+(\S+)\s+(\d+)\s+(\d+)\s+(\S+)\s*$")
RAILS = ("VDD", "VSS")


def base(node):
    """An extracted node's net: Magic's resistance extraction splits a net into NET__suffix nodes."""
    return node.split("__")[0]


def size_of(fields):
    found = dict(SIZE.findall(fields))
    try:
        return round(float(found["w"]), 3), round(float(found["l"]), 3)
    except (KeyError, ValueError):
        raise RhipsError(f"device sizes '{fields.strip()}' give no w and l") from None


def wiring(text):
    """The resistors of the VDD and of the VSS wiring, as (rail, node, node, ohms)."""
    found = []
    for line in text.splitlines():
        match = RESISTOR.match(line.strip())
        if not match:
            continue
        first, second, value = match.groups()
        rail = base(first)
        if rail in RAILS and base(second) == rail:
            ohms = float(value)
            if not math.isfinite(ohms) or ohms <= 0:
                raise RhipsError(f"resistor '{line.strip()}' has no positive value")
            found.append((rail, first, second, ohms))
    return found


def finger(size):
    """(count, (w, l)) of the fingers that the comparator's generator draws for a device."""
    count, width = fingers(size)
    return count, (round(width, 3), round(size.l, 3))


def loads(text, sizing, rows, columns):
    """Where each cell's current enters and leaves the wiring, and each pixel's own nodes.

    Returns ([VDD nodes of the diode-connected loads' fingers], [VSS nodes of the tail's
    fingers], {(row, column): ([VDD nodes], [VSS nodes])}), refusing an extraction whose count of
    fingers is not that of (rows + 2) x (columns + 2) cells.
    """
    load_count, load = finger(sizing["load"])
    tail_count, tail = finger(sizing["tail"])
    sources, sinks, pixels = [], [], {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        drain, gate, source, _, kind, fields = match.groups()
        ends = [drain, source]
        rail = "VDD" if kind.lower() == "p" else "VSS"
        on_rail = [node for node in ends if base(node) == rail]
        if len(on_rail) != 1:
            continue
        other = ends[1 - ends.index(on_rail[0])]
        if kind.lower() == "p" and size_of(fields) == load and base(gate) == base(other):
            sources.append(on_rail[0])
            owner = PIXEL_NET.fullmatch(base(gate))
            if owner and owner.group(3) == "mirror":
                place = (int(owner.group(1)), int(owner.group(2)))
                pixels.setdefault(place, ([], []))[0].append(on_rail[0])
        elif kind.lower() == "n" and size_of(fields) == tail and base(gate) == "VBN":
            sinks.append(on_rail[0])
            owner = PIXEL_NET.fullmatch(base(other))
            if owner and owner.group(3) == "tail":
                place = (int(owner.group(1)), int(owner.group(2)))
                pixels.setdefault(place, ([], []))[1].append(on_rail[0])

    cells = (rows + 2) * (columns + 2)
    if len(sources) != cells * load_count or len(sinks) != cells * tail_count:
        raise RhipsError(f"the extraction holds {len(sources)} fingers of diode-connected loads and {len(sinks)} of "
                         f"tails, not {cells * load_count} and {cells * tail_count} for {rows} x {columns} pixels "
                         f"and their dummies")
    found = {}
    for row in range(rows):
        for column in range(columns):
            high, low = pixels.get((row, column), ([], []))
            if len(high) != load_count or len(low) != tail_count:
                raise RhipsError(f"the extraction holds {len(high)} load and {len(low)} tail fingers of pixel "
                                 f"{row},{column}, not {load_count} and {tail_count}")
            found[(row, column)] = (high, low)
    return sources, sinks, found


def deck_text(resistors, sources, sinks, pixels, vdd, current):
    """An operating point of the wiring alone, printing each pixel's worst drop on each rail.

    Every cell draws current, shared evenly by its load's fingers on VDD and its tail's fingers
    on VSS.
    """
    nodes = {node for _, first, second, _ in resistors for node in (first, second)}
    loose = [node for node in [*sources, *sinks] if node not in nodes and node not in RAILS]
    if loose:
        raise RhipsError(f"node {loose[0]} of a device touches no resistor of its rail")
    highs, lows = next(iter(pixels.values()))
    lines = ["* static supply drop of the extracted wiring", f"vsupply VDD 0 {vdd:g}", "vground VSS 0 0"]
    lines += [f"r{index} {first} {second} {ohms:.6g}" for index, (_, first, second, ohms) in enumerate(resistors)]
    lines += [f"iload{index} {node} 0 {current / len(highs):.6g}" for index, node in enumerate(sources)]
    lines += [f"itail{index} 0 {node} {current / len(lows):.6g}" for index, node in enumerate(sinks)]
    control = [".control", "set num_threads=1", "op"]
    for (row, column), (highs, lows) in sorted(pixels.items()):
        for rail, terms in (("VDD", [f"{vdd:g} - v({node})" for node in highs]),
                            ("VSS", [f"v({node})" for node in lows])):
            control.append(f"let drop = {terms[0]}")
            for term in terms[1:]:
                control += [f"let other = {term}", "if other > drop", "  let drop = other", "end"]
            control.append(f"echo \"drop {rail} {row} {column} $&drop\"")
    return "\n".join([*lines, *control, ".endc", ".end"]) + "\n"


def read_drops(log, pixels):
    """{rail: {(row, column): volts}} from the deck's log, refusing a missing pixel or a garbled line."""
    text = Path(log).read_text(errors="replace")
    failed = spice.failures(text)
    if failed:
        raise RhipsError(f"{log}: the run failed: {failed[0]}")
    found = {rail: {} for rail in RAILS}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("drop "):
            continue
        match = DROP.match(line.strip())
        try:
            value = float(match.group(4)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or match.group(1) not in RAILS or not math.isfinite(value):
            raise RhipsError(f"{log}:{number}: garbled drop '{line.strip()}'")
        found[match.group(1)][(int(match.group(2)), int(match.group(3)))] = value
    for rail in RAILS:
        missing = sorted(set(pixels) - set(found[rail]))
        if missing:
            raise RhipsError(f"{log}: no {rail} drop of pixel {missing[0][0]},{missing[0][1]}")
    return found


def against_hand(drop, hand, place):
    """The ratio of the largest VDD drop to the tiler's hand figure, refused outside HAND_BAND."""
    ratio = drop / hand
    if not HAND_BAND[0] <= ratio <= HAND_BAND[1]:
        raise RhipsError(f"the largest VDD drop, {drop * 1e3:.4f} mV at pixel {place[0]},{place[1]}, is {ratio:.3f} "
                         f"of the tiler's hand figure {hand * 1e3:.4f} mV, outside {HAND_BAND[0]:g} to "
                         f"{HAND_BAND[1]:g}")
    return ratio


def frame_current(path):
    """The array's largest supply current and its frame time, from the array bench's supply table."""
    times, columns = frame.read_table(path)
    if CURRENT_NODE not in columns:
        raise RhipsError(f"table {path} has no column v({CURRENT_NODE})")
    values = columns[CURRENT_NODE]
    index = int(values.argmax())
    return float(values[index]), float(times[index])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.droop")
    parser.add_argument("netlist", type=Path, help="a resistance extraction of pwm_array8 or pwm_array16")
    parser.add_argument("--size", type=int, choices=sorted(ARRAYS), default=8, help="the array's size (default 8)")
    parser.add_argument("--vdd", type=float, default=3.3, help="supply in V (default 3.3)")
    parser.add_argument("--current", type=float, default=CELL_CURRENT,
                        help=f"current of every cell in A (default the tiler's {CELL_CURRENT:g})")
    parser.add_argument("--table", type=Path, default=None,
                        help="supply.txt of an array bench run, whose largest current scales the drop")
    parser.add_argument("--sizing", type=Path, default=None, help="sizing file (default the committed one)")
    arguments = parser.parse_args(argv)
    array = ARRAYS[arguments.size]
    try:
        if not arguments.current > 0 or not arguments.vdd > 0:
            raise RhipsError("--current and --vdd must be positive")
        sizing = load_sizing() if arguments.sizing is None else load_sizing(arguments.sizing)
        if not arguments.netlist.is_file():
            raise RhipsError(f"netlist {arguments.netlist} is missing")
        text = arguments.netlist.read_text(errors="replace")
        if not re.search(rf"^\.subckt\s+{array.cell}\b", text, re.IGNORECASE | re.MULTILINE):
            raise RhipsError(f"netlist {arguments.netlist} holds no .subckt {array.cell}")
        resistors = wiring(text)
        if not resistors:
            raise RhipsError(f"netlist {arguments.netlist} has no resistor on VDD or VSS; extract it with "
                             "parasitics = \"rc\"")
        sources, sinks, pixels = loads(text, sizing, array.rows, array.columns)
        deck = deck_text(resistors, sources, sinks, pixels, arguments.vdd, arguments.current)
        with tempfile.TemporaryDirectory(prefix="rhips_droop_") as folder:
            spice.run(deck, DECK, folder)
            drops = read_drops(Path(folder) / DECK / "run.log", pixels)
        outline = supply.outline(sizing)
        hand = supply.worst(array.rows, array.columns, *outline[0], *outline[1], current=arguments.current,
                            straps=1).drop_v
        peak = frame_current(arguments.table) if arguments.table else None
        vdd_place, vdd_drop = worst.greatest(drops["VDD"], "VDD drops")
        ratio = against_hand(vdd_drop, hand, vdd_place)
    except (RhipsError, OSError) as error:
        print(f"droop: error: {error}", file=sys.stderr)
        return 1

    cells = (array.rows + 2) * (array.columns + 2)
    print(f"{array.cell}: {len(resistors)} resistors of VDD and VSS wiring, {cells} cells at "
          f"{arguments.current * 1e9:g} nA, fed at the top of the left strap")
    both = {place: drops["VDD"][place] + drops["VSS"][place] for place in pixels}
    print(f"VDD: largest drop {vdd_drop * 1e3:.4f} mV at pixel {vdd_place[0]},{vdd_place[1]}; the tiler's hand "
          f"figure for one strap {hand * 1e3:.4f} mV at the far pixel of the bottom row (ratio {ratio:.3f}, "
          f"within {HAND_BAND[0]:g} to {HAND_BAND[1]:g})")
    vss_place, vss_drop = worst.greatest(drops["VSS"], "VSS drops")
    print(f"VSS: largest rise {vss_drop * 1e3:.4f} mV at pixel {vss_place[0]},{vss_place[1]} (not compared with the "
          f"hand figure, which takes the same wiring as VDD's)")
    place, total = worst.greatest(both, "supply drops")
    print(f"largest loss of VDD less VSS: {total * 1e3:.4f} mV at pixel {place[0]},{place[1]}")
    if peak is not None:
        current, moment = peak
        scaled = total * current / (cells * arguments.current)
        print(f"largest array current in {arguments.table}: {current * 1e6:.3f} uA at {moment * 1e6:.3f} us of "
              f"simulated time, which on the same wiring and with the same spread over the cells loses "
              f"{scaled * 1e3:.4f} mV")
    print(f"static_drop_mv = {total * 1e3:.4f}")
    print(f"vdd_hand_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
