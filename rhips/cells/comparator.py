"""Two-stage comparator."""

import math

from rhips.devices import mosfet
from rhips.layout import DeviceSpec

SUBCKT_PORTS = "INP INM VBN OUT VDD VSS"

# Widest finger drawn, so that long tails stay compact
MAX_FINGER_WIDTH = 4.2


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
    lines += device_lines("sink", "OUT VBN VSS VSS", nfet, sizing["stage2_n"])
    lines.append(".ends comparator")
    return "\n".join(lines)


def specs(sizing):
    result = {}
    for name, kind in (("pair", "nfet"), ("load", "pfet"), ("tail", "nfet"),
                       ("stage2_p", "pfet"), ("stage2_n", "nfet")):
        count, width = fingers(sizing[name])
        gate = "top" if kind == "nfet" and name != "pair" else "bottom"
        result[name] = DeviceSpec(kind, width, sizing[name].l, count, gate)
    return result


class ComparatorPins:
    """Connection points of the drawn comparator, in layout units."""

    def __init__(self, **points):
        self.__dict__.update(points)


def draw(layout, sizing, x, y):
    """Draw the comparator with its lower-left corner at (x, y).

    Row A holds the tail and stage-2 sink, row B the input pair, row C the
    PMOS mirror, load and stage-2 driver inside an n-well.
    """
    from rhips.layout import Rect

    device = specs(sizing)
    library = layout.library
    tail_shape = library.shape(device["tail"])
    pair_shape = library.shape(device["pair"])

    # Place row A
    tail = layout.device("comp_tail", device["tail"], x, y)
    sink = layout.device("comp_sink", device["stage2_n"], tail.bbox.x1 + 64, y)

    # Place row B 1.1 um above row A's diffusion, so the thick-oxide markers stay apart
    row_b = tail.diffusions[0].y1 + 12 + 220 - (pair_shape.diffusions[0].y0 - 12 - pair_shape.bbox.y0)
    inp = layout.device("comp_inp", device["pair"], x, row_b)
    inm = layout.device("comp_inm", device["pair"], inp.bbox.x1 + 60, row_b)

    # Place row C above the pair
    row_c = inp.bbox.y1 + 180
    mirror = layout.device("comp_mirror", device["load"], x, row_c)
    load = layout.device("comp_load", device["load"], mirror.bbox.x1 - 12, row_c)
    drive = layout.device("comp_drive", device["stage2_p"], load.bbox.x1 - 12, row_c)
    # Put the well tap 0.34 um above the PMOS diffusion and the well around both
    pdiff_top = mirror.diffusions[0].y1 + 12
    tap = Rect(x + 40, pdiff_top + 74, drive.bbox.x1 - 40, pdiff_top + 74 + 84)
    layout.tap("n", tap)
    nwell = Rect(x - 40, row_c, drive.bbox.x1 + 40, tap.y1 + 70)
    layout.paint("nwell", nwell)

    # Join the tail and sink gates (VBN) in local interconnect
    tail_gates = Rect(tail.gates[0].x0, tail.gates[0].y0, tail.gates[-1].x1, tail.gates[0].y1)
    sink_gates = Rect(sink.gates[0].x0, sink.gates[0].y0, sink.gates[-1].x1, sink.gates[0].y1)
    layout.paint("locali", tail_gates)
    layout.paint("locali", sink_gates)
    drop_x = sink.diffusions[0].x1 + 46
    layout.paint("locali", Rect(tail_gates.x1, tail_gates.y0, drop_x + 34, tail_gates.y1))
    layout.paint("locali", Rect(drop_x, sink_gates.y0, drop_x + 34, tail_gates.y1))

    # Join the pair sources (TAIL) and drop to the tail drain
    tail_drain = tail.diffusions[1]
    layout.paint("locali", Rect(inp.diffusions[1].x0, inp.diffusions[1].y1 - 60,
                                inm.diffusions[0].x1, inp.diffusions[1].y1))
    top = inp.diffusions[1].y1 - 30
    for point_y in (tail_drain.y1 - 30, top):
        layout.contact("mcon", tail_drain.cx, point_y)
    layout.paint("metal1", Rect(tail_drain.cx - 16, tail_drain.y1 - 60, tail_drain.cx + 16, top + 30))

    # Join mirror and load gates to the mirror drain, and load drain to the driver gate
    mirror_gate = Rect(mirror.gates[0].x0, mirror.gates[0].y0, load.gates[0].x1, mirror.gates[0].y1)
    layout.paint("locali", mirror_gate)
    mirror_drain = mirror.diffusions[1]
    layout.paint("locali", Rect(mirror_drain.x0, mirror_gate.y0, mirror_drain.x1, mirror_drain.y1))
    load_drain = load.diffusions[1]
    drive_gate = drive.gates[0]
    layout.contact("mcon", drive_gate.cx, drive_gate.cy)
    layout.wire("metal1", (load_drain.cx, drive_gate.cy), (drive_gate.cx, drive_gate.cy))
    layout.wire("metal1", (load_drain.cx, drive_gate.cy), (load_drain.cx, load_drain.y0 + 30))

    # Drop MIRROR to the PD-side input drain
    mirror_input = inp.diffusions[0]
    column = mirror_input.cx
    layout.contact("mcon", column, mirror_input.y1 - 30)
    layout.contact("mcon", mirror_drain.cx, mirror_drain.y0 + 30)
    layout.wire("metal1", (column, mirror_input.y1 - 30), (column, mirror.bbox.y0 - 60))
    layout.wire("metal1", (column, mirror.bbox.y0 - 60), (mirror_drain.cx, mirror.bbox.y0 - 60))
    layout.wire("metal1", (mirror_drain.cx, mirror.bbox.y0 - 60), (mirror_drain.cx, mirror_drain.y0 + 30))

    # Drop STAGE1 to the VREF-side input drain
    stage1_input = inm.diffusions[1]
    layout.contact("mcon", stage1_input.cx, stage1_input.y1 - 30)
    layout.contact("mcon", load_drain.cx, load_drain.y0 + 30)
    layout.wire("metal1", (stage1_input.cx, stage1_input.y1 - 30), (stage1_input.cx, mirror.bbox.y0 - 140))
    layout.wire("metal1", (stage1_input.cx, mirror.bbox.y0 - 140), (load_drain.cx, mirror.bbox.y0 - 140))
    layout.wire("metal1", (load_drain.cx, mirror.bbox.y0 - 140), (load_drain.cx, load_drain.y0 + 30))

    # Bring OUT from the driver drain down to the sink drain
    drive_drain = drive.diffusions[1]
    sink_drain = sink.diffusions[1]
    out_x = max(drive_drain.cx, sink.bbox.x1 + 60)
    layout.contact("mcon", drive_drain.cx, drive_drain.cy)
    layout.contact("mcon", sink_drain.cx, sink_drain.cy)
    layout.wire("metal1", (drive_drain.cx, drive_drain.cy), (out_x, drive_drain.cy))
    layout.wire("metal1", (out_x, drive_drain.cy), (out_x, sink_drain.cy))
    layout.wire("metal1", (out_x, sink_drain.cy), (sink_drain.cx, sink_drain.cy))

    # Strap the sources to VSS and VDD in metal 1
    vss_y = tail.diffusions[0].y0 + 30
    for contact in (tail.diffusions[0], tail.diffusions[2], sink.diffusions[0], sink.diffusions[2]):
        layout.contact("mcon", contact.cx, vss_y)
    layout.wire("metal1", (tail.diffusions[0].cx, vss_y), (sink.diffusions[2].cx, vss_y), 60)
    vdd_y = tap.cy
    layout.wire("metal1", (tap.x0 + 40, vdd_y), (tap.x1 - 40, vdd_y), 84)
    for point_x in range(tap.x0 + 60, tap.x1 - 60, 200):
        layout.contact("mcon", point_x, vdd_y)
    for contact in (mirror.diffusions[0], load.diffusions[0], drive.diffusions[0]):
        layout.contact("mcon", contact.cx, contact.y1 - 30)
        layout.wire("metal1", (contact.cx, contact.y1 - 30), (contact.cx, vdd_y))

    return ComparatorPins(
        inp_gate=(inp.gates[0].cx, inp.gates[0].cy),
        inm_gate=(inm.gates[0].cx, inm.gates[0].cy),
        bias=sink_gates,
        drive_drain=(drive_drain.cx, drive_drain.cy),
        out=(out_x, sink_drain.cy),
        vss_y=vss_y, vss_span=(tail.diffusions[0].cx, sink.diffusions[2].cx),
        vdd_y=vdd_y, vdd_span=(tap.x0 + 40, tap.x1 - 40),
        nwell=nwell, row_c=row_c,
        bbox=tail.bbox.union(sink.bbox).union(inm.bbox).union(mirror.bbox).union(drive.bbox).union(nwell),
    )
