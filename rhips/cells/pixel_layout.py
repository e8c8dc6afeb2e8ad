"""PWM pixel layout."""

from dataclasses import dataclass

from rhips.cells import comparator, fire_latch, gain_cell, pixel
from rhips.errors import RhipsError
from rhips.layout import DeviceLibrary, DeviceSpec, Layout, Rect, microns
from rhips.magic import draw, lef_path
from rhips.models.area import (HEIGHT, LATCH_SPACE, LATCH_Y, MEMORY_PITCH, MEMORY_TAP, MEMORY_Y, READ_SHIELD_WIDTH,
                               RESET_DIFF_X, plan)

# Row lines (metal 3), by y; WWL is the pixel's own track to the memory, and
# CCLK and RRRE run level with the cycle register's gates. VBN and VREF lie
# between VSS and VDD, and RST_B and RST between RMRE and VSS. RST beside VBN
# coupled 2.2 fF into the bias node, whose dip at the reset edge the input
# pair stored on PD as a kick of about 5 mV.
ROW_Y = {"WWL": 3780, "RMRE": 3940, "RST_B": 4100, "RST": 4260, "VSS": 4420,
         "VBN": 4580, "VREF": 4740, "VDD": 4900}

# Grounded guards keep the nets that move while a pixel integrates off the
# photodiodes of the pixels above and to the right. A metal-3 and a metal-1
# line run along the top edge, and lines of local interconnect, metal 1 and
# metal 2 run up the right edge from the comparator's substrate strap. Without
# them the extracted pwm_tile4 coupled 0.26 fF from RRRE into PD of the pixel
# above and 0.07 fF from COMP into PD of the pixel to the right, and the
# neighbour's RST_B reached VBN.
TOP_GUARDS = {"metal3": (6062, 60), "metal1": (6048, 36)}
RIGHT_GUARD_INSET = 42
RIGHT_GUARD_WIDTH = 36
RIGHT_GUARD_OVERHANG = 200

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
SHIELD_GAP = 100
SHIELD_TIE_Y = 5400

# Ties of a dummy pixel's gates, by the row line that the pixel connects them to
DUMMY_TIES = {"RST_B": "VSS", "RST": "VDD", "RMRE": "VSS", "RRRE": "VSS", "CCLK": "VDD"}
DUMMY_PORTS = ("VDD", "VSS", "VREF", "VBN")

# A dummy's data inputs and RRRE go to VSS on a metal-2 spine this far left of
# the D0 column, which keeps its via pads 0.2 um clear of that column
DUMMY_SPINE_OFFSET = 96


@dataclass(frozen=True)
class Lines:
    """Row (metal 3) and column (metal 2) lines of the pixel, and its outline, in layout units."""
    width: int
    height: int
    rows: dict
    columns: dict


def cycle_rows(cycle):
    """CCLK and RRRE run level with the cycle register's gates."""
    return {"CCLK": cycle.write_gate[1], "RRRE": cycle.select_gate[1] + 100}


def lines(sizing, build_folder):
    floor = plan(sizing)
    library = DeviceLibrary((build_folder / "devices").resolve())
    scratch = Layout("scratch", library)
    cycle = gain_cell.draw(scratch, sizing, floor.memory_x, MEMORY_Y + 4 * MEMORY_PITCH, "cycle")
    rows = {net: y for net, y in ROW_Y.items() if net != "WWL"}
    rows.update(cycle_rows(cycle))
    return Lines(width=floor.width, height=HEIGHT, rows=rows, columns=dict(floor.columns))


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


def draw_shield(layout, window, width):
    spine = Rect(width - SHIELD_SPINE, 0, width, HEIGHT)
    layout.paint("metal4", spine)
    stripes = shield_stripes(window)
    for layer, y0, y1 in stripes:
        # Keep stripes that meet the photodiode's window to its right, and take a metal-4
        # stripe that stops just short of the window's top on up to it, so that no narrow
        # gap opens under the band above the window
        meets = y0 < window.y1 and y1 > window.y0
        if layer == "metal4" and meets and 0 < window.y1 - y1 < SHIELD_GAP:
            y1 = window.y1
        layout.paint(layer, Rect(window.x1 if meets else 0, y0, width, y1))
        if layer == "metal5":
            layout.contact("via4", spine.cx, (y0 + y1) // 2)

    # Close the band between the window and the first full-width metal-4 stripe, past the
    # window's corner so that it never meets a cut stripe at a neck
    above = min(y0 for layer, y0, y1 in stripes if layer == "metal4" and y0 >= window.y1)
    layout.paint("metal4", Rect(0, window.y1, window.x1 + SHIELD_OVERLAP, above + SHIELD_OVERLAP))


def ground_jog(layout, point, column_x):
    """A ground contact over to the VSS column, as tall as the pads at its ends."""
    x, y = point
    layout.paint("metal1", Rect(min(x - 29, column_x - 26), y - 37, max(x + 29, column_x + 26), y + 37))
    layout.contact("via1", column_x, y)


def check_grid(sizing):
    """Refuse sizes that Magic would draw other than the netlist says."""
    drawn = {name: (size.w, size.l) for name, size in sizing.devices.items()}
    for name, spec in comparator.specs(sizing).items():
        drawn[name] = (spec.w, spec.l)
    for name, values in drawn.items():
        for value in values:
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise RhipsError(f"{sizing.source}: {name} {value:g} um (per finger) is off the "
                                 f"0.01 um grid, so Magic would draw another size than the netlist")


def check_drawn(name, drawn, planned):
    if drawn != planned:
        raise RhipsError(f"drawn {name} {drawn} differs from the floorplan model's {planned}; "
                         f"rhips/models/area.py no longer matches the generators")


def build(sizing, build_folder, dummy=False):
    """Draw the pixel, or with dummy set the dummy pixel: held in reset, its read
    lines left off the columns, its gates tied, and every line running through."""
    check_grid(sizing)
    floor = plan(sizing)
    failures = floor.failures()
    if failures:
        rules = ", ".join(f"{rule} ({microns(value):+.3f} um)" for rule, value in failures.items())
        raise RhipsError(f"{sizing.source}: the sizes do not fit the pixel floorplan: {rules}")
    width, columns = floor.width, floor.columns

    library = DeviceLibrary((build_folder / "devices").resolve())
    layout = Layout("dummy_pixel" if dummy else "pwm_pixel", library, ports=DUMMY_PORTS if dummy else pixel.PORTS,
                    probes=pixel.PROBES, lef=not dummy)
    layout.boundary = Rect(0, 0, width, HEIGHT)
    rows = dict(ROW_Y)

    # Photodiode, with one contact under the reset drain
    photodiode = floor.photodiode
    layout.paint("ndiode", photodiode)
    contact_y = photodiode.y1 - 60

    # Comparator at the right column's origin, with its supplies run to the columns
    gap_x = photodiode.x1 + 70
    comp = comparator.draw(layout, sizing, floor.origin, comparator.ROW_A_Y, gap_x, floor.vref_x, floor.vbn_x,
                           floor.wwl_x)
    check_drawn("comparator box", comp.bbox.x1, floor.comparator_right)
    check_drawn("comparator top", comp.bbox.y1, floor.comparator_top)
    check_drawn("comparator OUT column", comp.out[0], floor.out_x)
    for strap, net in ((comp.vss_strap, "VSS"), (comp.vdd_strap, "VDD")):
        layout.wire("metal1", (strap.x0 + 40, strap.cy), (max(strap.x1 - 40, columns[net] + 26), strap.cy), 84)
        layout.contact("via1", columns[net], strap.cy)

    # Latch and word-line driver above the photodiode, right of reset and cancel
    latch_y = photodiode.y1 + LATCH_Y
    latch = fire_latch.draw(layout, sizing, floor.latch_x, latch_y)
    pmos_row = latch_y + fire_latch.PMOS_ROW

    # Reset and charge-cancel devices in the latch's well
    reset_size, cancel_size = sizing["reset"], sizing["cancel"]
    reset_spec = DeviceSpec("pfet", reset_size.w, reset_size.l, gate="bottom")
    cancel_spec = DeviceSpec("pfet", cancel_size.w, cancel_size.l, gate="bottom")
    shift = library.shape(reset_spec).diffusions[0].x0 - library.shape(reset_spec).bbox.x0 - 12
    reset = layout.device("reset", reset_spec, RESET_DIFF_X - shift, pmos_row)
    cancel = layout.device("cancel", cancel_spec, reset.bbox.x1, pmos_row)
    check_drawn("latch position", cancel.bbox.x1 + LATCH_SPACE, floor.latch_x)
    pdiff_top = max(reset.diffusions[0].y1, cancel.diffusions[0].y1) + 12
    layout.paint("nwell", Rect(RESET_DIFF_X - 70, pmos_row, latch.nwell.x0 + 10, pdiff_top + 70))

    # Tie the reset drain and both cancel diffusions to PD
    reset_drain, cancel_left, cancel_right = reset.diffusions[1], cancel.diffusions[0], cancel.diffusions[1]
    layout.paint("locali", Rect(reset_drain.x0, cancel_left.y0, cancel_left.x1, cancel_left.y0 + 60))
    layout.paint("locali", Rect(cancel_left.x0, cancel_left.y1 - 40, cancel_right.x1, cancel_right.y1 + 40))

    # Reset source to the latch's VDD strap, reaching up past a short reset
    vdd_strap_y = latch.vdd_y
    reset_source = reset.diffusions[0]
    if reset_source.y1 < vdd_strap_y + 17:
        layout.paint("locali", Rect(reset_source.x0, reset_source.y1 - 10, reset_source.x1, vdd_strap_y + 17))
    layout.wire("metal1", (reset_source.cx, vdd_strap_y), (latch.vdd_strap.x0 + 40, vdd_strap_y), 84)
    layout.contact("mcon", reset_source.cx, vdd_strap_y)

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
    layout.wire("metal1", (pd_x, pd_turn_y), (gap_x, pd_turn_y))
    layout.wire("metal1", (gap_x, pd_turn_y), comp.inp)
    layout.contact("mcon", *comp.inp)
    layout.label("PD", "metal1", Rect(gap_x - 10, comp.inp[1] + 100, gap_x + 10, comp.inp[1] + 120))

    # Memory: four data bits and the cycle register on top
    memory_x = floor.memory_x
    cells = [gain_cell.draw(layout, sizing, memory_x, MEMORY_Y + bit * MEMORY_PITCH,
                            f"mem{bit}" if bit < 4 else "cycle", mirrored=bit < 4)
             for bit in range(5)]
    memory_right = max(cell.bbox.x1 for cell in cells)
    check_drawn("memory right edge", memory_right, floor.memory_right)
    memory_tap = Rect(memory_x, MEMORY_Y - MEMORY_TAP[0], memory_right, MEMORY_Y - MEMORY_TAP[1])
    layout.tap("p", memory_tap)

    # Memory straps: ground, write word line and memory read enable
    ground_x = cells[0].ground[0]
    layout.wire("metal1", (ground_x, memory_tap.cy), (ground_x, cells[3].ground[1]))
    layout.contact("mcon", ground_x, memory_tap.cy)
    for cell in cells:
        layout.contact("mcon", *cell.ground)
    for ground in ((ground_x, memory_tap.cy), cells[4].ground):
        ground_jog(layout, ground, columns["VSS"])
    wwl_x = cells[0].write_gate[0]
    layout.wire("metal1", (wwl_x, min(rows["WWL"], cells[0].write_gate[1])),
                (wwl_x, max(rows["WWL"], cells[3].write_gate[1])))
    rmre_x = cells[0].select_gate[0]
    layout.wire("metal1", (rmre_x, cells[0].select_gate[1]), (rmre_x, cells[3].select_gate[1]))
    for cell in cells:
        layout.contact("mcon", *cell.write_gate)
        layout.contact("mcon", *cell.select_gate)

    # Data and read-line stubs to the columns; a dummy keeps its read lines off
    # them and takes its data inputs to the VSS spine instead
    spine_x = columns["D0"] - DUMMY_SPINE_OFFSET
    for bit, cell in enumerate(cells):
        data_net = f"D{bit}" if bit < 4 else None
        line_net = f"RBL{bit}" if bit < 4 else "PRDY"
        layout.contact("mcon", *cell.data)
        layout.contact("mcon", *cell.read_line)
        if data_net and dummy:
            layout.wire("metal1", cell.data, (spine_x, cell.data[1]))
            layout.contact("via1", spine_x, cell.data[1])
        elif data_net:
            layout.wire("metal1", cell.data, (columns[data_net], cell.data[1]))
            layout.contact("via1", columns[data_net], cell.data[1])
        if not dummy:
            layout.wire("metal1", cell.read_line, (columns[line_net], cell.read_line[1]))
            layout.contact("via1", columns[line_net], cell.read_line[1])
        label = f"SN{bit}" if bit < 4 else "SNR"
        layout.label(label, "locali", cell.storage)

    # Cycle register gates go straight up to their rows
    cycle = cells[4]
    rows.update(cycle_rows(cycle))
    layout.wire("metal1", cycle.select_gate, (cycle.select_gate[0], rows["RRRE"]), 58)
    stack(layout, wwl_x, rows["WWL"], bottom="metal1")
    if not dummy:
        stack(layout, cycle.write_gate[0], rows["CCLK"], bottom="metal1")
        stack(layout, cycle.select_gate[0], rows["RRRE"], bottom="metal1")
        stack(layout, rmre_x, rows["RMRE"], bottom="metal1")
    else:
        # Tie the dummy's RMRE strap to the VSS row that it crosses
        stack(layout, rmre_x, rows[DUMMY_TIES["RMRE"]], bottom="metal1")

        # Take CCLK down to the VDD row, so that R0 follows the low FIRED
        x, y = cycle.write_gate
        layout.contact("via1", x, y)
        layout.wire("metal2", (x, y), (x, rows[DUMMY_TIES["CCLK"]]), 52)
        layout.contact("via2", x, rows[DUMMY_TIES["CCLK"]])

        # Join RRRE to the spine, and the spine to the VSS row. The jog and the
        # spine are as wide as their via pads, which would otherwise leave notches.
        layout.wire("metal1", (cycle.select_gate[0], rows["RRRE"]), (spine_x, rows["RRRE"]), 72)
        layout.contact("via1", spine_x, rows["RRRE"])
        layout.wire("metal2", (spine_x, cells[0].data[1]), (spine_x, rows["RRRE"]), 72)
        layout.contact("via2", spine_x, rows["VSS"])

    # FIRED from the latch's left end up to the cycle register's data input
    fired_x, fired_y = latch.fired
    layout.wire("metal2", (fired_x, fired_y), (fired_x, cycle.data[1]), 52)
    layout.contact("via1", fired_x, cycle.data[1])
    layout.wire("metal1", (fired_x, cycle.data[1]), cycle.data)
    layout.label("FIRED", "metal2", Rect(fired_x - 10, fired_y + 200, fired_x + 10, fired_y + 220))

    # WWL from the driver up to its track, and along it past the memory
    wwl_bottom_x, wwl_bottom_y = latch.wwl
    layout.contact("via1", wwl_bottom_x, wwl_bottom_y)
    layout.wire("metal2", (wwl_bottom_x, wwl_bottom_y), (wwl_bottom_x, rows["WWL"]), 72)
    layout.contact("via2", wwl_bottom_x, rows["WWL"])
    layout.wire("metal3", (wwl_bottom_x, rows["WWL"]), (floor.wwl_x, rows["WWL"]))
    layout.label("WWL", "metal3", Rect(wwl_x - 10, rows["WWL"] - 10, wwl_x + 10, rows["WWL"] + 10))

    # Drop WWL beside PRDY to the gate of the comparator's stage-2 switch
    enable_x, enable_y = comp.enable
    layout.contact("via2", enable_x, rows["WWL"])
    layout.wire("metal2", (enable_x, rows["WWL"]), (enable_x, enable_y))
    stack(layout, enable_x, enable_y, top="metal2")

    # Reset gates up to RST_B and RST, or in a dummy to the supply rows on the way
    for gate, net in ((reset.gates[0], "RST_B"), (cancel_gate, "RST")):
        row = DUMMY_TIES[net] if dummy else net
        stack(layout, gate.cx, gate.cy, top="metal2")
        layout.wire("metal2", (gate.cx, gate.cy), (gate.cx, rows[row]), 52)
        layout.contact("via2", gate.cx, rows[row])

    # Latch supplies up to the VSS and VDD rows
    for strap, net, x in ((latch.vss_strap, "VSS", latch.vss_strap.x0 + 60),
                          (latch.vdd_strap, "VDD", latch.vdd_strap.x1 - 200)):
        layout.contact("via1", x, strap.cy)
        layout.wire("metal2", (x, strap.cy), (x, rows[net]), 72)
        layout.contact("via2", x, rows[net])

    # COMP from the comparator's OUT column to the latch
    comp_gate_x = latch.comp_gate[0]
    comp_y = latch.fired[1]
    comp_x, out_y = floor.comp_x, comp.out[1]
    stack(layout, comp_gate_x, comp_y)
    layout.wire("metal3", (comp_gate_x, comp_y), (comp_x, comp_y))
    layout.contact("via2", comp_x, comp_y)
    layout.wire("metal2", (comp_x, comp_y), (comp_x, out_y), 52)
    layout.wire("metal1", comp.out, (comp_x, out_y))
    layout.contact("via1", comp_x, out_y)
    layout.label("COMP", "metal3", Rect(comp_gate_x + 200, comp_y - 10, comp_gate_x + 220, comp_y + 10))

    # VREF and VBN down the right edge to the comparator's inputs
    for net, target in (("VREF", comp.inm), ("VBN", comp.bias)):
        x, y = target
        layout.wire("metal2", (x, rows[net]), (x, y), 52)
        layout.contact("via2", x, rows[net])
        stack(layout, x, y, top="metal2")

    # Row and column lines across the whole cell, with their port labels; a
    # dummy labels only the lines that reach its devices
    ports = DUMMY_PORTS if dummy else columns.keys() | rows.keys()
    for net, x in columns.items():
        layout.paint("metal2", Rect(x - 20, 0, x + 20, HEIGHT))
        if net in ports:
            layout.label(net, "metal2", Rect(x - 20, HEIGHT - 40, x + 20, HEIGHT), port=True)
    for net, y in rows.items():
        if net == "WWL":
            continue
        layout.paint("metal3", Rect(0, y - 30, width, y + 30))
        if net not in columns and net in ports:
            layout.label(net, "metal3", Rect(0, y - 30, 40, y + 30), port=True)
    for net in ("VSS", "VDD"):
        layout.contact("via2", columns[net], rows[net])

    # Shield the read lines from each other, tied to the VSS row
    for x in floor.read_shields:
        layout.paint("metal2", Rect(x - READ_SHIELD_WIDTH // 2, 0, x + READ_SHIELD_WIDTH // 2, HEIGHT))
        layout.contact("via2", x, rows["VSS"])

    # Guard the neighbours' photodiodes along the top edge
    for layer, (y, guard_width) in TOP_GUARDS.items():
        layout.paint(layer, Rect(0, y - guard_width // 2, width, y + guard_width // 2))
        layout.contact("via1" if layer == "metal1" else "via2", columns["VSS"], y)

    # Guard the right edge in local interconnect and metal 1 past the photodiode and the
    # comparator's output stage, and in metal 2 past the bias lines
    guard_x = width - RIGHT_GUARD_INSET
    substrate = comp.vss_strap
    guard_top = max(photodiode.y1, comp.out[1]) + RIGHT_GUARD_OVERHANG
    layout.wire("metal1", (substrate.x1 - 40, substrate.cy), (guard_x, substrate.cy), 84)
    layout.wire("metal1", (guard_x, substrate.cy), (guard_x, guard_top), RIGHT_GUARD_WIDTH)
    layout.wire("locali", (guard_x, substrate.cy), (guard_x, guard_top))
    for y in (substrate.cy, guard_top - 40):
        layout.contact("mcon", guard_x, y)
    layout.contact("via1", guard_x, substrate.cy)
    layout.wire("metal2", (guard_x, substrate.cy), (guard_x, max(rows["VBN"], rows["VREF"])),
                RIGHT_GUARD_WIDTH)

    # Shield everything but the photodiode with grounded metal
    window = photodiode.grown(SHIELD_CLEARANCE)
    draw_shield(layout, window, width)
    stack(layout, columns["VSS"], SHIELD_TIE_Y, top="metal3", bottom="metal2")
    layout.contact("via3", columns["VSS"], SHIELD_TIE_Y)
    layout.paint("metal3", Rect(columns["VSS"] - 60, SHIELD_TIE_Y - 120,
                                columns["VSS"] + 60, SHIELD_TIE_Y + 120))

    gds = draw(layout, build_folder)
    area = microns(width) * microns(HEIGHT)
    diode = microns(photodiode.width) * microns(photodiode.height)
    drew = (f"drew {gds}: {microns(width):.2f} x {microns(HEIGHT):.2f} um = {area:.1f} um2, "
            f"photodiode {diode:.1f} um2 ({100 * diode / area:.1f} %)")
    if layout.lef:
        drew += f"\nwrote {lef_path(build_folder, layout.name)}: {len(layout.ports)} pins"
    return drew
