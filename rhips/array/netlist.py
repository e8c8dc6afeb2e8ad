"""Array netlist."""

import re

from rhips.cells import comparator, dummy_pixel, fire_latch, gain_cell, pixel, strap
from rhips.errors import RhipsError

GLOBAL_PORTS = ("VDD", "VSS", "VREF", "VBN")
ROW_PORTS = ("RST_B", "RST", "CCLK", "RMRE", "RRRE")
COLUMN_PORTS = ("D0", "D1", "D2", "D3", "RBL0", "RBL1", "RBL2", "RBL3", "PRDY")

SMALLEST, LARGEST = 2, 16
NAMES = {(4, 4): "pwm_tile4", (8, 8): "pwm_array8", (16, 16): "pwm_array16"}


def check_size(rows, cols):
    if not (SMALLEST <= rows <= LARGEST and SMALLEST <= cols <= LARGEST):
        raise RhipsError(f"array {rows}x{cols} is outside the range {SMALLEST}x{SMALLEST} to {LARGEST}x{LARGEST}")


def parse_size(text):
    """Rows and columns from 'HxW'."""
    match = re.fullmatch(r"\s*(\d+)\s*[xX]\s*(\d+)\s*", text)
    if not match:
        raise RhipsError(f"array size '{text}' is not of the form ROWSxCOLUMNS, for example 3x5")
    rows, cols = int(match.group(1)), int(match.group(2))
    check_size(rows, cols)
    return rows, cols


def cell_name(rows, cols):
    return NAMES.get((rows, cols), f"pwm_array{rows}x{cols}")


def ports(rows, cols):
    """Port order of an array, shared by the netlist and the drawn labels."""
    check_size(rows, cols)
    names = list(GLOBAL_PORTS)
    for row in range(rows):
        names += [f"{port}_{row}" for port in ROW_PORTS]
    for col in range(cols):
        names += [f"{port}_{col}" for port in COLUMN_PORTS]
    return names


def pixel_nets(row, col):
    """Array nets on the pixel's ports, in the pixel's own port order."""
    nets = []
    for port in pixel.PORTS:
        if port in ROW_PORTS:
            nets.append(f"{port}_{row}")
        elif port in COLUMN_PORTS:
            nets.append(f"{port}_{col}")
        else:
            nets.append(port)
    return nets


def grid(rows, cols):
    """Every cell of the array as (kind, grid row, grid column), grid row 0 at the top.

    Pixel (row, col) sits at grid (row + 1, col + 1) inside the ring of dummies,
    and the strap columns are grid columns -1 and cols + 2.
    """
    placed = []
    for line in range(rows + 2):
        placed.append(("strap", line, -1))
        for place in range(cols + 2):
            inside = 1 <= line <= rows and 1 <= place <= cols
            placed.append(("pixel" if inside else "dummy", line, place))
        placed.append(("strap", line, cols + 2))
    return placed


def subckt(rows, cols):
    name = cell_name(rows, cols)
    lines = [f".subckt {name} {' '.join(ports(rows, cols))}"]
    for kind, line, place in grid(rows, cols):
        if kind == "pixel":
            row, col = line - 1, place - 1
            lines.append(f"xpixel_{row}_{col} {' '.join(pixel_nets(row, col))} pwm_pixel")
        elif kind == "dummy":
            lines.append(f"xdummy_{line}_{place} {' '.join(dummy_pixel.PORTS)} dummy_pixel")
        else:
            side = "left" if place < 0 else "right"
            lines.append(f"xstrap_{side}_{line} {' '.join(strap.PORTS)} strap")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def netlist(sizing, rows, cols):
    """The array and every subcircuit that it uses, as one SPICE file."""
    name = cell_name(rows, cols)
    parts = [f"* {name}, {rows} x {cols} pixels, written by rhips from {sizing.source}",
             gain_cell.subckt(sizing), comparator.subckt(sizing), fire_latch.subckt(sizing),
             pixel.subckt(sizing), dummy_pixel.subckt(sizing), strap.subckt(), subckt(rows, cols)]
    return "\n\n".join(parts) + "\n"
