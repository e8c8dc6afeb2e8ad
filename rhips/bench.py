"""Testbench parts shared by the pixel benches."""

import re
from pathlib import Path

from rhips import netlists, spice
from rhips.devices import NFET, VDD
from rhips.errors import RhipsError
from rhips.cells.pixel import PORTS

VREF = 1.3
BIAS_CURRENT = 50e-9

# Reference device of the VBN mirror, a bench constant that never follows the sizing file
BIAS_WIDTH = 4.2
BIAS_LENGTH = 2.0
BIAS_DEVICE = f"w={BIAS_WIDTH:g} l={BIAS_LENGTH:g}"


def write_netlist(build, sizing):
    """Write the schematic netlist into a build folder and return its path."""
    return netlists.write_pixel(build, sizing)


def header(title, netlist, corner, temperature=27, mismatch=False):
    return [f"* {title}", spice.lib_line(corner, mismatch=mismatch), f".include {netlist}",
            f".temp {temperature}"]


def bias(suffix=""):
    """The VBN reference mirror's input side, one per pixel that the suffix names."""
    return [f"ibias{suffix} VDD VBN{suffix} {BIAS_CURRENT:g}",
            f"xbias{suffix} VBN{suffix} VBN{suffix} 0 0 {NFET} {BIAS_DEVICE}"]


def supplies(samples=("",), vdd=VDD):
    """VDD, VREF and one VBN reference per suffix in samples."""
    lines = ["* supplies and bias", f"vdd VDD 0 {vdd:g}", f"vref VREF 0 {VREF}"]
    for suffix in samples:
        lines += bias(suffix)
    return lines


def pixel(instance="xdut", nets=None):
    """One pixel on the bench nets of its port names, VSS on ground, any port moved to nets[port]."""
    nets = {"VSS": "0", **(nets or {})}
    return f"{instance} {' '.join(nets.get(port, port) for port in PORTS)} pwm_pixel"


# Bench decks

BENCHES = Path(__file__).resolve().parents[1] / "benches"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def deck_path(name):
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise RhipsError(f"bench deck {path} is missing")
    return path


def deck_body(name):
    """A bench deck without its title and .end, with its includes made absolute."""
    path = deck_path(name)
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise RhipsError(f"bench deck {path} does not end with .end")
    body = []
    for line in lines[1:-1]:
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            included = (path.parent / match.group(1)).resolve()
            if not included.is_file():
                raise RhipsError(f"{path}: included file {included} is missing")
            line = f".include {included}"
        body.append(line)
    return body


def shown(value):
    return value if isinstance(value, str) else format(value, "g")


def settings(params=None, csparams=None, options=None):
    """Lines that override a deck's own defaults, because the last definition wins."""
    lines = [f".param {name}={shown(value)}" for name, value in (params or {}).items()]
    lines += [f".csparam {name}={shown(value)}" for name, value in (csparams or {}).items()]
    if options:
        lines.append(".option " + " ".join(f"{name}={shown(value)}" for name, value in options.items()))
    return lines


def compose(name, opening, params=None, csparams=None, options=None):
    """A runnable deck from a bench deck, after the opening lines that load models and cells."""
    return "\n".join([*opening, *deck_body(name), *settings(params, csparams, options), ".end"]) + "\n"


def run_deck(name, netlist, corner, temperature, runs_folder, run_name, vdd=VDD, params=None,
             csparams=None, options=None, expect=()):
    """Run a bench deck on a pixel netlist at one corner, in a run folder of its own."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise RhipsError(f"pixel netlist {netlist} is missing (run make cells)")
    opening = header(f"{name} bench, {corner} {temperature:g} C {vdd:g} V", netlist, corner, temperature)
    text = compose(name, opening, {"vdd": vdd, **(params or {})}, csparams, options)
    return spice.run(text, run_name, runs_folder, expect=expect)
