"""Pixel floorplan and device footprints."""

import math
from dataclasses import dataclass

from rhips.cells import comparator, fire_latch, gain_cell
from rhips.layout import UNITS_PER_UM, Rect, microns, units
from rhips.sizing import MAX_FINGERS, widest

# Magic's thick-oxide devices, in layout units: diffusion and contact beside
# each finger, contacts and poly beyond the channel width, and the n-well
# margin that a pfet carries on each side
FINGER_EDGE = 58
EXTRA_HEIGHT = {"nfet": 114, "pfet": 162}
WELL_MARGIN = {"nfet": 0, "pfet": 36}

# Box bottom to diffusion bottom, by kind and gate side
DIFFUSION_BELOW = {("nfet", "top"): 26, ("nfet", "bottom"): 88,
                   ("pfet", "top"): 62, ("pfet", "bottom"): 100}

# Diffusion contacts: inset from the diffusion edge, and width; gate
# contacts: space from the diffusion
CONTACT_INSET = 12
CONTACT_WIDTH = 34
GATE_SPACE = {"nfet": 38, "pfet": 47}

# Pixel outline, in layout units
MARGIN = 140
HEIGHT = 6100

# Reset and cancel devices left of the latch, and the latch's NMOS row above the photodiode
RESET_DIFF_X = 300
LATCH_SPACE = 40
LATCH_Y = 232

# Right column origin: clearance to the photodiode and to the latch, and the
# 2.0 um (with margin) that Magic keeps between the latch's high-voltage
# n-well and the comparator's, measured corner to corner
PHOTODIODE_SPACE = 180
LATCH_WELL_SPACE = 300
WELL_SPACE = 410

# Column lines (metal 2) from the origin. The read lines pass between the
# photodiode route and the memory because the column holds them at VDD while
# the pixel integrates. The data bus and PRDY, which move then, stay on the
# far side of the memory.
COLUMN_OFFSET = {"RBL3": 40, "RBL2": 228, "RBL1": 416, "RBL0": 604, "VSS": 1371, "VDD": 1494,
                 "D0": 1976, "D1": 2076, "D2": 2176, "D3": 2276, "PRDY": 2376}
MEMORY_OFFSET = 704

# A grounded metal-2 shield runs between each pair of adjacent read lines, 0.3 um
# from both. A read line floats during RMRE, and with the lines 0.3 um apart and
# nothing between them a 16-row column coupled 47 fF from each neighbour, enough
# for two discharging neighbours to pull a line that holds a 0 below VDD/2.
READ_SHIELD_OFFSET = (134, 322, 510)
READ_SHIELD_WIDTH = 28

# Right edge: the WWL drop beyond PRDY and the OUT column, the COMP track, then
# the VREF and VBN drops, clear of the comparator, and the shield spine. The WWL
# drop keeps its via pads 0.14 um from PRDY and its wire 0.14 um from COMP's via
# pads. Beside PRDY rather than VREF, its fall at the fire kicks a digital line
# and leaves the comparators' shared threshold alone.
WWL_OFFSET = 2460
WWL_BEYOND_OUT = 73
COMP_SPACE = 80
VREF_SPACE = 154
VREF_BEYOND_COMPARATOR = 50
VBN_SPACE = 100
EDGE_SPACE = 150

# Memory: fixed rows, with the comparator at least 1 um below its tap
MEMORY_Y = 3412
MEMORY_PITCH = 540
MEMORY_GAP = 60
MEMORY_TAP = (132, 48)
COMPARATOR_SPACE = 200

# A read diffusion sits diagonally below the next bit's write diffusion.
# Magic bridges their thick-oxide and implant markers and, at some distances,
# leaves notches that fail DRC. The distances that a sweep found clean are
# 0.65 to 0.75 um (the first pass has 0.715 um) and 1.1 um or more.
OXIDE_BAND = (130, 150)
OXIDE_APART = 220

# Metal-2 pad of a via stack to the centre of a column line, and a metal-1
# pad at a column to the nearest edge of the memory
PAD_SPACE = 84
MEMORY_SPACE = 54

def drawn(value_um):
    """A width or length as Magic draws it, in layout units.

    Magic grows the box by half the value on each side and snaps each half to
    the grid, rounding halves up, so only multiples of 0.01 um are exact.
    """
    return 2 * math.floor(value_um * UNITS_PER_UM / 2 + 0.5 + 1e-6)


@dataclass(frozen=True)
class Device:
    """Box of one generated device, in layout units."""
    kind: str
    w: int
    l: int
    fingers: int = 1
    gate: str = "top"

    @classmethod
    def sized(cls, kind, w, l, fingers=1, gate="top"):
        return cls(kind, drawn(w), drawn(l), fingers, gate)

    @property
    def width(self):
        return self.fingers * self.l + (self.fingers + 1) * FINGER_EDGE + 2 * WELL_MARGIN[self.kind]

    @property
    def height(self):
        return self.w + EXTRA_HEIGHT[self.kind]

    @property
    def diffusion(self):
        """Bottom and top of the diffusion above the box bottom."""
        bottom = DIFFUSION_BELOW[(self.kind, self.gate)]
        return bottom, bottom + self.w

    def contact_x(self, index):
        """Centre of a diffusion contact from the box's left edge."""
        return (WELL_MARGIN[self.kind] + CONTACT_INSET + CONTACT_WIDTH // 2
                + index * (self.l + FINGER_EDGE))

    def contact_y(self):
        """Centre of the diffusion contacts above the box bottom."""
        bottom, top = self.diffusion
        return (bottom + top) // 2

    def gate_y(self):
        """Centre of the gate contacts above the box bottom."""
        bottom, top = self.diffusion
        if self.gate == "bottom":
            return bottom - GATE_SPACE[self.kind] - CONTACT_WIDTH // 2
        return top + GATE_SPACE[self.kind] + CONTACT_WIDTH // 2

    def gate_x(self):
        """Centre of the first gate contact from the box's left edge."""
        return self.contact_x(0) + (self.l + FINGER_EDGE) // 2


def footprint(kind, w, l, fingers=1):
    """(x, y) size in um of Magic's generated thick-oxide device, w per finger."""
    device = Device.sized(kind, w, l, fingers)
    return microns(device.width), microns(device.height)


def comparator_devices(sizing):
    return {name: Device.sized(spec.kind, spec.w, spec.l, spec.fingers, spec.gate)
            for name, spec in comparator.specs(sizing).items()}


def comparator_outline(sizing, x, y):
    """Right edge, top and OUT column of the comparator drawn at (x, y)."""
    device = comparator_devices(sizing)
    tail, sink, switch, pair = device["tail"], device["stage2_n"], device["stage2_switch"], device["pair"]
    load, drive = device["load"], device["stage2_p"]

    # Row A, then the pair and the PMOS row
    sink_x = x + tail.width + comparator.SINK_GAP
    switch_x = sink_x + sink.width + comparator.SWITCH_GAP
    row_a_top = y + max(tail.diffusion[1], sink.diffusion[1], switch.diffusion[1] + comparator.SWITCH_HEADROOM)
    row_b = row_a_top + comparator.row_b_space(max(tail.w, sink.w, switch.w), pair.w) - pair.diffusion[0]
    inm_x = x + pair.width + comparator.PAIR_GAP
    row_c = row_b + pair.height + comparator.ROW_C_SPACE
    drive_x = x + 2 * (load.width - comparator.PMOS_SHARE)
    pdiff_top = row_c + max(load.diffusion[1], drive.diffusion[1])

    right = max(switch_x + switch.width, inm_x + pair.width, drive_x + drive.width + comparator.WELL_SIDE)
    top = pdiff_top + comparator.TAP_SPACE + comparator.TAP_WIDTH + comparator.WELL_OVER_TAP
    out_x = max(drive_x + drive.contact_x(1), switch_x + switch.width + comparator.OUT_SPACE,
                inm_x + pair.width + comparator.OUT_SPACE)
    return right, top, out_x


def gain_cell_outline(sizing):
    """Width, height and the x of the points that the pixel wires to, from the memory's left edge."""
    write, read, select = (Device.sized(spec.kind, spec.w, spec.l, spec.fingers, spec.gate)
                           for spec in gain_cell.specs(sizing))

    # Read gate level with the write source, select source level with the read drain
    read_y = write.contact_y() - read.gate_y()
    select_y = read_y + read.diffusion[0] + CONTACT_INSET + 30 - select.contact_y()
    bottom = min(0, read_y, select_y)
    top = max(write.height, read_y + read.height, select_y + select.height)

    # The mirrored bits run select, read, write; the cycle register write, read, select
    width = select.width + gain_cell.SELECT_GAP + read.width + gain_cell.WRITE_GAP + write.width
    mirrored_read = select.width + gain_cell.SELECT_GAP
    plain_read = write.width + gain_cell.WRITE_GAP

    # Read diffusion top to the next bit's write diffusion
    next_write = MEMORY_PITCH + write.diffusion[0] - (read_y + read.diffusion[1])
    return {
        "width": width,
        "height": top - bottom,
        "oxide_gap": next_write,
        "ground": mirrored_read + read.contact_x(1),
        "write_gate": mirrored_read + read.width + gain_cell.WRITE_GAP + write.gate_x(),
        "cycle_write_gate": write.gate_x(),
        "cycle_select_gate": plain_read + read.width + gain_cell.SELECT_GAP + select.gate_x(),
    }


@dataclass(frozen=True)
class Plan:
    """Horizontal plan of the pixel in layout units, with the slack of each rule."""
    width: int
    height: int
    side: int
    origin: int
    latch_x: int
    columns: dict
    read_shields: tuple
    memory_x: int
    comp_x: int
    wwl_x: int
    vref_x: int
    vbn_x: int
    comparator_right: int
    comparator_top: int
    out_x: int
    memory_right: int
    slack: dict

    @property
    def photodiode(self):
        return Rect(MARGIN, MARGIN, MARGIN + self.side, MARGIN + self.side)

    def failures(self):
        return {rule: value for rule, value in self.slack.items() if value < 0}


def plan(sizing):
    reset, cancel = sizing["reset"], sizing["cancel"]
    side = units(sizing.photodiode_side)

    # Reset, cancel and latch from the left; the right column after the wider of latch and photodiode
    reset_box = Device.sized("pfet", reset.w, reset.l, gate="bottom")
    cancel_box = Device.sized("pfet", cancel.w, cancel.l, gate="bottom")
    reset_x = RESET_DIFF_X - (reset_box.contact_x(0) - CONTACT_WIDTH // 2 - CONTACT_INSET)
    latch_x = reset_x + reset_box.width + cancel_box.width + LATCH_SPACE
    latch_right = latch_x + fire_latch.WELL_RIGHT
    comparator_top = comparator_outline(sizing, 0, comparator.ROW_A_Y)[1]
    above = MARGIN + side + LATCH_Y + fire_latch.PMOS_ROW - comparator_top
    corner = WELL_SPACE if above <= 0 else math.ceil(math.sqrt(max(0, WELL_SPACE ** 2 - above ** 2)))
    origin = max(MARGIN + side + PHOTODIODE_SPACE,
                 latch_right + max(LATCH_WELL_SPACE, comparator.WELL_SIDE + corner))

    # Columns and memory from the origin
    columns = {net: origin + offset for net, offset in COLUMN_OFFSET.items()}
    read_shields = tuple(origin + offset for offset in READ_SHIELD_OFFSET)
    memory_x = origin + MEMORY_OFFSET
    cell = gain_cell_outline(sizing)
    memory_right = memory_x + cell["width"]

    # Comparator at the origin, and the right edge beyond it or beyond the columns
    comparator_right, comparator_top, out_x = comparator_outline(sizing, origin, comparator.ROW_A_Y)
    wwl_x = max(origin + WWL_OFFSET, out_x + WWL_BEYOND_OUT)
    comp_x = wwl_x + COMP_SPACE
    vref_x = max(comp_x + VREF_SPACE, comparator_right + VREF_BEYOND_COMPARATOR)
    vbn_x = vref_x + VBN_SPACE
    width = vbn_x + EDGE_SPACE

    # Rules, in layout units until the end
    vss, vdd = columns["VSS"], columns["VDD"]
    cycle_write_gate = memory_x + cell["cycle_write_gate"]
    cycle_select_gate = memory_x + cell["cycle_select_gate"]
    write_gate = memory_x + cell["write_gate"]
    pads = (cycle_write_gate, cycle_select_gate, write_gate)
    slack = {
        "comparator_height": MEMORY_Y - MEMORY_TAP[0] - COMPARATOR_SPACE - comparator_top,
        "memory_pitch": MEMORY_PITCH - MEMORY_GAP - cell["height"],
        "memory_oxide": max(min(cell["oxide_gap"] - OXIDE_BAND[0], OXIDE_BAND[1] - cell["oxide_gap"]),
                            cell["oxide_gap"] - OXIDE_APART),
        "memory_width": columns["D0"] - MEMORY_SPACE - memory_right,
        "cycle_ground": min(vss - cycle_write_gate - PAD_SPACE, cycle_select_gate - PAD_SPACE - vss),
        "vss_column": abs(write_gate - vss) - PAD_SPACE,
        "vdd_column": min(abs(pad - vdd) for pad in pads) - PAD_SPACE,
        "comparator_fingers": min(units(widest(name) - sizing[name].w) for name in MAX_FINGERS),
    }
    return Plan(width=width, height=HEIGHT, side=side, origin=origin, latch_x=latch_x, columns=columns,
                read_shields=read_shields, memory_x=memory_x, comp_x=comp_x, wwl_x=wwl_x, vref_x=vref_x, vbn_x=vbn_x,
                comparator_right=comparator_right, comparator_top=comparator_top, out_x=out_x,
                memory_right=memory_right, slack=slack)


@dataclass(frozen=True)
class Floorplan:
    """Outline of the drawn pixel in um, and the slack of each rule in um."""
    width_um: float
    height_um: float
    area_um2: float
    junction_um2: float
    fill_factor_pct: float
    slack: dict

    @property
    def fits(self):
        return all(value >= 0 for value in self.slack.values())


def floorplan(sizing):
    layout = plan(sizing)
    width, height = microns(layout.width), microns(layout.height)
    junction = microns(layout.side) ** 2
    return Floorplan(width_um=width, height_um=height, area_um2=width * height,
                     junction_um2=junction, fill_factor_pct=100 * junction / (width * height),
                     slack={rule: microns(value) for rule, value in layout.slack.items()})
