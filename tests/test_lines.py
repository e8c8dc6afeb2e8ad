"""Read-line capacitance of an extracted array."""

import pytest

from conftest import REPO
from rhips.errors import RhipsError
from rhips.measure import lines

CASES = REPO / "tests" / "cases"


def test_hand_written_extraction():
    rows, cols, column, found = lines.loads(CASES / "lines_2x2.spice")
    print("\n" + lines.report(CASES / "lines_2x2.spice"), flush=True)
    assert (rows, cols, column) == (2, 2, 1)
    load = {entry.name: entry for entry in found}

    # RBL0_1: 4 + 1.5 fF to the supplies, 2 fF to RBL1_1 and 0.5 fF to RMRE_0
    assert load["RBL0_1"].total_f == pytest.approx(8e-15)
    assert load["RBL0_1"].supplies_f == pytest.approx(5.5e-15)
    assert load["RBL0_1"].neighbours_f == pytest.approx(2e-15)
    assert load["RBL0_1"].per_row_f == pytest.approx(4e-15)
    assert load["RBL1_1"].total_f == pytest.approx(5e-15)
    assert load["PRDY_1"].total_f == pytest.approx(3e-15)


def test_other_column():
    _, _, column, found = lines.loads(CASES / "lines_2x2.spice", column=0)
    assert column == 0 and found[0].total_f == pytest.approx(9e-15)


def test_column_outside_the_array():
    with pytest.raises(RhipsError, match="outside"):
        lines.loads(CASES / "lines_2x2.spice", column=2)


def test_missing_netlist(tmp_path):
    with pytest.raises(RhipsError, match="missing"):
        lines.loads(tmp_path / "pwm_tile4.spice")
    assert lines.main([str(tmp_path / "pwm_tile4.spice")]) == 1


def test_garbled_netlist():
    with pytest.raises(RhipsError, match="garbled"):
        lines.loads(CASES / "lines_garbled.spice")
    assert lines.main([str(CASES / "lines_garbled.spice")]) == 1


def test_netlist_without_capacitors(tmp_path):
    text = (CASES / "lines_2x2.spice").read_text()
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in text.splitlines() if not line.startswith(("C", "+"))))
    with pytest.raises(RhipsError, match="no capacitor"):
        lines.loads(bare)
