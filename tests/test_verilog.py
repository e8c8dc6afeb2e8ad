"""Verilog models in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rhips import verilog
from rhips.array import netlist
from rhips.cells import pixel
from rhips.errors import RhipsError
from rhips.gray import FRAME_STEPS, cycle, gray, nibble
from rhips.measure import pattern
from rhips.stimulus import EDGE, STEP, frame_schedule, sim_time

REPO = Path(__file__).resolve().parents[1]
PATTERN = REPO / "tests" / "fixtures" / "pattern_tt_words.txt"
FAULT = REPO / "tests" / "faults" / "verilog_one_word.patch"
PORT = re.compile(r"^\s*(input|output|inout)\s+(\[[^\]]+\]\s+)?(\w+),?\s*$")


def module_ports(path):
    """(direction, range, name) of each port of the first module in a Verilog file, in order."""
    header = re.search(r"^module \w+.*?^\);", path.read_text(), re.MULTILINE | re.DOTALL).group(0)
    ports = []
    for line in header.splitlines():
        match = PORT.match(line)
        if match:
            ports.append((match.group(1), (match.group(2) or "").strip(), match.group(3)))
    return ports


def copy_sources(tmp_path):
    sources = tmp_path / "verilog"
    shutil.copytree(verilog.SOURCES, sources)
    return sources


# Ports

def test_pixel_ports_follow_the_netlist():
    ports = module_ports(verilog.SOURCES / "pwm_pixel.v")
    print(f"\npwm_pixel.v: {' '.join(name for _, _, name in ports)}", flush=True)
    assert [name for _, _, name in ports] == [*pixel.PORTS, "COMP"]
    directions = {name: direction for direction, _, name in ports}
    assert all(directions[name] == "inout" for name in ("VDD", "VSS", "VREF", "VBN"))
    assert all(directions[name] == "output" for name in ("RBL0", "RBL1", "RBL2", "RBL3", "PRDY"))
    assert directions["COMP"] == "input"


def test_pixel_ports_follow_the_built_netlist():
    built = REPO / "build" / "spice" / "pwm_pixel.spice"
    if not built.is_file():
        raise AssertionError("build/spice/pwm_pixel.spice is missing: run make netlist first")
    subckt = re.search(r"^\.subckt pwm_pixel (.+)$", built.read_text(), re.MULTILINE).group(1).split()
    assert [name for _, _, name in module_ports(verilog.SOURCES / "pwm_pixel.v")][:-1] == subckt


def test_array_ports_follow_the_tiler():
    ports = module_ports(verilog.SOURCES / "pwm_array.v")
    names = [name for _, _, name in ports]
    assert names == [*netlist.GLOBAL_PORTS, *netlist.ROW_PORTS, *netlist.COLUMN_PORTS, "COMP"]
    ranges = {name: vector for _, vector, name in ports}
    assert all(ranges[name] == "" for name in netlist.GLOBAL_PORTS)
    assert all(ranges[name] == "[ROWS-1:0]" for name in netlist.ROW_PORTS)
    assert all(ranges[name] == "[COLUMNS-1:0]" for name in netlist.COLUMN_PORTS)

    # Every tiler port is one bit of a vector of the same name
    rows, columns = 3, 5
    expanded = list(netlist.GLOBAL_PORTS)
    expanded += [f"{name}_{row}" for name in netlist.ROW_PORTS for row in range(rows)]
    expanded += [f"{name}_{column}" for name in netlist.COLUMN_PORTS for column in range(columns)]
    assert sorted(expanded) == sorted(netlist.ports(rows, columns))


# Stimulus

def test_events_cross_at_the_middle_of_each_stimulus_edge():
    schedule = frame_schedule(2, 32)
    events = verilog.stimulus_events(schedule)
    middle = EDGE / 2

    # Bus bits where the Gray word changes
    data = sorted(at for at, operation, argument in events if operation == verilog.SET_DATA and at > 0)
    expected = sorted(sim_time(step * STEP) + middle for step in range(1, 32) for bit in range(4)
                      if (gray(step) ^ gray(step - 1)) >> bit & 1)
    assert data == pytest.approx(expected, abs=1e-12)

    # CCLK high through the last step of each cycle
    clock = [(at, argument) for at, operation, argument in events if operation == verilog.SET_CCLK]
    assert [level for _, level in clock] == [0, 1, 0, 1, 0]
    assert [at for at, _ in clock] == pytest.approx(
        [0.0, *(sim_time(step * STEP) + middle for step in (15, 16, 31, 32))], abs=1e-12)

    # RRRE of row 1 at each scan
    scans = [at for at, operation, argument in events if operation == verilog.SET_RRRE and argument == 1 << 1 | 1]
    assert scans == pytest.approx([sim_time(scan.reads[1]) + middle for scan in schedule.scans], abs=1e-12)


def test_unknown_stimulus_source_is_refused():
    with pytest.raises(RhipsError, match="vfoo drives no signal"):
        verilog.source_target("vfoo")


# Runs

def test_pixel_bench(tmp_path):
    print(f"\n{verilog.check_pixel(tmp_path)}", flush=True)


def test_every_step_against_the_code_model(tmp_path):
    print(f"\n{verilog.FRAMES} frames of a {verilog.ROWS} x {verilog.COLUMNS} array", flush=True)
    compared, misses = verilog.check_steps(tmp_path)
    for miss in misses:
        print(f"mismatch: {miss}")
    print(f"{compared} steps compared, {len(misses)} mismatches", flush=True)
    assert compared == FRAME_STEPS
    assert not misses


def test_dark_pixel_reads_dark(tmp_path):
    fires = {(0, 0): 3.5 * STEP, (1, 1): 20.5 * STEP, (0, 1): 31.5 * STEP}
    decoded = verilog.play(2, 2, 32, [fires], tmp_path)
    steps = {place: int(fall / STEP) for place, fall in fires.items()}
    assert not verilog.compare(decoded, [steps])
    dark = [read for read in decoded[0] if read.dark]
    assert [(read.row, read.column, read.cycle) for read in dark] == [(1, 0, None)]


def test_pattern_bench_replayed_at_its_wwl_falls(tmp_path):
    pixels, misses = verilog.replay_pattern(PATTERN, tmp_path)
    for entry in pixels:
        print(f"\npixel {entry.row},{entry.column}: WWL fell at {entry.fall * 1e6:.4f} us, "
              f"tile read cycle {entry.cycle} nibble {entry.nibble:04b}", end="", flush=True)
    print()
    for miss in misses:
        print(f"mismatch: {miss}")
    assert len(pixels) == 4
    assert not misses

    # The extract agrees with the bench's placement and the code model
    for entry in pixels:
        assert pattern.PLACEMENT[(entry.row, entry.column)] == entry.step
        assert pattern.candidate_steps(entry.fall) == (entry.step,)
        assert (entry.cycle, entry.nibble) == (cycle(entry.step), nibble(entry.step))


# Failures

def test_one_changed_word_fails(tmp_path, capsys):
    sources = copy_sources(tmp_path)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "4'b0110" in (sources / "pwm_pixel.v").read_text()

    status = verilog.main(["--sources", str(sources), "--out", str(tmp_path / "run"), "--frames", "1"])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(f"\n{output.strip()}", flush=True)
    assert status == 1
    misses = [line for line in output.splitlines() if line.startswith("mismatch: ")]
    assert len(misses) == 16
    assert all(re.search(r"expected cycle \d+ nibble 0110 \(step \d+\), read cycle \d+ nibble 0111", line)
               for line in misses)
    assert "256 steps compared, 16 mismatches" in output
    assert "verilog: FAIL" in output


def test_missing_iverilog_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RhipsError, match="iverilog is not on PATH"):
        verilog.check_pixel(tmp_path / "pixel")
    assert verilog.main(["--out", str(tmp_path / "run")]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_compile_error_fails(tmp_path):
    sources = copy_sources(tmp_path)
    model = sources / "pwm_pixel.v"
    model.write_text(model.read_text().replace("    not (WWL, FIRED);", "    not (WWL, FIRED)"))
    with pytest.raises(RhipsError, match="iverilog could not compile tb_pwm_pixel"):
        verilog.check_pixel(tmp_path / "pixel", sources)
    with pytest.raises(RhipsError, match="iverilog could not compile tb_pwm_array"):
        verilog.play(2, 2, 32, [{}], tmp_path / "array", sources)


def test_missing_model_fails(tmp_path):
    sources = copy_sources(tmp_path)
    (sources / "pwm_array.v").unlink()
    with pytest.raises(RhipsError, match="pwm_array.v is missing"):
        verilog.play(2, 2, 32, [{}], tmp_path / "array", sources)


def test_garbled_vector_stops_the_bench(tmp_path):
    compiled = verilog.compile_bench(verilog.ARRAY_BENCH, tmp_path, parameters={"ROWS": 2, "COLUMNS": 2})
    vectors = tmp_path / "vectors.hex"
    vectors.write_text("00000000000a0000\nnot a word\n")
    with pytest.raises(RhipsError, match="vector 2 is not a hex word"):
        verilog.simulate(compiled, f"+vectors={vectors}", f"+reads={tmp_path / 'reads.txt'}")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], r"holds \d+ reads, expected \d+"),
    (lambda lines: [lines[0].replace(" 00 ", " x0 ", 1), *lines[1:]], "PRDY_1 is x"),
    (lambda lines: [lines[0].replace(" 00 ", " 0 ", 1), *lines[1:]], "not a read of 2 columns"),
    (lambda lines: [lines[1], lines[0], *lines[2:]], "expected"),
])
def test_garbled_reads_are_refused(tmp_path, change, message):
    schedule = frame_schedule(2, 16)
    _, expected = verilog.vectors(schedule, 2, [{}])
    lines = [f"{sense.at} {sense.index} 00 11 11 11 11" for sense in expected]
    path = tmp_path / "reads.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(RhipsError, match=message):
        verilog.read_senses(path, expected, 2)


def test_pattern_extract_is_checked(tmp_path):
    path = tmp_path / "extract.txt"
    path.write_text("# header only\n")
    with pytest.raises(RhipsError, match="holds no pixels"):
        verilog.read_pattern(path)
    path.write_text("0 0 15 15.5263 0 10x0\n")
    with pytest.raises(RhipsError, match="expected row column step"):
        verilog.read_pattern(path)
    with pytest.raises(RhipsError, match="is missing"):
        verilog.read_pattern(tmp_path / "none.txt")
