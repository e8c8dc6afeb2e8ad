"""Device tables."""

import math
import re
import shutil
from pathlib import Path

import pytest

from rhips import cli, spice, tables
from rhips.devices import junctions
from rhips.errors import RhipsError
from rhips.tables import DeviceTables


REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def committed():
    return DeviceTables(REPO / "tables")


def copy_of(repo_root, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(repo_root / "tables", folder)
    return folder


def rejects(action, pattern):
    with pytest.raises(RhipsError) as caught:
        action()
    print(f"\nrejected: {caught.value}", flush=True)
    assert re.search(pattern, str(caught.value)), str(caught.value)


def test_every_committed_table_loads(committed):
    for corner in tables.CORNERS:
        for temperature in tables.TEMPERATURES:
            for device in tables.DEVICES:
                committed.dc(device, corner, temperature)
            committed.off("nfet", "drain", corner, temperature)
            committed.off("nfet", "source", corner, temperature)
            committed.off("pfet", "drain", corner, temperature)
            committed.follower(corner, temperature)
            committed.photodiode(corner, temperature)
            print(f"loaded {corner} {temperature} C", flush=True)
    for device in tables.DEVICES:
        print(f"{device}: A_VT {committed.mismatch(device) * 1e3:.2f} mV um", flush=True)


def test_grid_points_are_exact_and_between_is_between(committed):
    nfet = committed.dc("nfet", "tt", 27)
    low = nfet.current(0.42, 2.0, 1.65, 0.8)
    high = nfet.current(0.42, 2.0, 1.65, 0.9)
    middle = nfet.current(0.42, 2.0, 1.65, 0.85)
    print(f"\nID at 0.8, 0.85, 0.9 V: {low:.4g}, {middle:.4g}, {high:.4g} A", flush=True)
    assert low < middle < high
    assert middle == pytest.approx(math.sqrt(low * high), rel=1e-9)

    # Lengths and widths interpolate in 1/L and 1/W, capacitances in L
    short, long = (nfet.current(4.2, l, 1.65, 1.5) for l in (2.0, 3.0))
    l = 1 / (0.5 / 2.0 + 0.5 / 3.0)
    assert nfet.current(4.2, l, 1.65, 1.5) == pytest.approx(math.sqrt(short * long), rel=1e-9)
    short, long = (nfet.figure("cgg_w", 4.2, l, 1.65, 1.5) for l in (2.0, 3.0))
    assert nfet.figure("cgg_w", 4.2, 2.5, 1.65, 1.5) == pytest.approx((short + long) / 2, rel=1e-9)
    narrow, wide = (nfet.figure("id_w", w, 2.0, 1.65, 1.5) for w in (1.0, 3.0))
    w = 1 / (0.5 / 1.0 + 0.5 / 3.0)
    assert nfet.figure("id_w", w, 2.0, 1.65, 1.5) == pytest.approx((narrow + wide) / 2, rel=1e-9)


@pytest.mark.parametrize("point, pattern", [
    (dict(w=0.42, l=2.0, vds=1.65, vgs=3.31), "vgs = 3.31 is outside"),
    (dict(w=0.42, l=2.0, vds=3.4, vgs=1.0), "vds = 3.4 is outside"),
    (dict(w=0.42, l=0.49, vds=1.65, vgs=1.0), "l = 0.49 um is below"),
])
def test_point_just_past_the_table_fails(committed, point, pattern):
    nfet = committed.dc("nfet", "tt", 27)
    rejects(lambda: nfet.current(**point), pattern)


def test_gate_voltage_inverts_the_current(committed):
    pfet = committed.dc("pfet", "ss", 85)
    current = pfet.current(2.0, 4.0, 1.0, 0.9)
    assert pfet.gate_voltage(2.0, 4.0, 1.0, current) == pytest.approx(0.9, abs=1e-6)
    rejects(lambda: pfet.gate_voltage(2.0, 4.0, 1.0, 1.0), "outside the table")


def test_missing_table_fails(tmp_path):
    rejects(lambda: DeviceTables(tmp_path).dc("nfet", "tt", 27), r"dc_tt_27\.csv is missing")


def test_garbled_table_fails(repo_root, tmp_path):
    folder = copy_of(repo_root, tmp_path)
    path = folder / "off_ff_85.csv"
    lines = path.read_text().split("\n")
    lines[7] = lines[7].rsplit(",", 1)[0] + ",1.2.3e-15"
    path.write_text("\n".join(lines))
    rejects(lambda: DeviceTables(folder).off("nfet", "drain", "ff", 85),
            r"off_ff_85\.csv:8: '1\.2\.3e-15' in column i_w is not a number")


def test_short_row_fails(repo_root, tmp_path):
    folder = copy_of(repo_root, tmp_path)
    path = folder / "follower_tt_27.csv"
    lines = path.read_text().split("\n")
    lines[4] = lines[4].rsplit(",", 1)[0]
    path.write_text("\n".join(lines))
    rejects(lambda: DeviceTables(folder).follower("tt", 27), r"follower_tt_27\.csv:5: 4 fields")


def without_row(path, index):
    """Delete one row and correct the end line, as a generator that lost a point would write it."""
    lines = path.read_text().split("\n")
    del lines[index]
    lines[-2] = tables.FOOTER.format(rows=len(lines) - 4)
    path.write_text("\n".join(lines))


def test_missing_row_fails(repo_root, tmp_path):
    folder = copy_of(repo_root, tmp_path)
    without_row(folder / "photodiode_ss_-40.csv", 10)
    table = DeviceTables(folder)
    rejects(lambda: table.photodiode("ss", -40), r"axis v has 21 points, expected 22, missing \[0\.8\]")

    # A hole that leaves every axis whole
    without_row(folder / "dc_ff_27.csv", 40)
    rejects(lambda: table.dc("nfet", "ff", 27), "column id_w does not fill the grid")


def test_cut_last_value_fails(repo_root, tmp_path):
    # The seen case: dc_tt_27.csv cut inside its last value, 0.99917 left as 0.99
    folder = copy_of(repo_root, tmp_path)
    path = folder / "dc_tt_27.csv"
    text = path.read_text()
    end = text.rindex(",0.99917\n") + len(",0.99")
    path.write_text(text[:end])
    rejects(lambda: DeviceTables(folder).dc("pfet", "tt", 27),
            r"dc_tt_27\.csv:\d+: the file ends inside a line, so it was cut short")


@pytest.mark.parametrize("cut, pattern", [
    ("after the last row", r"no end line '# end of table, N rows'"),
    ("inside the end line", r"the file ends inside a line"),
    ("before the end line's newline", r"the file ends inside a line"),
])
def test_cut_end_line_fails(repo_root, tmp_path, cut, pattern):
    folder = copy_of(repo_root, tmp_path)
    path = folder / "photodiode_ss_85.csv"
    text = path.read_text()
    start = text.rindex("# end of table")
    ends = {"after the last row": start, "inside the end line": start + 9,
            "before the end line's newline": len(text) - 1}
    path.write_text(text[:ends[cut]])
    rejects(lambda: DeviceTables(folder).photodiode("ss", 85), pattern)


@pytest.mark.parametrize("count, good", [(22, True), (21, False), (23, False)])
def test_row_count_of_the_end_line(repo_root, tmp_path, count, good):
    folder = copy_of(repo_root, tmp_path)
    path = folder / "photodiode_ss_85.csv"
    text = path.read_text()
    assert text.endswith("\n# end of table, 22 rows\n")
    path.write_text(text.replace("# end of table, 22 rows", f"# end of table, {count} rows"))
    if good:
        assert DeviceTables(folder).photodiode("ss", 85)
    else:
        rejects(lambda: DeviceTables(folder).photodiode("ss", 85), rf"22 rows, but the end line gives {count}")


def test_garbled_end_line_fails(repo_root, tmp_path):
    folder = copy_of(repo_root, tmp_path)
    path = folder / "mismatch.csv"
    path.write_text(path.read_text().replace("# end of table, 2 rows", "# end of table, two rows"))
    rejects(lambda: DeviceTables(folder).mismatch("nfet"), r"mismatch\.csv:5: no end line")


def test_written_table_ends_with_its_row_count(tmp_path):
    rows = [["nfet", "tt", 27, 4.0, 2.0, 30, 1, 0.0048805, 0.013804, 0.0097611],
            ["pfet", "tt", 27, 4.0, 2.0, 30, 1, 0.0067056, 0.018966, 0.013411]]
    text = tables.csv_text("mismatch", rows)
    print(f"\nlast line: {text.splitlines()[-1]}", flush=True)
    assert text.endswith("\n# end of table, 2 rows\n")
    path = tmp_path / "mismatch.csv"
    path.write_text(text)
    assert [row["device"] for row in tables.read_table(path, "mismatch")] == ["nfet", "pfet"]


def test_missing_column_fails(repo_root, tmp_path):
    folder = copy_of(repo_root, tmp_path)
    path = folder / "dc_tt_27.csv"
    lines = path.read_text().split("\n")
    drop = tables.COLUMNS["dc"].index("gm_id")
    lines[1:] = [",".join(field for index, field in enumerate(line.split(",")) if index != drop)
                 for line in lines[1:] if line]
    path.write_text("\n".join(lines) + "\n")
    rejects(lambda: DeviceTables(folder).dc("nfet", "tt", 27), r"dc_tt_27\.csv:2: .*missing \['gm_id'\]")


def test_table_of_another_kit_fails(repo_root, tmp_path):
    folder = copy_of(repo_root, tmp_path)
    path = folder / "dc_tt_27.csv"
    path.write_text(path.read_text().replace("sky130A models", "nokit models", 1))
    rejects(lambda: DeviceTables(folder).dc("nfet", "tt", 27), r"dc_tt_27\.csv:1: not a dc table of the sky130A")


@pytest.mark.parametrize("corner, temperature, pattern", [
    ("xx", 27, "unknown corner 'xx'"),
    ("nokit", 27, "unknown corner 'nokit'"),
    ("tt", 50, "no tables at 50 C"),
])
def test_unknown_corner_or_temperature_fails(committed, corner, temperature, pattern):
    rejects(lambda: committed.dc("nfet", corner, temperature), pattern)


def test_unknown_kit_fails(repo_root, capsys):
    rejects(lambda: DeviceTables(repo_root / "tables", kit="nokit"), "unknown kit 'nokit'")
    rejects(lambda: spice.lib_line("tt", kit="nokit"), "unknown kit 'nokit'")
    assert cli.main(["tables", "--kit", "nokit", "--out", "unused"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_failed_build_writes_no_table(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    out = tmp_path / "tables"
    rejects(lambda: tables.build(out, tmp_path / "runs", jobs=2), "model library .* is missing")
    assert not out.exists() or not any(out.iterdir())


def test_off_current_matches_a_fresh_operating_point(committed, tmp_path):
    # A write device of 0.42/1.5 holding a node at 2.0 V with its gate, source and bulk at 0
    deck = "\n".join([
        "* off current of one write device",
        spice.lib_line("tt"), ".temp 27", ".option gmin=1e-18 abstol=1e-18",
        "vnode node 0 2.0",
        f"xwrite node 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 {junctions(0.42)}",
        ".control", "op", "let leak = -i(vnode)", "print leak", ".endc", ".end"]) + "\n"
    simulated = spice.run(deck, "off_point", tmp_path, expect=["leak"])["leak"]
    table = committed.off("nfet", "drain", "tt", 27).current(0.42, 1.5, 2.0)
    print(f"\noff current at 2.0 V: table {table * 1e15:.2f} fA, operating point {simulated * 1e15:.2f} fA",
          flush=True)
    assert table == pytest.approx(simulated, rel=0.02)


def test_photodiode_capacitance_matches_the_junction_formula(committed):
    # The kit's ndiode: CJ 1.35 fF/um2 at tt, MJ 0.44, PB 0.729 V, CJSW 36 aF/um nearly flat
    diode = committed.photodiode("tt", 27)
    for v in (0.5, 1.3, 2.3, 3.3):
        hand = 1.35e-15 / (1 + v / 0.729) ** 0.44
        table = diode.value("c_area", v=v)
        print(f"c_area at {v} V: table {table * 1e15:.4f}, formula {hand * 1e15:.4f} fF/um2", flush=True)
        assert table == pytest.approx(hand, rel=0.02)
    assert diode.value("c_perim", v=2.0) == pytest.approx(36e-18, rel=0.02)


def test_mismatch_coefficient_is_near_the_kits(committed):
    # The kit sets 8.2 mV um for the nfet and 12 mV um for the pfet; thirty pairs give about 13 %
    for device, kit in (("nfet", 8.2e-3), ("pfet", 12e-3)):
        measured = committed.mismatch(device)
        print(f"\n{device}: {measured * 1e3:.2f} mV um measured, {kit * 1e3:.1f} mV um in the kit", flush=True)
        assert measured == pytest.approx(kit, rel=0.35)
