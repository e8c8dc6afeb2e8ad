"""Code-error model beside the code bench: reading the bench's logs."""

import pytest

from rhips.errors import RhipsError
from rhips.measure import code_report


def test_log_gives_every_target(repo_root):
    runs, kick = code_report.read_runs(repo_root / "tests" / "cases" / "code_tt_command.txt")
    assert runs == {2: (2, 0), 3999: (3989, -10)}
    assert kick == pytest.approx(-5.847e-3)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RhipsError, match="missing"):
        code_report.read_runs(tmp_path / "command.log")


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("decoded 3989, error -10", "decoded 3989 error -10"), "garbled target line"),
    (lambda text: text.replace("kick_mv = -5.8470\n", ""), "did not finish"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("step ")), "did not finish"),
])
def test_garbled_or_cut_log_fails(repo_root, tmp_path, edit, says):
    log = tmp_path / "command.log"
    log.write_text(edit((repo_root / "tests" / "cases" / "code_tt_command.txt").read_text()))
    with pytest.raises(RhipsError, match=says):
        code_report.read_runs(log)


def test_report_names_targets_beyond_the_bar():
    rows = [("tt", 2, 2, 0, 0, -5.8e-3), ("tt", 3999, 3989, -10, 1, -5.8e-3), ("ss", 52, 53, 1, 2, -5e-3)]
    text = code_report.report(rows, "runs")
    assert "| tt 27 C | 3999 | 3989 | -10 | +1 | +11 | -5.800 |" in text
    assert "1 of 3 targets differ by more than 1 LSB:" in text
    assert "- tt step 3999: model +1 against bench -10 LSB" in text
    assert "ss step 52" not in text.split("targets differ")[1]


def test_log_with_the_lag_of_each_target(repo_root):
    # A log of the code command at tt from the CI run of commit b6fa577, which prints each target's lag
    runs, kick = code_report.read_runs(repo_root / "tests" / "cases" / "code_tt_command_lag.txt")
    assert runs[1350] == (1351, 1) and runs[3999] == (3999, 0) and len(runs) == 9
    assert kick == pytest.approx(-0.399e-3)
