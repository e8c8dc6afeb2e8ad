"""Supply strap."""

from dataclasses import dataclass

from rhips.cells.pixel_layout import SHIELD_SPINE, shield_stripes
from rhips.layout import DeviceLibrary, Layout, Rect, microns
from rhips.magic import draw

PORTS = ("VDD", "VSS", "VREF", "VBN")

# Metal-2 verticals from the left edge, in layout units: (net, left, width).
# VSS and VDD are 2 um wide and the bias lines 0.3 um; every one keeps at
# least 0.75 um from the edges, clear of the pixels' own metal 2.
VERTICALS = (("VREF", 150, 60), ("VBN", 310, 60), ("VSS", 470, 400), ("VDD", 970, 400))
WIDTH = 1520

# Substrate tap under the VSS vertical, stopping short of the top and bottom edges
TAP_WIDTH = 120
TAP_END = 200

# Shield ties from the VSS vertical up to the metal-4 spine, below the row lines
SHIELD_TIES = (600, 1800, 3000)
TIE_PAD = 200


@dataclass(frozen=True)
class Vertical:
    net: str
    x0: int
    width: int

    @property
    def x1(self):
        return self.x0 + self.width

    @property
    def cx(self):
        return self.x0 + self.width // 2


def verticals():
    return {net: Vertical(net, x0, width) for net, x0, width in VERTICALS}


def subckt():
    """The strap holds no device: its tap and wires join nets that the pixels already share."""
    return "\n".join([f".subckt strap {' '.join(PORTS)}", ".ends strap"])


def build(lines, build_folder):
    library = DeviceLibrary((build_folder / "devices").resolve())
    layout = Layout("strap", library, ports=PORTS)
    height = lines.height
    layout.boundary = Rect(0, 0, WIDTH, height)
    strips = verticals()

    # Row lines straight through
    for net, y in lines.rows.items():
        layout.paint("metal3", Rect(0, y - 30, WIDTH, y + 30))

    # Supply and bias verticals, each joined to its own row line
    for strip in strips.values():
        layout.paint("metal2", Rect(strip.x0, 0, strip.x1, height))
        layout.contact("via2", strip.cx, lines.rows[strip.net], width=max(56, strip.width - 40))
        layout.label(strip.net, "metal2", Rect(strip.x0, height - 40, strip.x1, height), port=True)

    # Substrate tap to VSS
    vss = strips["VSS"]
    tap = Rect(vss.cx - TAP_WIDTH // 2, TAP_END, vss.cx + TAP_WIDTH // 2, height - TAP_END)
    layout.tap("p", tap)
    layout.contact("mcon", tap.cx, tap.cy, width=34, height=tap.height - 80)
    layout.contact("via1", tap.cx, tap.cy, width=52, height=tap.height - 120)

    # Shield stripes across the strap, with a metal-4 spine over the VSS vertical
    spine = Rect(vss.cx - SHIELD_SPINE // 2, 0, vss.cx + SHIELD_SPINE // 2, height)
    layout.paint("metal4", spine)
    for layer, y0, y1 in shield_stripes(None):
        layout.paint(layer, Rect(0, y0, WIDTH, y1))
        if layer == "metal5":
            layout.contact("via4", spine.cx, (y0 + y1) // 2)
    for y in SHIELD_TIES:
        half = TIE_PAD // 2
        layout.paint("metal3", Rect(vss.cx - half, y - half, vss.cx + half, y + half))
        layout.contact("via2", vss.cx, y)
        layout.contact("via3", vss.cx, y)

    gds = draw(layout, build_folder)
    return f"drew {gds}: {microns(WIDTH):.2f} x {microns(height):.2f} um"
