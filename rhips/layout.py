"""Layout drawing through Magic Tcl."""

import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from rhips.devices import MODELS
from rhips.errors import RhipsError
from rhips.lef import port_commands
from rhips.spice import pdk_root, tool_environment

# Magic's sky130A internal grid with magscale 1 2
UNITS_PER_UM = 200

DEVICE_TEMPLATE = MODELS

CACHE_VERSION = 2

MAGIC_TIMEOUT = 600

# Magic's own line when it starts the script given on its command line
SCRIPT_STARTED = re.compile(r'^Loading ".*" from command line\.', re.MULTILINE)


def units(value_um):
    return int(round(value_um * UNITS_PER_UM))


def microns(value_units):
    return value_units / UNITS_PER_UM


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, amount):
        return Rect(self.x0 - amount, self.y0 - amount, self.x1 + amount, self.y1 + amount)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass(frozen=True)
class DeviceSpec:
    kind: str
    w: float
    l: float
    fingers: int = 1
    gate: str = "top"

    def parameters(self):
        top = 1 if self.gate == "top" else 0
        return (f"w {self.w:g} l {self.l:g} nf {self.fingers} guard 0 "
                f"topc {top} botc {1 - top} viasrc 0 viadrn 0 viagate 0 full_metal 0")

    @property
    def key(self):
        return f"{self.kind} {self.parameters()}"


@dataclass
class DeviceShape:
    """Terminal rectangles of a generated device, relative to its lower-left corner."""
    bbox: Rect
    diffusions: list
    gates: list

    def placed(self, x, y):
        dx, dy = x - self.bbox.x0, y - self.bbox.y0
        return PlacedDevice(
            bbox=self.bbox.moved(dx, dy),
            diffusions=[r.moved(dx, dy) for r in self.diffusions],
            gates=[r.moved(dx, dy) for r in self.gates],
        )


@dataclass
class PlacedDevice:
    bbox: Rect
    diffusions: list
    gates: list


def parse_mag(text):
    """Rectangles of a .mag file by layer, in layout units."""
    layers = {}
    layer = None
    # Magic leaves out the magscale line, and writes in whole lambda (two
    # layout units), whenever every coordinate of the cell is even
    scale = 2
    for line in text.splitlines():
        magscale = re.match(r"magscale (\d+) (\d+)\s*$", line)
        if magscale:
            numerator, denominator = int(magscale.group(1)), int(magscale.group(2))
            if (2 * numerator) % denominator:
                raise RhipsError(f"magscale {numerator} {denominator} is finer than the layout grid")
            scale = 2 * numerator // denominator
            continue
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
            continue
        if line.startswith("rect ") and layer is not None:
            try:
                x0, y0, x1, y1 = (scale * int(v) for v in line.split()[1:5])
            except ValueError:
                raise RhipsError(f"garbled rect line '{line.strip()}'") from None
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def shape_from_mag(text):
    layers = parse_mag(text)
    diff_layers = [name for name in ("mvndiffc", "mvpdiffc") if name in layers]
    if len(diff_layers) != 1 or "polycont" not in layers:
        raise RhipsError("generated device has no diffusion or gate contact")
    drawn = [r for name, rects in layers.items() if name != "checkpaint" for r in rects]
    bbox = drawn[0]
    for r in drawn[1:]:
        bbox = bbox.union(r)
    diffusions = sorted(layers[diff_layers[0]], key=lambda r: r.x0)
    gates = sorted(layers["polycont"], key=lambda r: r.x0)
    return DeviceShape(bbox=bbox, diffusions=diffusions, gates=gates)


def magic_rcfile():
    """The kit's Magic start-up file under the kit path that rhips uses."""
    rcfile = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise RhipsError(f"PDK not found: {rcfile} is missing (set PDK_ROOT)")
    return rcfile


def magic_command(script):
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(script)]


def run_magic(script, workdir, log_name):
    workdir = Path(workdir)
    log = workdir / log_name
    command = magic_command(script)
    kit = f"PDK_ROOT {pdk_root()}"
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL, env=tool_environment(),
                                    stdout=out, stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT)
        except FileNotFoundError:
            raise RhipsError("magic is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise RhipsError(f"magic passed the {MAGIC_TIMEOUT} s safety timeout on {script}, "
                             f"see {log}") from None
    if result.returncode != 0:
        raise RhipsError(f"magic failed on {script} (exit {result.returncode}) with {kit}, see {log}")

    # The kit's start-up file quits without an error when its tech does not load
    text = log.read_text(errors="replace")
    if not SCRIPT_STARTED.search(text):
        raise RhipsError(f"magic did not load the sky130A tech with {kit} and never ran {script}, see {log}")
    return text


class DeviceLibrary:
    """Shapes of Magic's generated devices, measured once per build folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cache_file = self.folder / "shapes.json"
        self.shapes = {}
        cache = json.loads(self.cache_file.read_text()) if self.cache_file.is_file() else {}
        # Drop shapes cached before views without magscale were read at their own scale
        if cache.get("version") == CACHE_VERSION:
            for key, entry in cache["shapes"].items():
                self.shapes[key] = DeviceShape(
                    bbox=Rect(*entry["bbox"]),
                    diffusions=[Rect(*r) for r in entry["diffusions"]],
                    gates=[Rect(*r) for r in entry["gates"]])

    def measure(self, specs):
        missing = sorted({s.key: s for s in specs if s.key not in self.shapes}.values(),
                         key=lambda s: s.key)
        if not missing:
            return
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = ["snap internal"]
        for index, spec in enumerate(missing):
            lines += [f"load measure{index} -silent", "box values 0 0 0 0",
                      f"magic::gencell sky130::{DEVICE_TEMPLATE[spec.kind]} device "
                      f"{spec.parameters()}",
                      "select cell device",
                      f"puts \"CHILD {index} [instance list celldef device]\""]
        lines += ["writeall force", "quit -noprompt"]
        script = self.folder / "measure.tcl"
        script.write_text("\n".join(lines) + "\n")
        log = run_magic(script.name, self.folder, "measure.log")
        children = dict(re.findall(r"^CHILD (\d+) (\S+)", log, re.M))
        for index, spec in enumerate(missing):
            name = children.get(str(index))
            mag = self.folder / f"{name}.mag"
            if not name or not mag.is_file():
                raise RhipsError(f"magic made no device for {spec.key} with PDK_ROOT {pdk_root()}, see "
                                 f"{self.folder / 'measure.log'}")
            self.shapes[spec.key] = shape_from_mag(mag.read_text())
        shapes = {key: {"bbox": list(vars(s.bbox).values()),
                        "diffusions": [list(vars(r).values()) for r in s.diffusions],
                        "gates": [list(vars(r).values()) for r in s.gates]}
                  for key, s in self.shapes.items()}
        self.cache_file.write_text(json.dumps({"version": CACHE_VERSION, "shapes": shapes}, indent=1))

    def shape(self, spec):
        if spec.key not in self.shapes:
            self.measure([spec])
        return self.shapes[spec.key]


# Contacts as Magic draws them (the drawn size holds the cut and its
# all-round enclosure) and the landing metal painted around each, in x and y
CONTACTS = {
    "mcon": {"size": 34, "below": ("locali", 0, 0), "above": ("metal1", 12, 20)},
    "via1": {"size": 52, "below": ("metal1", 0, 10), "above": ("metal2", 10, 0)},
    "via2": {"size": 56, "below": ("metal2", 0, 10), "above": ("metal3", 10, 6)},
    "via3": {"size": 64, "below": ("metal3", 10, 10), "above": ("metal4", 2, 2)},
    "via4": {"size": 236, "below": ("metal4", 2, 2), "above": ("metal5", 24, 24)},
}

WIDTH = {"locali": 34, "metal1": 32, "metal2": 32, "metal3": 60, "poly": 100}


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: Rect
    port: bool


@dataclass
class Layout:
    name: str
    library: DeviceLibrary
    commands: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)
    boundary: Rect = None
    ports: tuple = None
    probes: tuple = ()
    lef: bool = False
    labels: list = field(default_factory=list)

    def device(self, instance, spec, x, y):
        placed = self.library.shape(spec).placed(x, y)
        self.commands += [f"box values {x} {y} {x} {y}",
                          f"magic::gencell sky130::{DEVICE_TEMPLATE[spec.kind]} {instance} "
                          f"{spec.parameters()}"]
        self.devices[instance] = placed
        return placed

    def paint(self, layer, rect):
        self.commands += [f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}",
                          f"paint {layer}"]

    def wire(self, layer, start, end, width=None):
        """A straight or L-shaped wire from start to end, horizontal first."""
        half = (width or WIDTH[layer]) // 2
        (x0, y0), (x1, y1) = start, end
        self.paint(layer, Rect(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half))
        if y0 != y1:
            self.paint(layer, Rect(x1 - half, min(y0, y1) - half, x1 + half, max(y0, y1) + half))

    def contact(self, kind, x, y, width=None, height=None):
        """A contact centred on (x, y) with its landing layers."""
        rule = CONTACTS[kind]
        width = width or rule["size"]
        height = height or rule["size"]
        core = Rect(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)
        for layer, grow_x, grow_y in (rule["below"], rule["above"]):
            self.paint(layer, Rect(core.x0 - grow_x, core.y0 - grow_y,
                                   core.x1 + grow_x, core.y1 + grow_y))
        self.paint(kind, core)
        return core

    def tap(self, kind, rect):
        """A substrate (p) or well (n) tap strip with contacts along its length."""
        diffusion, cut = {"p": ("mvpsubdiff", "mvpsubdiffcont"),
                          "n": ("mvnsubdiff", "mvnsubdiffcont")}[kind]
        self.paint(diffusion, rect)
        if min(rect.width, rect.height) < 84:
            raise ValueError(f"tap {rect} is narrower than 0.42 um")
        inset = 25
        core = Rect(rect.x0 + inset, rect.y0 + inset, rect.x1 - inset, rect.y1 - inset)
        self.paint(cut, core)
        if core.width >= core.height:
            self.paint("locali", Rect(core.x0 - 16, core.y0, core.x1 + 16, core.y1))
        else:
            self.paint("locali", Rect(core.x0, core.y0 - 16, core.x1, core.y1 + 16))
        return core

    def label(self, text, layer, rect, port=False):
        self.labels.append(Label(text, layer, rect, port))
        self.commands += [f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}",
                          f"label {text} c {layer}"]
        if port:
            self.commands += port_commands(text, self.ports)

    def script(self, mag_folder, gds_path=None, lef_path=None):
        lines = ["drc off", "snap internal", f"load {self.name} -silent"]
        lines += self.commands
        lines += ["select top cell", "expand"]
        if self.boundary is not None:
            b = self.boundary
            lines += [f"property FIXED_BBOX \"{b.x0} {b.y0} {b.x1} {b.y1}\""]
        lines += [f"cd {mag_folder}", "writeall force"]
        if gds_path is not None:
            lines += [f"gds write {gds_path}"]
        # Write each pin as its label's area alone, and the rest of its net as obstruction
        if lef_path is not None:
            lines += [f"lef write {lef_path} -pinonly"]
        lines += ["quit -noprompt"]
        return "\n".join(lines) + "\n"
