"""Retention bench with one write device far out in the kit's mismatch."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from rhips import spice
from rhips.bench import compose
from rhips.devices import NFET
from rhips.errors import RhipsError
from rhips.sizer import MISMATCH_SIGMAS
from rhips.tables import DeviceTables

SIGMAS = MISMATCH_SIGMAS
DATA, GATE, STORAGE = "d0", "wwl", "sn0"
DEVICE = re.compile(rf"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{NFET}\b(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")


def write_devices(text, where):
    """Lines of the flat pixel's bit-0 write devices, and their summed width and length."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = DEVICE.match(line.strip())
        if not match:
            continue
        drain, gate, source = (node.lower() for node in match.group(2, 3, 4))
        if gate == GATE and {drain, source} == {DATA, STORAGE}:
            sizes = dict(SIZE.findall(match.group(6)))
            if "w" not in sizes or "l" not in sizes:
                raise RhipsError(f"{where}:{number}: write device has no w and l")
            found.append((line, float(sizes["w"]), float(sizes["l"])))
    if not found:
        raise RhipsError(f"{where}: no {NFET} from {DATA.upper()} to {STORAGE} with gate {GATE}, "
                         f"so bit 0's write device can't be found")
    lengths = {round(length, 6) for _, _, length in found}
    if len(lengths) != 1:
        raise RhipsError(f"{where}: bit 0's write devices differ in length {sorted(lengths)}")
    return [line for line, _, _ in found], sum(w for _, w, _ in found), lengths.pop()


def gate_shift(avt, w, l, sigmas=SIGMAS):
    """Gate raise that stands in for a threshold sigmas below nominal, by Pelgrom's law."""
    if w <= 0 or l <= 0:
        raise RhipsError(f"write device of w {w:g} um and l {l:g} um has no area")
    return sigmas * avt / math.sqrt(w * l)


def leaky_copy(text, lines, shift):
    """The netlist with each bit-0 write device's gate on a node shift above WWL."""
    for line in lines:
        fields = line.split()
        fields[2] = "wwl_leaky"
        text = text.replace(line, " ".join(fields), 1)
    ends = re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE)
    if not ends:
        raise RhipsError("the pixel netlist has no .ends")
    # Feed the raised gate through 1 kOhm, because an ideal source on bare gates stopped the run
    # on a timestep too small at the bench's abstol once WWL also drove the stage-2 switch
    source = f"vleaky wwl_shifted {GATE} dc {shift:.6g}\nrleaky wwl_shifted wwl_leaky 1k\n"
    return text[:ends.start()] + source + text[ends.start():]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.retention_mismatch")
    parser.add_argument("--tables", default="tables")
    parser.add_argument("--sigmas", type=float, default=SIGMAS)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RhipsError(f"{', '.join(missing)} not set; run this as a signoff command bench")
        netlist, header, folder = (Path(os.environ[name]) for name in names[:3])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if not netlist.is_file():
            raise RhipsError(f"netlist {netlist} is missing")

        # Raise the write gate by the mismatch shift
        text = netlist.read_text()
        lines, w, l = write_devices(text, netlist)
        shift = gate_shift(DeviceTables(arguments.tables).mismatch("nfet"), w, l, arguments.sigmas)
        leaky = folder / "leaky.spice"
        leaky.write_text(f"* {netlist.name} with bit 0's write gate raised by {shift * 1e3:.2f} mV\n"
                         + leaky_copy(text, lines, shift))
        print(f"write device {w:g}/{l:g} um, gate raised {shift * 1e3:.2f} mV "
              f"({arguments.sigmas:g} sigma)", flush=True)

        # Run the retention deck on the copy
        opening = ["* retention bench with a leaky bit-0 write device", f".include {header}",
                   f".include {leaky}"]
        figures = spice.run(compose("retention", opening, {"vdd": vdd}), "leaky", folder,
                            expect=["hold_ms", "hold0_ms", "grid_stop_ms"])
    except RhipsError as error:
        print(f"retention_mismatch: error: {error}", file=sys.stderr)
        return 1
    print(f"shift_mv = {shift * 1e3:.3f}")
    for name in ("grid_stop_ms", "hold_ms", "hold0_ms"):
        print(f"{name} = {figures[name]:g}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
