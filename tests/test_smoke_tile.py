"""Tile smoke test."""

import math
import re
import time

import pytest
from conftest import REPO

from rhips import frame, spice, stimulus
from rhips.array import netlist as array_netlist
from rhips.bench import header, supplies
from rhips.devices import PFET, VDD
from rhips.gray import CYCLE_STEPS
from rhips.sizing import load_sizing
from rhips.stimulus import FRAME_OFFSET, STEP

ROWS = COLUMNS = 4
STEPS = 2 * CYCLE_STEPS
LINE_LOAD = 100e-15
PRECHARGE_DEVICE = "w=1 l=0.5"

# Two lit pixels, one firing in cycle 0 and one in cycle 1. PD swings about 2 V on
# 0.12 pF, so 38 nA fires near step 6 and 11 nA near step 21. Each light ends as its
# pixel's WWL falls, as in the code bench, because a photocurrent left on pulls PD below
# ground and stopped the run at 14.4 us on a timestep too small.
LIT = {(0, 1): 38e-9, (2, 3): 11e-9}

# A fire this close to a change of the counter word may store either neighbour
EDGE_MARGIN = 30e-9


def deck(netlist, stimulus_file, schedule):
    ports = array_netlist.ports(ROWS, COLUMNS)
    nets = []
    for port in ports:
        name, _, index = port.rpartition("_")
        if port == "VSS":
            nets.append("0")
        elif name in ("RST_B", "RST", "CCLK") or re.fullmatch(r"D\d", name):
            nets.append(name)
        else:
            nets.append(port)
    lines = [*header("pwm_tile4 smoke testbench", netlist, "tt"), ".option reltol=1e-4", *supplies(), "",
             "* tile and light",
             f"xdut {' '.join(nets)} {array_netlist.cell_name(ROWS, COLUMNS)}"]
    for (row, column), current in LIT.items():
        pixel = f"xdut.xpixel_{row}_{column}"
        lines.append(f"bph_{row}_{column} {pixel}.pd 0 i={current:g} * 0.5 * "
                     f"(1 + tanh((v({pixel}.wwl) - {VDD / 2:g}) / 0.05))")

    lines += ["", "* counter, clocks and scans", f".include {stimulus_file}", "", "* column lines"]
    for node in frame.line_nodes(COLUMNS):
        gate = stimulus.PRDY_PRECHARGE if node.startswith("PRDY") else stimulus.MEMORY_PRECHARGE
        lines += [f"xpch_{node.lower()} {node} {gate} VDD VDD {PFET} {PRECHARGE_DEVICE}",
                  f"cload_{node.lower()} {node} 0 {LINE_LOAD:g}"]

    lines += ["", "* analysis", f".tran 10n {stimulus.sim_time(schedule.end):.10g} 0 20n", ".control", "run"]
    for row, column in LIT:
        lines.append(f"meas tran wwl_fall_{row}_{column} when v(xdut.xpixel_{row}_{column}.wwl)={VDD / 2} fall=1")
    lines += [*frame.wrdata_lines("lines.txt", COLUMNS), ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def tile_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile")
    sizing = load_sizing(REPO / "sizing" / "pwm_pixel.toml")
    netlist = folder / "pwm_tile4.spice"
    netlist.write_text(array_netlist.netlist(sizing, ROWS, COLUMNS))
    schedule = stimulus.write_frame(folder / "frame.spice", ROWS, STEPS)

    started = time.monotonic()
    print(f"\nsimulating pwm_tile4 to {stimulus.sim_time(schedule.end) * 1e6:.1f} us", flush=True)
    expect = [f"wwl_fall_{row}_{column}" for row, column in LIT]
    result = spice.run(deck(netlist, folder / "frame.spice", schedule), "tile", folder, expect=expect)
    print(f"pwm_tile4 run took {time.monotonic() - started:.0f} s", flush=True)
    pixels = frame.decode_table(folder / "tile" / "lines.txt", schedule, COLUMNS)
    return result, pixels


def fired_step(result, row, column):
    """The step in which WWL fell, and whether that fall lay near a change of the counter word."""
    fall = result[f"wwl_fall_{row}_{column}"] - FRAME_OFFSET
    step = math.floor(fall / STEP)
    near = min(fall - step * STEP, (step + 1) * STEP - fall) < EDGE_MARGIN
    return step, near


def test_lit_pixels_decode_to_their_fire(tile_run):
    result, pixels = tile_run
    decoded = {(pixel.row, pixel.column): pixel for pixel in pixels}
    for (row, column) in LIT:
        step, near = fired_step(result, row, column)
        pixel = decoded[(row, column)]
        print(f"pixel {row},{column}: WWL fell in step {step}, cycle {pixel.cycle}, nibble {pixel.nibble:04b}, "
              f"decoded step {pixel.step}", flush=True)
        assert not pixel.dark
        if near:
            assert abs(pixel.step - step) <= 1
        else:
            assert pixel.step == step
    cycles = sorted(decoded[place].cycle for place in LIT)
    assert cycles == [0, 1]


def test_dark_pixels_report_no_fire(tile_run):
    _, pixels = tile_run
    fired = [(pixel.row, pixel.column) for pixel in pixels if not pixel.dark]
    print(f"\npixels that report a fire: {fired}", flush=True)
    assert len(pixels) == ROWS * COLUMNS
    assert sorted(fired) == sorted(LIT)
