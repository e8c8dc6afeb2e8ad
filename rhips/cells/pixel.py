"""PWM pixel."""

from rhips.cells import comparator, fire_latch, gain_cell
from rhips.devices import PHOTODIODE, mosfet

PORTS = ("VDD VSS RST_B RST VREF VBN D0 D1 D2 D3 CCLK RMRE RRRE "
         "RBL0 RBL1 RBL2 RBL3 PRDY").split()

# Inner nets labelled in the layout for benches
PROBES = ("PD", "COMP", "FIRED", "WWL", "SN0", "SN1", "SN2", "SN3", "SNR")


def photodiode_geometry(sizing):
    side = sizing.photodiode_side
    return side * side, 4 * side


def subckt(sizing):
    reset, cancel = sizing["reset"], sizing["cancel"]
    area, perimeter = photodiode_geometry(sizing)
    lines = [f".subckt pwm_pixel {' '.join(PORTS)}",
             mosfet("xreset", "PD RST_B VDD VDD", "pfet", reset.w, reset.l),
             mosfet("xcancel", "PD RST PD VDD", "pfet", cancel.w, cancel.l),
             f"xphotodiode VSS PD {PHOTODIODE} area={area:g} perim={perimeter:g}",
             "xcomp PD VREF VBN COMP WWL VDD VSS comparator",
             "xlatch COMP RST FIRED WWL VDD VSS fire_latch"]
    for bit in range(4):
        lines.append(f"xmem{bit} D{bit} WWL RMRE RBL{bit} SN{bit} VSS gain_cell")
    lines.append("xcycle FIRED CCLK RRRE PRDY SNR VSS gain_cell")
    lines.append(".ends pwm_pixel")
    return "\n".join(lines)


def netlist(sizing):
    """The pixel and its subcircuits, as one SPICE file."""
    parts = [f"* pwm_pixel, written by rhips cells from {sizing.source}",
             gain_cell.subckt(sizing), comparator.subckt(sizing),
             fire_latch.subckt(sizing), subckt(sizing)]
    return "\n\n".join(parts) + "\n"
