"""Array tiler."""

from dataclasses import dataclass
from pathlib import Path

from rhips import lef
from rhips.array.netlist import COLUMN_PORTS, GLOBAL_PORTS, ROW_PORTS, cell_name, grid, ports
from rhips.cells import strap
from rhips.errors import RhipsError
from rhips.layout import Label, Rect, microns, run_magic
from rhips.magic import lef_path

LABEL_DEPTH = 40


@dataclass(frozen=True)
class Floor:
    """Where each cell of an array lies, in layout units."""
    rows: int
    cols: int
    pixel_width: int
    pixel_height: int
    strap_width: int

    @property
    def width(self):
        return 2 * self.strap_width + (self.cols + 2) * self.pixel_width

    @property
    def height(self):
        return (self.rows + 2) * self.pixel_height

    def origin(self, line, place):
        """Lower-left corner of the cell at grid row line (0 at the top) and grid column place."""
        y = (self.rows + 1 - line) * self.pixel_height
        if place < 0:
            return 0, y
        if place > self.cols + 1:
            return self.strap_width + (self.cols + 2) * self.pixel_width, y
        return self.strap_width + place * self.pixel_width, y


def labels(floor, lines):
    """Every port as (name, layer, rect), in the order of the port list."""
    strips = strap.verticals()
    found = {}
    top = floor.height
    for net in GLOBAL_PORTS:
        strip = strips[net]
        found[net] = ("metal2", Rect(strip.x0, top - LABEL_DEPTH, strip.x1, top))
    for row in range(floor.rows):
        _, y0 = floor.origin(row + 1, 0)
        for net in ROW_PORTS:
            y = y0 + lines.rows[net]
            found[f"{net}_{row}"] = ("metal3", Rect(0, y - 30, LABEL_DEPTH, y + 30))
    for col in range(floor.cols):
        x0, _ = floor.origin(0, col + 1)
        for net in COLUMN_PORTS:
            x = x0 + lines.columns[net]
            found[f"{net}_{col}"] = ("metal2", Rect(x - 20, top - LABEL_DEPTH, x + 20, top))
    order = ports(floor.rows, floor.cols)
    lef.check_labels(cell_name(floor.rows, floor.cols), order,
                     [Label(name, layer, rect, True) for name, (layer, rect) in found.items()])
    return [(name, *found[name]) for name in order]


def script(name, floor, lines, mag_folder, gds_path, lef_file):
    commands = ["drc off", "snap internal", f"load {name} -silent", f"addpath {mag_folder}"]

    # Cells, each with its lower-left corner on its grid point
    cells = {"pixel": "pwm_pixel", "dummy": "dummy_pixel", "strap": "strap"}
    for kind, line, place in grid(floor.rows, floor.cols):
        x, y = floor.origin(line, place)
        commands += [f"box values {x} {y} {x} {y}",
                     f"getcell {cells[kind]} child 0 0 parent {x} {y}",
                     f"identify {kind}_{line}_{place + 1}"]

    # Port labels on a pad of their own line's metal, in port order
    order = ports(floor.rows, floor.cols)
    for text, layer, rect in labels(floor, lines):
        commands += [f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}", f"paint {layer}",
                     f"label {text} c {layer}", *lef.port_commands(text, order)]

    # Write each pin as its label's area alone, and the rest of its net as obstruction
    commands += ["select top cell", f"property FIXED_BBOX \"0 0 {floor.width} {floor.height}\"",
                 f"save {name}", f"gds write {gds_path}", f"lef write {lef_file} -pinonly", "quit -noprompt"]
    return "\n".join(commands) + "\n"


def build(rows, cols, lines, build_folder):
    """Tile the array from the drawn pixel, dummy and strap, and write its GDS."""
    build_folder = Path(build_folder)
    name = cell_name(rows, cols)
    floor = Floor(rows, cols, lines.width, lines.height, strap.WIDTH)
    tcl_folder, mag_folder, gds_folder = ((build_folder / part).resolve() for part in ("tcl", "mag", "gds"))
    for cell in ("pwm_pixel", "dummy_pixel", "strap"):
        if not (mag_folder / f"{cell}.mag").is_file():
            raise RhipsError(f"{mag_folder / (cell + '.mag')} is missing: draw the cells before the array")
    for folder in (tcl_folder, mag_folder, gds_folder):
        folder.mkdir(parents=True, exist_ok=True)

    # Magic saves the top cell beside its script, and the views move into place only when all are complete
    gds = gds_folder / f"{name}.gds"
    partial = gds_folder / f"{name}.gds.part"
    saved = tcl_folder / f"{name}.mag"
    view = lef_path(build_folder, name)
    partial_view = view.with_name(view.name + ".part")
    view.parent.mkdir(parents=True, exist_ok=True)
    for stale in (partial, saved, partial_view):
        stale.unlink(missing_ok=True)
    tcl = tcl_folder / f"{name}.tcl"
    tcl.write_text(script(name, floor, lines, mag_folder, partial, partial_view))
    log = run_magic(tcl, tcl_folder, f"{name}.log")
    if not partial.is_file() or not saved.is_file() or not partial_view.is_file() or "Error" in log:
        errors = [line for line in log.splitlines() if "rror" in line][:5]
        raise RhipsError(f"magic wrote no GDS, view or LEF for {name}: {errors}, see {tcl_folder / (name + '.log')}")

    # Hold the LEF to the port list and the drawn labels
    placed = [Label(text, layer, rect, True) for text, layer, rect in labels(floor, lines)]
    try:
        lef.check(partial_view, name, ports(rows, cols), placed, Rect(0, 0, floor.width, floor.height), shown=view)
    except RhipsError:
        for written in (partial, saved, partial_view):
            written.unlink(missing_ok=True)
        raise
    saved.replace(mag_folder / f"{name}.mag")
    partial.replace(gds)
    partial_view.replace(view)
    return (f"drew {gds}: {rows} x {cols} pixels, {microns(floor.width):.2f} x {microns(floor.height):.2f} um "
            f"with the dummy ring and straps\nwrote {view}: {len(placed)} pins")
