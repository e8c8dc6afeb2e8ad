"""Pixel datasheet."""

import csv
import hashlib
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rhips import stimulus
from rhips.bench import BIAS_CURRENT, BIAS_LENGTH, BIAS_WIDTH
from rhips.errors import RhipsError
from rhips.files import write_atomic
from rhips.gray import CYCLE_STEPS, FRAME_STEPS

CORNERS = ("tt", "ss", "ff")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CODE_LINE = re.compile(r"^step (\d+): crossing ([-+0-9.eE]+) us, .* error ([-+]\d+)")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed):")
CD_LINE = re.compile(r"^cd (\S+?)/build/signoff/")
INTO_STEP_OPTION = re.compile(r"--into-step[ =]([^\s'\"]+)")
STEPS_OPTION = re.compile(r"--steps[ =]([^\s'\"]+)")
PLOT_LIMIT = 60_000

# Port descriptions, keyed by the names of the pixel's subcircuit
PORTS = {
    "VDD": ("supply", "row and column", "3.3 V supply"),
    "VSS": ("supply", "row and column", "ground, light shield and guards"),
    "RST_B": ("input", "row", "reset of PD, active low"),
    "RST": ("input", "row", "complement of RST_B"),
    "VREF": ("input", "row", "comparator threshold for PD"),
    "VBN": ("input", "row", "bias of the comparator tail and stage-2 sink, from a reference of the pixel's own "
                            "for the code row's figures (see the notes under the specification table)"),
    "D0": ("input", "column", "counter bus, bit 0 of the Gray count"),
    "D1": ("input", "column", "counter bus, bit 1"),
    "D2": ("input", "column", "counter bus, bit 2"),
    "D3": ("input", "column", "counter bus, bit 3"),
    "CCLK": ("input", "row", "high in the last step of each cycle, writes R0 in a fired pixel"),
    "RMRE": ("input", "row", "memory read enable, selects the row onto RBL0 to RBL3"),
    "RRRE": ("input", "row", "R0 read enable, selects the row onto PRDY"),
    "RBL0": ("output", "column", "read line of bit 0, pulled low by a stored 1"),
    "RBL1": ("output", "column", "read line of bit 1"),
    "RBL2": ("output", "column", "read line of bit 2"),
    "RBL3": ("output", "column", "read line of bit 3"),
    "PRDY": ("output", "column", "pulled low during RRRE once R0 holds a fire"),
}


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None
    stretch: bool


@dataclass(frozen=True)
class Source:
    run: Path
    root: str
    commit: str
    note: str

    def label(self):
        return f"{self.run.as_posix()} ({self.root}), commit {self.commit}"


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RhipsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RhipsError(f"{where}: '{text}' is not a finite number")
    return value


# Run folder

def load_values(run):
    """Figures of values.csv by row, each a list of (where, value, unit) in file order."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RhipsError(f"{path} is missing: name a finished sign-off run folder")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or tuple(table[0][:4]) != VALUE_COLUMNS[:4]:
        raise RhipsError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for line, fields in enumerate(table[1:], start=2):
        if len(fields) < 4 or not fields[0] or not fields[1]:
            raise RhipsError(f"{path} line {line}: expected row, where, value and unit")
        values.setdefault(fields[0], []).append((fields[1], number(fields[2], f"{path} line {line}"), fields[3]))
    if not values:
        raise RhipsError(f"{path} holds no figures")
    return values


def load_report(run):
    """Verdict, the spec check's status of each row, and the stretch rows' verdicts."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise RhipsError(f"{path} is missing: name a finished sign-off run folder")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        statuses = {item["name"]: item["status"] for item in spec["items"]}
        notes = list(spec.get("notes", []))
        verdict = report["verdict"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RhipsError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError) as error:
        raise RhipsError(f"{path} holds no spec check with its items ({error} not found)") from None
    stretch = {}
    for note in notes:
        found = STRETCH_NOTE.match(str(note))
        if found:
            stretch[found.group(1)] = found.group(2)
    return {"verdict": verdict, "statuses": statuses, "stretch": stretch, "inputs": report.get("inputs", {})}


def load_rows(limits):
    path = Path(limits)
    try:
        rows = tomllib.loads(path.read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise RhipsError(f"cannot read the specification rows of {path}: {error}") from None
    return [Row(row["name"], row["figure"], row.get("unit", ""), row.get("about", ""), row.get("min"),
                row.get("max"), bool(row.get("stretch", False))) for row in rows]


def run_source(run, commit, note):
    """Name the run by its folder, the project root its commands ran in, and its commit."""
    run = Path(run)
    root = None
    for command in sorted(run.glob("spec/*/*/*.cmd")):
        found = CD_LINE.match(command.read_text().strip())
        if found:
            root = found.group(1)
            break
    if root is None:
        raise RhipsError(f"{run}: no bench command names the project root, so the run cannot be named")
    if not commit:
        result = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True)
        if result.returncode != 0:
            raise RhipsError(f"{run}: the commit of {root} cannot be read, give it with --commit")
        commit = result.stdout.strip()
        changed = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True).stdout.strip()
        if changed:
            commit += " with uncommitted changes"
    return Source(run, root, commit, note)


# Rows

def worst(row, points):
    """The worst (where, value) of a row, the first listed on a tie."""
    if row.high is not None and row.low is None:
        return max(points, key=lambda point: point[1])
    if row.low is not None and row.high is None:
        return min(points, key=lambda point: point[1])

    # A row with both bounds is judged by the point nearest either bound
    return min(points, key=lambda point: min(point[1] - row.low, row.high - point[1]))


def margin(row, value):
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def inside(row, value):
    return margin(row, value) >= 0


def status(row, points, report):
    """Met only when the report passes the row, whatever the figures say."""
    if not points:
        return "not measured"
    if row.stretch:
        verdict = report["stretch"].get(row.name)
        if verdict is None:
            return "not measured"
        met = verdict == "met"
    else:
        verdict = report["statuses"].get(row.name)
        if verdict is None:
            return "not measured"
        met = verdict == "pass"
    if met and not all(inside(row, value) for _, value in points):
        raise RhipsError(f"the report passes {row.name} while values.csv holds a figure outside its limit")
    if met:
        return "met"
    return "not met" if verdict in ("fail", "missed") else f"not met ({verdict})"


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f">= {row.low:g}")
    if row.high is not None:
        parts.append(f"<= {row.high:g}")
    return " and ".join(parts)


def corner_of(where):
    word = where.split()[0].rstrip(",")
    return word if word in CORNERS else None


def row_line(row, points, report):
    state = status(row, points, report)
    if not points:
        return f"| `{row.name}` | {row.about} | {limit_text(row)} {row.unit} | | | | | | {state} |"
    cells = []
    for corner in CORNERS:
        mine = [point for point in points if corner_of(point[0]) == corner]
        cells.append(f"{worst(row, mine)[1]:.4g}" if mine else "")
    if not any(cells):
        cells = [f"{worst(row, points)[1]:.4g}", "", ""]
    where, value = worst(row, points)
    return (f"| `{row.name}` | {row.about} | {limit_text(row)} {row.unit} | {' | '.join(cells)} | {where} "
            f"| {margin(row, value):+.4g} | {state} |")


def spec_table(rows, values, report, stretch=False):
    lines = ["| Row | Figure | Limit | tt | ss | ff | Worst at | Margin | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.stretch != stretch:
            continue
        lines.append(row_line(row, [(where, value) for where, value, _ in values.get(row.name, [])], report))
    return lines


# Benches' own output

def figures(path):
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def point_folders(run, bench):
    folder = Path(run) / "spec" / bench
    return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def dark_data(run):
    data = {}
    for folder in point_folders(run, "dark"):
        log = folder / "command.log"
        if log.is_file() and "crossing_ms" in (found := figures(log)):
            data[folder.name] = found["crossing_ms"]
    return data


def code_data(run):
    data = {}
    for folder in point_folders(run, "code"):
        log = folder / "command.log"
        if not log.is_file():
            continue
        points = []
        for line in log.read_text(errors="replace").splitlines():
            match = CODE_LINE.match(line)
            if match:
                points.append((float(match.group(2)), int(match.group(3))))
        if points:
            data[folder.name] = points
    return data


def nodark_data(run):
    """Each corner's code error against the light alone (error_nodark_lsb), from the code bench's logs."""
    data = {}
    for folder in point_folders(run, "code"):
        log = folder / "command.log"
        if not log.is_file():
            continue
        for line_number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE.match(line)
            if match and match.group(1) == "error_nodark_lsb":
                data[folder.name] = number(match.group(2), f"{log}:{line_number}")
    return data


def spoken_list(items):
    items = [str(item) for item in items]
    return f"{', '.join(items[:-1])} and {items[-1]}" if len(items) > 1 else "".join(items)


def dark_current_note(data, limit):
    """The sentences under the specification table on the code row's ideal crossing."""
    definition = ("The code row's ideal crossing counts the pixel's own dark current, t = Q / (I + I_dark), which is "
                  "Equation 3.9 of the thesis \"CMOS Digital Pixel Sensors with In-Pixel Analog-to-Digital "
                  "Conversion\" with Q the charge from VDD to VREF, as the code bench sets its lights.")
    corners = [corner for corner in CORNERS if corner in data]
    if not corners:
        return definition
    verdict = "not met" if max(data[corner] for corner in corners) > limit else "still met"
    return (f"{definition} Against the light alone, t = Q / I, the row is {verdict} at 27 C: the same lights decode "
            f"up to {spoken_list(f'{data[corner]:g}' for corner in corners)} LSB early at {spoken_list(corners)} "
            f"(the bench's `error_nodark_lsb`).")


def late_data(run, values):
    """The code_late bench's targets, where in its step each ideal crossing lies, and each corner's worst error."""
    points = values.get("code_late", [])
    if not points:
        return None
    commands = sorted((Path(run) / "spec" / "code_late").glob("*/*.cmd"))
    if not commands:
        raise RhipsError(f"{run}: values.csv holds code_late figures but the run holds no code_late command")
    settings = set()
    for command in commands:
        text = command.read_text(errors="replace")
        into = INTO_STEP_OPTION.search(text)
        steps = STEPS_OPTION.search(text)
        if not into or not steps:
            raise RhipsError(f"{command}: the code_late command names no --into-step or no --steps")
        try:
            targets = tuple(int(step) for step in steps.group(1).split(","))
        except ValueError:
            raise RhipsError(f"{command}: '{steps.group(1)}' is not a list of steps") from None
        settings.add((number(into.group(1), str(command)), targets))
    if len(settings) > 1:
        raise RhipsError(f"{run}: the code_late commands set different targets")
    into, targets = settings.pop()
    corners = {}
    for where, value, _ in points:
        corner = corner_of(where)
        if corner is None:
            raise RhipsError(f"{run}: code_late figure at '{where}' names no corner")
        corners[corner] = max(value, corners.get(corner, value))
    return into, targets, corners


def late_note(late, limit):
    """The sentence on the code row's crossings in the middle of their steps against the code_late bench."""
    into, targets, corners = late
    order = [corner for corner in CORNERS if corner in corners]
    worst_error = max(corners.values())
    if worst_error > limit:
        verdict = "is not met"
    elif worst_error == limit:
        verdict = "has no margin"
    else:
        verdict = f"keeps a margin of {limit - worst_error:g} LSB"
    names = spoken_list(f"step-{step}" for step in targets)
    return (f"The code row's figures are for the eight targets with their ideal crossings in the middle of their "
            f"steps. With the ideal crossings of the {names} targets {into * stimulus.STEP * 1e6:g} us into their "
            f"steps (the project row `code_late`), the worst error is "
            f"{spoken_list(f'{corners[corner]:g}' for corner in order)} LSB at {spoken_list(order)}, so for a "
            f"crossing anywhere in its step the row {verdict}.")


# Figures of the design review's group decks (review of the faster comparator, LC1 and LC2), whose
# netlist and decks are committed under doc/probes/review_lag
ARRAY_VBN_NOTE = (
    "On one 50 nA reference shared by a 16 x 16 array, which is how the array benches bias VBN, the row is not met "
    "in two cases until the VBN driver that an array needs is specified. After the reset of a bright scene, a dim "
    "pixel with its ideal crossing at 1350.5 us decoded +16 LSB at tt, +15 at ss and +17 at ff, and one at "
    "3999.5 us decoded +44 at tt. On a dark array, a step-3999 target fired 2.01 to 2.19 us after its ideal "
    "crossing at tt and ss, past the 2 us that a crossing anywhere in its step allows. These figures come from the "
    "group decks of the design review's \"Review of the faster comparator\" (LC1 and LC2, decks committed under "
    "`doc/probes/review_lag` in commit e22f154), whose netlist had a 12/2 tail and a 4.2/2 sink against the drawn "
    "10.92/2 and 3.89/2. Both cases are listed in `signoff/pending`.")


def vbn_note():
    """The sentences on the VBN that the code row's figures assume."""
    return (f"The code row's figures are for a pixel whose VBN comes from a {BIAS_CURRENT * 1e9:g} nA reference of "
            f"its own into a diode-connected {BIAS_WIDTH:g}/{BIAS_LENGTH:g} thick-oxide NMOS, as the code bench "
            f"biases it. {ARRAY_VBN_NOTE}")


def retention_data(run):
    data = {}
    for folder in point_folders(run, "retention"):
        log = folder / "run.log"
        if not log.is_file():
            continue
        found = figures(log)
        for kind in ("one", "zero"):
            points = sorted((int(name.rsplit("_", 1)[1]) / 1000, value) for name, value in found.items()
                            if re.fullmatch(rf"sn_{kind}_\d+", name))
            if points:
                data[(folder.name, kind)] = points
    return data


def delay_data(run):
    data = {}
    for folder in point_folders(run, "delay"):
        log = folder / "run.log"
        if not log.is_file():
            continue
        found = figures(log)
        points = sorted((int(match.group(1)), value) for name, value in found.items()
                        if (match := re.fullmatch(r"delay_(\d+)mv_us", name)))
        if points:
            data[folder.name] = points
    return data


def offset_data(run):
    data = {}
    for folder in point_folders(run, "offset"):
        log = folder / "run.log"
        if log.is_file() and "offset_mv" in (found := figures(log)):
            data.setdefault(folder.name.split("_sample_")[0], []).append(found["offset_mv"])
    return data


def read_table(path):
    """A plot's data from a hand-written table of SERIES,X,Y lines."""
    data = {}
    for line, text in enumerate(Path(path).read_text().splitlines(), start=1):
        if not text.strip() or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if len(fields) != 3:
            raise RhipsError(f"{path} line {line}: expected series, x and y")
        data.setdefault(fields[0], []).append((number(fields[1], f"{path} line {line}"),
                                               number(fields[2], f"{path} line {line}")))
    if not data:
        raise RhipsError(f"{path} holds no points")
    return data


# Plots

def figure_axes(title, source):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=90)
    axes.set_title(title, fontsize=9)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(True, linewidth=0.3, alpha=0.5)
    figure.text(0.01, 0.01, f"run {source.label()}", fontsize=5.5, color="0.35")
    return figure, axes


def save(figure, path):
    from matplotlib import pyplot

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, format="png")
    pyplot.close(figure)
    if path.stat().st_size > PLOT_LIMIT:
        raise RhipsError(f"{path} is {path.stat().st_size} bytes, over {PLOT_LIMIT}")
    return path


def plot_series(path, data, title, xlabel, ylabel, source, log_x=False, log_y=False, limit=None):
    """Line plot of named series of (x, y) points, with an optional limit line."""
    figure, axes = figure_axes(title, source)
    for name, points in sorted(data.items()):
        xs, ys = zip(*points)
        axes.plot(xs, ys, marker="o", markersize=2.5, linewidth=0.9, label=name)
    if limit is not None:
        axes.axhline(limit, color="red", linewidth=0.8, linestyle="--", label="limit")
    if log_x:
        axes.set_xscale("log")
    if log_y:
        axes.set_yscale("log")
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.legend(fontsize=6, ncol=3)
    return save(figure, path)


def plot_dark(path, data, source, limit):
    figure, axes = figure_axes("Dark-limited integration time at 85 C", source)
    names = sorted(data)
    axes.bar(names, [data[name] for name in names], color="tab:blue", width=0.5)
    axes.axhline(limit, color="red", linewidth=0.8, linestyle="--", label=f"stretch row, {limit:g} ms")
    axes.set_ylabel("crossing of VREF (ms)", fontsize=8)
    axes.legend(fontsize=6)
    return save(figure, path)


def plot_retention(path, data, source):
    figure, axes = figure_axes("Storage node SN0 before each read", source)
    for (name, kind), points in sorted(data.items()):
        xs, ys = zip(*points)
        axes.plot(xs, ys, marker="o", markersize=2, linewidth=0.8, linestyle="-" if kind == "one" else ":",
                  label=name if kind == "one" else None)
    axes.set_xlabel("hold (ms), stored 1 solid and stored 0 dotted", fontsize=8)
    axes.set_ylabel("SN0 (V)", fontsize=8)
    axes.legend(fontsize=5.5, ncol=3)
    return save(figure, path)


def plot_offset(path, data, source):
    figure, axes = figure_axes("Comparator offset, 30 mismatch samples a corner", source)
    names = sorted(data)
    axes.hist([data[name] for name in names], bins=12, stacked=True, label=names)
    axes.set_xlabel("offset (mV)", fontsize=8)
    axes.set_ylabel("samples", fontsize=8)
    axes.legend(fontsize=6)
    return save(figure, path)


def render_cell(gds, out, cell_name, width):
    """Draw the front-end and lower metal layers of a GDS to a small PNG, without the light shield."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    top = layout.cell(cell_name)
    if top is None:
        raise RhipsError(f"{gds} holds no cell {cell_name}")
    view.cellview(index).cell = top
    view.clear_layers()

    # Paint the layers from the bottom up, each filled and outlined
    for layer, datatype, colour, pattern in ((64, 20, "#c8e6c9", 0), (65, 20, "#2e7d32", 1), (65, 44, "#8d6e63", 1),
                                             (66, 20, "#d32f2f", 1), (67, 20, "#7b1fa2", 2), (68, 20, "#1976d2", 3),
                                             (69, 20, "#f57c00", 4), (70, 20, "#00838f", 5), (81, 23, "#000000", 1)):
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 0, 0, db.DBox(), False)
    if out.stat().st_size > PLOT_LIMIT:
        raise RhipsError(f"{out} is {out.stat().st_size} bytes, over {PLOT_LIMIT}")
    return out


# Document

def netlist_ports(run):
    path = Path(run) / "netlists" / "pwm_pixel.spice"
    if not path.is_file():
        raise RhipsError(f"{path} is missing: the run holds no netlist of the pixel")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "pwm_pixel":
            unknown = [port for port in fields[2:] if port not in PORTS]
            if unknown:
                raise RhipsError(f"{path}: ports {', '.join(unknown)} have no description")
            return fields[2:]
    raise RhipsError(f"{path} holds no .subckt pwm_pixel")


def port_table(ports):
    lines = ["| Port | Kind | Shared along | Function |", "|---|---|---|---|"]
    lines += [f"| {port} | {PORTS[port][0]} | {PORTS[port][1]} | {PORTS[port][2]} |" for port in ports]
    return lines


def timing_table():
    schedule = stimulus.frame_schedule(16, FRAME_STEPS)
    final = schedule.scans[-1].reads[0]
    rows = [
        ("Counter step", stimulus.STEP * 1e6, "us", "D0 to D3 change at each whole microsecond"),
        ("Cycle", CYCLE_STEPS, "steps", "CCLK is high in the last step of each cycle"),
        ("Frame", FRAME_STEPS, "steps", "12-bit Gray count"),
        ("Reset low before frame t = 0", stimulus.RESET_LOW * 1e6, "us", "RST_B low, RST high"),
        ("Reset edge", stimulus.RESET_EDGE * 1e9, "ns", "RST_B rise and RST fall"),
        ("Other edges", stimulus.EDGE * 1e9, "ns", ""),
        ("RRRE and RMRE pulse", stimulus.READ_PULSE * 1e9, "ns", "a line is judged at the pulse's end"),
        ("PRDY precharge before RRRE", stimulus.PRECHARGE * 1e9, "ns", "PCH_B low"),
        ("Read-line precharge off after RMRE", stimulus.RELEASE_GUARD * 1e9, "ns",
         "HOLD_B returns this long after RMRE is fully low"),
        ("R0 scan after a cycle boundary", stimulus.SCAN_DELAY * 1e9, "ns", "row r follows at r x 15 us / H"),
        ("Scan of the last whole cycle, 16 rows", final * 1e6, "us", "frame time, and no other scan follows it"),
        ("Memory readout, 16 rows", schedule.readouts[0] * 1e6, "us", "row r follows r us later"),
        ("End of the frame, 16 rows", schedule.end * 1e6, "us", ""),
    ]
    lines = ["| Parameter | Value | Unit | Note |", "|---|---|---|---|"]
    lines += [f"| {name} | {value:g} | {unit} | {note} |" for name, value, unit, note in rows]
    return lines


def gds_matches(gds, report, name):
    """True when the GDS is the one the run's report hashed."""
    recorded = report["inputs"].get(f"build/gds/{name}.gds")
    return recorded is not None and gds.is_file() and hashlib.sha256(gds.read_bytes()).hexdigest() == recorded


def write(run, out, limits, gds, commit=None, note=""):
    """Write the datasheet and its pictures from one sign-off run folder."""
    run = Path(run)
    out = Path(out)
    pictures = out.parent
    values = load_values(run)
    report = load_report(run)
    rows = load_rows(limits)
    source = run_source(run, commit, note)
    ports = netlist_ports(run)
    table = spec_table(rows, values, report)
    stretch = spec_table(rows, values, report, stretch=True)
    nodark = nodark_data(run)
    print(f"datasheet: run {source.label()}, verdict {report['verdict']}", flush=True)

    # Plots from the benches' own output
    dark_row = next((row for row in rows if row.name == "dark_hot"), None)
    plots = []
    missing = []
    makers = [
        ("dark", "Dark-limited integration time", dark_data(run),
         lambda path, data: plot_dark(path, data, source, dark_row.low if dark_row else 4.13)),
        ("code", "Code error against crossing time", code_data(run),
         lambda path, data: plot_series(path, data, "Code error against crossing time", "crossing of VREF (us)",
                                        "decoded step minus target (LSB)", source, log_x=True, limit=2)),
        ("retention", "Retention droop", retention_data(run),
         lambda path, data: plot_retention(path, data, source)),
        ("delay", "Delay against overdrive", delay_data(run),
         lambda path, data: plot_series(path, data, "Comparator delay against overdrive", "overdrive (mV)",
                                        "delay (us)", source, log_x=True, log_y=True)),
        ("offset", "Monte Carlo offset", offset_data(run),
         lambda path, data: plot_offset(path, data, source)),
    ]
    for name, title, data, maker in makers:
        if data:
            path = maker(pictures / f"datasheet_{name}.png", data)
            plots.append((title, path))
            print(f"wrote {path} ({path.stat().st_size} bytes)", flush=True)
        else:
            missing.append(title)
            print(f"{title}: not in this run", flush=True)

    # Layout pictures, only from the GDS that the run judged
    layouts = []
    for cell, width in (("pwm_pixel", 360), ("pwm_tile4", 480)):
        path = Path(gds) / f"{cell}.gds"
        if gds_matches(path, report, cell):
            picture = render_cell(path, pictures / f"datasheet_{cell}.png", cell, width)
            layouts.append((cell, picture))
            print(f"wrote {picture} ({picture.stat().st_size} bytes)", flush=True)
        else:
            missing.append(f"Layout of {cell}")
            print(f"{path} is not the GDS of this run: its layout is not in this run", flush=True)

    code_row = next((row for row in rows if row.name == "code"), None)
    if code_row is None or code_row.high is None:
        raise RhipsError(f"{limits} holds no code row with a largest error")
    if not nodark:
        missing.append("Code error against the light alone")
    notes = [dark_current_note(nodark, code_row.high)]
    late = late_data(run, values)
    if late:
        notes.append(late_note(late, code_row.high))
    else:
        missing.append("Code error with the ideal crossings late in their steps")
    notes.append(vbn_note())
    text = document(source, report, table, stretch, ports, plots, layouts, missing, out.parent, notes)
    write_atomic(out, text)
    print(f"wrote {out}", flush=True)
    return out


def document(source, report, table, stretch, ports, plots, layouts, missing, folder, code_notes=()):
    def link(path):
        return Path(path).relative_to(folder).as_posix()

    lines = [
        "# PWM pixel datasheet",
        "",
        "The pixel converts light into a 12-bit time code. RST_B resets the photodiode node PD to VDD, and the "
        "photocurrent then discharges it. When PD falls through VREF, a two-stage comparator sets the fire latch, "
        "and the falling write word line WWL stores the low nibble of the Gray counter on D0 to D3 in four gain "
        "cells (SN0 to SN3). The CCLK pulse at the end of the cycle then sets R0, the fifth gain cell. The "
        "periphery reads R0 through PRDY at each cycle's scan, which gives the high eight bits, and reads the "
        "nibble through RBL0 to RBL3 after the frame. A pixel that never fires reads back as step 4095. "
        "Every device is a SKY130 thick-oxide (g5v0d10v5) transistor at 3.3 V.",
        "",
        f"Every figure, table and picture below comes from the sign-off run `{source.run}`, whose benches ran in "
        f"`{source.root}` at commit {source.commit}{', ' + source.note if source.note else ''}. "
        f"Its verdict is SIGNOFF {report['verdict']}.",
        "",
        "## Ports",
        "",
        "Ports are listed in the order of the pixel's subcircuit.",
        "",
        *port_table(ports),
        "",
        "## Timing",
        "",
        "The periphery must drive the pixel with these times, which the frame stimulus uses. Frame t = 0 is "
        "where RST_B starts to rise.",
        "",
        *timing_table(),
        "",
        "Each read line must be held at VDD by its precharge device from before RST_B rises until the memory "
        "readout, because a floating line leaks down and pulls PD with it.",
        "",
        "## Specification",
        "",
        "Each corner's column gives the worst figure of the row over that corner's temperatures and supplies. "
        "The margin is measured from the worst point to the limit, and a negative margin is outside it. A row "
        "is printed as met only when the sign-off report passes it, and a row without figures is printed as "
        "not measured.",
        "",
        *table,
        "",
        *[line for note in code_notes for line in (note, "")],
        "### Stretch rows",
        "",
        "These rows are targets beyond the specification and gate nothing.",
        "",
        *stretch,
        "",
    ]
    if plots:
        lines += ["## Plots", ""]
        for title, path in plots:
            lines += [f"![{title}]({link(path)})", "", f"{title}, from run {source.label()}.", ""]
    if layouts:
        lines += ["## Layout", "",
                  "The pictures show the wells, diffusion, poly, local interconnect and metal 1 to 3. The light "
                  "shield (metal 4 and 5) covers everything but the photodiode and is left out.", ""]
        for cell, path in layouts:
            lines += [f"![{cell}]({link(path)})", "",
                      f"Drawn `{cell}`, the GDS that run {source.label()} judged.", ""]
    if missing:
        lines += ["## Not in this run", "", "These are not in this run, so they are not shown:", ""]
        lines += [f"- {title}" for title in missing]
        lines.append("")
    return "\n".join(lines)
