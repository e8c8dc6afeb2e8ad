"""LEF views."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from rhips.errors import RhipsError

# Magic's 0.005 um grid, the same as rhips.layout's
UNITS_PER_UM = 200

LAYERS = {"locali": "li1", "metal1": "met1", "metal2": "met2", "metal3": "met3", "metal4": "met4",
          "metal5": "met5"}

# Direction and use of every pixel port, which an array port of the same stem shares.
# The read lines and PRDY are only pulled down by the pixel, against the column's
# precharge, and are given as outputs all the same.
PIN_KINDS = {"VDD": ("inout", "power"), "VSS": ("inout", "ground"),
             "VREF": ("input", "analog"), "VBN": ("input", "analog"),
             **{name: ("input", "signal") for name in ("RST_B", "RST", "CCLK", "RMRE", "RRRE", "D0", "D1", "D2", "D3")},
             **{name: ("output", "signal") for name in ("RBL0", "RBL1", "RBL2", "RBL3", "PRDY")}}


@dataclass
class Pin:
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    """One MACRO of a LEF file, with its sizes and shapes in layout units."""
    name: str
    kind: str = ""
    width: int = None
    height: int = None
    origin: tuple = (0, 0)
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)
    repeated: list = field(default_factory=list)


def pin_kind(port):
    """(direction, use) of a pixel or array port, or None for a port of another kind."""
    return PIN_KINDS.get(port) or PIN_KINDS.get(re.sub(r"_\d+$", "", port))


def port_commands(name, ports):
    """Magic commands that make the label just placed a port, numbered from 1 in the port order."""
    index = f" {ports.index(name) + 1}" if ports and name in ports else ""
    commands = [f"port make{index}"]
    kind = pin_kind(name)
    if kind:
        commands += [f"port {name} class {kind[0]}", f"port {name} use {kind[1]}"]
    return commands


def check_labels(cell, ports, labels, probes=()):
    """Refuse a port with no port label, a port labelled twice, and a label that is neither a port nor a probe."""
    drawn = [label.text for label in labels if label.port]
    for port in ports:
        if port not in drawn:
            raise RhipsError(f"{cell}: the port {port} has no drawn label")
        if drawn.count(port) > 1:
            raise RhipsError(f"{cell}: the port {port} is labelled {drawn.count(port)} times")
    for label in labels:
        known = label.text in ports if label.port else label.text in ports or label.text in probes
        if not known:
            kind = "port label" if label.port else "label"
            raise RhipsError(f"{cell}: the {kind} {label.text} on {label.layer} is on a net that is no port "
                             f"of {cell}")


def units(text):
    return int(round(float(text) * UNITS_PER_UM))


def statement(words, at):
    """The words of the statement that starts at words[at], and the index after its semicolon."""
    try:
        end = words.index(";", at)
    except ValueError:
        raise ValueError(f"{words[at]} begins a statement with no ';'") from None
    return words[at:end], end + 1


def read_shapes(words, at, shapes):
    """Layers and rectangles up to the END of a PORT or OBS."""
    layer = None
    while words[at] != "END":
        found, at = statement(words, at)
        if found[0] == "LAYER":
            layer = found[1]
        elif found[0] == "RECT":
            if layer is None or len(found) != 5:
                raise ValueError(f"RECT {' '.join(found[1:])} has no layer or is not four numbers")
            shapes.append((layer, *(units(value) for value in found[1:])))
        else:
            raise ValueError(f"{found[0]} in a PORT or OBS, where only LAYER and RECT are written")
    return at + 1


def read_pin(words, at, macro):
    name = words[at]
    if name in macro.pins:
        macro.repeated.append(name)
    pin = macro.pins.setdefault(name, Pin())
    at += 1
    while words[at] != "END":
        if words[at] == "PORT":
            at = read_shapes(words, at + 1, pin.shapes)
            continue
        found, at = statement(words, at)
        if found[0] == "DIRECTION":
            pin.direction = found[1]
        elif found[0] == "USE":
            pin.use = found[1]
    if words[at + 1] != name:
        raise ValueError(f"PIN {name} ends as {words[at + 1]}")
    return at + 2


def read_macro(words, at):
    macro = Macro(words[at])
    at += 1
    while words[at] != "END":
        if words[at] == "PIN":
            at = read_pin(words, at + 1, macro)
            continue
        if words[at] == "OBS":
            at = read_shapes(words, at + 1, macro.obstructions)
            continue
        found, at = statement(words, at)
        if found[0] == "CLASS":
            macro.kind = " ".join(found[1:])
        elif found[0] == "SIZE":
            if len(found) != 4 or found[2] != "BY":
                raise ValueError(f"SIZE {' '.join(found[1:])} is not 'W BY H'")
            macro.width, macro.height = units(found[1]), units(found[3])
        elif found[0] == "ORIGIN":
            macro.origin = (units(found[1]), units(found[2]))
    if words[at + 1] != macro.name:
        raise ValueError(f"MACRO {macro.name} ends as {words[at + 1]}")
    return macro, at + 2


def read(path):
    """Every MACRO of a LEF file by name. A file that is missing, cut off or not LEF is refused."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RhipsError(f"cannot read the LEF {path}: {getattr(error, 'strerror', None) or error}") from None
    words = re.sub(r"#.*", " ", text).replace(";", " ; ").split()
    macros, at, ended = {}, 0, False
    try:
        while at < len(words) and not ended:
            if words[at] == "MACRO":
                macro, at = read_macro(words, at + 1)
                macros[macro.name] = macro
            elif words[at:at + 2] == ["END", "LIBRARY"]:
                ended = True
            else:
                _, at = statement(words, at)
    except IndexError:
        raise RhipsError(f"{path} is cut off or is not LEF: it ends inside a MACRO") from None
    except ValueError as error:
        raise RhipsError(f"{path} is cut off or is not LEF: {error}") from None
    if not ended:
        raise RhipsError(f"{path} is cut off or is not LEF: it has no END LIBRARY")
    return macros


def inside(shape, rect):
    _, x0, y0, x1, y1 = shape
    return rect.x0 <= x0 < x1 <= rect.x1 and rect.y0 <= y0 < y1 <= rect.y1


def check(path, cell, ports, labels, boundary, shown=None):
    """Refuse a LEF view that does not hold the cell as drawn: its outline, one PIN for every port in
    port order, each on its label's metal inside the label, with the port's direction and use."""
    shown = shown or path
    macro = read(path).get(cell)
    if macro is None:
        raise RhipsError(f"{shown} holds no MACRO {cell}")

    # Outline and class
    if macro.kind != "BLOCK":
        raise RhipsError(f"{shown}: {cell} is CLASS {macro.kind or '(none)'}, not BLOCK")
    size = (boundary.x1 - boundary.x0, boundary.y1 - boundary.y0)
    if (macro.width, macro.height) != size or macro.origin != (-boundary.x0, -boundary.y0):
        raise RhipsError(f"{shown}: {cell} has SIZE {macro.width / UNITS_PER_UM:g} BY "
                         f"{macro.height / UNITS_PER_UM:g} um, and its drawn outline is "
                         f"{size[0] / UNITS_PER_UM:g} by {size[1] / UNITS_PER_UM:g} um")

    # Pins against the port list
    if macro.repeated:
        raise RhipsError(f"{shown}: PIN {macro.repeated[0]} is written more than once")
    for port in ports:
        if port not in macro.pins:
            raise RhipsError(f"{shown}: the port {port} of {cell} has no PIN")
    strangers = [name for name in macro.pins if name not in ports]
    if strangers:
        raise RhipsError(f"{shown}: PIN {strangers[0]} is no port of {cell}")
    if list(macro.pins) != list(ports):
        raise RhipsError(f"{shown}: the PINs of {cell} are not in its port order")

    # Each pin on its label's metal, with the port's direction and use
    placed = {label.text: label for label in labels if label.port}
    for port in ports:
        pin, label = macro.pins[port], placed[port]
        layer = LAYERS[label.layer]
        if not any(shape[0] == layer and inside(shape, label.rect) for shape in pin.shapes):
            raise RhipsError(f"{shown}: PIN {port} has no RECT on {layer} inside its label")
        kind = pin_kind(port)
        if kind and (pin.direction, pin.use) != (kind[0].upper(), kind[1].upper()):
            raise RhipsError(f"{shown}: PIN {port} is DIRECTION {pin.direction or '(none)'} USE "
                             f"{pin.use or '(none)'}, not {kind[0].upper()} {kind[1].upper()}")
    if not macro.obstructions:
        raise RhipsError(f"{shown}: {cell} has no OBS")
    return macro
