"""Supply resistance of an array."""

import math
from dataclasses import dataclass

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


def via2_cuts(length_um):
    return max(1, math.floor((length_um - 2 * VIA2_BORDER + VIA2_SPACE) / (VIA2_SIZE + VIA2_SPACE)))


@dataclass(frozen=True)
class Supply:
    """Worst supply path of one rail, from the pixel in the middle of the bottom row to the top of a strap."""
    row_ohm: float
    via_ohm: float
    strap_ohm: float
    path_ohm: float
    drop_v: float


def worst(rows, cols, pixel_width_um, pixel_height_um, row_width_um, strap_width_um, via_length_um,
          current=PIXEL_CURRENT):
    """Resistance and IR drop of a rail (VDD or VSS, which are drawn alike).

    Each row line runs over cols + 2 cells between the two straps and feeds its
    cells from both ends. The strap verticals take half of every row each, and
    are fed from the array's top edge. Dummies are counted at the pixel current,
    and the metal-2 column lines that join the rows are left out, so the figure
    bounds the drawn mesh from above.
    """
    cells = cols + 2
    row_total = METAL3_SHEET * cells * pixel_width_um / row_width_um
    strap_total = METAL2_SHEET * (rows + 2) * pixel_height_um / strap_width_um
    via = VIA2_CUT / via2_cuts(via_length_um)

    # Series path from the middle pixel to one strap and up to its top
    path = row_total / 2 + via + strap_total

    # Drops: a line loaded evenly and fed at both ends sags by I R / 8 in the
    # middle, and one fed at one end by I R / 2 at the far end
    row_current = cells * current
    strap_current = (rows + 2) * row_current / 2
    drop = row_current * row_total / 8 + (row_current / 2) * via + strap_current * strap_total / 2
    return Supply(row_ohm=row_total / 2, via_ohm=via, strap_ohm=strap_total, path_ohm=path, drop_v=drop)


def report(rows, cols, lines_um, strap_um):
    """Printable lines for an array, from the pixel's outline and the strap's widths in um."""
    pixel_width, pixel_height, row_width = lines_um
    strap_width, via_length = strap_um
    found = worst(rows, cols, pixel_width, pixel_height, row_width, strap_width, via_length)
    return (f"{rows} x {cols} supply, each rail: middle pixel of the bottom row to the top edge "
            f"{found.path_ohm:.1f} ohm (row {found.row_ohm:.1f}, via2 {found.via_ohm:.2f}, strap {found.strap_ohm:.1f}), "
            f"drop {1e3 * found.drop_v:.3f} mV with {1e9 * PIXEL_CURRENT:.0f} nA in every cell")
