"""Cell and array netlists."""

from pathlib import Path

from rhips.array import netlist as array_netlist
from rhips.cells import dummy_pixel, pixel, strap
from rhips.files import write_atomic
from rhips.sizing import load_sizing


def cells(sizing):
    """Netlist text of the pixel, the dummy pixel and the strap, by cell name."""
    return {"pwm_pixel": pixel.netlist(sizing),
            "dummy_pixel": dummy_pixel.netlist(sizing),
            "strap": f"* strap, written by rhips cells\n\n{strap.subckt()}\n"}


def array(sizing, rows, cols):
    """Cell name and netlist text of one array."""
    return array_netlist.cell_name(rows, cols), array_netlist.netlist(sizing, rows, cols)


def write(build, texts):
    """Write each named netlist under build/spice and return their paths."""
    folder = Path(build) / "spice"
    return [write_atomic(folder / f"{name}.spice", text) for name, text in texts.items()]


def write_pixel(build, sizing_path):
    """Write the schematic netlists of the cells from a sizing file and return the pixel's path."""
    write(build, cells(load_sizing(sizing_path)))
    return Path(build) / "spice" / "pwm_pixel.spice"
