"""Magic view parsing."""

from pathlib import Path

import pytest

from rhips.errors import RhipsError
from rhips.layout import Rect, parse_mag, shape_from_mag

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def device_text():
    return (CASES / "nfet_two_fingers.mag").read_text()


def without_layer(text, layer):
    """The view with one layer's heading and rectangles taken out."""
    kept = []
    skipping = False
    for line in text.splitlines():
        if line.startswith("<< "):
            skipping = line == f"<< {layer} >>"
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def test_rectangles_by_layer(device_text):
    layers = parse_mag(device_text)
    print(f"\nlayers {sorted(layers)}", flush=True)

    # Check the layers that carry rectangles
    assert set(layers) == {"checkpaint", "mvnmos", "mvndiff", "mvndiffc", "poly", "polycont", "locali"}
    assert "properties" not in layers and "end" not in layers

    # Check the rectangles in file order
    assert layers["mvnmos"] == [Rect(-429, -371, -29, 309), Rect(29, -371, 429, 309)]
    assert layers["mvndiffc"] == [Rect(441, -359, 475, 297), Rect(-475, -359, -441, 297),
                                  Rect(-17, -359, 17, 297)]
    assert layers["polycont"] == [Rect(45, 347, 413, 381), Rect(-413, 347, -45, 381)]
    assert len(layers["poly"]) == 4
    assert layers["checkpaint"] == [Rect(-1747, -1657, 1747, 1688)]


def test_rect_before_any_heading_is_ignored():
    layers = parse_mag("magic\nmagscale 1 2\nrect 0 0 10 10\n<< poly >>\nrect 1 2 3 4\n")
    assert layers == {"poly": [Rect(1, 2, 3, 4)]}


def test_view_without_magscale_is_in_lambda(device_text):
    # Write the view in whole lambda, as Magic does when every coordinate is even
    lines = []
    for line in device_text.splitlines():
        if line.startswith("magscale"):
            continue
        if line.startswith("rect "):
            line = " ".join(["rect"] + [str(int(v) // 2) for v in line.split()[1:5]])
        lines.append(line)
    lambda_layers = parse_mag("\n".join(lines) + "\n")
    print(f"\nmvnmos read without magscale {lambda_layers['mvnmos']}", flush=True)

    # Read it back in layout units, twice the lambda figures
    for layer, rects in parse_mag(device_text).items():
        assert lambda_layers[layer] == [Rect(*(2 * (v // 2) for v in vars(r).values())) for r in rects]


def test_finer_magscale_fails():
    with pytest.raises(RhipsError, match="finer than the layout grid"):
        parse_mag("magic\nmagscale 1 4\n<< poly >>\nrect 1 2 3 4\n")


def test_shape_orders_contacts_by_x(device_text):
    shape = shape_from_mag(device_text)
    print(f"\nbbox {shape.bbox}", flush=True)
    print(f"diffusion contacts at x {[r.x0 for r in shape.diffusions]}", flush=True)
    print(f"gate contacts at x {[r.x0 for r in shape.gates]}", flush=True)

    # Leave the checkpaint out of the box
    assert shape.bbox == Rect(-487, -397, 487, 397)

    # Sort both contact lists from left to right
    assert [r.x0 for r in shape.diffusions] == [-475, -17, 441]
    assert [r.x0 for r in shape.gates] == [-413, 45]


def test_pfet_contacts_are_found(device_text):
    shape = shape_from_mag(device_text.replace("mvndiffc", "mvpdiffc"))
    assert [r.x0 for r in shape.diffusions] == [-475, -17, 441]


@pytest.mark.parametrize("layer", ["polycont", "mvndiffc"])
def test_missing_contact_fails(device_text, layer):
    text = without_layer(device_text, layer)
    assert f"<< {layer} >>" not in text
    with pytest.raises(RhipsError, match="no diffusion or gate contact"):
        shape_from_mag(text)


def test_both_diffusion_kinds_fail(device_text):
    text = device_text.replace("<< poly >>", "<< mvpdiffc >>\nrect 600 0 640 40\n<< poly >>")
    with pytest.raises(RhipsError):
        shape_from_mag(text)


@pytest.mark.parametrize("rect", ["rect 441 -359 475", "rect 441 -359 4x5 297"])
def test_garbled_rect_fails(device_text, rect):
    text = device_text.replace("rect 441 -359 475 297", rect)
    with pytest.raises(RhipsError, match="garbled"):
        parse_mag(text)
