"""3T gain cell."""

from dataclasses import dataclass

from rhips.devices import mosfet
from rhips.layout import DeviceSpec, Rect

SUBCKT_PORTS = "D WG RS RL SN VSS"

# Box to box: write to read, and read to select, in layout units
WRITE_GAP = 60
SELECT_GAP = 64


def subckt(sizing):
    write, read, select = sizing["write"], sizing["read"], sizing["select"]
    return "\n".join([
        f".subckt gain_cell {SUBCKT_PORTS}",
        mosfet("xwrite", "D WG SN VSS", "nfet", write.w, write.l),
        mosfet("xread", "MID SN VSS VSS", "nfet", read.w, read.l),
        mosfet("xselect", "RL RS MID VSS", "nfet", select.w, select.l),
        ".ends gain_cell",
    ])


def specs(sizing):
    write, read, select = sizing["write"], sizing["read"], sizing["select"]
    return [DeviceSpec("nfet", write.w, write.l), DeviceSpec("nfet", read.w, read.l, gate="bottom"),
            DeviceSpec("nfet", select.w, select.l)]


@dataclass
class GainCellPins:
    """Contact centres of one drawn gain cell."""
    data: tuple
    write_gate: tuple
    select_gate: tuple
    read_line: tuple
    ground: tuple
    storage: Rect
    bbox: Rect


def draw(layout, sizing, x, y, name, mirrored=False):
    """Draw one gain cell with its lower-left corner at (x, y).

    The plain cell runs write, read, select from left to right; the mirrored
    cell runs select, read, write, so that its read line leaves on the left.
    """
    write_spec, read_spec, select_spec = specs(sizing)
    library = layout.library
    write_shape = library.shape(write_spec)
    read_shape = library.shape(read_spec)
    select_shape = library.shape(select_spec)

    # Put the read gate level with the write source, so that one strip of
    # local interconnect joins them, and keep diffusions 0.3 um apart so
    # that the thick-oxide marker merges without notches
    read_y = y + (write_shape.diffusions[1].cy - write_shape.bbox.y0) \
        - (read_shape.gates[0].cy - read_shape.bbox.y0)
    read_drain_y = read_y + read_shape.diffusions[0].y0 - read_shape.bbox.y0 + 30
    select_y = read_drain_y - (select_shape.diffusions[0].cy - select_shape.bbox.y0)
    if mirrored:
        select = layout.device(f"{name}_select", select_spec, x, select_y)
        read = layout.device(f"{name}_read", read_spec, select.bbox.x1 + SELECT_GAP, read_y)
        write = layout.device(f"{name}_write", write_spec, read.bbox.x1 + WRITE_GAP, y)
        data, source = write.diffusions[1], write.diffusions[0]
        drain, ground = read.diffusions[0], read.diffusions[1]
        select_source, read_line = select.diffusions[1], select.diffusions[0]
    else:
        write = layout.device(f"{name}_write", write_spec, x, y)
        read = layout.device(f"{name}_read", read_spec, write.bbox.x1 + WRITE_GAP, read_y)
        select = layout.device(f"{name}_select", select_spec, read.bbox.x1 + SELECT_GAP, select_y)
        data, source = write.diffusions[0], write.diffusions[1]
        drain, ground = read.diffusions[1], read.diffusions[0]
        select_source, read_line = select.diffusions[0], select.diffusions[1]

    # Join the write source to the read gate
    gate = read.gates[0]
    storage = Rect(min(source.x1, gate.x1), gate.y0, max(source.x0, gate.x0), gate.y1)
    layout.paint("locali", Rect(min(source.x0, gate.x1 - 1), gate.y0,
                                max(source.x1, gate.x0 + 1), gate.y1))

    # Join the read drain to the select source
    layout.paint("locali", Rect(min(drain.x0, select_source.x0), select_source.y0,
                                max(drain.x1, select_source.x1), select_source.y1))

    def centre(rect):
        return (rect.cx, rect.cy)

    return GainCellPins(
        data=centre(data),
        write_gate=centre(write.gates[0]),
        select_gate=centre(select.gates[0]),
        read_line=centre(read_line),
        ground=(ground.cx, ground.y0 + 30),
        storage=storage,
        bbox=write.bbox.union(read.bbox).union(select.bbox),
    )
