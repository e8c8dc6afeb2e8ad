"""Command line."""

import argparse
import sys
import time
from pathlib import Path

from rhips.errors import RhipsError
from rhips.files import output_file, output_folder


STANDARD_ARRAYS = ((4, 4), (8, 8), (16, 16))
DRAWN_CELLS = ("pwm_pixel", "dummy_pixel", "strap")


def draw_array(sizing, rows, cols, build, netlist_only):
    """Tile one array, write its netlist once the tiling has passed, and return the report."""
    from rhips import netlists
    from rhips.array import supply, tiler
    from rhips.cells import pixel_layout

    name, text = netlists.array(sizing, rows, cols)
    lines = pixel_layout.lines(sizing, build)
    report = [supply.report(rows, cols, *supply.outline(sizing))]
    if not netlist_only:
        report.append(tiler.build(rows, cols, lines, build))
    written = netlists.write(build, {name: text})
    return [f"wrote {path}" for path in written] + report


def command_cells(arguments):
    from rhips import netlists
    from rhips.array import netlist
    from rhips.cells import dummy_pixel, pixel_layout, strap
    from rhips.layout import magic_rcfile
    from rhips.sizing import load_sizing

    started = time.monotonic()
    build = output_folder(arguments.build, "--build")
    arrays = [netlist.parse_size(size) for size in arguments.array] if arguments.array else STANDARD_ARRAYS
    sizing = load_sizing(arguments.sizing)
    texts = netlists.cells(sizing)
    magic_rcfile()

    # Draw the cells, and write their netlists only when every drawing has passed
    drawn = []
    if not arguments.netlist_only:
        drawn = [pixel_layout.build(sizing, build), dummy_pixel.build(sizing, build),
                 strap.build(pixel_layout.lines(sizing, build), build)]
    written = netlists.write(build, texts)
    print("\n".join([f"wrote {path}" for path in written] + drawn), flush=True)

    for rows, cols in arrays:
        print("\n".join(draw_array(sizing, rows, cols, build, arguments.netlist_only)), flush=True)
    print(f"cells done in {time.monotonic() - started:.1f} s")


def command_array(arguments):
    from rhips.array import netlist
    from rhips.layout import magic_rcfile
    from rhips.sizing import load_sizing

    started = time.monotonic()
    build = output_folder(arguments.build, "--build")
    netlist.check_size(arguments.rows, arguments.cols)
    sizing = load_sizing(arguments.sizing)
    magic_rcfile()

    # Refuse a build folder without the drawn cells before any Magic run
    if not arguments.netlist_only:
        views = (build / "mag").resolve()
        for cell in DRAWN_CELLS:
            if not (views / f"{cell}.mag").is_file():
                raise RhipsError(f"{views / (cell + '.mag')} is missing: draw the cells before the array")

    report = draw_array(sizing, arguments.rows, arguments.cols, build, arguments.netlist_only)
    print("\n".join(report))
    print(f"array done in {time.monotonic() - started:.1f} s")


def command_tables(arguments):
    from rhips import tables

    out = output_folder(arguments.out, "--out")
    build = output_folder(arguments.build, "--build")
    jobs = tables.job_count(arguments.jobs)
    tables.build(out, build / "runs", jobs, arguments.kit)


def command_models(arguments):
    from rhips.models import check
    from rhips.tables import job_count

    if arguments.check:
        build = output_folder(arguments.build, "--build")
        if arguments.report:
            output_file(arguments.report, "--report")
        jobs = job_count(arguments.jobs)
        check.run(arguments.tables, arguments.sizing, build, jobs, arguments.pending, arguments.report,
                  arguments.extracted)
    else:
        check.predictions(arguments.tables, arguments.sizing)


def command_size(arguments):
    from rhips.tables import job_count

    if arguments.report:
        output_file(arguments.report, "--report")
    if arguments.verify:
        from rhips import verify
        build = output_folder(arguments.build, "--build")
        jobs = job_count(arguments.jobs)
        verify.run(arguments.tables, arguments.sizing, arguments.limits, arguments.project, build,
                   jobs, arguments.only, arguments.report)
    else:
        from rhips import sizer
        out = output_file(arguments.out, "--out")
        sizer.run(arguments.tables, arguments.limits, arguments.project, out, arguments.evaluations,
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
    runs = output_folder(arguments.build, "--build") / "runs"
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

    out = output_file(arguments.out, "--out")
    schedule = stimulus.write_frame(out, arguments.rows, arguments.steps)
    print(f"wrote {arguments.out}: {schedule.rows} rows, {schedule.steps} steps, "
          f"{len(schedule.scans)} R0 scans, readout ends at {schedule.end * 1e6:.6g} us of frame time")


def command_study(arguments):
    from rhips import study

    out = output_file(arguments.out, "--out")
    study.run(out, arguments.bits, arguments.t_min, arguments.t_max)
    print(f"wrote {out}")


def command_datasheet(arguments):
    from rhips import datasheet

    out = output_file(arguments.out, "--out")
    datasheet.write(arguments.folder, out, arguments.limits, arguments.gds, arguments.commit, arguments.note)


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
    models.add_argument("--extracted", default=None,
                        help="also run the delay bench on this extracted pixel and compare the wired model")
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

    thesis = commands.add_parser("study", help="recompute the thesis's step and 300 pA example")
    thesis.add_argument("--bits", action="append", metavar="N", help="counter bits, repeatable (default 10, 11, 12)")
    thesis.add_argument("--t-min", default="100n", help="shortest crossing in seconds, such as 100n")
    thesis.add_argument("--t-max", default="1m", help="longest crossing in seconds, such as 1m")
    thesis.add_argument("--out", default="doc/study.md")
    thesis.set_defaults(run=command_study)

    sheet = commands.add_parser("datasheet", help="write the datasheet from a sign-off run folder")
    sheet.add_argument("folder", nargs="?", metavar="RUN", default="build/signoff/pwm_pixel",
                       help="sign-off run folder")
    sheet.add_argument("--out", default="doc/datasheet.md")
    sheet.add_argument("--limits", default="signoff/pwm_pixel.limits.toml")
    sheet.add_argument("--gds", default="build/gds", help="folder of the GDS that the run judged")
    sheet.add_argument("--commit", default=None, help="commit of the run, read from its project root if not given")
    sheet.add_argument("--note", default="", help="how the run was made, such as the CI run on a clean clone")
    sheet.set_defaults(run=command_datasheet)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except RhipsError as error:
        print(f"rhips: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
