"""Model check: wiring taken from the extraction."""

import pytest

from rhips.errors import RhipsError
from rhips.models import check


def test_wiring_sums_every_capacitor_on_each_net(repo_root):
    stage1, output = check.extracted_wiring(repo_root / "tests" / "cases" / "wiring_comparator.spice")
    assert stage1 == pytest.approx(2.14e-15, rel=1e-12)
    assert output == pytest.approx(7.02e-15, rel=1e-12)


def test_wiring_of_the_extracted_pixel(extracted_netlist):
    stage1, output = check.extracted_wiring(extracted_netlist)
    print(f"\nstage 1 {stage1 * 1e15:.2f} fF, COMP {output * 1e15:.2f} fF", flush=True)
    assert 0.5e-15 < stage1 < 20e-15 and 0.5e-15 < output < 20e-15


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RhipsError, match="missing"):
        check.extracted_wiring(tmp_path / "absent.spice")


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("5e-15", "5x"), "can't read capacitance"),
    (lambda text: text.replace("Cw3 comp", "Cw3 comp2").replace("Cw4 COMP", "Cw4 COMP2"), "no extracted capacitance on comp"),
])
def test_garbled_netlist_fails(repo_root, tmp_path, edit, says):
    path = tmp_path / "wiring.spice"
    path.write_text(edit((repo_root / "tests" / "cases" / "wiring_comparator.spice").read_text()))
    with pytest.raises(RhipsError, match=says):
        check.extracted_wiring(path)
