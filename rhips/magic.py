"""Magic batch runs."""

import re
from pathlib import Path

from rhips.errors import RhipsError
from rhips.layout import run_magic

BUILD = Path("build")


def draw(layout, build=BUILD):
    """Write the cell's Tcl, run it, and return the GDS path."""
    tcl_folder = (build / "tcl").resolve()
    mag_folder = (build / "mag").resolve()
    gds_folder = (build / "gds").resolve()
    for folder in (tcl_folder, mag_folder, gds_folder):
        folder.mkdir(parents=True, exist_ok=True)
    gds = gds_folder / f"{layout.name}.gds"
    partial = gds_folder / f"{layout.name}.gds.part"
    script = tcl_folder / f"{layout.name}.tcl"
    script.write_text(layout.script(mag_folder, partial))
    partial.unlink(missing_ok=True)
    log = run_magic(script, tcl_folder, f"{layout.name}.log")
    if not partial.is_file() or "Error" in log:
        errors = [line for line in log.splitlines() if "rror" in line][:5]
        raise RhipsError(f"magic wrote no GDS for {layout.name}: {errors}, "
                         f"see {tcl_folder / (layout.name + '.log')}")
    partial.replace(gds)
    return gds


def drc_count(cell, build=BUILD):
    """Run Magic's full DRC on a drawn cell and return its error list."""
    mag_folder = (build / "mag").resolve()
    script = mag_folder / f"drc_{cell}.tcl"
    script.write_text("\n".join([
        "drc euclidean on", "drc style drc(full)", f"load {cell}", "select top cell",
        "drc check", "drc catchup",
        "set result [drc listall why]",
        "foreach {why boxes} $result { foreach b $boxes { puts \"DRC $why @ $b\" } }",
        "puts \"DRCCOUNT [drc list count total]\"",
        "quit -noprompt"]) + "\n")
    log = run_magic(script, mag_folder, f"drc_{cell}.log")
    match = re.search(r"DRCCOUNT (\d+)", log)
    if not match:
        raise RhipsError(f"magic DRC of {cell} printed no count, see {mag_folder}")
    return [line[4:] for line in log.splitlines() if line.startswith("DRC ")]
