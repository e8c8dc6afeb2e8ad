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


def with_cards(tmp_path, *cards):
    """The 2 x 2 case with more capacitor cards."""
    text = (CASES / "lines_2x2.spice").read_text().replace(".ends", "\n".join(cards) + "\n.ends")
    path = tmp_path / "lines_2x2_coupled.spice"
    path.write_text(text)
    return path


def rbl3(path):
    return {entry.name: entry for entry in lines.loads(path)[3]}["RBL3_1"]


@pytest.mark.parametrize("card", ["C20 RBL3_1 RBL0_0 0.25f", "C20 RBL0_0 RBL3_1 0.25f"])
def test_coupling_to_the_next_column(tmp_path, card):
    load = rbl3(with_cards(tmp_path, card))
    print(f"\n{card}: {load.largest_couplings()}", flush=True)

    # RBL3_1: 3 fF to VSS, 1 fF to PRDY_1 and 0.25 fF to RBL0_0 of the other column
    assert load.coupled == pytest.approx({"PRDY_1": 1e-15, "RBL0_0": 0.25e-15})
    assert load.neighbours_f == pytest.approx(1e-15)
    assert load.coupled_share == pytest.approx(1.25 / 4.25)
    assert [name for _, name in load.largest_couplings()] == ["PRDY_1", "RBL0_0"]


@pytest.mark.parametrize("farads, order", [("2f", ["RBL0_0", "PRDY_1"]), ("0.5f", ["PRDY_1", "RBL0_0"])])
def test_couplings_listed_largest_first(tmp_path, farads, order):
    assert [name for _, name in rbl3(with_cards(tmp_path, f"C20 RBL3_1 RBL0_0 {farads}")).largest_couplings()] == order


@pytest.mark.parametrize("farads, listed", [("0.0099f", False), ("0.0101f", True)])
def test_smallest_listed_coupling(tmp_path, farads, listed):
    path = with_cards(tmp_path, f"C20 RBL3_1 RBL0_0 {farads}")
    load = rbl3(path)
    assert ("RBL0_0" in [name for _, name in load.largest_couplings()]) == listed
    assert "RBL0_0" in load.coupled
    assert ("RBL0_0" in lines.report(path)) == listed


def test_line_without_coupling_reports_none():
    report = lines.report(CASES / "lines_2x2.spice")
    row = next(line for line in report.splitlines() if line.startswith("| RBL2_1 "))
    print(f"\n{row}", flush=True)
    assert row.endswith("| 0.0 | none |")


def test_garbled_coupling_to_another_column(tmp_path):
    with pytest.raises(RhipsError, match="garbled"):
        lines.loads(with_cards(tmp_path, "C20 RBL3_1 RBL0_0 quarter"))


# Column load of a tile bench

def test_column_load_of_a_hand_written_column():
    load = lines.column_load(CASES / "column_3x2.spice", tile_rows=1, column=0)
    print(f"\nscale {load.scale}, supplies {load.supplies}, pairs {load.pairs}", flush=True)

    # A one-row tile lacks two of the five cell heights, so every value is taken 2 / 5
    assert load.scale == pytest.approx(0.4)
    assert load.supplies[("RBL0", "VSS")] == pytest.approx(4e-15)
    assert load.supplies[("RBL0", "VDD")] == pytest.approx(2e-15)
    assert load.pairs == pytest.approx({("RBL0", "RBL1"): 0.8e-15, ("RBL1", "RBL2"): 0.4e-15,
                                        ("RBL2", "RBL3"): 0.6e-15, ("PRDY", "D3"): 2.4e-15})
    assert load.boundary == pytest.approx({("RBL3", "RBL0"): 0.1e-15})
    assert load.other == pytest.approx({"RBL0": 0.2e-15, "PRDY": 0.4e-15})
    assert {line: len(found) for line, found in load.devices.items()} == {line: 2 for line in lines.READ_LINES}


def test_column_load_include_matches_the_hand_sum(tmp_path):
    out = tmp_path / "column_load.spice"
    lines.write_column_load(out, CASES / "column_3x2.spice", tile_rows=1, tile_columns=2, column=0)
    _, capacitors = lines.read(out)
    text = out.read_text()
    print("\n" + text, flush=True)

    # RBL0_0: (10 + 5 + 2 + 0.5) fF times 2 / 5, and 0.25 fF times 2 / 5 to the VDD beyond the edge
    on_line = sum(farads for a, b, farads in capacitors if "RBL0_0" in (a, b))
    assert on_line == pytest.approx((17.5 * 0.4 + 0.1) * 1e-15)
    assert "c_RBL3_0_RBL0_1 RBL3_0 RBL0_1 0.1000f" in text
    assert text.count("x_RBL1_1_") == 2
    assert ".subckt column_load_1x2 VDD VSS D0_0" in text and ".ends column_load_1x2" in text


# Wiring of RBL2 of column 8 of pwm_array16 as make lines printed it for the committed layout
ARRAY16_RBL2_F = 121.15e-15


def test_committed_tile_include_holds_the_rest_of_the_column():
    path = REPO / "benches" / "tile4_column_load.spice"
    _, capacitors = lines.read(path)
    on_line = sum(farads for a, b, farads in capacitors if "RBL2_1" in (a, b))
    print(f"\nRBL2_1 in {path.name}: {on_line * 1e15:.2f} fF", flush=True)
    assert on_line == pytest.approx(ARRAY16_RBL2_F * 12 / 18, abs=0.05e-15)


@pytest.mark.parametrize("tile_rows", [0, 3])
def test_tile_as_tall_as_the_array(tile_rows):
    with pytest.raises(RhipsError, match="not part of"):
        lines.column_load(CASES / "column_3x2.spice", tile_rows=tile_rows, column=0)


def test_last_column_has_no_next_column():
    with pytest.raises(RhipsError, match="no next column"):
        lines.column_load(CASES / "column_3x2.spice", tile_rows=1, column=1)


def test_column_load_without_a_row_of_select_devices(tmp_path):
    text = (CASES / "column_3x2.spice").read_text()
    path = tmp_path / "column_3x2_short.spice"
    path.write_text("\n".join(line for line in text.splitlines() if "xpixel_2_0_xmem1_mid" not in line))
    with pytest.raises(RhipsError, match="RBL1_0 holds 1 devices"):
        lines.column_load(path, tile_rows=1, column=0)


def test_column_load_line_without_supply(tmp_path):
    text = (CASES / "column_3x2.spice").read_text()
    path = tmp_path / "column_3x2_bare.spice"
    path.write_text(text.replace("C6 RBL2_0 VSS 20f\n", ""))
    with pytest.raises(RhipsError, match="RBL2_0 has no capacitance to the supplies"):
        lines.column_load(path, tile_rows=1, column=0)


def test_column_load_command(tmp_path):
    out = tmp_path / "load.spice"
    assert lines.main([str(CASES / "column_3x2.spice"), "--column-load", str(out), "--rows", "1",
                       "--columns", "2", "--column", "0"]) == 0
    assert "written by python3 -m rhips.measure.lines" in out.read_text()
    assert lines.main([str(CASES / "lines_garbled.spice"), "--column-load", str(tmp_path / "bad.spice")]) == 1
