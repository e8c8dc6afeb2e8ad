"""Datasheet writer."""

import csv
import json
import shutil
from pathlib import Path

import pytest

from rhips import datasheet
from rhips.cli import main
from rhips.errors import RhipsError

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "pwm_pixel.limits.toml"
PORTS = "VDD VSS RST_B RST VREF VBN D0 D1 D2 D3 CCLK RMRE RRRE RBL0 RBL1 RBL2 RBL3 PRDY"


def make_run(folder, values, statuses, stretch=()):
    """A minimal sign-off run folder: values.csv, report.json, the pixel's netlist and one bench command."""
    (folder / "spec" / "dark" / "tt_temp_85").mkdir(parents=True)
    (folder / "netlists").mkdir()
    with (folder / "spec" / "values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value in values:
            writer.writerow([row, where, value, "", "layout"])
    report = {"verdict": "OPEN", "inputs": {},
              "checks": {"spec": {"status": "fail",
                                  "items": [{"name": name, "status": state} for name, state in statuses.items()],
                                  "notes": [f"stretch row {name}, {state}: ..." for name, state in stretch]}}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "netlists" / "pwm_pixel.spice").write_text(f"* pixel\n.subckt pwm_pixel {PORTS}\n.ends\n")
    (folder / "spec" / "dark" / "tt_temp_85" / "command.log.cmd").write_text(
        f"cd {folder}/build/signoff/pwm_pixel/spec/dark/tt_temp_85 && true\n")
    return folder


def sheet_rows(run, tmp_path):
    out = tmp_path / "doc" / "datasheet.md"
    datasheet.write(run, out, LIMITS, tmp_path / "no_gds", commit="0000000")
    rows = {}
    for line in out.read_text().splitlines():
        if line.startswith("| `"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0].strip("`")] = cells
    return rows


def test_missing_and_garbled_files_are_refused(tmp_path, capsys):
    run = make_run(tmp_path / "run", [("delay", "tt temp=27", "0.5")], {"delay": "pass"})
    print("values.csv missing", flush=True)
    (run / "spec" / "values.csv").rename(run / "spec" / "kept.csv")
    with pytest.raises(RhipsError, match="values.csv is missing"):
        datasheet.write(run, tmp_path / "out.md", LIMITS, tmp_path, commit="0000000")

    print("values.csv garbled", flush=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndelay,tt temp=27,fast,us,layout\n")
    with pytest.raises(RhipsError, match="not a number"):
        datasheet.write(run, tmp_path / "out.md", LIMITS, tmp_path, commit="0000000")
    (run / "spec" / "kept.csv").replace(run / "spec" / "values.csv")

    print("report garbled, then missing", flush=True)
    (run / "report.json").write_text('{"verdict": "PASS", "checks": {')
    with pytest.raises(RhipsError, match="not JSON"):
        datasheet.write(run, tmp_path / "out.md", LIMITS, tmp_path, commit="0000000")
    (run / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(RhipsError, match="no spec check"):
        datasheet.write(run, tmp_path / "out.md", LIMITS, tmp_path, commit="0000000")
    (run / "report.json").unlink()
    capsys.readouterr()
    assert main(["datasheet", str(run), "--out", str(tmp_path / "out.md"), "--commit", "0000000"]) == 1
    error = capsys.readouterr().err.strip()
    print(error, flush=True)
    assert error.startswith("rhips: error: ") and "report.json is missing" in error and "\n" not in error
    assert not (tmp_path / "out.md").exists()


def test_an_unnamed_run_is_refused(tmp_path):
    run = make_run(tmp_path / "run", [("delay", "tt temp=27", "0.5")], {"delay": "pass"})
    shutil.rmtree(run / "spec" / "dark")
    print("no bench command and no --commit", flush=True)
    with pytest.raises(RhipsError, match="cannot be named"):
        datasheet.write(run, tmp_path / "out.md", LIMITS, tmp_path)


def test_only_a_passed_row_is_met(tmp_path):
    values = [("delay", "tt temp=27", "0.5"), ("code", "tt", "1"), ("area", "the bounding box of pwm_pixel", "800"),
              ("dark_hot", "tt temp=85", "5.0")]
    statuses = {"delay": "fail", "code": "pending", "area": "pass"}
    run = make_run(tmp_path / "run", values, statuses, stretch=[("dark_hot", "missed")])
    rows = sheet_rows(run, tmp_path)
    for name in ("delay", "code", "area", "dark_hot", "retention", "current_low"):
        print(f"{name}: {rows[name][-1]}", flush=True)
    assert rows["delay"][-1] == "not met"
    assert rows["code"][-1] == "not met (pending)"
    assert rows["area"][-1] == "met"
    assert rows["dark_hot"][-1] == "not met"
    assert rows["retention"][-1] == "not measured"
    assert rows["current_low"][-1] == "not measured"


def test_a_passed_row_outside_its_limit_is_refused(tmp_path):
    run = make_run(tmp_path / "run", [("delay", "tt temp=27", "1.5")], {"delay": "pass"})
    print("delay passed at 1.5 us against 1 us", flush=True)
    with pytest.raises(RhipsError, match="outside its limit"):
        sheet_rows(run, tmp_path)


@pytest.mark.parametrize("order", [(0.6, 0.9), (0.9, 0.6)])
def test_the_worst_corner_is_picked_in_either_order(tmp_path, order):
    first, second = order
    values = [("delay", "tt temp=27", str(first)), ("delay", "ss temp=85", str(second)),
              ("retention", "tt temp=27", str(first * 10)), ("retention", "ff temp=85", str(second * 10))]
    run = make_run(tmp_path / "run", values, {"delay": "pass", "retention": "pass"})
    rows = sheet_rows(run, tmp_path)
    print(f"order {order}: delay {rows['delay'][3:8]}, retention {rows['retention'][3:8]}", flush=True)
    assert rows["delay"][6] == ("ss temp=85" if second > first else "tt temp=27")
    assert float(rows["delay"][7]) == pytest.approx(1 - max(order))
    assert rows["retention"][6] == ("tt temp=27" if first < second else "ff temp=85")
    assert float(rows["retention"][7]) == pytest.approx(min(order) * 10 - 5)


def test_a_plot_is_written_from_a_table(tmp_path):
    data = datasheet.read_table(REPO / "tests" / "cases" / "datasheet_delay.csv")
    source = datasheet.Source(tmp_path, "/clone", "0000000", "")
    path = datasheet.plot_series(tmp_path / "delay.png", data, "Delay", "overdrive (mV)", "delay (us)", source,
                                 log_x=True, log_y=True)
    size = path.stat().st_size
    print(f"wrote {path.name}, {size} bytes, series {sorted(data)}", flush=True)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < size < datasheet.PLOT_LIMIT


def code_log(run, corner, nodark):
    folder = run / "spec" / "code" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"error_lsb = 1\nerror_nodark_lsb = {nodark}\n")


def sheet_text(run, tmp_path):
    out = tmp_path / "doc" / "datasheet.md"
    datasheet.write(run, out, LIMITS, tmp_path / "no_gds", commit="0000000")
    return out.read_text()


def test_code_row_against_the_light_alone(tmp_path):
    run = make_run(tmp_path / "run", [("code", "tt", "1")], {"code": "pass"})
    for corner, nodark in (("tt", 19), ("ss", 17), ("ff", 22)):
        code_log(run, corner, nodark)
    text = sheet_text(run, tmp_path)
    note = next(line for line in text.splitlines() if line.startswith("The code row's ideal crossing"))
    print(note, flush=True)
    assert "t = Q / (I + I_dark)" in note and "Equation 3.9" in note
    assert "not met at 27 C" in note and "19, 17 and 22 LSB early at tt, ss and ff" in note


@pytest.mark.parametrize("nodark, verdict", [(2, "still met"), (3, "not met")])
def test_light_alone_just_inside_and_past_the_limit(tmp_path, nodark, verdict):
    run = make_run(tmp_path / "run", [("code", "tt", "1")], {"code": "pass"})
    code_log(run, "tt", nodark)
    assert f"the row is {verdict} at 27 C" in sheet_text(run, tmp_path)


def test_garbled_light_alone_is_refused(tmp_path):
    run = make_run(tmp_path / "run", [("code", "tt", "1")], {"code": "pass"})
    code_log(run, "tt", "garbled")
    with pytest.raises(RhipsError, match="garbled"):
        sheet_text(run, tmp_path)


@pytest.mark.parametrize("content", [None, "error_lsb = 1\n"])
def test_missing_light_alone_is_listed_as_not_in_the_run(tmp_path, content):
    run = make_run(tmp_path / "run", [("code", "tt", "1")], {"code": "pass"})
    if content is not None:
        (run / "spec" / "code" / "tt").mkdir(parents=True)
        (run / "spec" / "code" / "tt" / "command.log").write_text(content)
    text = sheet_text(run, tmp_path)
    assert "Against the light alone" not in text
    assert "- Code error against the light alone" in text


def late_run(tmp_path, figures, command="python3 -m rhips.measure.code --steps 1350,3999 --into-step 0.9"):
    """A run whose code_late bench ran at each corner that figures names, with the given command."""
    values = [("code", "tt", "1")] + [("code_late", where, str(value)) for where, value in figures]
    run = make_run(tmp_path / "run", values, {"code": "pass", "code_late": "pass"})
    for corner in sorted({where.split()[0] for where, _ in figures}):
        folder = run / "spec" / "code_late" / corner
        folder.mkdir(parents=True)
        (folder / "command.log.cmd").write_text(f"cd {tmp_path} && bash -e -o pipefail -c '{command}'\n")
    return run


def note_line(text, opening):
    return next(line for line in text.splitlines() if line.startswith(opening))


def test_code_row_with_crossings_late_in_their_steps(tmp_path):
    run = late_run(tmp_path, [("tt", 2), ("ss", 2), ("ff", 1)])
    note = note_line(sheet_text(run, tmp_path), "The code row's figures are for the eight targets")
    print(note, flush=True)
    assert "step-1350 and step-3999 targets 0.9 us into their steps" in note
    assert "2, 2 and 1 LSB at tt, ss and ff" in note and note.endswith("the row has no margin.")


@pytest.mark.parametrize("late, verdict", [(1, "keeps a margin of 1 LSB"), (2, "has no margin"),
                                           (3, "is not met")])
def test_late_crossings_inside_at_and_past_the_limit(tmp_path, late, verdict):
    run = late_run(tmp_path, [("tt", late)])
    note = note_line(sheet_text(run, tmp_path), "The code row's figures are for the eight targets")
    print(f"code_late {late}: {note[-40:]}", flush=True)
    assert note.endswith(f"the row {verdict}.")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_worst_late_figure_of_a_corner_is_picked_in_either_order(tmp_path, order):
    run = late_run(tmp_path, [("tt temp=27", order[0]), ("tt temp=85", order[1]), ("ss temp=27", 0)])
    note = note_line(sheet_text(run, tmp_path), "The code row's figures are for the eight targets")
    print(f"order {order}: {note[note.index('the worst error'):]}", flush=True)
    assert "the worst error is 2 and 0 LSB at tt and ss" in note


@pytest.mark.parametrize("command, message", [
    ("python3 -m rhips.measure.code --steps 1350,3999", "no --into-step"),
    ("python3 -m rhips.measure.code --steps 1350,3999 --into-step late", "not a number"),
    ("python3 -m rhips.measure.code --steps 1350,x --into-step 0.9", "not a list of steps"),
])
def test_a_garbled_late_command_is_refused(tmp_path, command, message):
    run = late_run(tmp_path, [("tt", 2)], command)
    with pytest.raises(RhipsError, match=message):
        sheet_text(run, tmp_path)


def test_late_figures_without_their_command_are_refused(tmp_path):
    run = late_run(tmp_path, [("tt", 2)])
    shutil.rmtree(run / "spec" / "code_late")
    with pytest.raises(RhipsError, match="no code_late command"):
        sheet_text(run, tmp_path)


def test_missing_late_figures_are_listed_as_not_in_the_run(tmp_path):
    run = make_run(tmp_path / "run", [("code", "tt", "1")], {"code": "pass"})
    text = sheet_text(run, tmp_path)
    assert "targets with their ideal crossings in the middle" not in text
    assert "- Code error with the ideal crossings late in their steps" in text


def test_the_vbn_note_names_the_code_bench_reference(tmp_path):
    run = make_run(tmp_path / "run", [("code", "tt", "1")], {"code": "pass"})
    text = sheet_text(run, tmp_path)
    note = note_line(text, "The code row's figures are for a pixel whose VBN")
    port = next(line for line in text.splitlines() if line.startswith("| VBN |"))
    print(port, flush=True)
    assert "50 nA reference of its own into a diode-connected 4.2/2" in note
    assert "+16 LSB at tt, +15 at ss and +17 at ff" in note and "2.01 to 2.19 us" in note
    assert "notes under the specification table" in port

    # The code bench's deck must bias VBN as the note says
    deck = (REPO / "benches" / "code.sp").read_text()
    print("code bench: " + " / ".join(line for line in deck.splitlines() if "ibias" in line or "xbias" in line))
    assert ".param vdd=3.3 vref=1.3 ibias=50n" in deck
    assert "xbias VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2" in deck


def test_a_late_figure_without_a_corner_is_refused(tmp_path):
    run = late_run(tmp_path, [("tt", 2)])
    with (run / "spec" / "values.csv").open("a", newline="") as handle:
        csv.writer(handle).writerow(["code_late", "nowhere", "1", "LSB", "layout"])
    with pytest.raises(RhipsError, match="names no corner"):
        sheet_text(run, tmp_path)
