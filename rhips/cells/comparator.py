"""Two-stage comparator."""

import math

from rhips.devices import mosfet
from rhips.errors import RhipsError
from rhips.layout import DeviceSpec
from rhips.sizing import MAX_FINGER_WIDTH, MAX_FINGERS

SUBCKT_PORTS = "INP INM VBN OUT ENABLE VDD VSS"


def fingers(size):
    count = max(1, math.ceil(size.w / MAX_FINGER_WIDTH - 1e-9))
    return count, round(size.w / count, 3)


def device_lines(name, nodes, kind, size):
    count, width = fingers(size)
    return [mosfet(f"x{name}{'' if count == 1 else chr(ord('a') + k)}", nodes, kind, width, size.l)
            for k in range(count)]


def subckt(sizing):
    nfet, pfet = "nfet", "pfet"
    lines = [f".subckt comparator {SUBCKT_PORTS}"]
    lines += device_lines("inp", "MIRROR INP TAIL VSS", nfet, sizing["pair"])
    lines += device_lines("inm", "STAGE1 INM TAIL VSS", nfet, sizing["pair"])
    lines += device_lines("mirror", "MIRROR MIRROR VDD VDD", pfet, sizing["load"])
    lines += device_lines("load", "STAGE1 MIRROR VDD VDD", pfet, sizing["load"])
    lines += device_lines("tail", "TAIL VBN VSS VSS", nfet, sizing["tail"])
    lines += device_lines("drive", "OUT STAGE1 VDD VDD", pfet, sizing["stage2_p"])
    lines += device_lines("sink", "SINK VBN VSS VSS", nfet, sizing["stage2_n"])
    lines += device_lines("switch", "OUT ENABLE SINK VSS", nfet, sizing["stage2_switch"])
    lines.append(".ends comparator")
    return "\n".join(lines)


def specs(sizing):
    result = {}
    for name, kind in (("pair", "nfet"), ("load", "pfet"), ("tail", "nfet"),
                       ("stage2_p", "pfet"), ("stage2_n", "nfet"), ("stage2_switch", "nfet")):
        count, width = fingers(sizing[name])
        gate = "top" if kind == "nfet" and name != "pair" else "bottom"
        result[name] = DeviceSpec(kind, width, sizing[name].l, count, gate)
    return result


class ComparatorPins:
    """Connection points of the drawn comparator, in layout units."""

    def __init__(self, **points):
        self.__dict__.update(points)


# Lower edge of row A in the pixel
ROW_A_Y = 260

# Placement, in layout units: row A box to box, pair box to box, row A
# diffusion to row B diffusion, row B box to row C box, and the overlap of the
# PMOS boxes in their shared n-well
SINK_GAP = 64
SWITCH_GAP = 64
PAIR_GAP = 60
ROW_B_SPACE = 220
ROW_C_SPACE = 180
PMOS_SHARE = 12

# Thick-oxide marker (HVI) between rows A and B: 0.72 um apart, with Magic's
# margin round a diffusion, which is wider round one narrower than 0.84 um
OXIDE_SPACE = 144
OXIDE_MARGIN = 37
NARROW_OXIDE_MARGIN = 42
NARROW_DIFFUSION = 168

# Taps: diffusion to tap, tap width, n-well beyond the tap and the devices,
# and the substrate tap below row A. The substrate tap keeps its thick-oxide
# marker 0.43 um above the cell's bottom, so that it clears the memory's
# marker in the pixel below by the kit's 0.7 um when pixels are stacked.
TAP_SPACE = 74
TAP_WIDTH = 84
WELL_OVER_TAP = 70
WELL_SIDE = 40
SUBSTRATE_TAP = (132, 48)
TAP_INSET = 25

# Metal-1 tracks: TAIL above row A's diffusion, the MIRROR jog below row C,
# OUT beyond rows A and B, and a MIRROR contact's space to the STAGE1 strap
TAIL_TRACK = 66
MIRROR_TRACK = 60
OUT_SPACE = 60
LANDING_SPACE = 100

# Local interconnect beyond a generated contact, and the height of an mcon's
# metal-1 pad, which straps take so that no notch opens beside a pad
LI_OVERHANG = 16
PAD_HEIGHT = 74

# Row A's top stands at least this far above the stage-2 switch's diffusion, so
# that the VBN strip passes 0.17 um over the switch's gate and its ENABLE strip
# even when the tail and sink are no taller than the switch
SWITCH_HEADROOM = 68


def row_b_space(row_a_width, pair_width):
    """Row A diffusion to row B diffusion, from the widths of the taller row A device and the pair."""
    def margin(width):
        return NARROW_OXIDE_MARGIN if width < NARROW_DIFFUSION else OXIDE_MARGIN
    return max(ROW_B_SPACE, OXIDE_SPACE + margin(row_a_width) + margin(pair_width))


def drains_of(placed, single):
    """Indices of the drain contacts: every other one from the second of two or more
    fingers, so that three run source, drain, source, drain, else the given side."""
    count = len(placed.diffusions)
    return list(range(1, count, 2)) if count > 2 else [single]


def drain_of(placed, single):
    """Index of the one drain contact of a device with one or two fingers."""
    drains = drains_of(placed, single)
    if len(drains) != 1:
        raise RhipsError(f"a device of {len(placed.diffusions) - 1} fingers has {len(drains)} drains")
    return drains[0]


def sources_of(placed, drains):
    return [contact for index, contact in enumerate(placed.diffusions) if index not in drains]


def draw(layout, sizing, x, y, inp_x, inm_x, bias_x, enable_x):
    """Draw the comparator with row A's lower-left corner at (x, y).

    Row A holds the tail, the stage-2 sink and its switch, row B the input
    pair, row C the PMOS mirror, load and stage-2 driver inside an n-well.
    INP leaves in local interconnect to inp_x on the left, INM, VBN and
    ENABLE to inm_x, bias_x and enable_x on the right, so that the comparator
    puts no metal 2 under the columns.
    """
    from rhips.layout import Rect

    device = specs(sizing)
    for name, spec in device.items():
        if spec.fingers > MAX_FINGERS[name]:
            raise RhipsError(f"comparator {name}: W = {sizing[name].w} um needs {spec.fingers} "
                             f"fingers; the layout draws at most {MAX_FINGERS[name]}")
    pair_shape = layout.library.shape(device["pair"])

    # Place row A
    tail = layout.device("comp_tail", device["tail"], x, y)
    sink = layout.device("comp_sink", device["stage2_n"], tail.bbox.x1 + SINK_GAP, y)
    switch = layout.device("comp_switch", device["stage2_switch"], sink.bbox.x1 + SWITCH_GAP, y)
    row_a = (tail, sink, switch)
    tallest = max(tail.diffusions[0].y1, sink.diffusions[0].y1)
    lift = max(0, switch.diffusions[0].y1 + SWITCH_HEADROOM - tallest)
    row_a_top = tallest + lift + 12
    row_a_width = max(placed.diffusions[0].height for placed in row_a) + 24

    # Place row B above the taller of row A, so the thick-oxide markers stay apart
    space = row_b_space(row_a_width, pair_shape.diffusions[0].height + 24)
    row_b = row_a_top + space - (pair_shape.diffusions[0].y0 - 12 - pair_shape.bbox.y0)
    inp = layout.device("comp_inp", device["pair"], x, row_b)
    inm = layout.device("comp_inm", device["pair"], inp.bbox.x1 + PAIR_GAP, row_b)

    # Place row C above the pair
    row_c = inp.bbox.y1 + ROW_C_SPACE
    mirror = layout.device("comp_mirror", device["load"], x, row_c)
    load = layout.device("comp_load", device["load"], mirror.bbox.x1 - PMOS_SHARE, row_c)
    drive = layout.device("comp_drive", device["stage2_p"], load.bbox.x1 - PMOS_SHARE, row_c)
    right = max(switch.bbox.x1, inm.bbox.x1, drive.bbox.x1 + WELL_SIDE)

    # Tap the substrate below row A and the well above row C
    substrate = Rect(x, y - SUBSTRATE_TAP[0], max(switch.bbox.x1, inm.bbox.x1, drive.bbox.x1),
                     y - SUBSTRATE_TAP[1])
    layout.tap("p", substrate)
    pdiff_top = max(placed.diffusions[0].y1 for placed in (mirror, load, drive)) + 12
    well_tap = Rect(x + WELL_SIDE, pdiff_top + TAP_SPACE, drive.bbox.x1 - WELL_SIDE,
                    pdiff_top + TAP_SPACE + TAP_WIDTH)
    layout.tap("n", well_tap)
    nwell = Rect(x - WELL_SIDE, row_c, drive.bbox.x1 + WELL_SIDE, well_tap.y1 + WELL_OVER_TAP)
    layout.paint("nwell", nwell)

    # Drains: every other contact from the second of two or three fingers, else the right
    # one but for INP's
    tail_drains = drains_of(tail, 1)
    sink_drain = sink.diffusions[drain_of(sink, 1)]
    switch_source, switch_drain = switch.diffusions
    inp_drain_index, inm_drain_index = drain_of(inp, 0), drain_of(inm, 1)
    inp_drain, inm_drain = inp.diffusions[inp_drain_index], inm.diffusions[inm_drain_index]
    mirror_drain = mirror.diffusions[drain_of(mirror, 1)]
    load_drain = load.diffusions[drain_of(load, 1)]
    drive_drain = drive.diffusions[drain_of(drive, 1)]

    # Tie the sources to the taps in local interconnect
    for placed, drains in ((tail, tail_drains), (sink, [sink.diffusions.index(sink_drain)])):
        for contact in sources_of(placed, drains):
            layout.paint("locali", Rect(contact.x0, substrate.y1 - TAP_INSET - 10,
                                        contact.x1, contact.y0 + 10))
    for placed, drain in ((mirror, mirror_drain), (load, load_drain), (drive, drive_drain)):
        for contact in sources_of(placed, [placed.diffusions.index(drain)]):
            layout.paint("locali", Rect(contact.x0, contact.y1 - 10,
                                        contact.x1, well_tap.y0 + TAP_INSET + 10))

    # Join the tail and sink gates (VBN) along the taller device's gates, lifted clear of
    # the switch, and run them out to bias_x
    gate_row = max(tail.gates[0], sink.gates[0], key=lambda rect: rect.y0).moved(0, lift)
    bias = Rect(tail.gates[0].x0, gate_row.y0, bias_x + 17, gate_row.y1)
    layout.paint("locali", bias)
    # Cover the gate contacts' own overhang, so that no notch is left under the strip
    for placed in (tail, sink):
        layout.paint("locali", Rect(placed.gates[0].x0 - LI_OVERHANG, placed.gates[0].y0,
                                    placed.gates[-1].x1 + LI_OVERHANG, bias.y1))

    # Run the switch gate (ENABLE) out to enable_x, under the OUT column
    switch_gate = switch.gates[0]
    enable = Rect(switch_gate.x0, switch_gate.y0, enable_x + 17, switch_gate.y1)
    layout.paint("locali", enable)

    # Run INP out to the left and INM out to the right
    inp_gates, inm_gates = inp.gates, inm.gates
    inp_strip = Rect(inp_x - 17, inp_gates[0].y0, inp_gates[-1].x1, inp_gates[0].y1)
    inm_strip = Rect(inm_gates[0].x0, inm_gates[0].y0, inm_x + 17, inm_gates[0].y1)
    layout.paint("locali", inp_strip)
    layout.paint("locali", inm_strip)

    # Join the pair sources and the tail drains (TAIL) on a track above row A
    track = row_a_top + TAIL_TRACK
    pair_sources = sources_of(inp, [inp_drain_index]) + sources_of(inm, [inm_drain_index])
    for contact in pair_sources:
        layout.contact("mcon", contact.cx, contact.y0 + 30)
        layout.wire("metal1", (contact.cx, contact.y0 + 30), (contact.cx, track))
    for index in tail_drains:
        drain = tail.diffusions[index]
        layout.contact("mcon", drain.cx, drain.y1 - 30)
        layout.wire("metal1", (drain.cx, drain.y1 - 30), (drain.cx, track))
    tail_points = [contact.cx for contact in pair_sources] + [tail.diffusions[index].cx for index in tail_drains]
    layout.wire("metal1", (min(tail_points), track), (max(tail_points), track))

    # Join the mirror and load gates (MIRROR) and tie the mirror drain down to them
    gate_y = drive.gates[0].cy
    landing = min(inp_drain.cx, min(load_drain.cx, inm_drain.cx) - LANDING_SPACE)
    if landing != inp_drain.cx:
        landing = min(landing, inp_drain.cx - 60)
    mirror_gates = Rect(min(mirror.gates[0].x0, landing - 17), mirror.gates[0].y0,
                        load.gates[-1].x1, mirror.gates[0].y1)
    layout.paint("locali", mirror_gates)
    layout.paint("locali", Rect(mirror_drain.x0, mirror_gates.y0, mirror_drain.x1, mirror_drain.y1))

    # Bring MIRROR up from the input drain, round the STAGE1 strap if it is in the way
    layout.contact("mcon", inp_drain.cx, inp_drain.y1 - 30)
    if landing == inp_drain.cx:
        layout.wire("metal1", (inp_drain.cx, inp_drain.y1 - 30), (landing, gate_y))
    else:
        jog_y = row_c - MIRROR_TRACK
        layout.wire("metal1", (inp_drain.cx, inp_drain.y1 - 30), (inp_drain.cx, jog_y))
        layout.wire("metal1", (inp_drain.cx, jog_y), (landing, jog_y))
        layout.wire("metal1", (landing, jog_y), (landing, gate_y))
    layout.contact("mcon", landing, gate_y)

    # Join the load drain, the driver gate and the VREF-side input drain (STAGE1) along row C's gates
    drive_gates = Rect(drive.gates[0].x0, drive.gates[0].y0, drive.gates[-1].x1, drive.gates[0].y1)
    layout.paint("locali", drive_gates)
    drive_gate_x = drive_gates.x0 + 17
    layout.contact("mcon", drive_gate_x, gate_y)
    layout.contact("mcon", load_drain.cx, load_drain.y0 + 30)
    layout.wire("metal1", (load_drain.cx, load_drain.y0 + 30), (load_drain.cx, gate_y))
    layout.wire("metal1", (min(load_drain.cx, inm_drain.cx), gate_y),
                (max(drive_gate_x, inm_drain.cx), gate_y), PAD_HEIGHT)
    layout.contact("mcon", inm_drain.cx, inm_drain.y1 - 30)
    layout.wire("metal1", (inm_drain.cx, inm_drain.y1 - 30), (inm_drain.cx, gate_y))

    # Join the sink drain to the switch source (SINK)
    sink_y, source_y = sink_drain.y1 - 30, switch_source.y1 - 30
    layout.contact("mcon", sink_drain.cx, sink_y)
    layout.contact("mcon", switch_source.cx, source_y)
    layout.wire("metal1", (sink_drain.cx, sink_y), (switch_source.cx, source_y))

    # Bring OUT from the switch drain up to the driver drain, clear of rows A and B
    out_x = max(drive_drain.cx, switch.bbox.x1 + OUT_SPACE, inm.bbox.x1 + OUT_SPACE)
    out_y = switch_drain.y1 - 30
    layout.contact("mcon", switch_drain.cx, out_y)
    layout.contact("mcon", drive_drain.cx, drive_drain.cy)
    layout.wire("metal1", (switch_drain.cx, out_y), (out_x, drive_drain.cy))
    layout.wire("metal1", (drive_drain.cx, drive_drain.cy), (out_x, drive_drain.cy), PAD_HEIGHT)

    # Strap both taps in metal 1
    for tap in (substrate, well_tap):
        layout.wire("metal1", (tap.x0 + 40, tap.cy), (tap.x1 - 40, tap.cy), 84)
        for point_x in range(tap.x0 + 60, tap.x1 - 60, 200):
            layout.contact("mcon", point_x, tap.cy)

    return ComparatorPins(
        inp=(inp_x, inp_strip.cy),
        inm=(inm_x, inm_strip.cy),
        bias=(bias_x, bias.cy),
        enable=(enable_x, enable.cy),
        out=(out_x, drive_drain.cy),
        vss_strap=substrate, vdd_strap=well_tap,
        nwell=nwell, row_c=row_c,
        bbox=Rect(x - WELL_SIDE, y, right, nwell.y1),
    )
