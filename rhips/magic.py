"""Magic batch runs."""

from pathlib import Path

from rhips import lef
from rhips.errors import RhipsError
from rhips.layout import run_magic
from rhips.spice import pdk_root

BUILD = Path("build")


def lef_path(build, name):
    return (Path(build) / "lef").resolve() / f"{name}.lef"


def draw(layout, build=BUILD):
    """Write the cell's Tcl, run it, and return the GDS path. A cell handed over as a block gets its LEF
    in the same Magic run, under build/lef."""
    if layout.ports is not None:
        lef.check_labels(layout.name, layout.ports, layout.labels, layout.probes)
    tcl_folder = (build / "tcl").resolve()
    mag_folder = (build / "mag").resolve()
    gds_folder = (build / "gds").resolve()
    view = lef_path(build, layout.name)
    lef_folder = view.parent
    for folder in (tcl_folder, mag_folder, gds_folder) + ((lef_folder,) if layout.lef else ()):
        folder.mkdir(parents=True, exist_ok=True)
    gds = gds_folder / f"{layout.name}.gds"
    partial = gds_folder / f"{layout.name}.gds.part"
    partial_view = lef_folder / f"{layout.name}.lef.part"
    script = tcl_folder / f"{layout.name}.tcl"
    script.write_text(layout.script(mag_folder, partial, partial_view if layout.lef else None))
    for stale in (partial, partial_view):
        stale.unlink(missing_ok=True)
    log = run_magic(script, tcl_folder, f"{layout.name}.log")
    if not partial.is_file() or "Error" in log:
        errors = [line for line in log.splitlines() if "rror" in line][:5]
        raise RhipsError(f"magic wrote no GDS for {layout.name} with PDK_ROOT {pdk_root()}: {errors}, "
                         f"see {tcl_folder / (layout.name + '.log')}")

    # Hold the LEF to the port list and the drawn labels before either view moves into place
    if layout.lef:
        try:
            if not partial_view.is_file():
                raise RhipsError(f"magic wrote no LEF for {layout.name}, see {tcl_folder / (layout.name + '.log')}")
            lef.check(partial_view, layout.name, layout.ports, layout.labels, layout.boundary, shown=view)
        except RhipsError:
            for written in (partial, partial_view):
                written.unlink(missing_ok=True)
            raise
        partial_view.replace(view)
    partial.replace(gds)
    return gds
