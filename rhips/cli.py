"""Command line."""

import argparse
import sys
import time
from pathlib import Path

from rhips.errors import RhipsError


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    partial.replace(path)


STANDARD_ARRAYS = ((4, 4), (8, 8), (16, 16))


def draw_array(sizing, rows, cols, build, netlist_only):
    from rhips.array import netlist, supply, tiler
    from rhips.cells import pixel_layout, strap
    from rhips.layout import microns

    name = netlist.cell_name(rows, cols)
    spice = build / "spice" / f"{name}.spice"
    write_atomic(spice, netlist.netlist(sizing, rows, cols))
    print(f"wrote {spice}")
    lines = pixel_layout.lines(sizing, build)
    row_width = microns(60)
    vss = strap.verticals()["VSS"]
    print(supply.report(rows, cols, (microns(lines.width), microns(lines.height), row_width),
                        (microns(vss.width), microns(vss.width - 40))))
    if not netlist_only:
        print(tiler.build(rows, cols, lines, build))


def command_cells(arguments):
    from rhips.array import netlist
    from rhips.cells import dummy_pixel, pixel, strap
    from rhips.sizing import load_sizing

    started = time.monotonic()
    arrays = [netlist.parse_size(size) for size in arguments.array] if arguments.array else STANDARD_ARRAYS
    sizing = load_sizing(arguments.sizing)
    build = Path(arguments.build)
    for name, text in (("pwm_pixel", pixel.netlist(sizing)),
                       ("dummy_pixel", dummy_pixel.netlist(sizing)),
                       ("strap", f"* strap, written by rhips cells\n\n{strap.subckt()}\n")):
        spice = build / "spice" / f"{name}.spice"
        write_atomic(spice, text)
        print(f"wrote {spice}")
    if not arguments.netlist_only:
        from rhips.cells import pixel_layout
        print(pixel_layout.build(sizing, build))
        print(dummy_pixel.build(sizing, build))
        print(strap.build(pixel_layout.lines(sizing, build), build))
    for rows, cols in arrays:
        draw_array(sizing, rows, cols, build, arguments.netlist_only)
    print(f"cells done in {time.monotonic() - started:.1f} s")


def command_array(arguments):
    from rhips.array import netlist
    from rhips.sizing import load_sizing

    started = time.monotonic()
    netlist.check_size(arguments.rows, arguments.cols)
    sizing = load_sizing(arguments.sizing)
    draw_array(sizing, arguments.rows, arguments.cols, Path(arguments.build), arguments.netlist_only)
    print(f"array done in {time.monotonic() - started:.1f} s")


def command_tables(arguments):
    from rhips import tables

    tables.build(arguments.out, Path(arguments.build) / "runs", arguments.jobs, arguments.kit)


def command_models(arguments):
    from rhips.models import check

    if arguments.check:
        check.run(arguments.tables, arguments.sizing, arguments.build, arguments.jobs, arguments.pending,
                  arguments.report)
    else:
        check.predictions(arguments.tables, arguments.sizing)


def command_size(arguments):
    if arguments.verify:
        from rhips import verify
        verify.run(arguments.tables, arguments.sizing, arguments.limits, arguments.project, arguments.build,
                   arguments.jobs, arguments.only, arguments.report)
    else:
        from rhips import sizer
        sizer.run(arguments.tables, arguments.limits, arguments.project, arguments.out, arguments.evaluations,
                  arguments.report)


def command_bench(arguments):
    from concurrent.futures import ThreadPoolExecutor
    from itertools import product

    from rhips import bench, tables

    switches = {}
    for setting in arguments.set:
        name, equals, value = setting.partition("=")
        if not equals or not name.isidentifier() or not value:
            raise RhipsError(f"--set takes NAME=VALUE, not '{setting}'")
        switches[name] = value
    jobs = tables.job_count(arguments.jobs)
    runs = Path(arguments.build) / "runs"
    points = list(product(arguments.corner or ["tt"], arguments.temp or [27.0], arguments.vdd or [3.3]))

    def one(point):
        corner, temperature, vdd = point
        started = time.monotonic()
        label = "".join(f"_{name}{value}" for name, value in switches.items())
        figures = bench.run_deck(arguments.name, arguments.netlist, corner, temperature, runs,
                                 f"bench_{arguments.name}_{corner}_{temperature:g}_{vdd:g}v{label}", vdd=vdd,
                                 csparams=switches)
        return figures, time.monotonic() - started

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, points))
    for (corner, temperature, vdd), (figures, seconds) in zip(points, results):
        shown = arguments.show.split(",") if arguments.show else sorted(figures)
        values = ", ".join(f"{name} = {figures[name]:.6g}" for name in shown if name in figures)
        print(f"{arguments.name} {corner} {temperature:g} C {vdd:g} V ({seconds:.0f} s): {values}", flush=True)


def command_stimulus(arguments):
    from rhips import stimulus

    schedule = stimulus.write_frame(arguments.out, arguments.rows, arguments.steps)
    print(f"wrote {arguments.out}: {schedule.rows} rows, {schedule.steps} steps, "
          f"{len(schedule.scans)} R0 scans, readout ends at {schedule.end * 1e6:.6g} us of frame time")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rhips")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="write the netlists and draw the cells")
    cells.add_argument("--sizing", default="sizing/pwm_pixel.toml")
    cells.add_argument("--build", default="build")
    cells.add_argument("--netlist-only", action="store_true")
    cells.add_argument("--array", action="append", metavar="ROWSxCOLUMNS",
                       help="tile this array in place of pwm_tile4, pwm_array8 and pwm_array16 (repeatable)")
    cells.set_defaults(run=command_cells)

    array = commands.add_parser("array", help="tile one array from the drawn cells")
    array.add_argument("--rows", type=int, required=True)
    array.add_argument("--cols", type=int, required=True)
    array.add_argument("--sizing", default="sizing/pwm_pixel.toml")
    array.add_argument("--build", default="build")
    array.add_argument("--netlist-only", action="store_true")
    array.set_defaults(run=command_array)

    tables = commands.add_parser("tables", help="measure the device tables")
    tables.add_argument("--out", default="tables")
    tables.add_argument("--build", default="build")
    tables.add_argument("--jobs", type=int, default=None)
    tables.add_argument("--kit", default="sky130A")
    tables.set_defaults(run=command_tables)

    models = commands.add_parser("models", help="print the models' predictions, or check them")
    models.add_argument("--check", action="store_true", help="compare with fresh simulations")
    models.add_argument("--tables", default="tables")
    models.add_argument("--sizing", default="sizing/pwm_pixel.toml")
    models.add_argument("--build", default="build")
    models.add_argument("--jobs", type=int, default=None)
    models.add_argument("--pending", default="signoff/pending")
    models.add_argument("--report", default=None, help="also write the check's table to this file")
    models.set_defaults(run=command_models)

    size = commands.add_parser("size", help="size the pixel, or check the sizing against simulation")
    size.add_argument("--verify", action="store_true", help="simulate the sized schematic and compare")
    size.add_argument("--tables", default="tables")
    size.add_argument("--limits", default="signoff/pwm_pixel.limits.toml")
    size.add_argument("--project", default="signoff/pwm_pixel.toml", help="the project's own rows")
    size.add_argument("--out", default="sizing/pwm_pixel.toml")
    size.add_argument("--evaluations", type=int, default=400, help="model evaluations per block and round")
    size.add_argument("--sizing", default="sizing/pwm_pixel.toml", help="the sizing that --verify checks")
    size.add_argument("--build", default="build")
    size.add_argument("--jobs", type=int, default=None)
    size.add_argument("--only", default="all", choices=("all", "retention"),
                      help="verify every prediction, or only the low-supply retention")
    size.add_argument("--report", default=None, help="also write the derivation or verification table here")
    size.set_defaults(run=command_size)

    run = commands.add_parser("bench", help="run a bench deck on a pixel netlist outside the sign-off")
    run.add_argument("name", help="deck under benches/, without .sp")
    run.add_argument("--netlist", default="build/extracted/pwm_pixel.spice")
    run.add_argument("--corner", action="append", choices=("tt", "ss", "ff"))
    run.add_argument("--temp", action="append", type=float)
    run.add_argument("--vdd", action="append", type=float)
    run.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                     help="a switch of the deck (.csparam), such as full_grid=1")
    run.add_argument("--show", default=None, help="comma-separated figures to print")
    run.add_argument("--build", default="build")
    run.add_argument("--jobs", type=int, default=None)
    run.set_defaults(run=command_bench)

    frame = commands.add_parser("stimulus", help="write the PWL sources of one frame")
    frame.add_argument("--rows", type=int, default=16, help="array height, 2 to 16")
    frame.add_argument("--steps", type=int, default=4096, help="frame length in steps, 1 to 4096")
    frame.add_argument("--out", default="build/stimulus/frame.spice")
    frame.set_defaults(run=command_stimulus)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except RhipsError as error:
        print(f"rhips: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
