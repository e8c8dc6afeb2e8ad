"""Code-error model beside the code bench's runs."""

import argparse
import re
import sys
from pathlib import Path

from rhips import tables as device_tables
from rhips.errors import RhipsError
from rhips.files import write_atomic
from rhips.limits import load_limits, required
from rhips.models import Point, code_error
from rhips.models.check import commit
from rhips.sizing import load_sizing

CORNERS = ("tt", "ss", "ff")
LINE = re.compile(r"^step (\d+): crossing (\S+) us, WWL fell at (\S+) us, (?:\S+ us after the crossing, )?"
                  r"read cycle (\S+) nibble ([01]{4}), decoded (\d+), error ([+-]\d+),")
KICK = re.compile(r"^kick_mv = (\S+)$", re.MULTILINE)

# Differences larger than this many steps between model and bench are named in the report
BAR_LSB = 1


def read_runs(log):
    """Target step to (decoded step, error) of one corner's code bench log, and its kick in volts."""
    log = Path(log)
    if not log.is_file():
        raise RhipsError(f"code bench log {log} is missing")
    text = log.read_text(errors="replace")
    runs = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("step "):
            continue
        match = LINE.match(line)
        if not match:
            raise RhipsError(f"{log}:{number}: garbled target line '{line.strip()}'")
        runs[int(match.group(1))] = (int(match.group(6)), int(match.group(7)))
    kick = KICK.search(text)
    if not runs or not kick:
        raise RhipsError(f"{log}: no target lines or no kick_mv, so the bench did not finish")
    return runs, float(kick.group(1)) * 1e-3


def compare(tables, sizing, coupling, folder):
    """Rows of corner, step, bench error, model error and their difference."""
    rows = []
    for corner in CORNERS:
        runs, kick = read_runs(Path(folder) / corner / "command.log")
        steps = sorted(runs)
        predicted = code_error.predict(tables, Point(corner, 27), sizing, steps=steps, coupling=coupling)
        for target in predicted:
            decoded, error = runs[target.step]
            rows.append((corner, target.step, decoded, error, target.error, kick))
    return rows


def report(rows, folder):
    lines = ["# Code error: model and bench", "",
             f"Written by `python3 -m rhips.measure.code_report` on commit {commit()} from the code bench's runs in "
             f"`{folder}`. The model sets its photocurrents as the bench does and predicts the decoded step with its "
             f"own kick, offset, ramp lag, dark current and bus charge. The bench's reset kick is printed beside it.",
             "", "| Corner | Target step | Bench decoded | Bench error | Model error | Difference | Bench kick (mV) |",
             "|---|---|---|---|---|---|---|"]
    far = []
    for corner, step, decoded, error, model, kick in rows:
        lines.append(f"| {corner} 27 C | {step} | {decoded} | {error:+d} | {model:+d} | {model - error:+d} | "
                     f"{kick * 1e3:+.3f} |")
        if abs(model - error) > BAR_LSB:
            far.append(f"{corner} step {step}: model {model:+d} against bench {error:+d} LSB")
    lines += ["", f"{len(far)} of {len(rows)} targets differ by more than {BAR_LSB} LSB" + (":" if far else "."), ""]
    lines += [f"- {line}" for line in far]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhips.measure.code_report")
    parser.add_argument("folder", nargs="?", default="build/signoff/pwm_pixel/spec/code",
                        help="the code bench's run folder, with a folder per corner")
    parser.add_argument("--tables", default="tables")
    parser.add_argument("--sizing", default="sizing/pwm_pixel.toml")
    parser.add_argument("--project", default="signoff/pwm_pixel.toml")
    parser.add_argument("--out", default=None, help="also write the report here")
    arguments = parser.parse_args(argv)
    try:
        project = required(load_limits(arguments.project), ("bus_charge",), arguments.project)
        rows = compare(device_tables.DeviceTables(arguments.tables), load_sizing(arguments.sizing),
                       project["bus_charge"].value * 1e-18, arguments.folder)
        text = report(rows, arguments.folder)
        if arguments.out:
            write_atomic(arguments.out, text)
    except RhipsError as error:
        print(f"code_report: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
