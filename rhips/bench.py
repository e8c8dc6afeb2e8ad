"""Testbench parts shared by the pixel benches."""

from rhips import cli, spice
from rhips.devices import NFET
from rhips.errors import RhipsError
from rhips.cells.pixel import PORTS
from rhips.stimulus import VDD

VREF = 1.3
BIAS_CURRENT = 50e-9

# Reference device of the VBN mirror, a bench constant that never follows the sizing file
BIAS_WIDTH = 4.2
BIAS_LENGTH = 2.0
BIAS_DEVICE = f"w={BIAS_WIDTH:g} l={BIAS_LENGTH:g}"


def write_netlist(build, sizing):
    """Write the schematic netlist into a build folder and return its path."""
    if cli.main(["cells", "--netlist-only", "--sizing", str(sizing), "--build", str(build)]) != 0:
        raise RhipsError(f"rhips cells failed on {sizing}")
    return build / "spice" / "pwm_pixel.spice"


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
