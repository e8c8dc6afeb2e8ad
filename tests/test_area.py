"""Device footprints and the pixel floorplan against Magic's drawing."""

import time

import klayout.db as db
import pytest

from rhips.cells import comparator, pixel_layout
from rhips.errors import RhipsError
from rhips.layout import UNITS_PER_UM, DeviceLibrary, DeviceSpec
from rhips.measure import fill
from rhips.models import area
from rhips.sizer import start_sizing
from rhips.sizing import Size, Sizing, load_sizing

# Sizes that exercise both kinds, both gate sides, one to three fingers and the range's ends
DEVICES = [
    ("nfet", 0.42, 0.5, 1, "top"), ("nfet", 0.43, 0.5, 1, "bottom"), ("nfet", 4.2, 8.0, 2, "top"),
    ("nfet", 1.5, 0.75, 3, "bottom"), ("nfet", 2.15, 2.0, 2, "bottom"), ("nfet", 4.0, 2.0, 3, "top"),
    ("pfet", 0.42, 0.5, 1, "bottom"), ("pfet", 0.84, 1.0, 1, "top"), ("pfet", 4.2, 8.0, 2, "bottom"),
    ("pfet", 3.0, 0.6, 3, "top"), ("pfet", 1.01, 4.0, 2, "bottom"),
]

SIZINGS = ["sizing/pwm_pixel.toml", "tests/cases/sizing_small.toml", "tests/cases/sizing_large.toml",
           "tests/cases/sizing_mixed.toml", "tests/cases/sizing_three_finger_tail.toml"]

# One layout unit, in um
GRID = 1 / UNITS_PER_UM


@pytest.fixture(scope="module")
def shapes(tmp_path_factory):
    library = DeviceLibrary(tmp_path_factory.mktemp("devices"))
    specs = [DeviceSpec(kind, w, l, fingers, gate) for kind, w, l, fingers, gate in DEVICES]
    started = time.monotonic()
    library.measure(specs)
    print(f"\nmeasured {len(specs)} devices in Magic in {time.monotonic() - started:.1f} s", flush=True)
    return {spec: library.shape(spec) for spec in specs}


def test_footprint_equals_magic_box(shapes):
    for spec, shape in shapes.items():
        width, height = area.footprint(spec.kind, spec.w, spec.l, spec.fingers)
        measured = (shape.bbox.width / UNITS_PER_UM, shape.bbox.height / UNITS_PER_UM)
        print(f"{spec.kind} w {spec.w} l {spec.l} x{spec.fingers} gate {spec.gate}: "
              f"formula {width:.3f} x {height:.3f}, Magic {measured[0]:.3f} x {measured[1]:.3f} um", flush=True)
        assert (round(width / GRID), round(height / GRID)) == (shape.bbox.width, shape.bbox.height)


def test_contact_offsets_equal_magic(shapes):
    for spec, shape in shapes.items():
        device = area.Device.sized(spec.kind, spec.w, spec.l, spec.fingers, spec.gate)
        box = shape.bbox
        assert [contact.cx - box.x0 for contact in shape.diffusions] == \
            [device.contact_x(index) for index in range(spec.fingers + 1)]
        assert shape.diffusions[0].cy - box.y0 == device.contact_y()
        assert shape.gates[0].cy - box.y0 == device.gate_y()
        assert shape.gates[0].cx - box.x0 == device.gate_x()
        assert shape.diffusions[0].y0 - 12 - box.y0 == device.diffusion[0]


def test_three_finger_tail_splits_drains_and_sources(shapes):
    placed = shapes[DeviceSpec("nfet", 4.0, 2.0, 3, "top")].placed(0, 0)
    drains = comparator.drains_of(placed, 1)
    sources = comparator.sources_of(placed, drains)
    print(f"\ntail of three fingers: contacts at x {[contact.cx for contact in placed.diffusions]}, "
          f"drains {drains}, sources at x {[contact.cx for contact in sources]}", flush=True)

    # Check that the contacts run source, drain, source, drain from the left
    assert drains == [1, 3]
    assert sources == [placed.diffusions[0], placed.diffusions[2]]
    with pytest.raises(RhipsError, match="2 drains"):
        comparator.drain_of(placed, 1)

    # Check that two fingers keep their middle drain and one finger the given side
    for fingers, single, wanted in ((2, 0, [1]), (1, 0, [0]), (1, 1, [1])):
        spec = next(spec for spec in shapes if spec.fingers == fingers and spec.kind == "nfet")
        assert comparator.drains_of(shapes[spec].placed(0, 0), single) == wanted


def test_magic_snaps_off_grid_sizes_as_modelled():
    # Magic grows each side by half the size and rounds that half up to 5 nm
    assert area.footprint("nfet", 0.425, 0.5) == pytest.approx((1.08, 1.0))
    assert area.footprint("pfet", 1.005, 0.505) == pytest.approx((1.45, 1.82))


def test_floorplan_takes_under_a_millisecond(repo_root):
    sizing = load_sizing(repo_root / "sizing" / "pwm_pixel.toml")
    calls = 2000
    started = time.perf_counter()
    for _ in range(calls):
        area.floorplan(sizing)
    each = (time.perf_counter() - started) / calls
    print(f"\nfloorplan: {1e6 * each:.0f} us a call", flush=True)
    assert each < 1e-3


def test_first_pass_sizes_fit_the_first_outline():
    # Give a first pass without a stage-2 switch the committed one
    start = start_sizing()
    devices = {"stage2_switch": Size(0.42, 0.5), **start.devices}
    plan = area.floorplan(Sizing(devices=devices, photodiode_side=start.photodiode_side, source=start.source))
    print(f"\n{plan.width_um:.3f} x {plan.height_um:.3f} um, slack {plan.slack}", flush=True)
    assert (plan.width_um, plan.height_um) == pytest.approx((28.32, 30.5))
    assert plan.fits


@pytest.mark.parametrize("name", SIZINGS)
def test_read_shields_clear_the_read_lines(repo_root, name):
    plan = area.plan(load_sizing(repo_root / name))
    lines = sorted(plan.columns[line] for line in ("RBL0", "RBL1", "RBL2", "RBL3"))
    others = [x for net, x in plan.columns.items() if not net.startswith("RBL")]
    half_line, half_shield = 20, area.READ_SHIELD_WIDTH // 2
    clearances = []

    # Check one shield in each gap, 0.3 um from both lines, and none elsewhere
    for left, right in zip(lines, lines[1:]):
        shields = [x for x in plan.read_shields if left < x < right]
        assert len(shields) == 1, f"{len(shields)} shields between read lines at {left} and {right}"
        clearances += [shields[0] - half_shield - left - half_line, right - half_line - shields[0] - half_shield]
    assert len(plan.read_shields) == len(lines) - 1
    assert all(not lines[0] < x < lines[-1] for x in others)
    print(f"\n{name}: shield to read line {min(clearances) / UNITS_PER_UM:.3f} to "
          f"{max(clearances) / UNITS_PER_UM:.3f} um", flush=True)
    assert min(clearances) >= 0.3 * UNITS_PER_UM


def test_committed_sizing_fits(repo_root):
    plan = area.floorplan(load_sizing(repo_root / "sizing" / "pwm_pixel.toml"))
    print(f"\n{plan.width_um:.3f} x {plan.height_um:.3f} um, slack {plan.slack}", flush=True)
    assert plan.fits


def test_wide_memory_is_refused_by_name(repo_root, tmp_path):
    sizing = load_sizing(repo_root / "sizing" / "pwm_pixel.toml")
    devices = dict(sizing.devices, read=Size(1.5, 4.0))
    wide = Sizing(devices=devices, photodiode_side=sizing.photodiode_side, source=sizing.source)
    slack = area.floorplan(wide).slack
    print(f"\nread 1.5/4.0: memory_width slack {slack['memory_width']:+.3f} um", flush=True)
    assert slack["memory_width"] < 0

    # Refuse before drawing anything
    with pytest.raises(RhipsError, match="memory_width") as error:
        pixel_layout.build(wide, tmp_path)
    print(error.value, flush=True)
    assert not (tmp_path / "gds").exists()


def test_tall_comparator_is_refused_by_name(repo_root, tmp_path):
    sizing = load_sizing(repo_root / "sizing" / "pwm_pixel.toml")
    devices = dict(sizing.devices, load=Size(8.4, 2.0))
    tall = Sizing(devices=devices, photodiode_side=sizing.photodiode_side, source=sizing.source)
    with pytest.raises(RhipsError, match="comparator_height") as error:
        pixel_layout.build(tall, tmp_path)
    print(f"\n{error.value}", flush=True)


def test_off_grid_size_is_refused(repo_root, tmp_path):
    sizing = load_sizing(repo_root / "sizing" / "pwm_pixel.toml")
    devices = dict(sizing.devices, tail=Size(8.41, 2.0))
    odd = Sizing(devices=devices, photodiode_side=sizing.photodiode_side, source=sizing.source)
    with pytest.raises(RhipsError, match="off the 0.01 um grid"):
        pixel_layout.build(odd, tmp_path)


@pytest.mark.parametrize("name", SIZINGS)
def test_drawn_outline_equals_floorplan(repo_root, tmp_path, name):
    sizing = load_sizing(repo_root / name)
    plan = area.floorplan(sizing)
    started = time.monotonic()
    pixel_layout.build(sizing, tmp_path)
    gds = tmp_path / "gds" / "pwm_pixel.gds"

    # Read the outline from the boundary layer
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("pwm_pixel")
    boundary = db.Region(cell.begin_shapes_rec(layout.find_layer(*fill.BOUNDARY))).bbox()
    width, height = boundary.width() * layout.dbu, boundary.height() * layout.dbu
    figures = fill.measure(gds, "pwm_pixel")
    print(f"\n{name}: drew in {time.monotonic() - started:.0f} s; drawn {width:.3f} x {height:.3f} um "
          f"= {figures['cell_um2']:.2f} um2, fill {figures['fill_factor_pct']:.3f} %; modelled "
          f"{plan.width_um:.3f} x {plan.height_um:.3f} um = {plan.area_um2:.2f} um2, "
          f"fill {plan.fill_factor_pct:.3f} %", flush=True)

    assert boundary.left == 0 and boundary.bottom == 0
    assert cell.bbox() == boundary, f"shapes reach {cell.dbbox()} beyond the outline"
    assert width == pytest.approx(plan.width_um, abs=GRID)
    assert height == pytest.approx(plan.height_um, abs=GRID)
    assert figures["cell_um2"] == pytest.approx(plan.area_um2, abs=GRID * (plan.width_um + plan.height_um))
    assert figures["junction_um2"] == pytest.approx(plan.junction_um2, abs=1e-6)
    assert figures["fill_factor_pct"] == pytest.approx(plan.fill_factor_pct, abs=0.1)
