"""Supply resistance and IR drop of the array."""

import re

import numpy as np
import pytest

from rhips import cli
from rhips.array import netlist, supply
from rhips.errors import RhipsError

# Drawn pixel and strap, in um
PIXEL = (28.13, 30.5)
ROW_WIDTH = 0.3
STRAP_WIDTH = 2.0
VIA_LENGTH = 1.8


def ladder_drop(rows, cols, current, sides=(0, 1)):
    """Worst drop of the drawn rail solved as a resistor network, one node per cell.

    Each row line links the cell centres and reaches each strap (0 left, 1 right)
    through half a cell and the via2; each strap is a chain of one node per row,
    fed at its top.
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
        ends = (line * cells, line * cells + cells - 1)
        for side in sides:
            join(ends[side], strap_node(side, line), segment / 2 + via)
            if line + 1 < lines:
                join(strap_node(side, line), strap_node(side, line + 1), strap_segment)

    # Feed each strap half a segment above its top node, and tie off the nodes of a missing one
    for side in (0, 1):
        top = strap_node(side, 0)
        if side in sides:
            conductance[top, top] += 1 / (strap_segment / 2)
        else:
            for line in range(lines):
                conductance[strap_node(side, line), strap_node(side, line)] = 1.0
    drops = np.linalg.solve(conductance, sink)
    return drops.max()


def without_right_straps(rows, cols, grid=netlist.grid):
    """The array's grid with its right strap column left out."""
    return [cell for cell in grid(rows, cols) if not (cell[0] == "strap" and cell[2] == cols + 2)]


def test_hand_figure_16x16():
    found = supply.worst(16, 16, *PIXEL, ROW_WIDTH, STRAP_WIDTH, VIA_LENGTH)
    print(f"\n16 x 16: path {found.path_ohm:.2f} ohm, drop {1e3 * found.drop_v:.3f} mV", flush=True)

    # 18 cells of 28.13 um on a 0.3 um metal-3 line at 0.047 ohm/sq is 79.33 ohm, half of it
    # to the middle; 18 rows of 30.5 um on a 2 um metal-2 strap at 0.125 ohm/sq is 34.31 ohm;
    # four via2 cuts of 3.41 ohm
    assert found.row_ohm == pytest.approx(39.66, abs=0.01)
    assert found.strap_ohm == pytest.approx(34.31, abs=0.01)
    assert found.via_ohm == pytest.approx(0.8525, abs=1e-4)
    assert found.path_ohm == pytest.approx(74.83, abs=0.02)

    # 3.24 uA per row sags 32.1 uV, 1.62 uA through the via is 1.4 uV, and 29.16 uA
    # up the strap drops 500.2 uV at its foot
    assert found.drop_v == pytest.approx(533.8e-6, rel=1e-3)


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


def test_hand_figure_16x16_one_strap():
    found = supply.worst(16, 16, *PIXEL, ROW_WIDTH, STRAP_WIDTH, VIA_LENGTH, straps=1)
    print(f"\n16 x 16, one strap: path {found.path_ohm:.2f} ohm, drop {1e3 * found.drop_v:.3f} mV", flush=True)

    # The whole 79.33 ohm row lies between the far pixel and the one strap, which
    # is the same 34.31 ohm as before and the same via2
    assert found.row_ohm == pytest.approx(79.33, abs=0.01)
    assert found.strap_ohm == pytest.approx(34.31, abs=0.01)
    assert found.path_ohm == pytest.approx(114.49, abs=0.02)

    # 3.24 uA per row sags 128.5 uV at the far end, 3.24 uA through the via is 2.8 uV,
    # and 58.32 uA up the one strap drops 1000.6 uV at its foot
    assert found.drop_v == pytest.approx(1131.8e-6, rel=1e-3)


@pytest.mark.parametrize("rows, cols", [(2, 2), (8, 8), (16, 16), (3, 12)])
def test_one_strap_against_the_resistor_network(rows, cols):
    found = supply.worst(rows, cols, *PIXEL, ROW_WIDTH, STRAP_WIDTH, VIA_LENGTH, straps=1)
    for side in (0, 1):
        solved = ladder_drop(rows, cols, supply.PIXEL_CURRENT, sides=(side,))
        print(f"\n{rows} x {cols}, strap {side}: formula {1e6 * found.drop_v:.1f} uV, "
              f"network {1e6 * solved:.1f} uV", flush=True)
        assert found.drop_v == pytest.approx(solved, rel=0.01)


def test_strap_sides_follow_the_placed_cells():
    assert supply.strap_sides(netlist.grid(4, 6), 4, 6) == ["left", "right"]
    assert supply.strap_sides(without_right_straps(4, 6), 4, 6) == ["left"]
    only_right = [cell for cell in netlist.grid(4, 6) if not (cell[0] == "strap" and cell[2] == -1)]
    assert supply.strap_sides(only_right, 4, 6) == ["right"]


def test_strap_sides_refuse_what_the_figure_cannot_take():
    placed = netlist.grid(4, 4)
    cases = [
        ([cell for cell in placed if cell != ("strap", 3, 6)], "the right strap column holds 5 of 6 rows"),
        ([cell for cell in placed if cell[0] != "strap"], "no strap column is placed"),
        (placed + [("strap", line, 3) for line in range(6)], "a strap stands in grid column 3"),
    ]
    for cells, pattern in cases:
        with pytest.raises(RhipsError, match=pattern) as caught:
            supply.strap_sides(cells, 4, 4)
        print(f"\nrefused: {caught.value}", flush=True)
    with pytest.raises(RhipsError, match="one or two strap columns, not 3"):
        supply.worst(4, 4, *PIXEL, ROW_WIDTH, STRAP_WIDTH, VIA_LENGTH, straps=3)


def printed_supply(output):
    """Array size, path in ohm and drop in mV of every printed supply line."""
    found = re.findall(r"^(\d+ x \d+) supply, .* to the top edge ([\d.]+) ohm .*drop ([\d.]+) mV", output, re.M)
    return {size: (float(path), float(drop)) for size, path, drop in found}


def test_standard_arrays_print_the_readme_figures(repo_root, tmp_path, capsys):
    code = cli.main(["cells", "--netlist-only", "--sizing", str(repo_root / "sizing" / "pwm_pixel.toml"),
                     "--build", str(tmp_path / "build")])
    output = capsys.readouterr().out
    print(f"\n{output}", flush=True)
    assert code == 0
    assert printed_supply(output) == {"4 x 4": (25.4, 0.023), "8 x 8": (41.8, 0.096), "16 x 16": (74.5, 0.534)}
    assert output.count("through the left and right straps: middle pixel") == 3


def test_tiling_with_one_strap_column_prints_one_strap(repo_root, tmp_path, monkeypatch, capsys):
    # Leave the right strap column out of the placement that the netlist and the figure share
    monkeypatch.setattr(netlist, "grid", without_right_straps)
    build = tmp_path / "build"
    code = cli.main(["array", "--rows", "16", "--cols", "16", "--netlist-only",
                     "--sizing", str(repo_root / "sizing" / "pwm_pixel.toml"), "--build", str(build)])
    output = capsys.readouterr().out
    print(f"\n{output}", flush=True)
    assert code == 0
    straps = re.findall(r"^xstrap_(\w+)_\d+ ", (build / "spice" / "pwm_array16.spice").read_text(), re.M)
    assert straps == ["left"] * 18

    # The figures of test_hand_figure_16x16_one_strap for the drawn pixel's 27.89 um in place of 28.13 um
    assert printed_supply(output) == {"16 x 16": (113.8, 1.131)}
    assert "through the left strap only: far pixel of the bottom row" in output
