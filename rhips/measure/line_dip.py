"""Read-line dip against its hand estimate."""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rhips import frame, spice, worst
from rhips.bench import BENCHES, compose
from rhips.errors import RhipsError
from rhips.measure import pattern
from rhips.measure.lines import read

DECK = "line_dip"
CELL = "pwm_tile4"
COLUMN_LOAD = BENCHES / "tile4_column_load.spice"

# The metal-2 tracks run RBL3, RBL2, RBL1, RBL0, so RBL1_1 sits between RBL2_1 and RBL0_1
AGGRESSOR = "RBL1_1"
VICTIMS = ("RBL0_1", "RBL2_1")

# The same lines two columns over see no capacitance to RBL1_1, so their fall over the same
# window is the leakage that the victims' dips also hold
REFERENCES = {"RBL0_1": "RBL0_3", "RBL2_1": "RBL2_3"}

PULL = 200e-9
STOP = 600e-9
MAX_STEP = 1e-9

# Sample the lines this long before the ramp, ahead of the pull-down conductance, which
# closes 2 ns before it
BEFORE = 5e-9

# Simulated / hand ratio of the rows line_dip_hand_low and _high, which a factor of 2 either way falls well outside
AGREEMENT = (0.7, 1.4)



@dataclass(frozen=True)
class Victim:
    name: str
    dip: float
    swing: float
    couple: float
    total: float

    @property
    def hand(self):
        return hand_dip(self.couple, self.total, self.swing)

    @property
    def ratio(self):
        return self.dip / self.hand


def hand_dip(couple, total, swing):
    """Charge sharing of a floating line: C_couple / C_total times the neighbour's swing."""
    if not total > 0:
        raise RhipsError(f"a total capacitance of {total:g} F gives no hand dip")
    return couple / total * swing


# Capacitor sums

def line_capacitance(paths, victim, aggressor=AGGRESSOR):
    """Capacitance from victim to aggressor and on victim in all, summed over the netlists' cards.

    Device junctions are no capacitor cards, so both sums leave out the select and precharge
    devices on the line.
    """
    couple = total = 0.0
    for path in paths:
        ports, capacitors = read(path)
        missing = [name for name in (victim, aggressor) if name not in ports]
        if missing:
            raise RhipsError(f"{path}: the ports lack {', '.join(missing)}")
        for a, b, farads in capacitors:
            if a == b or victim not in (a, b):
                continue
            total += farads
            if aggressor in (a, b):
                couple += farads
    if not couple > 0:
        raise RhipsError(f"{victim} has no capacitance to {aggressor} in {', '.join(map(str, paths))}")
    return couple, total


# Simulated dips

def falls(path, names, pull=PULL, stop=STOP):
    """How far each line falls from just before the pull to the end of the table, in volts."""
    times, nodes = frame.read_table(path)
    before = pull - BEFORE
    if times[0] > before:
        raise RhipsError(f"table {path} starts at {times[0]:.6g} s, after the sample at {before:.6g} s")
    if times[-1] < stop - 1e-12:
        raise RhipsError(f"table {path} stops at {times[-1]:.6g} s, before the end of the run at {stop:.6g} s")
    missing = [name for name in names if name not in nodes]
    if missing:
        raise RhipsError(f"table {path} has no column {', '.join(f'v({name})' for name in missing)}")
    return {name: float(np.interp(before, times, nodes[name])) - float(nodes[name][-1]) for name in names}


def dips(path, victims=VICTIMS, aggressor=AGGRESSOR, pull=PULL, stop=STOP):
    """Each victim's dip and the aggressor's swing."""
    found = falls(path, [aggressor, *victims], pull, stop)
    swing = found.pop(aggressor)
    if not swing > 0:
        raise RhipsError(f"table {path}: {aggressor} fell by {swing:.4g} V, so it was not pulled down")
    return found, swing


def judge(table, paths, victims=VICTIMS, aggressor=AGGRESSOR, pull=PULL, stop=STOP):
    """Every victim's simulated and hand dip, and the one whose ratio lies farthest from 1."""
    simulated, swing = dips(table, victims, aggressor, pull, stop)
    found = {}
    for name in victims:
        couple, total = line_capacitance(paths, name, aggressor)
        found[name] = Victim(name, simulated[name], swing, couple, total)
    for victim in found.values():
        if not victim.dip > 0:
            raise RhipsError(f"{victim.name} rose by {-victim.dip * 1e3:.3f} mV as {aggressor} fell, so it shows no dip")
    farthest, _ = worst.greatest({name: abs(math.log(victim.ratio)) for name, victim in found.items()},
                                 "victim ratios")
    return found, found[farthest]


def disagreeing(found):
    """Victims whose simulated dip lies outside AGREEMENT times their hand dip."""
    low, high = AGREEMENT
    return [victim for victim in found.values() if not low <= victim.ratio <= high]


# Run

def environment():
    """The signoff command's netlist, header, folder and supply, with the netlist holding the tile."""
    netlist, header, folder, vdd = pattern.environment()
    pattern.check_netlist(netlist, CELL)
    return netlist, header, folder, vdd


def describe(victim):
    return (f"{victim.name}: dip {victim.dip * 1e3:.2f} mV simulated, {victim.hand * 1e3:.2f} mV by hand "
            f"from C_couple {victim.couple * 1e15:.3f} fF of C_total {victim.total * 1e15:.2f} fF "
            f"times the {victim.swing:.3f} V swing of {AGGRESSOR}, ratio {victim.ratio:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.line_dip")
    parser.parse_args(argv)
    started = time.monotonic()
    try:
        netlist, header, folder, vdd = environment()
        opening = ["* line dip bench", f".include {header}", f".include {netlist}"]
        print(f"{CELL}: {AGGRESSOR} pulled from VDD to ground at {PULL * 1e9:g} ns, "
              f"{', '.join(VICTIMS)} floating beside it until {STOP * 1e9:g} ns", flush=True)
        text = compose(DECK, opening, {"vdd": vdd, "pull": PULL},
                       {"stop": f"{STOP:g}", "max_step": f"{MAX_STEP:g}"})
        spice.run(text, DECK, folder)
        simulated = time.monotonic() - started
        table = Path(folder) / DECK / "lines.txt"
        found, judged = judge(table, [netlist, COLUMN_LOAD])
        leakage = falls(table, list(REFERENCES.values()))
    except (RhipsError, OSError) as error:
        print(f"line_dip: error: {error}", file=sys.stderr)
        return 1

    for victim in found.values():
        print(describe(victim))
    print("the hand dips leave out the junctions of the select and precharge devices, which are no "
          "capacitor cards, so they read a few % high")
    for victim, reference in REFERENCES.items():
        print(f"{reference}, beside no falling line, droops {leakage[reference] * 1e3:.3f} mV by leakage "
              f"over the same window, which {victim}'s simulated dip also holds")
    for victim in disagreeing(found):
        print(f"{victim.name} dips {victim.ratio:.3f} times its hand figure, outside {AGREEMENT[0]:g} to "
              f"{AGREEMENT[1]:g}")
    print(f"judged: {judged.name}, whose ratio lies farthest from 1")
    print(f"dip_mv = {judged.dip * 1e3:.3f}")
    print(f"hand_mv = {judged.hand * 1e3:.3f}")
    print(f"dip_ratio = {judged.ratio:.4f}")
    print(f"sim_s = {simulated:.1f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
