"""ngspice batch runner."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from rhips.errors import RhipsError

RUNS = Path("build/runs")
CORNERS = ("tt", "ss", "ff")
KIT = "sky130A"
KITS = (KIT,)
DEFAULT_PDK_ROOT = "/opt/pdk"

# Safety net only, because every deck bounds its own run with tstop and a maximum step
TIMEOUT_SECONDS = 1800

SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]#]*)\s*=\s*({NUMBER})(?:\s|$)")
FAILURE = re.compile(r"^\s*error\b|simulation interrupted|simulation\(s\) aborted|"
                     r"timestep too small|failed!\s*$", re.IGNORECASE)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT))


def tool_environment():
    """The environment for every tool that rhips starts, with the kit path that rhips itself uses.

    The kit's own start-up files fall back to a path under HOME when PDK_ROOT is unset,
    so the variable is always passed on.
    """
    return {**os.environ, "PDK_ROOT": str(pdk_root())}


def model_library(kit=KIT):
    if kit not in KITS:
        raise RhipsError(f"unknown kit '{kit}', expected one of {', '.join(KITS)}")
    path = pdk_root() / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RhipsError(f"model library {path} is missing (check PDK_ROOT)")
    return path


def library_section(path, name):
    """The cards of one section of a model library, with its .include paths made whole.

    ngspice reads the whole combined library again for every .lib line, which took about
    5 s a run, so the section is written out as the .include lines that it holds.
    """
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise RhipsError(f"model library {path} has no section {name}")
    cards = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            cards.append(f".include {path.parent / words[1].strip(chr(34) + chr(39))}")
        elif words[0].lower() == ".lib":
            cards += library_section(path.parent / words[1].strip(chr(34) + chr(39)), words[2])
        else:
            cards.append(line.strip())
    return cards


def lib_line(corner, mismatch=False, kit=KIT):
    """The model cards that load one process corner, with the kit's mismatch if asked."""
    if corner not in CORNERS:
        raise RhipsError(f"unknown corner or kit '{corner}', expected one of {', '.join(CORNERS)}")
    return "\n".join(library_section(model_library(kit), f"{corner}{'_mm' if mismatch else ''}"))


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def run(deck_text, name, folder_root=RUNS, expect=()):
    """Run one deck in its own folder and return the figures that it printed."""
    # Start from an empty folder
    folder = Path(folder_root) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck_text)

    # Run with stdin closed, so that a deck that waits for input cannot hang
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                                stdin=subprocess.DEVNULL, env=tool_environment(), capture_output=True,
                                text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise RhipsError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RhipsError(f"run {folder} passed the {TIMEOUT_SECONDS} s safety timeout") from None

    # Judge the log
    log_path = folder / "run.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    output = log + "\n" + result.stdout + "\n" + result.stderr

    errors = failures(output)
    if result.returncode != 0:
        first = f": {errors[0]}" if errors else ""
        raise RhipsError(f"run {folder} failed with exit code {result.returncode}{first} "
                         f"(see {log_path})")
    if errors:
        raise RhipsError(f"run {folder} reported an error: {errors[0]} (see {log_path})")

    # Collect the figures
    figures = parse_figures(output)
    missing = [figure for figure in expect if figure.lower() not in figures]
    if missing:
        raise RhipsError(f"run {folder} printed no {', '.join(missing)} (see {log_path})")
    return figures
