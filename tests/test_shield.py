"""Light shield and read-line shields of the drawn pixel."""

import klayout.db as db
import pytest

from conftest import REPO
from rhips.cells.pixel_layout import ROW_Y
from rhips.layout import UNITS_PER_UM
from rhips.models import area
from rhips.sizing import load_sizing

# Window left open above the photodiode, past its junction
WINDOW_CLEARANCE_NM = 300

# Bands at the pixel's own edge that the shield leaves open beside the window
EDGE_BAND_NM = 400

# Density limits of the kit's checker for a finished chip
MAX_DENSITY = {"metal4": 0.60, "metal5": 0.76}
LAYERS = {"metal4": (71, 20), "metal5": (72, 20)}
METAL2, VIA2, METAL3 = (69, 20), (69, 44), (70, 20)

# Layout units to GDS nanometres, and half a column line's width
NM = 1000 // UNITS_PER_UM
HALF_LINE = 20


@pytest.fixture(scope="module")
def pixel():
    gds = REPO / "build" / "gds" / "pwm_pixel.gds"
    assert gds.is_file(), "build/gds/pwm_pixel.gds is missing: run make cells first"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("pwm_pixel")

    def region(layer):
        index = layout.find_layer(*layer)
        assert index is not None, f"layer {layer} is missing"
        return db.Region(top.begin_shapes_rec(index)).merged()

    return region


def test_density_inside_the_kit_window(pixel):
    cell = pixel((235, 4)).area()
    for name, layer in LAYERS.items():
        density = pixel(layer).area() / cell
        print(f"\n{name} density {100 * density:.1f} %", flush=True)
        assert density <= MAX_DENSITY[name]


def test_shield_covers_all_but_the_window(pixel):
    cell = pixel((235, 4))
    junction = pixel((65, 20)) & pixel((81, 23))
    window = junction.sized(WINDOW_CLEARANCE_NM)
    shield = (pixel(LAYERS["metal4"]) + pixel(LAYERS["metal5"])).merged()
    open_area = (cell - window) - shield

    # Allow only the bands along the pixel's left and bottom edges
    inner = cell.sized(-EDGE_BAND_NM)
    stray = open_area & inner
    print(f"\nopen outside the window {open_area.area() * 1e-6:.2f} um2, "
          f"away from the edges {stray.area() * 1e-6:.2f} um2", flush=True)
    assert stray.is_empty()
    assert (junction & shield).is_empty()


def test_read_lines_have_grounded_shields_between_them(pixel):
    plan = area.plan(load_sizing(REPO / "sizing" / "pwm_pixel.toml"))
    height = plan.height * NM
    lines = sorted(plan.columns[line] for line in ("RBL0", "RBL1", "RBL2", "RBL3"))
    vss_row = db.Region(db.Box(0, (ROW_Y["VSS"] - 30) * NM, plan.width * NM, (ROW_Y["VSS"] + 30) * NM))
    metal2, ties = pixel(METAL2), pixel(VIA2) & pixel(METAL3) & vss_row

    # Find one full-height metal-2 strip in each gap between adjacent read lines, tied to the VSS row
    for left, right in zip(lines, lines[1:]):
        gap = db.Region(db.Box((left + HALF_LINE) * NM + 1, 0, (right - HALF_LINE) * NM - 1, height))
        strips = [db.Region(polygon) for polygon in (metal2 & gap).each() if polygon.bbox().height() == height]
        tied = [strip for strip in strips if not (ties & strip).is_empty()]
        print(f"\nread lines at {left / UNITS_PER_UM:.2f} and {right / UNITS_PER_UM:.2f} um: "
              f"{len(strips)} full-height strip(s) between them, {len(tied)} tied to VSS", flush=True)
        assert len(strips) == 1 and len(tied) == 1
