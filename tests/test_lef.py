"""LEF views of the pixel and the arrays."""

import dataclasses
import re
import shutil

import pytest

from conftest import REPO
from rhips import lef, magic
from rhips.array import netlist, tiler
from rhips.cells import pixel, pixel_layout, strap
from rhips.errors import RhipsError
from rhips.layout import Label, Rect
from rhips.models.area import HEIGHT, plan
from rhips.sizing import load_sizing

SIZING = REPO / "sizing" / "pwm_pixel.toml"
OUTPUTS = ("RBL0", "RBL1", "RBL2", "RBL3", "PRDY")


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def pixel_drawing(sizing, tmp_path_factory):
    """The pixel as its generator hands it to Magic, with Magic's run left out, and a build folder."""
    build = tmp_path_factory.mktemp("build")
    cache = REPO / "build" / "devices" / "shapes.json"
    if cache.is_file():
        (build / "devices").mkdir()
        shutil.copy(cache, build / "devices" / "shapes.json")
    kept = []

    def keep(layout, folder):
        kept.append(layout)
        return folder / "gds" / f"{layout.name}.gds"

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pixel_layout, "draw", keep)
        pixel_layout.build(sizing, build)
    print(f"\npixel laid out with {len(kept[0].labels)} labels, Magic left out", flush=True)
    return kept[0], build


def built(cell):
    path = REPO / "build" / "lef" / f"{cell}.lef"
    assert path.is_file(), f"{path} is missing: run make cells first"
    return path


def pixel_lef_text():
    return built("pwm_pixel").read_text()


def test_pixel_lef_holds_every_port_once(sizing, pixel_drawing):
    macro = lef.read(built("pwm_pixel"))["pwm_pixel"]
    labels = {label.text: label.rect for label in pixel_drawing[0].labels if label.port}
    floor = plan(sizing)
    print(f"\npwm_pixel: CLASS {macro.kind}, {len(macro.pins)} pins, {len(macro.obstructions)} OBS rectangles, "
          f"{macro.width} x {macro.height} against the floorplan's {floor.width} x {HEIGHT} units", flush=True)

    # Outline from the floorplan
    assert macro.kind == "BLOCK"
    assert (macro.width, macro.height) == (floor.width, HEIGHT)

    # Every port once, in port order, on its line's metal inside the label that the generator drew
    assert list(macro.pins) == list(pixel.PORTS) and not macro.repeated
    for port, pin in macro.pins.items():
        column, label = port in floor.columns, labels[port]
        assert {shape[0] for shape in pin.shapes} == {"met2" if column else "met3"}, port
        assert (label.y1 == HEIGHT) if column else (label.x0 == 0), f"{port} labelled at {label}"
        for _, x0, y0, x1, y1 in pin.shapes:
            assert label.x0 <= x0 < x1 <= label.x1 and label.y0 <= y0 < y1 <= label.y1, \
                f"{port} at {x0} {y0} {x1} {y1}, labelled at {label}"

    # Supplies, inputs and the read lines
    assert (macro.pins["VDD"].direction, macro.pins["VDD"].use) == ("INOUT", "POWER")
    assert (macro.pins["VSS"].direction, macro.pins["VSS"].use) == ("INOUT", "GROUND")
    for port in pixel.PORTS[2:]:
        assert macro.pins[port].direction == ("OUTPUT" if port in OUTPUTS else "INPUT"), port
    assert macro.obstructions


@pytest.mark.parametrize("rows, cols", [(4, 4), (8, 8), (16, 16)])
def test_array_lef_holds_the_port_list(sizing, rows, cols):
    name = netlist.cell_name(rows, cols)
    macro = lef.read(built(name))[name]
    floor = tiler.Floor(rows, cols, plan(sizing).width, HEIGHT, strap.WIDTH)
    print(f"\n{name}: {len(macro.pins)} pins, {len(macro.obstructions)} OBS rectangles, "
          f"{macro.width} x {macro.height} units", flush=True)
    assert macro.kind == "BLOCK"
    assert (macro.width, macro.height) == (floor.width, floor.height)
    assert list(macro.pins) == netlist.ports(rows, cols) and not macro.repeated
    assert macro.pins["VSS"].use == "GROUND" and macro.pins["VDD"].use == "POWER"
    assert macro.pins["RST_B_0"].direction == "INPUT" and macro.pins[f"PRDY_{cols - 1}"].direction == "OUTPUT"


def test_built_pixel_lef_passes_the_check(pixel_drawing):
    layout, _ = pixel_drawing
    macro = lef.check(built("pwm_pixel"), "pwm_pixel", pixel.PORTS, layout.labels, layout.boundary)
    print(f"\nthe built LEF agrees with the generator's {len(layout.labels)} labels", flush=True)
    assert len(macro.pins) == len(pixel.PORTS)


def test_port_without_label_is_refused(pixel_drawing):
    layout, build = pixel_drawing
    bare = dataclasses.replace(layout, labels=[label for label in layout.labels if label.text != "D2"])
    with pytest.raises(RhipsError, match="the port D2 has no drawn label") as refused:
        magic.draw(bare, build)
    print(f"\nrefused: {refused.value}", flush=True)
    assert "\n" not in str(refused.value)
    assert not (build / "gds").exists() and not (build / "lef").exists()


@pytest.mark.parametrize("label", [Label("WWL", "metal3", Rect(0, 3750, 40, 3810), True),
                                   Label("NET7", "metal1", Rect(100, 100, 120, 120), False)],
                         ids=["port_label_on_inner_net", "label_on_unknown_net"])
def test_label_on_no_port_is_refused(pixel_drawing, label):
    layout, build = pixel_drawing
    stray = dataclasses.replace(layout, labels=[*layout.labels, label])
    with pytest.raises(RhipsError, match=f"{label.text} on {label.layer} is on a net that is no port") as refused:
        magic.draw(stray, build)
    print(f"\nrefused: {refused.value}", flush=True)
    assert "\n" not in str(refused.value)
    assert not (build / "gds").exists()


def drawn_size(text):
    """The pixel LEF's SIZE line and its width."""
    line = re.search(r"SIZE (\d+)\.(\d+) BY", text)
    return line.group(0), float(f"{line.group(1)}.{line.group(2)}")


def test_missing_or_garbled_lef_is_refused(tmp_path):
    text = pixel_lef_text()
    size, width = drawn_size(text)
    cases = {"missing": (None, "cannot read the LEF"),
             "cut off": (text[:len(text) // 2], "cut off or is not LEF"),
             "not LEF": ("this is no abstract\n", "this begins a statement with no ';'"),
             "no end": (text.replace("END LIBRARY", ""), "no END LIBRARY"),
             "bad number": (text.replace(size, size.replace(".", ",", 1), 1), "cut off or is not LEF")}
    for case, (content, message) in cases.items():
        path = tmp_path / f"{case.replace(' ', '_')}.lef"
        if content is not None:
            path.write_text(content)
        with pytest.raises(RhipsError, match=message) as refused:
            lef.read(path)
        print(f"\n{case}: {refused.value}", flush=True)
        assert "\n" not in str(refused.value)


def test_lef_that_differs_from_the_drawing_is_refused(pixel_drawing, tmp_path):
    layout, _ = pixel_drawing
    text = pixel_lef_text()
    size, width = drawn_size(text)
    start, end = text.index("  PIN D2\n"), text.index("  END D2\n") + len("  END D2\n")
    cases = {"no PIN D2": (text[:start] + text[end:], "the port D2 of pwm_pixel has no PIN"),
             "PIN twice": (text[:end] + text[start:], "PIN D2 is written more than once"),
             "wider": (text.replace(size, f"SIZE {width + 0.5:.3f} BY", 1), f"drawn outline is {width:g} by 30.5 um"),
             "VSS as power": (text.replace("USE GROUND", "USE POWER", 1), "PIN VSS is DIRECTION INOUT USE POWER"),
             "D2 on metal 3": (text[:start] + text[start:end].replace("met2", "met3") + text[end:],
                               "PIN D2 has no RECT on met2 inside its label")}
    for case, (content, message) in cases.items():
        path = tmp_path / "pwm_pixel.lef"
        path.write_text(content)
        with pytest.raises(RhipsError, match=message) as refused:
            lef.check(path, "pwm_pixel", pixel.PORTS, layout.labels, layout.boundary)
        print(f"\n{case}: {refused.value}", flush=True)
