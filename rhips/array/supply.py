"""Supply resistance of an array."""

import math
from dataclasses import dataclass

from rhips.array import netlist
from rhips.errors import RhipsError

# Sheet resistance in ohm per square and via2 resistance per cut, from the
# nominal extraction style of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
# (metal2 125 and metal3 47 milliohm per square) and
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef (via2 3.41 ohm)
METAL2_SHEET = 0.125
METAL3_SHEET = 0.047
VIA2_CUT = 3.41

# Magic's via2 cuts: 0.2 um square, 0.2 um apart, 0.04 um inside the drawn contact
VIA2_SIZE, VIA2_SPACE, VIA2_BORDER = 0.2, 0.2, 0.04

# Per-pixel current that the sizer holds the frame average to
PIXEL_CURRENT = 180e-9

# Metal-3 row line of VDD and of VSS, in layout units, and the via2 contact's margin inside the strap
ROW_WIDTH_UNITS = 60
VIA_MARGIN_UNITS = 40


def via2_cuts(length_um):
    return max(1, math.floor((length_um - 2 * VIA2_BORDER + VIA2_SPACE) / (VIA2_SIZE + VIA2_SPACE)))


@dataclass(frozen=True)
class Supply:
    """Worst supply path of one rail, from the pixel farthest from a strap in the bottom row to the top of a strap."""
    row_ohm: float
    via_ohm: float
    strap_ohm: float
    path_ohm: float
    drop_v: float


def strap_sides(placed, rows, cols):
    """The array's ends that hold a whole strap column, from the placed cells."""
    ends = {-1: "left", cols + 2: "right"}
    covered = {}
    for kind, line, place in placed:
        if kind == "strap":
            covered.setdefault(place, set()).add(line)

    # Refuse a strap column that the model cannot take, rather than print a figure for two
    sides = []
    for place, lines in sorted(covered.items()):
        if place not in ends:
            raise RhipsError(f"{rows} x {cols} array: a strap stands in grid column {place}, but the "
                             f"supply figure takes straps at the two ends only")
        if lines != set(range(rows + 2)):
            raise RhipsError(f"{rows} x {cols} array: the {ends[place]} strap column holds {len(lines)} "
                             f"of {rows + 2} rows")
        sides.append(ends[place])
    if not sides:
        raise RhipsError(f"{rows} x {cols} array: no strap column is placed, so the rows have no supply")
    return sides


def worst(rows, cols, pixel_width_um, pixel_height_um, row_width_um, strap_width_um, via_length_um,
          current=PIXEL_CURRENT, straps=2):
    """Resistance and IR drop of a rail (VDD or VSS, which are drawn alike).

    Each row line runs over cols + 2 cells and is fed at each end that holds a
    strap, one or two. The straps share every row's current and are fed from
    the array's top edge. Dummies are counted at the pixel current, and the
    metal-2 column lines that join the rows are left out, so the figure bounds
    the drawn mesh from above.
    """
    if straps not in (1, 2):
        raise RhipsError(f"the supply figure takes one or two strap columns, not {straps}")
    cells = cols + 2
    row_total = METAL3_SHEET * cells * pixel_width_um / row_width_um
    strap_total = METAL2_SHEET * (rows + 2) * pixel_height_um / strap_width_um
    via = VIA2_CUT / via2_cuts(via_length_um)

    # Series path to the top of a strap, from the middle pixel with two straps
    # and from the far end of the row with one
    row = row_total / straps
    path = row + via + strap_total

    # Drops: a line loaded evenly and fed at both ends sags by I R / 8 in the
    # middle, and one fed at one end by I R / 2 at the far end
    row_current = cells * current
    strap_current = (rows + 2) * row_current / straps
    sag = row_current * row_total / (8 if straps == 2 else 2)
    drop = sag + (row_current / straps) * via + strap_current * strap_total / 2
    return Supply(row_ohm=row, via_ohm=via, strap_ohm=strap_total, path_ohm=path, drop_v=drop)


def outline(sizing):
    """The pixel's width and height and the row line's width, and the strap's width and via length, in um.

    These are the values that the tiler draws from, read from the floorplan and the strap's
    generator rather than from a drawn layout.
    """
    from rhips.cells import strap
    from rhips.layout import microns
    from rhips.models.area import HEIGHT, plan

    vss = strap.verticals()["VSS"]
    return ((microns(plan(sizing).width), microns(HEIGHT), microns(ROW_WIDTH_UNITS)),
            (microns(vss.width), microns(vss.width - VIA_MARGIN_UNITS)))


def report(rows, cols, lines_um, strap_um, placed=None):
    """Printable lines for an array, from the pixel's outline, the strap's widths in um and
    the cells that the tiler places (the array's own grid unless given)."""
    pixel_width, pixel_height, row_width = lines_um
    strap_width, via_length = strap_um
    sides = strap_sides(netlist.grid(rows, cols) if placed is None else placed, rows, cols)
    found = worst(rows, cols, pixel_width, pixel_height, row_width, strap_width, via_length,
                  straps=len(sides))
    start = "middle pixel" if len(sides) == 2 else "far pixel"
    return (f"{rows} x {cols} supply, each rail through the {' and '.join(sides)} "
            f"strap{'s' if len(sides) == 2 else ' only'}: {start} of the bottom row to the top edge "
            f"{found.path_ohm:.1f} ohm (row {found.row_ohm:.1f}, via2 {found.via_ohm:.2f}, strap {found.strap_ohm:.1f}), "
            f"drop {1e3 * found.drop_v:.3f} mV with {1e9 * PIXEL_CURRENT:.0f} nA in every cell")
