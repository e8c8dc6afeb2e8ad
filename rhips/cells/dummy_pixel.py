"""Dummy pixel."""

from rhips.cells import comparator, fire_latch, gain_cell, pixel, pixel_layout
from rhips.devices import PHOTODIODE, mosfet

PORTS = pixel_layout.DUMMY_PORTS

# Nets that the pixel's row and column ports become in the dummy
TIES = {**pixel_layout.DUMMY_TIES, "D0": "VSS", "D1": "VSS", "D2": "VSS", "D3": "VSS",
        "VDD": "VDD", "VSS": "VSS", "VREF": "VREF", "VBN": "VBN",
        "RBL0": "RL0", "RBL1": "RL1", "RBL2": "RL2", "RBL3": "RL3", "PRDY": "RLR"}


def subckt(sizing):
    reset, cancel = sizing["reset"], sizing["cancel"]
    area, perimeter = pixel.photodiode_geometry(sizing)
    tie = TIES.get
    lines = [f".subckt dummy_pixel {' '.join(PORTS)}",
             "* held in reset, read lines open, gates tied to the supplies",
             mosfet("xreset", f"PD {tie('RST_B')} VDD VDD", "pfet", reset.w, reset.l),
             mosfet("xcancel", f"PD {tie('RST')} PD VDD", "pfet", cancel.w, cancel.l),
             f"xphotodiode VSS PD {PHOTODIODE} area={area:g} perim={perimeter:g}",
             "xcomp PD VREF VBN COMP WWL VDD VSS comparator",
             f"xlatch COMP {tie('RST')} FIRED WWL VDD VSS fire_latch"]
    for bit in range(4):
        lines.append(f"xmem{bit} {tie(f'D{bit}')} WWL {tie('RMRE')} {tie(f'RBL{bit}')} SN{bit} VSS gain_cell")
    lines.append(f"xcycle FIRED {tie('CCLK')} {tie('RRRE')} {tie('PRDY')} SNR VSS gain_cell")
    lines.append(".ends dummy_pixel")
    return "\n".join(lines)


def build(sizing, build_folder):
    return pixel_layout.build(sizing, build_folder, dummy=True)


def netlist(sizing):
    """The dummy and its subcircuits, as one SPICE file."""
    parts = [f"* dummy_pixel, written by rhips cells from {sizing.source}",
             gain_cell.subckt(sizing), comparator.subckt(sizing),
             fire_latch.subckt(sizing), subckt(sizing)]
    return "\n\n".join(parts) + "\n"
