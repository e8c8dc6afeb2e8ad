"""Charge that moving nets can couple into the photodiode node."""

import argparse
import os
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


def coupled_charge(totals, swing=SWING):
    """Worst-sign charge in coulombs that the nets can couple between reset and crossing."""
    return swing * sum(totals.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.coupling")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise RhipsError("no netlist given and SIGNOFF_NETLIST is not set")
        totals = couplings_to_victim(arguments.netlist)
        line, value = worst_line(totals)
    except RhipsError as error:
        print(f"coupling: error: {error}", file=sys.stderr)
        return 1
    for name, farads in totals.items():
        print(f"{name.lower()}_pd_af = {farads * 1e18:.3f}")
    print(f"largest {line if value > 0 else 'none'}")
    print(f"bus_pd_ac = {coupled_charge(totals) * 1e18:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
