"""Device tables."""

import bisect
import csv
import io
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rhips import spice
from rhips.devices import MODELS, PHOTODIODE, junctions
from rhips.errors import RhipsError

TABLES = Path("tables")
RUNS = spice.RUNS

CORNERS = spice.CORNERS
TEMPERATURES = (-40, 27, 85)
DEVICES = ("nfet", "pfet")

# The kit's models are binned in W and L, and a device's figures bend at the bin edges,
# so the grid holds those edges and is interpolated in 1/W and 1/L like the bins' own
# parameters
WIDTHS = (0.42, 0.75, 1.0, 3.0, 4.2)
LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0, 16.0)
DRAIN_VOLTAGES = (0.1, 0.4, 1.65, 3.3)
SWEEP_STEP = 0.1
GATE_VOLTAGES = tuple(round(0.1 * step, 2) for step in range(17)) + (1.8, 2.0, 2.5, 3.0, 3.3)
NODE_VOLTAGES = tuple(round(0.1 + 0.2 * step, 2) for step in range(17))
FOLLOWER_GATES = (3.0, 3.3)

# A follower's current falls by decades within a few hundred mV of its written level
FOLLOWER_STEP = 0.05
FOLLOWER_VOLTAGES = (0.0, 0.5, 1.0, 1.25, 1.5) + tuple(round(1.6 + 0.05 * step, 2) for step in range(25)) \
    + (3.0, 3.3)
BODY_VOLTAGES = (0.0, 0.5, 1.0, 1.5, 2.0)
SUPPLY = 3.3

# Photodiodes of two shapes, so that area and perimeter terms separate
DIODE_SHAPES = ((100.0, 40.0), (25.0, 100.0))

MISMATCH_SIZE = (4.0, 2.0)
MISMATCH_SAMPLES = 30
MISMATCH_SEED = 1
MISMATCH_CURRENT = 100e-9

LEAKAGE_OPTIONS = ".option gmin=1e-18 abstol=1e-18"
AC_FREQUENCY = 1e6

COLUMNS = {
    "dc": ("device", "w", "l", "vds", "vgs", "id_w", "gm_id", "gds_id", "cgg_w", "cgd_w", "vth"),
    "off": ("device", "bias", "w", "l", "v", "i_w"),
    "follower": ("w", "l", "vg", "vs", "i_w"),
    "photodiode": ("v", "i_area", "i_perim", "c_area", "c_perim"),
    "body": ("device", "w", "l", "vsb", "vth"),
    "channel": ("device", "w", "l", "vgs", "cgc_w"),
    "mismatch": ("device", "corner", "temp", "w", "l", "samples", "seed", "sigma_dvt", "avt_pair",
                 "avt_device"),
}

HEADER = "# {kind} table of rhips, written by rhips tables from the {kit} models ({detail})"

# Every table ends with its row count, so that the reader can tell a whole file from a cut one
FOOTER = "# end of table, {rows} rows"
FOOTER_PATTERN = re.compile(r"# end of table, (\d+) rows")

DETAILS = {
    "dc": "per um of width; pfet as magnitudes, vgs = VSG, vds = VSD; cgg and cgd with overlap, "
          "from the gate current at 1 MHz",
    "off": "current per um of width into the node at v, junctions as drawn; drain: gate, source and "
           "bulk at the rail; source: drain at 3.3 V, gate and bulk at 0",
    "follower": "nfet current per um of width into its source at vs, gate and drain at vg, bulk at 0",
    "photodiode": "per um2 and per um of perimeter at reverse voltage v",
    "body": "threshold against source-bulk voltage at vds = 0.1 V",
    "channel": "gate capacitance per um of width to source and drain tied together, with overlap, "
               "from the gate current at 1 MHz; pfet vgs = VSG",
    "mismatch": "pairs at tt mismatch, sigma of the gate voltage difference at equal current; "
                "avt_pair = sigma_dvt sqrt(w l) in V um",
}


def kit_name(kit=spice.KIT):
    if kit not in spice.KITS:
        raise RhipsError(f"unknown kit '{kit}', expected one of {', '.join(spice.KITS)}")
    return kit


def file_name(kind, corner=None, temperature=None):
    if kind == "mismatch":
        return "mismatch.csv"
    return f"{kind}_{corner}_{temperature:+d}.csv".replace("+", "")


def inner(name, kind):
    """The BSIM4 instance inside a kit subcircuit."""
    return f"@m.{name}.m{MODELS[kind]}"


def fmt(value):
    return f"{value:.5g}"


# Deck writers

def saves(entries):
    return " ".join(entries)


def device_deck(corner, temperature, kit=spice.KIT):
    """Drain current, gate capacitances and threshold against bias, at the default gmin."""
    lines = [f"* rhips device tables, {corner} {temperature} C",
             spice.lib_line(corner, kit=kit), f".temp {temperature}", "",
             "* rails and sweeps",
             f"vsupply vdd 0 {SUPPLY}",
             "vgate gate 0 0",
             "egatep gatep 0 vdd gate 1",
             "vbulk bulk 0 0",
             "vbodygate bodygate 0 1.0",
             "vchn channeln 0 0",
             f"vchp channelp 0 {SUPPLY}"]
    dc_names, channel_names, body_names = [], [], []

    # Drain current devices, with the pfet mirrored about the supply
    for index, vds in enumerate(DRAIN_VOLTAGES):
        lines.append(f"vdn{index} drainn{index} 0 {vds}")
        lines.append(f"vdp{index} vdd drainp{index} {vds}")
    for device in DEVICES:
        for w in WIDTHS:
            for l in LENGTHS:
                for index, vds in enumerate(DRAIN_VOLTAGES):
                    number = len(dc_names)
                    name = f"x{device}_{number}"
                    if device == "nfet":
                        meter, nodes = f"vmg{number} gate g{number} 0", f"drainn{index} g{number} 0 0"
                    else:
                        meter, nodes = f"vmg{number} gatep g{number} 0", f"drainp{index} g{number} vdd vdd"
                    lines += [meter, f"{name} {nodes} {MODELS[device]} w={w} l={l} {junctions(w)}"]
                    dc_names.append((name, device, w, l, vds))

    # Devices with source and drain tied, for the gate-to-channel capacitance at VDS = 0
    for device in DEVICES:
        for w in WIDTHS:
            for l in LENGTHS:
                number = len(channel_names)
                if device == "nfet":
                    meter, nodes = f"vmc{number} gate gc{number} 0", f"channeln gc{number} channeln 0"
                else:
                    meter, nodes = f"vmc{number} gatep gc{number} 0", f"channelp gc{number} channelp vdd"
                lines += [meter, f"xchannel_{number} {nodes} {MODELS[device]} w={w} l={l} {junctions(w)}"]
                channel_names.append((device, w, l))

    # Threshold devices on a swept bulk
    for w in WIDTHS:
        for l in LENGTHS:
            name = f"xbody_{len(body_names)}"
            lines.append(f"{name} drainn0 bodygate 0 bulk {MODELS['nfet']} w={w} l={l} {junctions(w)}")
            body_names.append((name, "nfet", w, l))

    # Sweep in groups of one device kind and drain voltage, because ngspice returned
    # constant op-point vectors when one sweep saved some 1,400 of them
    groups = [(device, vds) for device in DEVICES for vds in DRAIN_VOLTAGES]

    def group_vectors(device, vds):
        return [f"{inner(name, kind)}[{quantity}]" for name, kind, _, _, drain in dc_names
                if (kind, drain) == (device, vds) for quantity in ("id", "gm", "gds", "vth")]
    gate_meters = [f"i(vmg{number})" for number in range(len(dc_names))]
    channel_meters = [f"i(vmc{number})" for number in range(len(channel_names))]
    body_vectors = [f"{inner(name, device)}[vth]" for name, device, *_ in body_names]
    drains = [f"vdn{index}" for index in range(len(DRAIN_VOLTAGES))] + \
        [f"vdp{index}" for index in range(len(DRAIN_VOLTAGES))]

    # Gate capacitances with overlap come from small-signal gate currents, because
    # the op-point cgg and cgd of BSIM4 leave the overlap out
    def excite(gate, drain, channel):
        return ([f"alter @vgate[acmag] = {gate}"] + [f"alter @{source}[acmag] = {drain}" for source in drains]
                + [f"alter @{source}[acmag] = {channel}" for source in ("vchn", "vchp")])

    def small_signal(output, meters):
        return [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", f"wrdata {output} {saves(meters)}"]

    body_step = BODY_VOLTAGES[1] - BODY_VOLTAGES[0]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              *[line for number, group in enumerate(groups) for line in (
                  f"save {saves(group_vectors(*group))}",
                  f"dc vgate 0 {SUPPLY} {SWEEP_STEP:g}",
                  f"wrdata dc{number}.txt {saves(group_vectors(*group))}",
                  "destroy all")],
              f"save {saves(body_vectors)}",
              f"dc vbulk 0 {-BODY_VOLTAGES[-1]:g} {-body_step:g}",
              f"wrdata body.txt {saves(body_vectors)}",
              "destroy all",
              "alter vbulk dc = 0",
              "set appendwrite",
              f"save {saves(gate_meters)} {saves(channel_meters)}",
              f"foreach value {' '.join(f'{value:g}' for value in GATE_VOLTAGES)}",
              "alter vgate dc = $value",
              *excite(1, 0, 0), *small_signal("cgg.txt", gate_meters),
              *excite(0, 1, 0), *small_signal("cgd.txt", gate_meters),
              *excite(0, 0, 1), *small_signal("cgc.txt", channel_meters),
              "destroy all",
              "end",
              'echo "tables_done = 1"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", (dc_names, channel_names, body_names)


def leakage_deck(corner, temperature, kit=spice.KIT):
    """Off currents, source followers and photodiodes, with gmin and abstol lowered."""
    lines = [f"* rhips leakage tables, {corner} {temperature} C",
             spice.lib_line(corner, kit=kit), f".temp {temperature}", LEAKAGE_OPTIONS, "",
             "* rails and sweeps",
             f"vsupply vdd 0 {SUPPLY}",
             f"vrail rail 0 {SUPPLY}",
             "voff offnode 0 0.1",
             "eoffp offp 0 vdd offnode 1",
             "vfollow follow 0 0",
             "vdiode diode 0 0"]
    off_names, follower_names = [], []

    # Off devices, each with its own ammeter
    for device, bias in (("nfet", "drain"), ("nfet", "source"), ("pfet", "drain")):
        for w in WIDTHS:
            for l in LENGTHS:
                index = len(off_names)
                node = f"off{index}"
                if device == "nfet" and bias == "drain":
                    nodes, meter = f"{node} 0 0 0", f"vmo{index} offnode {node} 0"
                elif device == "nfet":
                    nodes, meter = f"rail 0 {node} 0", f"vmo{index} {node} offnode 0"
                else:
                    nodes, meter = f"{node} vdd vdd vdd", f"vmo{index} {node} offp 0"
                lines += [meter, f"xoff_{index} {nodes} {MODELS[device]} w={w} l={l} {junctions(w)}"]
                off_names.append((f"vmo{index}", device, bias, w, l))

    # Source followers that charge a storage node
    for index, gate in enumerate(FOLLOWER_GATES):
        lines.append(f"vfg{index} fgate{index} 0 {gate}")
        for w in WIDTHS:
            for l in LENGTHS:
                number = len(follower_names)
                node = f"fs{number}"
                lines += [f"vmf{number} {node} follow 0",
                          f"xfollow_{number} fgate{index} fgate{index} {node} 0 {MODELS['nfet']} "
                          f"w={w} l={l} {junctions(w)}"]
                follower_names.append((f"vmf{number}", w, l, gate))

    # Photodiodes of two shapes
    for index, (area, perimeter) in enumerate(DIODE_SHAPES):
        lines += [f"vmd{index} diode dk{index} 0",
                  f"xdiode{index} 0 dk{index} {PHOTODIODE} area={area:g} perim={perimeter:g}"]

    off_vectors = [f"i({meter})" for meter, *_ in off_names]
    follower_vectors = [f"i({meter})" for meter, *_ in follower_names]
    diode_vectors = [f"i(vmd{index})" for index in range(len(DIODE_SHAPES))]
    diode_vectors += [f"@d.xdiode{index}.d{PHOTODIODE}[cd]" for index in range(len(DIODE_SHAPES))]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"save {saves(off_vectors)}",
              f"dc voff {NODE_VOLTAGES[0]} {NODE_VOLTAGES[-1]} {SWEEP_STEP:g}",
              f"wrdata off.txt {saves(off_vectors)}",
              "destroy all",
              f"save {saves(follower_vectors)}",
              f"dc vfollow 0 {SUPPLY} {FOLLOWER_STEP:g}",
              f"wrdata follower.txt {saves(follower_vectors)}",
              "destroy all",
              f"save {saves(diode_vectors)}",
              f"dc vdiode 0 {SUPPLY} {SWEEP_STEP:g}",
              f"wrdata diode.txt {saves(diode_vectors)}",
              'echo "tables_done = 1"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", (off_names, follower_names)


def mismatch_deck(kit=spice.KIT):
    """Diode-connected pairs at equal current with the kit's mismatch."""
    w, l = MISMATCH_SIZE
    lines = ["* rhips mismatch pairs, tt 27 C", spice.lib_line("tt", mismatch=True, kit=kit),
             ".temp 27", f".option seed={MISMATCH_SEED}", "", f"vsupply vdd 0 {SUPPLY}"]
    names = []
    for device in DEVICES:
        for sample in range(MISMATCH_SAMPLES):
            for side in ("a", "b"):
                node = f"{device}{sample}{side}"
                if device == "nfet":
                    lines += [f"i{node} vdd {node} {MISMATCH_CURRENT:g}",
                              f"x{node} {node} {node} 0 0 {MODELS[device]} w={w} l={l} {junctions(w)}"]
                else:
                    lines += [f"i{node} {node} 0 {MISMATCH_CURRENT:g}",
                              f"x{node} {node} {node} vdd vdd {MODELS[device]} w={w} l={l} {junctions(w)}"]
            names.append((device, f"{device}{sample}a", f"{device}{sample}b"))
    lines += ["", ".control", "op"]
    for device, first, second in names:
        lines += [f"let dv_{first} = v({first}) - v({second})", f"print dv_{first}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# Output readers

def read_columns(path):
    """Columns of a wrdata file with vector names, by name."""
    if not path.is_file():
        raise RhipsError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise RhipsError(f"{path}:{number}: garbled row") from None
        if len(values) != len(names):
            raise RhipsError(f"{path}:{number}: {len(values)} values for {len(names)} names")
        rows.append(values)
    data = np.array(rows)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_groups(folder):
    """The grouped drain-current sweeps, merged into one set of columns."""
    columns = {}
    for number in range(len(DEVICES) * len(DRAIN_VOLTAGES)):
        group = read_columns(folder / f"dc{number}.txt")
        if "v-sweep" in columns and not np.array_equal(columns["v-sweep"], group["v-sweep"]):
            raise RhipsError(f"{folder / f'dc{number}.txt'}: its sweep differs from the first group's")
        columns.update(group)
    return columns


def read_capacitances(path, count):
    """Gate capacitances from appended single-frequency AC blocks, one block per gate voltage."""
    if not path.is_file():
        raise RhipsError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip() or line.split()[0] == "frequency":
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise RhipsError(f"{path}:{number}: garbled row") from None
        if len(values) != 1 + 2 * count:
            raise RhipsError(f"{path}:{number}: {len(values)} values for {count} complex currents")
        rows.append(np.abs(values[2::2]) / (2 * math.pi * values[0]))
    if len(rows) != len(GATE_VOLTAGES):
        raise RhipsError(f"{path}: {len(rows)} gate voltages, expected {len(GATE_VOLTAGES)}")
    return np.array(rows)


def on_grid(columns, grid, path, sign=1.0):
    """Indices of the sweep points that lie on a table's grid."""
    scale = sign * columns["v-sweep"]
    indices = []
    for value in grid:
        hits = np.nonzero(np.abs(scale - value) < 1e-6)[0]
        if len(hits) != 1:
            raise RhipsError(f"{path}: the sweep has no single point at {value:g} V")
        indices.append(int(hits[0]))
    return indices


def dc_rows(columns, gate_total, gate_drain, names, path):
    points = on_grid(columns, GATE_VOLTAGES, path)
    rows = []
    for number, (name, device, w, l, vds) in enumerate(names):
        prefix = inner(name, device).lower()
        for index, (point, vgs) in enumerate(zip(points, GATE_VOLTAGES)):
            ids = abs(columns[f"{prefix}[id]"][point])
            gm, gds, vth = (columns[f"{prefix}[{quantity}]"][point] for quantity in ("gm", "gds", "vth"))
            gm_id = abs(gm) / ids if ids > 0 else 0.0
            gds_id = abs(gds) / ids if ids > 0 else 0.0
            rows.append([device, w, l, vds, vgs, ids / w, gm_id, gds_id, gate_total[index, number] / w,
                         gate_drain[index, number] / w, abs(vth)])
    return rows


def off_rows(columns, names, path):
    points = on_grid(columns, NODE_VOLTAGES, path)
    rows = []
    for meter, device, bias, w, l in names:
        current = columns[f"i({meter})"]
        for point, voltage in zip(points, NODE_VOLTAGES):
            rows.append([device, bias, w, l, voltage, current[point] / w])
    return rows


def follower_rows(columns, names, path):
    points = on_grid(columns, FOLLOWER_VOLTAGES, path)
    rows = []
    for meter, w, l, gate in names:
        current = columns[f"i({meter})"]
        for point, voltage in zip(points, FOLLOWER_VOLTAGES):
            rows.append([w, l, gate, voltage, current[point] / w])
    return rows


def photodiode_rows(columns, path):
    """Area and perimeter terms from the two shapes, at each reverse voltage."""
    points = on_grid(columns, GATE_VOLTAGES, path)
    shapes = np.array(DIODE_SHAPES)
    currents = np.stack([columns[f"i(vmd{index})"][points] for index in range(len(DIODE_SHAPES))])
    capacitances = np.stack([columns[f"@d.xdiode{index}.d{PHOTODIODE}[cd]".lower()][points]
                             for index in range(len(DIODE_SHAPES))])
    current_terms = np.linalg.solve(shapes, currents)
    capacitance_terms = np.linalg.solve(shapes, capacitances)
    return [[voltage, *current_terms[:, index], *capacitance_terms[:, index]]
            for index, voltage in enumerate(GATE_VOLTAGES)]


def body_rows(columns, names, path):
    points = on_grid(columns, BODY_VOLTAGES, path, sign=-1.0)
    rows = []
    for name, device, w, l in names:
        threshold = columns[f"{inner(name, device).lower()}[vth]"]
        for point, voltage in zip(points, BODY_VOLTAGES):
            rows.append([device, w, l, voltage, abs(threshold[point])])
    return rows


def channel_rows(capacitances, names):
    return [[device, w, l, vgs, capacitances[index, number] / w]
            for number, (device, w, l) in enumerate(names)
            for index, vgs in enumerate(GATE_VOLTAGES)]


def mismatch_rows(figures, names):
    w, l = MISMATCH_SIZE
    rows = []
    for device in DEVICES:
        differences = np.array([figures[f"dv_{first}".lower()] for kind, first, _ in names
                                if kind == device])
        sigma = float(np.std(differences, ddof=1))
        pair = sigma * math.sqrt(w * l)
        rows.append([device, "tt", 27, w, l, len(differences), MISMATCH_SEED, sigma, pair,
                     pair / math.sqrt(2)])
    return rows


def csv_text(kind, rows, kit=spice.KIT):
    buffer = io.StringIO()
    buffer.write(HEADER.format(kind=kind, kit=kit, detail=DETAILS[kind]) + "\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS[kind])
    for row in rows:
        writer.writerow([fmt(value) if isinstance(value, float) else value for value in row])
    buffer.write(FOOTER.format(rows=len(rows)) + "\n")
    return buffer.getvalue()


# Table build

def build_devices(corner, temperature, runs, kit=spice.KIT):
    started = time.monotonic()
    deck, (dc_names, channel_names, body_names) = device_deck(corner, temperature, kit)
    name = f"tables_{corner}_{temperature}"
    spice.run(deck, name, runs, expect=["tables_done"])
    folder = Path(runs) / name
    rows = {
        "dc": dc_rows(read_groups(folder), read_capacitances(folder / "cgg.txt", len(dc_names)),
                      read_capacitances(folder / "cgd.txt", len(dc_names)), dc_names, folder / "dc0.txt"),
        "channel": channel_rows(read_capacitances(folder / "cgc.txt", len(channel_names)), channel_names),
        "body": body_rows(read_columns(folder / "body.txt"), body_names, folder / "body.txt"),
    }
    print(f"tables: devices at {corner} {temperature} C done in {time.monotonic() - started:.1f} s", flush=True)
    return {file_name(kind, corner, temperature): csv_text(kind, table, kit) for kind, table in rows.items()}


def build_leakage(corner, temperature, runs, kit=spice.KIT):
    started = time.monotonic()
    deck, (off_names, follower_names) = leakage_deck(corner, temperature, kit)
    name = f"tables_leakage_{corner}_{temperature}"
    spice.run(deck, name, runs, expect=["tables_done"])
    folder = Path(runs) / name
    rows = {
        "off": off_rows(read_columns(folder / "off.txt"), off_names, folder / "off.txt"),
        "follower": follower_rows(read_columns(folder / "follower.txt"), follower_names, folder / "follower.txt"),
        "photodiode": photodiode_rows(read_columns(folder / "diode.txt"), folder / "diode.txt"),
    }
    print(f"tables: leakage at {corner} {temperature} C done in {time.monotonic() - started:.1f} s", flush=True)
    return {file_name(kind, corner, temperature): csv_text(kind, table, kit) for kind, table in rows.items()}


def build_mismatch(runs, kit=spice.KIT):
    started = time.monotonic()
    deck, names = mismatch_deck(kit)
    expect = [f"dv_{first}" for _, first, _ in names]
    figures = spice.run(deck, "tables_mismatch", runs, expect=expect)
    rows = mismatch_rows(figures, names)
    for row in rows:
        print(f"tables: {row[0]} mismatch {row[7] * 1e3:.2f} mV over {row[5]} pairs of "
              f"{row[3]:g}/{row[4]:g}, A_VT {row[8] * 1e3:.2f} mV um per pair", flush=True)
    print(f"tables: mismatch done in {time.monotonic() - started:.1f} s", flush=True)
    return {file_name("mismatch"): csv_text("mismatch", rows, kit)}


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))


def job_count(jobs):
    """The number of parallel runs asked for, or every core that this process may use."""
    if jobs is None:
        return default_jobs()
    if jobs < 1:
        raise RhipsError(f"--jobs takes 1 or more, not {jobs}")
    return jobs


def build(out=TABLES, runs=RUNS, jobs=None, kit=spice.KIT):
    """Sweep every table in parallel runs, then write all files or none."""
    kit_name(kit)
    jobs = job_count(jobs)
    started = time.monotonic()
    points = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    print(f"tables: {2 * len(points)} corner runs and one mismatch run on {jobs} jobs", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(part, corner, temperature, runs, kit)
                   for corner, temperature in points for part in (build_devices, build_leakage)]
        futures.append(pool.submit(build_mismatch, runs, kit))
        texts = {}
        for future in futures:
            texts.update(future.result())

    # Write every file under a temporary name first
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / (name + ".part")).write_text(text)
    for name in texts:
        (out / (name + ".part")).replace(out / name)
    print(f"tables: wrote {len(texts)} files to {out} in {time.monotonic() - started:.1f} s", flush=True)
    return sorted(texts)


# Table reader

TEXT_COLUMNS = {"device", "bias", "corner"}


def read_table(path, kind, kit=spice.KIT):
    """Rows of one table file, checked against its header and columns."""
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"table {path} is missing (run rhips tables)")
    lines = path.read_text().split("\n")
    expected = HEADER.format(kind=kind, kit=kit, detail=DETAILS[kind])
    if lines[0] != expected:
        raise RhipsError(f"{path}:1: not a {kind} table of the {kit} models")
    if len(lines) < 2 or lines[1].split(",") != list(COLUMNS[kind]):
        found = lines[1].split(",") if len(lines) > 1 else []
        missing = [column for column in COLUMNS[kind] if column not in found]
        raise RhipsError(f"{path}:2: columns {found}, missing {missing}" if missing
                         else f"{path}:2: columns {found}, expected {list(COLUMNS[kind])}")

    # Check the end line before the rows, so that a cut file is never read
    if lines[-1] != "":
        raise RhipsError(f"{path}:{len(lines)}: the file ends inside a line, so it was cut short")
    footer = FOOTER_PATTERN.fullmatch(lines[-2]) if len(lines) > 2 else None
    if not footer:
        raise RhipsError(f"{path}:{len(lines) - 1}: no end line '{FOOTER.format(rows='N')}', "
                         f"so the file was cut short")

    rows = []
    for number, line in enumerate(lines[2:-2], start=3):
        if not line:
            continue
        fields = line.split(",")
        if len(fields) != len(COLUMNS[kind]):
            raise RhipsError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS[kind])}")
        row = {}
        for column, field in zip(COLUMNS[kind], fields):
            if column in TEXT_COLUMNS:
                row[column] = field
                continue
            try:
                row[column] = float(field)
            except ValueError:
                raise RhipsError(f"{path}:{number}: '{field}' in column {column} is not a number") from None
            if not math.isfinite(row[column]):
                raise RhipsError(f"{path}:{number}: '{field}' in column {column} is not finite")
        rows.append(row)
    if not rows:
        raise RhipsError(f"{path}: no rows")
    if len(rows) != int(footer.group(1)):
        raise RhipsError(f"{path}: {len(rows)} rows, but the end line gives {footer.group(1)}")
    return rows


AXIS_SCALES = {"w": "inverse", "l": "inverse"}

# Gate capacitance grows with L itself, so it interpolates linearly in L
CAPACITANCES = ("cgg_w", "cgd_w", "cgc_w")

# Axes of each table and the points that the generator sweeps
AXES = {
    "dc": {"w": WIDTHS, "l": LENGTHS, "vds": DRAIN_VOLTAGES, "vgs": GATE_VOLTAGES},
    "off": {"w": WIDTHS, "l": LENGTHS, "v": NODE_VOLTAGES},
    "follower": {"w": WIDTHS, "l": LENGTHS, "vg": FOLLOWER_GATES, "vs": FOLLOWER_VOLTAGES},
    "photodiode": {"v": GATE_VOLTAGES},
    "body": {"w": WIDTHS, "l": LENGTHS, "vsb": BODY_VOLTAGES},
    "channel": {"w": WIDTHS, "l": LENGTHS, "vgs": GATE_VOLTAGES},
}


def scaled(axis, value, column=None):
    scale = AXIS_SCALES.get(axis, "linear")
    if axis == "l" and column in CAPACITANCES:
        scale = "linear"
    if scale == "inverse":
        return 1.0 / value
    return value


@dataclass
class Grid:
    """Values on a full rectangular grid, interpolated multilinearly.

    Widths and lengths are interpolated in 1/W and 1/L (capacitances in L), and may be
    extrapolated a little past the grid (wide devices, lengths up to the model bins).
    Voltages must lie on the grid's span.
    """
    source: str
    axes: dict
    values: dict

    @classmethod
    def from_rows(cls, source, rows, axes, columns):
        """A grid from table rows, whose axes must hold exactly the generator's points."""
        points = {axis: sorted({row[axis] for row in rows}) for axis in axes}
        for axis, expected in axes.items():
            missing = [value for value in expected if not any(abs(value - found) < 1e-9
                                                              for found in points[axis])]
            if missing or len(points[axis]) != len(expected):
                raise RhipsError(f"{source}: axis {axis} has {len(points[axis])} points, expected "
                                 f"{len(expected)}" + (f", missing {missing}" if missing else ""))
        shape = tuple(len(points[axis]) for axis in axes)
        index = {axis: {value: position for position, value in enumerate(points[axis])} for axis in axes}
        values = {column: np.full(shape, np.nan) for column in columns}
        for row in rows:
            key = tuple(index[axis][row[axis]] for axis in axes)
            for column in columns:
                values[column][key] = row[column]
        for column, array in values.items():
            if np.isnan(array).any():
                raise RhipsError(f"{source}: column {column} does not fill the grid of {', '.join(axes)}")
        return cls(source, {axis: np.array(points[axis]) for axis in axes}, values)

    def __post_init__(self):
        self.points = {axis: [float(value) for value in values] for axis, values in self.axes.items()}
        self.logs = {}
        self.curves = {}

    def weights(self, axis, value, column=None):
        points = self.points[axis]
        if len(points) == 1:
            if abs(value - points[0]) > 1e-9:
                raise RhipsError(f"{self.source}: {axis} = {value:g} is not in the table ({points[0]:g})")
            return ((0, 1.0),)
        low, high = points[0], points[-1]
        if value < low - 1e-9 or value > high + 1e-9:
            if axis not in AXIS_SCALES or value <= 0:
                raise RhipsError(f"{self.source}: {axis} = {value:g} is outside the table "
                                 f"({low:g} to {high:g})")
            if axis == "l" and value < low:
                raise RhipsError(f"{self.source}: l = {value:g} um is below the table's {low:g} um")
        upper = min(max(bisect.bisect_left(points, value), 1), len(points) - 1)
        lower = upper - 1
        start, end = scaled(axis, points[lower], column), scaled(axis, points[upper], column)
        fraction = (scaled(axis, value, column) - start) / (end - start)
        return ((lower, 1.0 - fraction), (upper, fraction))

    def curve(self, column, log=False, **point):
        """The column along the last axis, at the given values of the other axes."""
        key = (column, log, tuple(sorted(point.items())))
        if key in self.curves:
            return self.curves[key]
        axes = list(self.axes)
        fixed = axes[:-1]
        if set(point) != set(fixed):
            raise RhipsError(f"{self.source}: give {', '.join(fixed)}, got {', '.join(point)}")
        array = self.values[column]
        if log:
            if column not in self.logs:
                if (array <= 0).any():
                    raise RhipsError(f"{self.source}: column {column} is not positive everywhere")
                self.logs[column] = np.log(array)
            array = self.logs[column]
        result = np.zeros(array.shape[-1])
        combinations = [((), 1.0)]
        for axis in fixed:
            combinations = [(key_part + (position,), weight * part)
                            for key_part, weight in combinations
                            for position, part in self.weights(axis, point[axis], column)]
        for key_part, weight in combinations:
            result = result + weight * array[key_part]
        if log:
            result = np.exp(result)
        if len(self.curves) > 20000:
            self.curves.clear()
        self.curves[key] = result
        return result

    def value(self, column, log=False, **point):
        axes = list(self.axes)
        last = axes[-1]
        position = point.pop(last)
        points = self.axes[last]
        if position < points[0] - 1e-9 or position > points[-1] + 1e-9:
            raise RhipsError(f"{self.source}: {last} = {position:g} is outside the table "
                             f"({points[0]:g} to {points[-1]:g})")
        curve = self.curve(column, log, **point)

        # Interpolate the one point by hand, which is several times faster than np.interp
        xs = self.points[last]
        upper = min(max(bisect.bisect_right(xs, position), 1), len(xs) - 1)
        fraction = min(max((position - xs[upper - 1]) / (xs[upper] - xs[upper - 1]), 0.0), 1.0)
        low, high = float(curve[upper - 1]), float(curve[upper])
        if log:
            low, high = math.log(low), math.log(high)
            return math.exp(low + fraction * (high - low))
        return low + fraction * (high - low)


class DeviceTables:
    """The committed tables of one kit, read on first use."""

    def __init__(self, folder=TABLES, kit=spice.KIT):
        self.folder = Path(folder)
        self.kit = kit_name(kit)
        self.cache = {}
        self.selected = {}

    def _file(self, kind, corner=None, temperature=None):
        if kind != "mismatch":
            if corner not in CORNERS:
                raise RhipsError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
            if temperature not in TEMPERATURES:
                raise RhipsError(f"no tables at {temperature} C, only at "
                                 f"{', '.join(str(value) for value in TEMPERATURES)} C")
        path = self.folder / file_name(kind, corner, temperature)
        if path not in self.cache:
            self.cache[path] = read_table(path, kind, self.kit)
        return path, self.cache[path]

    def _grid(self, key, build):
        if key not in self.cache:
            self.cache[key] = build()
        return self.cache[key]

    def _selected(self, kind, corner, temperature, columns, **match):
        key = (kind, corner, temperature, columns, tuple(match.items()))
        if key not in self.selected:
            self.selected[key] = self._select(kind, corner, temperature, columns, **match)
        return self.selected[key]

    def _select(self, kind, corner, temperature, columns, **match):
        path, rows = self._file(kind, corner, temperature)
        label = ", ".join(str(value) for value in match.values())

        def build():
            chosen = [row for row in rows if all(row[key] == value for key, value in match.items())]
            if not chosen:
                raise RhipsError(f"{path}: no rows of {label}")
            return Grid.from_rows(f"{path} ({label})" if match else str(path), chosen, AXES[kind], columns)
        return self._grid((kind, path, tuple(match.items())), build)

    def dc(self, device, corner, temperature):
        return DcTable(self._selected("dc", corner, temperature,
                                      ("id_w", "gm_id", "gds_id", "cgg_w", "cgd_w", "vth"), device=device))

    def off(self, device, bias, corner, temperature):
        return NodeTable(self._selected("off", corner, temperature, ("i_w",), device=device, bias=bias))

    def follower(self, corner, temperature):
        return NodeTable(self._selected("follower", corner, temperature, ("i_w",)))

    def photodiode(self, corner, temperature):
        return self._selected("photodiode", corner, temperature, ("i_area", "i_perim", "c_area", "c_perim"))

    def channel(self, device, corner, temperature):
        """Gate capacitance to source and drain tied together, against VGS."""
        return self._selected("channel", corner, temperature, ("cgc_w",), device=device)

    def body(self, device, corner, temperature):
        return BodyTable(self._selected("body", corner, temperature, ("vth",), device=device))

    def mismatch(self, device):
        """Threshold mismatch coefficient of one device, in V um."""
        path, rows = self._file("mismatch")
        for row in rows:
            if row["device"] == device:
                return row["avt_device"]
        raise RhipsError(f"{path}: no row of device '{device}'")


class DcTable:
    """Drain current and small-signal figures of one device at one corner."""

    def __init__(self, grid):
        self.grid = grid

    def current(self, w, l, vds, vgs):
        """Drain current, taken as linear in VDS below the table's lowest VDS (deep triode)."""
        lowest = float(self.grid.axes["vds"][0])
        if vds < lowest:
            return max(vds, 0.0) / lowest * self.current(w, l, lowest, vgs)
        return w * self.grid.value("id_w", log=True, w=w, l=l, vds=vds, vgs=vgs)

    def figure(self, column, w, l, vds, vgs):
        return self.grid.value(column, w=w, l=l, vds=vds, vgs=vgs)

    def capacitance(self, column, w, l, vds, vgs):
        return w * self.grid.value(column, w=w, l=l, vds=vds, vgs=vgs)

    def surface(self, w, l, drain_voltages):
        """Log drain current on a grid of drain voltages by the table's own gate voltages."""
        lowest = float(self.grid.axes["vds"][0])
        rows = []
        for vds in drain_voltages:
            curve = w * self.grid.curve("id_w", log=True, w=w, l=l, vds=max(vds, lowest))
            rows.append(curve * (max(vds, 1e-6) / lowest if vds < lowest else 1.0))
        return self.grid.axes["vgs"], np.log(np.array(rows))

    def gate_voltage(self, w, l, vds, current):
        """The gate voltage that gives a drain current, from the monotonic current curve."""
        curve = w * self.grid.curve("id_w", log=True, w=w, l=l, vds=vds)
        gates = self.grid.axes["vgs"]
        if not curve[0] <= current <= curve[-1]:
            raise RhipsError(f"{self.grid.source}: {current:.3g} A is outside the table's "
                             f"{curve[0]:.3g} to {curve[-1]:.3g} A at w = {w:g}, l = {l:g}")
        return float(np.interp(math.log(current), np.log(curve), gates))


class BodyTable:
    """Threshold shift of a device whose source sits above its bulk."""

    def __init__(self, grid):
        self.grid = grid

    def shift(self, w, l, vsb):
        vsb = float(np.clip(vsb, 0.0, BODY_VOLTAGES[-1]))
        return self.grid.value("vth", w=w, l=l, vsb=vsb) - self.grid.value("vth", w=w, l=l, vsb=0.0)


class NodeTable:
    """Current per device into a node against the node's voltage."""

    def __init__(self, grid):
        self.grid = grid
        self.positive = bool((grid.values["i_w"] > 0).all())

    def current(self, w, l, v, **fixed):
        node = list(self.grid.axes)[-1]
        return w * self.grid.value("i_w", log=self.positive, w=w, l=l, **fixed, **{node: v})
