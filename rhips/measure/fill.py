"""Fill factor and photodiode cover from a pixel's GDS."""

import argparse
import os
import sys
from pathlib import Path

from rhips.errors import RhipsError

# GDS layers of the sky130 kit
DIFFUSION = (65, 20)
DIODE_MARKER = (81, 23)
BOUNDARY = (235, 4)
METALS = ((67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20))


def measure(gds_path, cell=None):
    """Junction, cell and covered areas in um2, and the two percentages."""
    import klayout.db as db

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise RhipsError(f"GDS {gds_path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise RhipsError(f"GDS {gds_path} can't be read: {error}") from None
    top = layout.cell(cell) if cell else (layout.top_cell() if layout.top_cells() else None)
    if top is None:
        raise RhipsError(f"GDS {gds_path} has no cell {cell or '(top)'}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    def square_microns(shapes):
        return shapes.area() * layout.dbu * layout.dbu

    boundary = region(BOUNDARY)
    if boundary.is_empty():
        raise RhipsError(f"{gds_path}: cell {top.name} has no boundary (layer 235/4)")
    junction = region(DIFFUSION) & region(DIODE_MARKER)
    if junction.is_empty():
        raise RhipsError(f"{gds_path}: cell {top.name} has no photodiode junction")
    metal = db.Region()
    for layer in METALS:
        metal += region(layer)
    covered = junction & metal.merged()

    junction_area = square_microns(junction)
    cell_area = square_microns(boundary)
    covered_area = square_microns(covered)
    return {
        "junction_um2": junction_area,
        "cell_um2": cell_area,
        "fill_factor_pct": 100.0 * junction_area / cell_area,
        "pd_cover_pct": 100.0 * covered_area / junction_area,
    }


PHOTODIODE_MODEL = "sky130_fd_pr__diode_pw2nd_05v5"

# How far the extracted photodiode area may differ from the drawn junction
AREA_TOLERANCE = 0.01


def extracted_junction(netlist_path):
    """Summed area of the photodiode devices in an extracted netlist, in um2."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise RhipsError(f"netlist {netlist_path} is missing")
    total = 0.0
    found = 0
    for number, line in enumerate(netlist_path.read_text().splitlines(), start=1):
        fields = line.split()
        if PHOTODIODE_MODEL not in fields:
            continue
        found += 1
        areas = [field.split("=", 1)[1] for field in fields if field.lower().startswith("area=")]
        if len(areas) != 1:
            raise RhipsError(f"{netlist_path}:{number}: photodiode without one area")
        try:
            total += float(areas[0])
        except ValueError:
            raise RhipsError(f"{netlist_path}:{number}: can't read area '{areas[0]}'") from None
    if not found:
        raise RhipsError(f"{netlist_path}: no {PHOTODIODE_MODEL} device")
    return total


def check_extraction(figures, netlist_path):
    """Add the extracted area, and fail where it disagrees with the drawn junction."""
    extracted = extracted_junction(netlist_path)
    drawn = figures["junction_um2"]
    if abs(extracted - drawn) > AREA_TOLERANCE * drawn:
        raise RhipsError(f"extracted photodiode area {extracted:.3f} um2 differs from the "
                         f"drawn junction {drawn:.3f} um2")
    return dict(figures, extracted_junction_um2=extracted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.fill")
    parser.add_argument("gds", nargs="?", default="build/gds/pwm_pixel.gds")
    parser.add_argument("--cell", default="pwm_pixel")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose photodiode area must match (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise RhipsError("no netlist given and SIGNOFF_NETLIST is not set")
        figures = check_extraction(measure(arguments.gds, arguments.cell), arguments.netlist)
    except RhipsError as error:
        print(f"fill: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
