"""Supply resistance and IR drop of the array."""

import numpy as np
import pytest

from rhips.array import supply

# Drawn pixel and strap, in um
PIXEL = (26.62, 30.5)
ROW_WIDTH = 0.3
STRAP_WIDTH = 2.0
VIA_LENGTH = 1.8


def ladder_drop(rows, cols, current):
    """Worst drop of the drawn rail solved as a resistor network, one node per cell.

    Each row line links the cell centres and reaches each strap through half a
    cell and the via2; each strap is a chain of one node per row, fed at its top.
    """
    pixel_width, pixel_height = PIXEL
    segment = supply.METAL3_SHEET * pixel_width / ROW_WIDTH
    via = supply.VIA2_CUT / supply.via2_cuts(VIA_LENGTH)
    strap_segment = supply.METAL2_SHEET * pixel_height / STRAP_WIDTH
    lines, cells = rows + 2, cols + 2
    count = lines * cells + 2 * lines
    conductance = np.zeros((count, count))
    sink = np.zeros(count)

    def join(a, b, resistance):
        g = 1 / resistance
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    def strap_node(side, line):
        return lines * cells + side * lines + line

    for line in range(lines):
        for place in range(cells):
            node = line * cells + place
            sink[node] = current
            if place + 1 < cells:
                join(node, node + 1, segment)
        join(line * cells, strap_node(0, line), segment / 2 + via)
        join(line * cells + cells - 1, strap_node(1, line), segment / 2 + via)
        for side in (0, 1):
            if line + 1 < lines:
                join(strap_node(side, line), strap_node(side, line + 1), strap_segment)

    # Feed each strap half a segment above its top node
    for side in (0, 1):
        conductance[strap_node(side, 0), strap_node(side, 0)] += 1 / (strap_segment / 2)
    drops = np.linalg.solve(conductance, sink)
    return drops.max()


def test_hand_figure_16x16():
    found = supply.worst(16, 16, *PIXEL, ROW_WIDTH, STRAP_WIDTH, VIA_LENGTH)
    print(f"\n16 x 16: path {found.path_ohm:.2f} ohm, drop {1e3 * found.drop_v:.3f} mV", flush=True)

    # 18 cells of 26.62 um on a 0.3 um metal-3 line at 0.047 ohm/sq is 75.07 ohm, half of it
    # to the middle; 18 rows of 30.5 um on a 2 um metal-2 strap at 0.125 ohm/sq is 34.31 ohm;
    # four via2 cuts of 3.41 ohm
    assert found.row_ohm == pytest.approx(37.54, abs=0.01)
    assert found.strap_ohm == pytest.approx(34.31, abs=0.01)
    assert found.via_ohm == pytest.approx(0.8525, abs=1e-4)
    assert found.path_ohm == pytest.approx(72.70, abs=0.02)

    # 3.24 uA per row sags 30.4 uV, 1.62 uA through the via is 1.4 uV, and 29.16 uA
    # up the strap drops 500.2 uV at its foot
    assert found.drop_v == pytest.approx(532.0e-6, rel=1e-3)


@pytest.mark.parametrize("rows, cols", [(2, 2), (4, 4), (8, 8), (16, 16), (3, 12)])
def test_against_the_resistor_network(rows, cols):
    found = supply.worst(rows, cols, *PIXEL, ROW_WIDTH, STRAP_WIDTH, VIA_LENGTH)
    solved = ladder_drop(rows, cols, supply.PIXEL_CURRENT)
    print(f"\n{rows} x {cols}: formula {1e6 * found.drop_v:.1f} uV, network {1e6 * solved:.1f} uV", flush=True)
    assert found.drop_v == pytest.approx(solved, rel=0.01)


def test_via_cuts():
    assert supply.via2_cuts(0.28) == 1
    assert supply.via2_cuts(0.68) == 2
    assert supply.via2_cuts(1.8) == 4
