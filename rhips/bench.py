"""Testbench parts shared by the pixel benches."""

from rhips import cli, spice
from rhips.devices import NFET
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
        raise AssertionError(f"rhips cells failed on {sizing}")
    return build / "spice" / "pwm_pixel.spice"


def header(title, netlist, corner, temperature=27):
    return [f"* {title}", spice.lib_line(corner), f".include {netlist}", f".temp {temperature}"]


def supplies():
    """VDD, VREF and the VBN reference mirror's input side."""
    return ["* supplies and bias",
            f"vdd VDD 0 {VDD}",
            f"vref VREF 0 {VREF}",
            f"ibias VDD VBN {BIAS_CURRENT:g}",
            f"xbias VBN VBN 0 0 {NFET} {BIAS_DEVICE}"]


def pixel(instance="xdut"):
    """One pixel with its ports on the bench nets of the same names and VSS on ground."""
    nodes = ["0" if port == "VSS" else port for port in PORTS]
    return f"{instance} {' '.join(nodes)} pwm_pixel"
