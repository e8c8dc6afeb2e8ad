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


def command_cells(arguments):
    from rhips.cells import pixel
    from rhips.sizing import load_sizing

    started = time.monotonic()
    sizing = load_sizing(arguments.sizing)
    spice = Path(arguments.build) / "spice" / "pwm_pixel.spice"
    write_atomic(spice, pixel.netlist(sizing))
    print(f"wrote {spice}")
    if not arguments.netlist_only:
        from rhips.cells import pixel_layout
        report = pixel_layout.build(sizing, Path(arguments.build))
        print(report)
    print(f"cells done in {time.monotonic() - started:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rhips")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="write the netlists and draw the cells")
    cells.add_argument("--sizing", default="sizing/pwm_pixel.toml")
    cells.add_argument("--build", default="build")
    cells.add_argument("--netlist-only", action="store_true")
    cells.set_defaults(run=command_cells)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except RhipsError as error:
        print(f"rhips: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
