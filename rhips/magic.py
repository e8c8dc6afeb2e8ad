"""Magic batch runs."""

from pathlib import Path

from rhips.errors import RhipsError
from rhips.layout import run_magic
from rhips.spice import pdk_root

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
        raise RhipsError(f"magic wrote no GDS for {layout.name} with PDK_ROOT {pdk_root()}: {errors}, "
                         f"see {tcl_folder / (layout.name + '.log')}")
    partial.replace(gds)
    return gds
