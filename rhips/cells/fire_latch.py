"""Fire latch and write word line driver."""

from rhips.devices import mosfet

SUBCKT_PORTS = "COMP RST FIRED WWL VDD VSS"


def subckt(sizing):
    latch = sizing["latch"]
    devices = (("xset_pa", "SET_MID RST VDD VDD", "pfet"), ("xset_pb", "FIRED HELD SET_MID VDD", "pfet"),
               ("xset_na", "FIRED RST VSS VSS", "nfet"), ("xset_nb", "FIRED HELD VSS VSS", "nfet"),
               ("xhold_pa", "HOLD_MID COMP VDD VDD", "pfet"), ("xhold_pb", "HELD FIRED HOLD_MID VDD", "pfet"),
               ("xhold_na", "HELD COMP VSS VSS", "nfet"), ("xhold_nb", "HELD FIRED VSS VSS", "nfet"),
               ("xdrive_p", "WWL FIRED VDD VDD", "pfet"), ("xdrive_n", "WWL FIRED VSS VSS", "nfet"))
    return "\n".join([
        f".subckt fire_latch {SUBCKT_PORTS}",
        "* FIRED = NOR(RST, HELD), HELD = NOR(COMP, FIRED)",
        *[mosfet(name, nodes, kind, latch.w, latch.l) for name, nodes, kind in devices],
        ".ends fire_latch",
    ])


class LatchPins:
    """Connection points of the drawn latch, in layout units."""

    def __init__(self, **points):
        self.__dict__.update(points)


# Column pitch and the vertical plan, in layout units from the NMOS row
PITCH = 288
PMOS_ROW = 560
FIRED_TRACK = 300
HELD_TRACK = 460

# Taps stop short of the last column, and the n-well runs on past them
TAP_TRIM = 72
WELL_BEYOND_TAP = 80

# Devices by column: (name, PMOS left, PMOS right, NMOS left, NMOS right, gate)
COLUMNS = (
    ("set_a", "VDD", "SET_MID", "VSS", "FIRED", "RST"),
    ("set_b", "SET_MID", "FIRED", "FIRED", "VSS", "HELD"),
    ("drive", "WWL", "VDD", "WWL", "VSS", "FIRED"),
    ("hold_b", "HELD", "HOLD_MID", "VSS", "HELD", "FIRED"),
    ("hold_a", "HOLD_MID", "VDD", "HELD", "VSS", "COMP"),
)

# Right edge of the n-well from the NMOS row's left end
WELL_RIGHT = len(COLUMNS) * PITCH - TAP_TRIM + WELL_BEYOND_TAP


def draw(layout, sizing, x, y):
    """Draw the latch and word-line driver with the NMOS row's lower-left corner at (x, y)."""
    from rhips.layout import DeviceSpec, Rect

    latch = sizing["latch"]
    nfet = DeviceSpec("nfet", latch.w, latch.l, gate="top")
    pfet = DeviceSpec("pfet", latch.w, latch.l, gate="bottom")
    pfet_shape = layout.library.shape(pfet)
    nfet_shape = layout.library.shape(nfet)
    # Line the PMOS diffusion up with the NMOS diffusion
    pfet_shift = (pfet_shape.diffusions[0].x0 - pfet_shape.bbox.x0) - \
        (nfet_shape.diffusions[0].x0 - nfet_shape.bbox.x0)

    nmos, pmos = [], []
    for column, entry in enumerate(COLUMNS):
        left = x + column * PITCH
        nmos.append(layout.device(f"latch_{entry[0]}_n", nfet, left, y))
        pmos.append(layout.device(f"latch_{entry[0]}_p", pfet, left - pfet_shift, y + PMOS_ROW))

    # Tie each column's gates together
    for n_device, p_device in zip(nmos, pmos):
        gate_n, gate_p = n_device.gates[0], p_device.gates[0]
        layout.paint("locali", Rect(gate_n.x0, gate_n.y0, gate_n.x1, gate_p.y1))

    # Join neighbouring contacts that share a net
    def join(devices, left_column, right_column):
        left = devices[left_column].diffusions[1]
        right = devices[right_column].diffusions[0]
        layout.paint("locali", Rect(left.x0, left.y0, right.x1, left.y0 + 60))

    for column in range(len(COLUMNS) - 1):
        here, there = COLUMNS[column], COLUMNS[column + 1]
        if here[2] == there[1]:
            join(pmos, column, column + 1)
        if here[4] == there[3]:
            join(nmos, column, column + 1)

    # Join the two FIRED gates in the channel
    fired_gates = [column for column, entry in enumerate(COLUMNS) if entry[5] == "FIRED"]
    gate_y = y + FIRED_TRACK - 60
    layout.paint("locali", Rect(nmos[fired_gates[0]].gates[0].cx - 17, gate_y - 17,
                                nmos[fired_gates[-1]].gates[0].cx + 17, gate_y + 17))

    def contact_of(devices, column, side):
        return devices[column].diffusions[0 if side == "left" else 1]

    def drop(devices, column, side, track_y):
        """Bring a contact to a channel track in metal 1 and land a via there."""
        contact = contact_of(devices, column, side)
        end_y = contact.y0 + 30 if devices is pmos else contact.y1 - 30
        layout.contact("mcon", contact.cx, end_y)
        layout.wire("metal1", (contact.cx, end_y), (contact.cx, y + track_y))
        layout.contact("via1", contact.cx, y + track_y)
        return contact.cx

    def gate_via(column, track_y):
        gate = nmos[column].gates[0]
        layout.contact("mcon", gate.cx, y + track_y)
        layout.contact("via1", gate.cx, y + track_y)
        return gate.cx

    # Route FIRED and HELD on metal 2 tracks across the channel
    fired_points = [drop(pmos, 1, "right", FIRED_TRACK), drop(nmos, 1, "left", FIRED_TRACK),
                    gate_via(fired_gates[0], FIRED_TRACK)]
    held_points = [drop(pmos, 3, "left", HELD_TRACK), drop(nmos, 4, "left", HELD_TRACK),
                   gate_via(1, HELD_TRACK)]
    fired_start = x + 210
    layout.wire("metal2", (fired_start, y + FIRED_TRACK), (max(fired_points), y + FIRED_TRACK), 52)
    layout.wire("metal2", (min(held_points), y + HELD_TRACK), (max(held_points), y + HELD_TRACK), 52)

    # Tie the word-line driver's drains in metal 1
    drive = 2
    wwl_n, wwl_p = nmos[drive].diffusions[0], pmos[drive].diffusions[0]
    layout.contact("mcon", wwl_n.cx, wwl_n.cy)
    layout.contact("mcon", wwl_p.cx, wwl_p.cy)
    layout.wire("metal1", (wwl_n.cx, wwl_n.cy), (wwl_p.cx, wwl_p.cy))

    # Tap the rows and strap the supplies
    ndiff_bottom = nmos[0].diffusions[0].y0 - 12
    ptap = Rect(x, ndiff_bottom - 74 - 84, x + len(COLUMNS) * PITCH - TAP_TRIM, ndiff_bottom - 74)
    layout.tap("p", ptap)
    pdiff_top = pmos[0].diffusions[0].y1 + 12
    ntap = Rect(x, pdiff_top + 74, x + len(COLUMNS) * PITCH - TAP_TRIM, pdiff_top + 74 + 84)
    layout.tap("n", ntap)
    nwell = Rect(x - pfet_shift - 40, y + PMOS_ROW, ntap.x1 + WELL_BEYOND_TAP, ntap.y1 + 70)
    layout.paint("nwell", nwell)
    for strap, devices, net in ((ptap, nmos, "VSS"), (ntap, pmos, "VDD")):
        layout.wire("metal1", (strap.x0 + 40, strap.cy), (strap.x1 - 40, strap.cy), 84)
        for point_x in range(strap.x0 + 60, strap.x1 - 40, 200):
            layout.contact("mcon", point_x, strap.cy)
        sides = [(column, side) for column, entry in enumerate(COLUMNS)
                 for side, index in (("left", 1 if devices is pmos else 3),
                                     ("right", 2 if devices is pmos else 4))
                 if entry[index] == net]
        for column, side in sides:
            contact = contact_of(devices, column, side)
            end_y = contact.y1 - 30 if devices is pmos else contact.y0 + 30
            layout.contact("mcon", contact.cx, end_y)
            layout.wire("metal1", (contact.cx, end_y), (contact.cx, strap.cy))

    return LatchPins(
        rst_gate=(nmos[0].gates[0].cx, y + HELD_TRACK),
        comp_gate=(nmos[4].gates[0].cx, y + HELD_TRACK),
        fired=(fired_start, y + FIRED_TRACK),
        wwl=(wwl_p.cx, wwl_p.cy),
        vss_y=ptap.cy, vdd_y=ntap.cy, vss_strap=ptap, vdd_strap=ntap,
        nwell=nwell,
        bbox=nmos[0].bbox.union(pmos[-1].bbox).union(ptap).union(ntap).union(nwell),
    )
