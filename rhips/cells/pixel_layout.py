"""PWM pixel layout."""

from rhips.cells import comparator, fire_latch, gain_cell
from rhips.layout import DeviceLibrary, DeviceSpec, Layout, Rect, microns, units
from rhips.magic import draw

# Pixel outline and the photodiode's corner, in layout units
MARGIN = 140
WIDTH = 5400
HEIGHT = 6100

# Column lines (metal 2), by x
# The read lines pass between the photodiode route and the memory because
# the column holds them at VDD while the pixel integrates. The data bus and
# PRDY, which move then, stay on the far side of the memory.
COLUMN_X = {"RBL3": 2760, "RBL2": 2860, "RBL1": 2960, "RBL0": 3060, "VSS": 3827, "VDD": 3950,
            "D0": 4432, "D1": 4532, "D2": 4632, "D3": 4732, "PRDY": 4832}

# Row lines (metal 3), by y; WWL is the pixel's own track to the memory, and
# CCLK and RRRE run level with the cycle register's gates
ROW_Y = {"WWL": 3780, "VSS": 3940, "VDD": 4100, "RST_B": 4260, "RST": 4420,
         "VBN": 4580, "VREF": 4740, "RMRE": 4900}

# Local drops from the row lines to the comparator, and the COMP track
VREF_X = 5150
VBN_X = 5250
COMP_X = 4995
BIAS_X = 4190

MEMORY_X = 3160
MEMORY_PITCH = 540
LATCH_X = 880
RESET_DIFF_X = 300

# Light shield: metal-5 stripes centred on every multiple of the pitch and
# metal-4 stripes over their gaps, overlapping by 0.3 um, so that no light
# gets through while each layer stays inside the kit's density window
# (metal 4 at most 60 %, metal 5 at most 76 %). A metal-4 spine at the
# right edge joins the metal-4 stripes and carries the metal-5 vias.
SHIELD_CLEARANCE = 60
SHIELD_PITCH = 1220
SHIELD_METAL5 = 720
SHIELD_OVERLAP = 60
SHIELD_SPINE = 300
SHIELD_TIE_Y = 5400


def stack(layout, x, y, top="metal3", bottom="locali"):
    """Contacts from one layer down to another at a point."""
    order = ["locali", "metal1", "metal2", "metal3"]
    cuts = {"locali": "mcon", "metal1": "via1", "metal2": "via2"}
    for layer in order[order.index(bottom):order.index(top)]:
        layout.contact(cuts[layer], x, y)


def shield_stripes(window):
    """Metal-5 and metal-4 stripes as (layer, y0, y1), before the window is cut out."""
    stripes = []
    half = SHIELD_METAL5 // 2
    for centre in range(0, HEIGHT + 1, SHIELD_PITCH):
        stripes.append(("metal5", max(0, centre - half), min(HEIGHT, centre + half)))
    for centre in range(0, HEIGHT, SHIELD_PITCH):
        stripes.append(("metal4", centre + half - SHIELD_OVERLAP,
                        centre + SHIELD_PITCH - half + SHIELD_OVERLAP))
    return stripes


def draw_shield(layout, window):
    spine = Rect(WIDTH - SHIELD_SPINE, 0, WIDTH, HEIGHT)
    layout.paint("metal4", spine)
    stripes = shield_stripes(window)
    for layer, y0, y1 in stripes:
        # Keep stripes that meet the photodiode's window to its right
        x0 = window.x1 if y0 < window.y1 and y1 > window.y0 else 0
        layout.paint(layer, Rect(x0, y0, WIDTH, y1))
        if layer == "metal5":
            layout.contact("via4", spine.cx, (y0 + y1) // 2)

    # Close the band between the window and the first full-width metal-4 stripe
    above = min(y0 for layer, y0, y1 in stripes if layer == "metal4" and y0 >= window.y1)
    layout.paint("metal4", Rect(0, window.y1, window.x1, above + SHIELD_OVERLAP))


def build(sizing, build_folder):
    library = DeviceLibrary((build_folder / "devices").resolve())
    layout = Layout("pwm_pixel", library)
    layout.boundary = Rect(0, 0, WIDTH, HEIGHT)
    rows = dict(ROW_Y)
    side = units(sizing.photodiode_side)

    # Photodiode, with one contact under the reset drain
    photodiode = Rect(MARGIN, MARGIN, MARGIN + side, MARGIN + side)
    layout.paint("ndiode", photodiode)
    contact_y = photodiode.y1 - 60

    # Comparator right of the photodiode, with its substrate tap
    comp_x = photodiode.x1 + 180
    comp = comparator.draw(layout, sizing, comp_x, 260)
    layout.tap("p", Rect(comp_x, 120, comp.bbox.x1 - 40, 204))
    layout.contact("via1", COLUMN_X["VSS"], comp.vss_y)
    layout.contact("via1", COLUMN_X["VDD"], comp.vdd_y)

    # Latch and word-line driver above the photodiode
    latch_y = photodiode.y1 + 232
    latch = fire_latch.draw(layout, sizing, LATCH_X, latch_y)
    pmos_row = latch_y + fire_latch.PMOS_ROW

    # Reset and charge-cancel devices in the latch's well
    reset_size, cancel_size = sizing["reset"], sizing["cancel"]
    reset_spec = DeviceSpec("pfet", reset_size.w, reset_size.l, gate="bottom")
    cancel_spec = DeviceSpec("pfet", cancel_size.w, cancel_size.l, gate="bottom")
    shift = library.shape(reset_spec).diffusions[0].x0 - library.shape(reset_spec).bbox.x0 - 12
    reset = layout.device("reset", reset_spec, RESET_DIFF_X - shift, pmos_row)
    cancel_shift = library.shape(cancel_spec).diffusions[0].x0 - library.shape(cancel_spec).bbox.x0 - 12
    cancel = layout.device("cancel", cancel_spec, reset.diffusions[1].x1 + 12 + 72 - cancel_shift, pmos_row)
    layout.paint("nwell", Rect(RESET_DIFF_X - 70, pmos_row, latch.nwell.x0 + 10,
                               reset.diffusions[0].y1 + 12 + 70))

    # Tie the reset drain and both cancel diffusions to PD
    reset_drain, cancel_left, cancel_right = reset.diffusions[1], cancel.diffusions[0], cancel.diffusions[1]
    layout.paint("locali", Rect(reset_drain.x0, cancel_left.y0, cancel_left.x1, cancel_left.y0 + 60))
    layout.paint("locali", Rect(cancel_left.x0, cancel_left.y1 - 40, cancel_right.x1, cancel_right.y1 + 40))

    # Reset source to the latch's VDD strap
    vdd_strap_y = latch.vdd_y
    layout.wire("metal1", (reset.diffusions[0].cx, vdd_strap_y), (latch.vdd_strap.x0 + 40, vdd_strap_y), 84)
    layout.contact("mcon", reset.diffusions[0].cx, vdd_strap_y)

    # Join the cancel gate to the latch's RST column
    cancel_gate = cancel.gates[0]
    layout.paint("locali", Rect(cancel_gate.x0, cancel_gate.y0, latch.rst_gate[0] + 34, cancel_gate.y1))

    # Route PD from the reset drain to the photodiode and on to the comparator input
    pd_x = reset_drain.cx
    layout.contact("mcon", pd_x, reset_drain.y0 + 30)
    pd_turn_y = photodiode.y1 + 50
    layout.paint("ndiodec", Rect(pd_x - 17, contact_y - 17, pd_x + 17, contact_y + 17))
    layout.paint("locali", Rect(pd_x - 17, contact_y - 40, pd_x + 17, contact_y + 40))
    layout.contact("mcon", pd_x, contact_y)
    layout.wire("metal1", (pd_x, reset_drain.y0 + 30), (pd_x, contact_y))
    gap_x = photodiode.x1 + 70
    layout.wire("metal1", (pd_x, pd_turn_y), (gap_x, pd_turn_y))
    layout.wire("metal1", (gap_x, pd_turn_y), (gap_x, comp.inp_gate[1]))
    layout.wire("metal1", (gap_x, comp.inp_gate[1]), (comp.inp_gate[0], comp.inp_gate[1]))
    layout.contact("mcon", *comp.inp_gate)
    layout.label("PD", "metal1", Rect(gap_x - 10, comp.inp_gate[1] + 100, gap_x + 10, comp.inp_gate[1] + 120))

    # Memory: four data bits and the cycle register on top
    memory_y = comp.bbox.y1 + 200 + 84 + 74 - 26
    cells = [gain_cell.draw(layout, sizing, MEMORY_X, memory_y + bit * MEMORY_PITCH,
                            f"mem{bit}" if bit < 4 else "cycle", mirrored=bit < 4)
             for bit in range(5)]
    memory_right = max(cell.bbox.x1 for cell in cells)
    memory_tap = Rect(MEMORY_X, memory_y + 26 - 74 - 84, memory_right, memory_y + 26 - 74)
    layout.tap("p", memory_tap)

    # Memory straps: ground, write word line and memory read enable
    ground_x = cells[0].ground[0]
    layout.wire("metal1", (ground_x, memory_tap.cy), (ground_x, cells[3].ground[1]))
    layout.contact("mcon", ground_x, memory_tap.cy)
    layout.contact("via1", ground_x, memory_tap.cy)
    for cell in cells:
        layout.contact("mcon", *cell.ground)
    cycle_ground = cells[4].ground
    layout.wire("metal1", cycle_ground, (COLUMN_X["VSS"], cycle_ground[1]))
    layout.contact("via1", COLUMN_X["VSS"], cycle_ground[1])
    wwl_x = cells[0].write_gate[0]
    layout.wire("metal1", (wwl_x, min(rows["WWL"], cells[0].write_gate[1])),
                (wwl_x, max(rows["WWL"], cells[3].write_gate[1])))
    rmre_x = cells[0].select_gate[0]
    layout.wire("metal1", (rmre_x, cells[0].select_gate[1]), (rmre_x, cells[3].select_gate[1]))
    for cell in cells:
        layout.contact("mcon", *cell.write_gate)
        layout.contact("mcon", *cell.select_gate)

    # Data and read-line stubs to the columns
    for bit, cell in enumerate(cells):
        data_net = f"D{bit}" if bit < 4 else None
        line_net = f"RBL{bit}" if bit < 4 else "PRDY"
        layout.contact("mcon", *cell.data)
        layout.contact("mcon", *cell.read_line)
        if data_net:
            layout.wire("metal1", cell.data, (COLUMN_X[data_net], cell.data[1]))
            layout.contact("via1", COLUMN_X[data_net], cell.data[1])
        layout.wire("metal1", cell.read_line, (COLUMN_X[line_net], cell.read_line[1]))
        layout.contact("via1", COLUMN_X[line_net], cell.read_line[1])
        label = f"SN{bit}" if bit < 4 else "SNR"
        layout.label(label, "locali", cell.storage)

    # Cycle register gates go straight up to their rows
    cycle = cells[4]
    rows["CCLK"] = cycle.write_gate[1]
    rows["RRRE"] = cycle.select_gate[1] + 100
    layout.wire("metal1", cycle.select_gate, (cycle.select_gate[0], rows["RRRE"]), 58)
    stack(layout, cycle.write_gate[0], rows["CCLK"], bottom="metal1")
    stack(layout, cycle.select_gate[0], rows["RRRE"], bottom="metal1")
    stack(layout, rmre_x, rows["RMRE"], bottom="metal1")
    stack(layout, wwl_x, rows["WWL"], bottom="metal1")

    # FIRED from the latch's left end up to the cycle register's data input
    fired_x, fired_y = latch.fired
    layout.wire("metal2", (fired_x, fired_y), (fired_x, cycle.data[1]), 52)
    layout.contact("via1", fired_x, cycle.data[1])
    layout.wire("metal1", (fired_x, cycle.data[1]), cycle.data)
    layout.label("FIRED", "metal2", Rect(fired_x - 10, fired_y + 200, fired_x + 10, fired_y + 220))

    # WWL from the driver up to its track
    wwl_bottom_x, wwl_bottom_y = latch.wwl
    layout.contact("via1", wwl_bottom_x, wwl_bottom_y)
    layout.wire("metal2", (wwl_bottom_x, wwl_bottom_y), (wwl_bottom_x, rows["WWL"]), 52)
    layout.contact("via2", wwl_bottom_x, rows["WWL"])
    layout.wire("metal3", (wwl_bottom_x, rows["WWL"]), (wwl_x, rows["WWL"]))
    layout.label("WWL", "metal3", Rect(wwl_x - 10, rows["WWL"] - 10, wwl_x + 10, rows["WWL"] + 10))

    # Reset gates up to RST_B and RST
    for gate, net in ((reset.gates[0], "RST_B"), (cancel_gate, "RST")):
        stack(layout, gate.cx, gate.cy, top="metal2")
        layout.wire("metal2", (gate.cx, gate.cy), (gate.cx, rows[net]), 52)
        layout.contact("via2", gate.cx, rows[net])

    # Latch supplies up to the VSS and VDD rows
    for strap, net, x in ((latch.vss_strap, "VSS", latch.vss_strap.x0 + 60),
                          (latch.vdd_strap, "VDD", latch.vdd_strap.x1 - 200)):
        layout.contact("via1", x, strap.cy)
        layout.wire("metal2", (x, strap.cy), (x, rows[net]), 52)
        layout.contact("via2", x, rows[net])

    # COMP from the comparator's driver to the latch
    comp_gate_x = latch.comp_gate[0]
    comp_y = latch.fired[1]
    stack(layout, comp_gate_x, comp_y)
    layout.wire("metal3", (comp_gate_x, comp_y), (COMP_X, comp_y))
    layout.contact("via2", COMP_X, comp_y)
    layout.wire("metal2", (COMP_X, comp_y), (COMP_X, comp.drive_drain[1]), 52)
    layout.contact("via1", COMP_X, comp.drive_drain[1])
    layout.wire("metal1", (COMP_X, comp.drive_drain[1]), comp.drive_drain)
    layout.label("COMP", "metal3", Rect(comp_gate_x + 200, comp_y - 10, comp_gate_x + 220, comp_y + 10))

    # VREF and VBN down the right edge to the comparator
    bias_point = (BIAS_X, comp.bias.cy)
    for net, x, target in (("VREF", VREF_X, comp.inm_gate), ("VBN", VBN_X, bias_point)):
        layout.wire("metal2", (x, rows[net]), (x, target[1]), 52)
        layout.contact("via2", x, rows[net])
        layout.contact("via2", x, target[1])
        layout.wire("metal3", (x, target[1]), target)
        stack(layout, *target)

    # Row and column lines across the whole cell, with their port labels
    for net, x in COLUMN_X.items():
        layout.paint("metal2", Rect(x - 20, 0, x + 20, HEIGHT))
        layout.label(net, "metal2", Rect(x - 20, HEIGHT - 40, x + 20, HEIGHT), port=True)
    for net, y in rows.items():
        if net == "WWL":
            continue
        layout.paint("metal3", Rect(0, y - 30, WIDTH, y + 30))
        if net not in COLUMN_X:
            layout.label(net, "metal3", Rect(0, y - 30, 40, y + 30), port=True)
    for net in ("VSS", "VDD"):
        layout.contact("via2", COLUMN_X[net], rows[net])

    # Shield everything but the photodiode with grounded metal
    window = photodiode.grown(SHIELD_CLEARANCE)
    draw_shield(layout, window)
    stack(layout, COLUMN_X["VSS"], SHIELD_TIE_Y, top="metal3", bottom="metal2")
    layout.contact("via3", COLUMN_X["VSS"], SHIELD_TIE_Y)
    layout.paint("metal3", Rect(COLUMN_X["VSS"] - 60, SHIELD_TIE_Y - 120,
                                COLUMN_X["VSS"] + 60, SHIELD_TIE_Y + 120))

    gds = draw(layout, build_folder)
    area = microns(WIDTH) * microns(HEIGHT)
    diode = microns(photodiode.width) * microns(photodiode.height)
    return (f"drew {gds}: {microns(WIDTH):.2f} x {microns(HEIGHT):.2f} um = {area:.1f} um2, "
            f"photodiode {diode:.1f} um2 ({100 * diode / area:.1f} %)")
