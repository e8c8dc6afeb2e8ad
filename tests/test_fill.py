"""Fill factor and photodiode cover."""

import os
import tomllib

import klayout.db as db
import pytest

from rhips.errors import RhipsError
from rhips.measure import fill
from rhips.models import area
from rhips.sizing import load_sizing

DIFFUSION = (65, 20)
DIODE_MARKER = (81, 23)
BOUNDARY = (235, 4)
LOCAL_INTERCONNECT = (67, 20)
METALS = ((68, 20), (69, 20), (70, 20), (71, 20), (72, 20))


def limit(repo_root, file_name, row, key):
    rows = tomllib.loads((repo_root / "signoff" / file_name).read_text())["spec"]
    return next(spec[key] for spec in rows if spec["name"] == row)


def write_gds(path, shapes, cell="pwm_pixel"):
    """A one-cell GDS from (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def pixel_shapes(junction_width=4.0, junction_height=4.0, cover=()):
    """A 10 um square pixel with one junction at (3, 3) and a transistor diffusion outside it."""
    right, top = 3 + junction_width, 3 + junction_height
    return [(BOUNDARY, 0, 0, 10, 10),
            (DIFFUSION, 3, 3, right, top),
            (DIODE_MARKER, 2.8, 2.8, right + 0.2, top + 0.2),
            (DIFFUSION, 0.5, 0.5, 2.0, 1.5),
            *cover]


def test_hand_calculation(tmp_path):
    figures = fill.measure(write_gds(tmp_path / "pixel.gds", pixel_shapes()), "pwm_pixel")
    print(f"\n{figures}", flush=True)

    # Compare with 16 um2 of junction on 100 um2 of pixel
    assert figures["junction_um2"] == pytest.approx(16.0, abs=1e-6)
    assert figures["cell_um2"] == pytest.approx(100.0, abs=1e-6)
    assert figures["fill_factor_pct"] == pytest.approx(16.0, abs=1e-6)
    assert figures["pd_cover_pct"] == 0.0


def test_overlapping_junction_shapes_count_once(tmp_path):
    shapes = pixel_shapes() + [(DIFFUSION, 5, 3, 7, 7)]
    figures = fill.measure(write_gds(tmp_path / "pixel.gds", shapes), "pwm_pixel")
    assert figures["junction_um2"] == pytest.approx(16.0, abs=1e-6)


@pytest.mark.parametrize("height, passes", [(3.02, True), (2.98, False)])
def test_fill_factor_either_side_of_limit(tmp_path, repo_root, height, passes):
    least = limit(repo_root, "pwm_pixel.limits.toml", "fill_factor", "min")
    assert least == 15

    # A 5 um wide junction gives 5 x height percent of the 100 um2 pixel
    shapes = pixel_shapes(junction_width=5.0, junction_height=height)
    figures = fill.measure(write_gds(tmp_path / "pixel.gds", shapes), "pwm_pixel")
    print(f"\nfill factor {figures['fill_factor_pct']:.3f} % against at least {least} %", flush=True)
    assert figures["fill_factor_pct"] == pytest.approx(5.0 * height, abs=1e-6)
    assert (figures["fill_factor_pct"] >= least) == passes


@pytest.mark.parametrize("layer", [LOCAL_INTERCONNECT, *METALS])
@pytest.mark.parametrize("height, passes", [(0.41, False), (0.39, True)])
def test_cover_either_side_of_limit(tmp_path, repo_root, layer, height, passes):
    most = limit(repo_root, "pwm_pixel.toml", "pd_cover", "max")
    assert most == 1

    # Lay a 0.4 um strip across the junction's top edge, half of it over the junction
    cover = [(layer, 4.0, 7.0 - height, 4.4, 7.0 + height)]
    figures = fill.measure(write_gds(tmp_path / "pixel.gds", pixel_shapes(cover=cover)), "pwm_pixel")
    print(f"\ncover by {layer[0]}/{layer[1]}: {figures['pd_cover_pct']:.4f} % against at most {most} %",
          flush=True)
    assert figures["pd_cover_pct"] == pytest.approx(100.0 * 0.4 * height / 16.0, abs=1e-6)
    assert (figures["pd_cover_pct"] <= most) == passes


def test_cover_on_other_layers_is_ignored(tmp_path):
    cover = [((66, 20), 3, 3, 7, 7), ((68, 16), 3, 3, 7, 7), ((64, 20), 0, 0, 10, 10)]
    figures = fill.measure(write_gds(tmp_path / "pixel.gds", pixel_shapes(cover=cover)), "pwm_pixel")
    assert figures["pd_cover_pct"] == 0.0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RhipsError, match="missing"):
        fill.measure(tmp_path / "absent.gds", "pwm_pixel")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    with pytest.raises(RhipsError, match="can't be read"):
        fill.measure(path, "pwm_pixel")


def test_wrong_cell_fails(tmp_path):
    path = write_gds(tmp_path / "pixel.gds", pixel_shapes())
    with pytest.raises(RhipsError, match="no cell"):
        fill.measure(path, "other_pixel")


def test_no_boundary_fails(tmp_path):
    shapes = [shape for shape in pixel_shapes() if shape[0] != BOUNDARY]
    with pytest.raises(RhipsError, match="no boundary"):
        fill.measure(write_gds(tmp_path / "pixel.gds", shapes), "pwm_pixel")


@pytest.mark.parametrize("dropped", [DIODE_MARKER, DIFFUSION])
def test_no_junction_fails(tmp_path, dropped):
    shapes = [shape for shape in pixel_shapes() if shape[0] != dropped]
    with pytest.raises(RhipsError, match="no photodiode junction"):
        fill.measure(write_gds(tmp_path / "pixel.gds", shapes), "pwm_pixel")


def diode_netlist(tmp_path, area):
    path = tmp_path / "extracted.spice"
    path.write_text(f"* photodiode only\nX1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 perim=48 area={area}\n")
    return path


def twelve_micron_pixel(tmp_path):
    shapes = [(BOUNDARY, 0, 0, 27.0, 30.5), (DIFFUSION, 2, 2, 14, 14), (DIODE_MARKER, 1.8, 1.8, 14.2, 14.2)]
    return write_gds(tmp_path / "pixel.gds", shapes)


def test_main_passes_matching_extraction(tmp_path, repo_root, capsys):
    code = fill.main([str(twelve_micron_pixel(tmp_path)), "--cell", "pwm_pixel",
                      "--netlist", str(repo_root / "tests" / "cases" / "photodiode_144.spice")])
    output = capsys.readouterr().out
    print(f"\n{output}", flush=True)
    assert code == 0
    assert "fill_factor_pct = 17.4863" in output
    assert "extracted_junction_um2 = 144.0000" in output


def test_main_fails_on_area_mismatch(tmp_path, repo_root, capsys):
    code = fill.main([str(twelve_micron_pixel(tmp_path)), "--cell", "pwm_pixel",
                      "--netlist", str(repo_root / "tests" / "cases" / "photodiode_200.spice")])
    error = capsys.readouterr().err
    print(f"\nexit {code}: {error.strip()}", flush=True)
    assert code != 0
    assert "200.000" in error and "144.000" in error


@pytest.mark.parametrize("area, passes", [(145.4, True), (145.5, False), (142.6, True), (142.5, False)])
def test_area_tolerance_either_side(tmp_path, area, passes):
    figures = {"junction_um2": 144.0}
    netlist = diode_netlist(tmp_path, area)
    if passes:
        assert fill.check_extraction(figures, netlist)["extracted_junction_um2"] == area
    else:
        with pytest.raises(RhipsError, match="differs from the drawn junction"):
            fill.check_extraction(figures, netlist)


def test_split_photodiode_areas_add(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text("X1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40\n"
                    "X2 VSS PD sky130_fd_pr__diode_pw2nd_05v5 AREA=44 perim=30\n")
    assert fill.extracted_junction(path) == pytest.approx(144.0)


@pytest.mark.parametrize("line, message", [
    ("X1 VSS PD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1", "no sky130_fd_pr__diode_pw2nd_05v5"),
    ("X1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 perim=48", "without one area"),
    ("X1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=14x4 perim=48", "can't read area"),
])
def test_bad_netlist_fails(tmp_path, line, message):
    path = tmp_path / "extracted.spice"
    path.write_text(f"* extracted\n{line}\n")
    with pytest.raises(RhipsError, match=message):
        fill.extracted_junction(path)


def test_main_fails_without_photodiode(tmp_path, capsys):
    path = tmp_path / "extracted.spice"
    path.write_text("* extracted\nX0 PD RST_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5\n")
    code = fill.main([str(twelve_micron_pixel(tmp_path)), "--netlist", str(path)])
    print(f"\nexit {code}: {capsys.readouterr().err.strip()}", flush=True)
    assert code != 0


def test_main_fails_on_missing_inputs(tmp_path, repo_root, monkeypatch):
    netlist = str(repo_root / "tests" / "cases" / "photodiode_144.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert fill.main([str(twelve_micron_pixel(tmp_path))]) != 0
    assert fill.main([str(tmp_path / "absent.gds"), "--netlist", netlist]) != 0
    assert fill.main([str(twelve_micron_pixel(tmp_path)), "--netlist", str(tmp_path / "absent.spice")]) != 0


def test_drawn_pixel(repo_root):
    gds = repo_root / "build" / "gds" / "pwm_pixel.gds"
    assert gds.is_file(), f"{gds} is missing, run `python3 -m rhips cells` first"

    # Compare with the sizing file's photodiode over the floorplan's outline
    sizing = load_sizing(repo_root / "sizing" / "pwm_pixel.toml")
    plan = area.floorplan(sizing)
    junction = sizing.photodiode_side ** 2
    cell = plan.width_um * plan.height_um
    figures = fill.measure(gds, "pwm_pixel")
    expected = 100.0 * junction / cell
    print(f"\ndrawn pixel: junction {figures['junction_um2']:.3f} um2, cell {figures['cell_um2']:.3f} um2, "
          f"fill {figures['fill_factor_pct']:.4f} % (hand {expected:.4f} %), "
          f"cover {figures['pd_cover_pct']:.4f} %", flush=True)
    assert figures["junction_um2"] == pytest.approx(junction, abs=0.01)
    assert figures["cell_um2"] == pytest.approx(cell, abs=0.01)
    assert figures["fill_factor_pct"] == pytest.approx(expected, abs=0.01)
