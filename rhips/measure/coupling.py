"""Charge that moving nets can couple into the photodiode node."""

import argparse
import os
import re
import sys
from pathlib import Path

from rhips.errors import RhipsError

# Nets that can move while a pixel integrates: the data bus and the storage nodes that
# follow it, the cycle clock, the R0 scan and the cycle register. The memory read lines
# are held at VDD by the column until the readout, so they are left out.
SWITCHING = ("D0", "D1", "D2", "D3", "SN0", "SN1", "SN2", "SN3", "SNR", "CCLK", "RRRE", "PRDY")
VICTIM = "PD"

# Every net is taken to swing the whole supply, with all of them in the same direction
SWING = 3.3

UNIT = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text, where):
    lowered = text.lower()
    suffix = ""
    for candidate in ("meg", "f", "a", "p", "n", "u", "m"):
        if lowered.endswith(candidate):
            suffix, lowered = candidate, lowered[:-len(candidate)]
            break
    try:
        number = float(lowered)
    except ValueError:
        raise RhipsError(f"{where}: can't read capacitance '{text}'") from None
    return number * (1e6 if suffix == "meg" else UNIT[suffix])


def worst_line(couplings):
    """The line with the largest coupling, and its value."""
    if not couplings:
        raise RhipsError("no switching line to judge")
    line = max(sorted(couplings), key=lambda name: couplings[name])
    return line, couplings[line]


def couplings_to_victim(netlist_path, victim=VICTIM, lines=SWITCHING):
    """Summed capacitance in farads from each line to the victim net."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise RhipsError(f"netlist {netlist_path} is missing")
    nets = set()
    capacitors = 0
    totals = {line: 0.0 for line in lines}
    wanted = {line.lower(): line for line in lines}
    for number, raw in enumerate(netlist_path.read_text().splitlines(), start=1):
        fields = raw.split()
        if not fields or fields[0].startswith(("*", "+", ".")):
            continue
        for field in fields[1:]:
            if "=" not in field:
                nets.add(field.lower())
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise RhipsError(f"{netlist_path}:{number}: capacitor line has no value")
        value = parse_value(fields[3], f"{netlist_path}:{number}")
        capacitors += 1
        ends = {fields[1].lower(), fields[2].lower()}
        if victim.lower() in ends:
            other = (ends - {victim.lower()}) or {victim.lower()}
            name = wanted.get(other.pop())
            if name:
                totals[name] += value
    if victim.lower() not in nets:
        raise RhipsError(f"{netlist_path}: no net {victim}")
    missing = [line for line in lines if line.lower() not in nets]
    if missing:
        raise RhipsError(f"{netlist_path}: no net {', '.join(missing)}")
    if capacitors == 0:
        raise RhipsError(f"{netlist_path}: no capacitor, so it holds no parasitics")
    return totals


# Centre pixel of pwm_tile4, which has a pixel on every side
TILE_CENTRE = "xpixel_1_1"

# Lines of the tile that move while a pixel integrates, and the centre's own nodes that follow the bus
TILE_MOVING = re.compile(r"(D\d|CCLK|RRRE|PRDY)_\d+")
CENTRE_MOVING = ("sn0", "sn1", "sn2", "sn3", "snr")
PIXEL_NET = re.compile(r"(xpixel_\d+_\d+)_(\w+)")


def couplings_to(netlist_path, victim):
    """Summed capacitance in farads from every other net of a flat netlist to the victim."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise RhipsError(f"netlist {netlist_path} is missing")
    totals, seen = {}, False
    for number, raw in enumerate(netlist_path.read_text().splitlines(), start=1):
        fields = raw.split()
        if not fields or not fields[0].lower().startswith("c") or fields[0].startswith("*"):
            seen = seen or victim in fields[1:]
            continue
        if len(fields) < 4:
            raise RhipsError(f"{netlist_path}:{number}: capacitor line has no value")
        if victim not in fields[1:3]:
            continue
        seen = True
        other = fields[2] if fields[1] == victim else fields[1]
        totals[other] = totals.get(other, 0.0) + parse_value(fields[3], f"{netlist_path}:{number}")
    if not seen:
        raise RhipsError(f"{netlist_path}: no net {victim}")
    return totals


def moves_in_tile(net, centre=TILE_CENTRE):
    """A net of the tile that moves while the centre pixel integrates.

    The data bus, CCLK, the R0 scans and PRDY move, and so does every node of another pixel,
    which may fire at any time. The centre's own storage nodes follow the bus. The supplies,
    the biases, the reset lines (which move before integration starts), RMRE and the held read
    lines (which move only at the readout) and the dummies, which stay reset, do not.
    """
    if TILE_MOVING.fullmatch(net):
        return True
    match = PIXEL_NET.fullmatch(net)
    if not match:
        return False
    if match.group(1) == centre:
        return match.group(2) in CENTRE_MOVING
    return True


def centre_couplings(netlist_path, centre=TILE_CENTRE):
    totals = couplings_to(netlist_path, f"{centre}_pd")
    return {net: farads for net, farads in totals.items() if moves_in_tile(net, centre)}


def coupled_charge(totals, swing=SWING):
    """Worst-sign charge in coulombs that the nets can couple between reset and crossing."""
    return swing * sum(totals.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.coupling")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--tile", action="store_true",
                        help="judge the centre pixel of an extracted pwm_tile4 against every moving net around it")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise RhipsError("no netlist given and SIGNOFF_NETLIST is not set")
        if arguments.tile:
            totals = centre_couplings(arguments.netlist)
            line, value = worst_line(totals) if totals else ("none", 0.0)
        else:
            totals = couplings_to_victim(arguments.netlist)
            line, value = worst_line(totals)
    except RhipsError as error:
        print(f"coupling: error: {error}", file=sys.stderr)
        return 1
    if arguments.tile:
        for name, farads in sorted(totals.items(), key=lambda item: -item[1]):
            print(f"{name} to {TILE_CENTRE}_pd: {farads * 1e18:.3f} aF")
        print(f"largest {line if value > 0 else 'none'}")
        print(f"centre_pd_ac = {coupled_charge(totals) * 1e18:.3f}")
        return 0
    for name, farads in totals.items():
        print(f"{name.lower()}_pd_af = {farads * 1e18:.3f}")
    print(f"largest {line if value > 0 else 'none'}")
    print(f"bus_pd_ac = {coupled_charge(totals) * 1e18:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
