"""Command-line failures."""

import os
import subprocess
import sys

import pytest
from conftest import REPO

from rhips import files, tables
from rhips.errors import RhipsError


def rhips(arguments, environment=None, timeout=300):
    """Run the command line in a fresh interpreter and print what it said."""
    result = subprocess.run([sys.executable, "-m", "rhips", *map(str, arguments)], cwd=REPO, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    print(f"\nrhips {' '.join(map(str, arguments))}: exit {result.returncode}\n"
          f"stdout: {result.stdout.strip()}\nstderr: {result.stderr.strip()}", flush=True)
    return result


def failed_in_one_line(result, *needles):
    """A refusal is exactly one error line, naming each needle, and exit 1."""
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("rhips: error: "), lines
    for needle in needles:
        assert str(needle) in lines[0]
    return lines[0]


def files_under(folder):
    return sorted(path for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


def kit_environment(root):
    return {**os.environ, "PDK_ROOT": str(root)}


# Partial output

def test_cells_with_a_missing_kit_write_nothing(tmp_path):
    kit, build = tmp_path / "nokit", tmp_path / "build"
    result = rhips(["cells", "--build", build], kit_environment(kit))
    failed_in_one_line(result, kit)
    assert result.stdout == ""
    assert files_under(build) == []


def test_netlist_only_with_a_missing_kit_writes_nothing(tmp_path):
    kit, build = tmp_path / "nokit", tmp_path / "build"
    result = rhips(["cells", "--netlist-only", "--build", build], kit_environment(kit))
    failed_in_one_line(result, kit)
    assert result.stdout == ""
    assert files_under(build) == []


def test_array_into_an_empty_build_writes_nothing(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    result = rhips(["array", "--rows", 4, "--cols", 4, "--build", build])
    failed_in_one_line(result, build / "mag" / "pwm_pixel.mag", "draw the cells before the array")
    assert result.stdout == ""
    assert files_under(build) == []


def test_models_with_a_cut_table_print_nothing(tmp_path):
    # Link every committed table, and cut one of the second point's in half
    folder = tmp_path / "tables"
    folder.mkdir()
    for table in sorted((REPO / "tables").glob("*.csv")):
        (folder / table.name).symlink_to(table)
    cut = folder / "dc_tt_27.csv"
    text = cut.read_text()
    cut.unlink()
    cut.write_text(text[:len(text) // 2])
    print(f"\ncut {cut} to {cut.stat().st_size} of {len(text)} characters", flush=True)

    result = rhips(["models", "--tables", folder])
    failed_in_one_line(result, cut)
    assert result.stdout == ""


# Job counts

@pytest.mark.parametrize("arguments, jobs", [
    (["tables", "--out", "{tmp}/tables", "--build", "{tmp}/build"], -1),
    (["tables", "--out", "{tmp}/tables", "--build", "{tmp}/build"], 0),
    (["models", "--check", "--build", "{tmp}/build"], 0),
    (["size", "--verify", "--build", "{tmp}/build"], 0),
    (["bench", "delay", "--build", "{tmp}/build"], 0),
])
def test_job_count_below_one_is_refused(tmp_path, arguments, jobs):
    # A missing kit ends any run that gets past the count at once
    arguments = [argument.format(tmp=tmp_path) for argument in arguments] + ["--jobs", jobs]
    result = rhips(arguments, kit_environment(tmp_path / "nokit"))
    assert failed_in_one_line(result) == f"rhips: error: --jobs takes 1 or more, not {jobs}"
    assert result.stdout == ""
    assert files_under(tmp_path) == []


def test_job_count():
    assert tables.job_count(1) == 1
    assert tables.job_count(3) == 3
    assert tables.job_count(None) == len(os.sched_getaffinity(0))
    for jobs in (0, -1):
        with pytest.raises(RhipsError, match=f"--jobs takes 1 or more, not {jobs}"):
            tables.job_count(jobs)


# Output paths

@pytest.mark.parametrize("arguments, option, name", [
    (["stimulus", "--out"], "--out", "frame.spice"),
    (["size", "--out"], "--out", "pwm_pixel.toml"),
    (["size", "--report"], "--report", "derivation.md"),
    (["size", "--verify", "--build"], "--build", "build"),
    (["models", "--check", "--build"], "--build", "build"),
    (["models", "--check", "--report"], "--report", "check.md"),
    (["cells", "--build"], "--build", "build"),
    (["cells", "--netlist-only", "--build"], "--build", "build"),
    (["array", "--rows", "4", "--cols", "4", "--build"], "--build", "build"),
    (["tables", "--out"], "--out", "tables"),
    (["tables", "--build"], "--build", "build"),
    (["bench", "delay", "--build"], "--build", "build"),
])
def test_output_under_a_file_is_refused(tmp_path, arguments, option, name):
    blocker = tmp_path / "plain"
    blocker.write_text("a file, not a folder\n")
    target = blocker / name
    result = rhips([*arguments, target])
    assert failed_in_one_line(result, option, target) == \
        f"rhips: error: {option} {target} lies under {blocker}, which is a file, not a folder"
    assert result.stdout == ""
    assert files_under(tmp_path) == [blocker]


def test_output_folder_that_is_a_file_is_refused(tmp_path):
    blocker = tmp_path / "plain"
    blocker.write_text("a file, not a folder\n")
    result = rhips(["cells", "--netlist-only", "--build", blocker])
    failed_in_one_line(result, f"--build {blocker} is a file, not a folder")


def test_output_file_that_is_a_folder_is_refused(tmp_path):
    result = rhips(["stimulus", "--rows", 2, "--steps", 16, "--out", tmp_path])
    failed_in_one_line(result, f"--out {tmp_path} is a folder, not a file")
    assert files_under(tmp_path) == []


def test_output_paths(tmp_path):
    # Accept paths that can still be made, and make nothing while checking
    assert files.output_folder(tmp_path / "new" / "build", "--build") == tmp_path / "new" / "build"
    assert files.output_file(tmp_path / "new" / "frame.spice", "--out") == tmp_path / "new" / "frame.spice"
    assert files.output_folder(tmp_path, "--build") == tmp_path
    assert list(tmp_path.iterdir()) == []


def test_write_atomic(tmp_path):
    path = files.write_atomic(tmp_path / "a" / "b.txt", "text\n")
    assert path.read_text() == "text\n"
    assert sorted(item.name for item in path.parent.iterdir()) == ["b.txt"]

    # Refuse a folder in the way with the path, never an OSError
    blocker = tmp_path / "plain"
    blocker.write_text("")
    with pytest.raises(RhipsError, match=f"cannot write {blocker / 'c.txt'}"):
        files.write_atomic(blocker / "c.txt", "text\n")

    # Leave no partial file when the rename fails
    folder = tmp_path / "d"
    folder.mkdir()
    with pytest.raises(RhipsError, match=f"cannot write {folder}"):
        files.write_atomic(folder, "text\n")
    assert sorted(item.name for item in tmp_path.iterdir()) == ["a", "d", "plain"]


# Import layers

@pytest.mark.parametrize("code", [
    "import rhips.bench",
    "import rhips.stimulus",
    "from rhips import stimulus; stimulus.write_frame(sys.argv[1], 2, 16)",
    "from rhips import bench; bench.write_netlist(pathlib.Path(sys.argv[1]).parent, 'sizing/pwm_pixel.toml')",
])
def test_library_never_imports_the_command_line(tmp_path, code):
    script = f"import pathlib, sys\n{code}\nprint('rhips.cli' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", script, str(tmp_path / "out" / "frame.spice")], cwd=REPO,
                            capture_output=True, text=True, timeout=120)
    print(f"\n{code}: exit {result.returncode}, rhips.cli imported: {result.stdout.strip()} "
          f"{result.stderr.strip()}", flush=True)
    assert result.returncode == 0
    assert result.stdout.strip() == "False"
