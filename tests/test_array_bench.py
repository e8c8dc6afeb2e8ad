"""Array bench checks that run no ngspice."""

import numpy as np
import pytest

from rhips import frame
from rhips.bench import BENCHES
from rhips.errors import RhipsError
from rhips.gray import DARK_CODE, cycle, decode, nibble
from rhips.measure import array
from rhips.stimulus import frame_schedule, sim_time

SCHEDULE = frame_schedule(array.ROWS, array.STEPS)
NODES = frame.line_nodes(array.COLUMNS)


def write_table(path, rows):
    header = "time " + " ".join(f"v({node})" for node in NODES)
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def quiet_rows(stop=None):
    """Rows of a table whose lines all sit at VDD from the start to past the last readout."""
    stop = sim_time(SCHEDULE.end) + 0.5e-6 if stop is None else stop
    times = np.arange(0.0, stop, 0.1e-6)
    return [" ".join([f"{moment:.9e}", *(["3.3"] * len(NODES))]) for moment in times]


def test_quiet_table_decodes_dark(tmp_path):
    print("decoding a table whose lines never fall", flush=True)
    reads = array.decode(write_table(tmp_path / "lines.txt", quiet_rows()), SCHEDULE)
    assert len(reads) == 64
    assert all(read.dark and read.step == DARK_CODE for read in reads)
    assert not array.false_fires(reads)


def test_missing_row_fails(tmp_path):
    print("decoding a table that stops before the readout of row 7", flush=True)
    stop = sim_time(SCHEDULE.readouts[-1])
    table = write_table(tmp_path / "lines.txt", quiet_rows(stop))
    with pytest.raises(RhipsError, match="covers"):
        array.decode(table, SCHEDULE)


def test_truncated_column_fails(tmp_path):
    print("decoding a table whose last line is cut short", flush=True)
    rows = quiet_rows()
    rows[-1] = " ".join(rows[-1].split()[:-3])
    table = write_table(tmp_path / "lines.txt", rows)
    with pytest.raises(RhipsError, match="values, expected 41"):
        array.decode(table, SCHEDULE)


def test_missing_column_fails(tmp_path):
    print("decoding a table without RBL2 of column 5", flush=True)
    index = 1 + NODES.index("RBL2_5")
    rows = [" ".join(word for place, word in enumerate(row.split()) if place != index) for row in quiet_rows()]
    header = "time " + " ".join(f"v({node})" for node in NODES if node != "RBL2_5")
    table = tmp_path / "lines.txt"
    table.write_text("\n".join([header, *rows]) + "\n")
    with pytest.raises(RhipsError, match="no column v\\(RBL2_5\\)"):
        array.decode(table, SCHEDULE)


def test_garbled_value_fails(tmp_path):
    print("decoding a table with a garbled voltage", flush=True)
    rows = quiet_rows()
    words = rows[len(rows) // 2].split()
    words[7] = "3.3e+0q"
    rows[len(rows) // 2] = " ".join(words)
    table = write_table(tmp_path / "lines.txt", rows)
    with pytest.raises(RhipsError, match="not a number"):
        array.decode(table, SCHEDULE)


def result(row, column, decoded):
    code = decode(nibble(decoded), cycle(decoded))
    assert code.step == decoded
    read = frame.Pixel(row, column, cycle(decoded), nibble(decoded), code.step, code.dark)
    return array.Result(row, column, array.CORNERS[(row, column)], None, None, read)


@pytest.mark.parametrize("errors, worst", [((1, -2), -2), ((-2, 1), -2), ((2, -1), 2), ((-1, 2), 2)])
def test_worst_corner_either_order_and_sign(errors, worst):
    print(f"worst of corner errors {errors}", flush=True)
    results = [result(0, 0, 15 + errors[0]), result(0, 7, 31 + errors[1]), result(7, 7, 16), result(7, 0, 32)]
    chosen = array.worst_corner(results)
    assert chosen.error == worst
    assert abs(chosen.error) == abs(worst)


def senses_with(fired):
    """Sense voltages of a frame in which only the listed pixels' R0 reads 1 at the listed scans."""
    rows = SCHEDULE.rows
    senses = {}
    for column in range(array.COLUMNS):
        reads = [3.3] * (rows * len(SCHEDULE.scans))
        for (row, place), scan in fired.items():
            if place == column:
                reads[scan * rows + row] = 0.1
        senses[frame.prdy_node(column)] = reads
        for bit in range(frame.BITS):
            senses[frame.memory_node(bit, column)] = [0.1 if bit == 3 else 3.3] * rows
    return senses


def test_dark_pixel_reading_one_is_a_false_fire():
    print("counting a dark pixel whose R0 reads 1 in the last scan", flush=True)
    reads = frame.decode_frame(SCHEDULE, array.COLUMNS, senses_with({(3, 4): 2, (0, 0): 1}))
    fired = array.false_fires(reads)
    assert [(read.row, read.column) for read in fired] == [(3, 4)]
    assert fired[0].cycle == 2


def test_dark_pixel_reading_zero_is_not_counted():
    print("counting dark pixels whose R0 reads 0 in every scan", flush=True)
    reads = frame.decode_frame(SCHEDULE, array.COLUMNS, senses_with({(7, 7): 1}))
    quiet = next(read for read in reads if (read.row, read.column) == (3, 4))
    assert quiet.dark and quiet.nibble == 0b1000
    assert array.false_fires(reads) == []


def test_photocurrent_by_hand():
    print("setting a corner's photocurrent from two grid points", flush=True)
    grid = [(3.3, 100e-15, 300e-15), (1.3, 150e-15, 200e-15)]
    corners = array.make_corners({place: grid for place in array.CORNERS})
    corner = next(corner for corner in corners if (corner.row, corner.column) == (0, 0))
    # Q = (100 + 150) / 2 fF times 2 V, and the dark current at 2.3 V lies midway
    assert corner.charge == pytest.approx(250e-15, rel=1e-12)
    assert corner.dark_current == pytest.approx(250e-15, rel=1e-12)
    assert corner.target.step == array.CORNERS[(0, 0)] == 15
    # The crossing is placed 0.15 us into step 15
    assert corner.target.time == pytest.approx(15.15e-6, rel=1e-12)
    assert corner.target.photocurrent == pytest.approx(250e-15 / 15.15e-6 - 250e-15, rel=1e-12)


def test_breakpoints_increase_where_windows_overlap():
    print("placing breakpoints across fires and reads that overlap", flush=True)
    grid = [(3.3, 120e-15, 300e-15), (1.3, 170e-15, 290e-15)]
    corners = array.make_corners({place: grid for place in array.CORNERS})
    windows = array.grid_windows(SCHEDULE, corners, 10e-9, 40e-9)
    assert any(later[0] < earlier[1] for earlier, later in zip(windows, windows[1:]))
    times = np.array(array.grid_times(windows))
    assert np.diff(times).min() >= 5e-9 * (1 - 1e-9)
    lines = array.grid_lines(list(times))
    assert lines[1] == "vgrid GRID 0 pwl(" and lines[-1] == "rgrid GRID 0 1k"


# Neighbour dips and the decoded step against the WWL fall

def corner_result(row=0, column=0, crossing=15.2e-6, fall=15.7e-6, step=15):
    read = frame.Pixel(row, column, cycle(step), nibble(step), step, False)
    return array.Result(row, column, 15, crossing, fall, read)


def pd_table(path, dips, crossing=15.2e-6):
    """PD probes at VDD, with each named neighbour dipping by its amount 0.3 us after the crossing."""
    names = [array.pd_node(*place) for place in array.watched()]
    times = np.arange(0.0, sim_time(SCHEDULE.end) + 0.5e-6, 20e-9)
    rows = ["time " + " ".join(f"v({name})" for name in names)]
    for moment in times:
        near = abs(moment - sim_time(crossing + 0.3e-6)) < 30e-9
        rows.append(" ".join([f"{moment:.9e}", *(f"{3.3 - (dips.get(name, 0.0) if near else 0.0):.6f}"
                                                  for name in names)]))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_deck_writes_every_watched_pd():
    deck = (BENCHES / "array.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("wrdata pd.txt"))
    assert line.split()[2:] == [f"v({array.pd_node(*place)})" for place in array.watched()]


@pytest.mark.parametrize("first, second", [(0.003, 0.005), (0.005, 0.003)])
def test_largest_neighbour_dip_in_both_orders(tmp_path, first, second):
    path = pd_table(tmp_path / "pd.txt", {"PD_0_1": first, "PD_1_1": second})
    found = array.pd_dips(path, [corner_result()])
    print(f"\ndips: {found}", flush=True)
    (place, corner), dip = array.worst.greatest(found, "PD dips")
    assert dip == pytest.approx(max(first, second), abs=1e-9)
    assert place == ((0, 1) if first > second else (1, 1)) and corner == (0, 0)


def test_dip_table_without_a_neighbour_fails(tmp_path):
    path = pd_table(tmp_path / "pd.txt", {})
    text = path.read_text().splitlines()
    drop = text[0].split().index("v(PD_1_0)")
    path.write_text("\n".join(" ".join(word for index, word in enumerate(line.split()) if index != drop)
                              for line in text) + "\n")
    with pytest.raises(RhipsError, match="no column v\\(PD_1_0\\)"):
        array.pd_dips(path, [corner_result()])


def test_dip_table_cut_before_the_fire_fails(tmp_path):
    path = pd_table(tmp_path / "pd.txt", {})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(RhipsError, match="does not cover"):
        array.pd_dips(path, [corner_result()])


@pytest.mark.parametrize("decoded, off", [(15, False), (14, True), (16, True)])
def test_decoded_step_against_the_fall(decoded, off):
    # WWL fell 0.7 us into step 15, far from both of its edges
    result = corner_result(step=decoded)
    assert array.fall_steps(result) == (15,)
    assert (result in array.off_the_fall([result])) == off


def test_fall_at_the_boundary_accepts_either_step():
    result = corner_result(fall=16e-6 + 10e-9, step=16)
    assert array.fall_steps(result) == (15, 16)
    assert array.off_the_fall([result]) == []


def test_dip_shared_with_the_reference_is_no_dip(tmp_path):
    names = [array.pd_node(*place) for place in array.watched()]
    path = pd_table(tmp_path / "pd.txt", {name: 0.001 for name in names})
    found = array.pd_dips(path, [corner_result()])
    assert max(found.values()) == pytest.approx(0.0, abs=1e-9)


def test_dip_table_without_the_reference_fails(tmp_path):
    path = pd_table(tmp_path / "pd.txt", {})
    text = path.read_text().splitlines()
    drop = text[0].split().index(f"v({array.pd_node(*array.REFERENCE)})")
    path.write_text("\n".join(" ".join(word for index, word in enumerate(line.split()) if index != drop)
                              for line in text) + "\n")
    with pytest.raises(RhipsError, match="no column"):
        array.pd_dips(path, [corner_result()])


# Decks and the 16 x 16 array

@pytest.mark.parametrize("size", sorted(array.ARRAYS))
def test_committed_deck_is_the_generators(size):
    chosen = array.ARRAYS[size]
    assert (BENCHES / f"{chosen.deck}.sp").read_text() == array.deck_text(chosen)


def test_deck16_has_every_column_and_no_column_load():
    deck = array.deck_text(array.ARRAY16)
    assert deck.count("xpch_") == 16 * 5
    assert "column_load" not in deck and "xload" not in deck
    assert "+ pwm_array16" in deck
    assert ".csparam stop=81.5u" in deck


def test_array16_corners_and_reference():
    chosen = array.ARRAY16
    assert chosen.corners == {(0, 0): 15, (15, 15): 16, (0, 15): 31, (15, 0): 32}
    assert chosen.reference == (7, 7)
    assert array.neighbours(15, 0, chosen) == [(14, 0), (14, 1), (15, 1)]
    assert array.ARRAY8.reference == array.REFERENCE == (3, 3)


# The array's supply current

def current_table(path, peak_at=5e-6, start=0.0, quiet=6.4e-6, peak=30e-6):
    """A supply table with the array at a steady current and one spike, at frame times."""
    rows = [f"time v({array.CURRENT_NODE})"]
    for moment in np.arange(start, sim_time(20e-6), 50e-9):
        near = abs(moment - sim_time(peak_at)) < 30e-9
        rows.append(f"{moment:.9e} {peak if near else quiet:.6g}")
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("first, second", [(3e-6, 12e-6), (12e-6, 3e-6)])
def test_largest_current_in_both_orders(tmp_path, first, second):
    path = current_table(tmp_path / "supply.txt", peak_at=first)
    lines = path.read_text().splitlines()
    spike = min(range(1, len(lines)), key=lambda index: abs(float(lines[index].split()[0]) - sim_time(second)))
    lines[spike] = f"{lines[spike].split()[0]} 2e-05"
    path.write_text("\n".join(lines) + "\n")
    average, peak, moment = array.supply_current(path, (8e-6, 9e-6))
    assert average == pytest.approx(6.4e-6, rel=1e-9)
    assert peak == pytest.approx(30e-6, rel=1e-9)
    assert moment == pytest.approx(first, abs=30e-9)


def test_current_window_outside_the_table_fails(tmp_path):
    path = current_table(tmp_path / "supply.txt")
    with pytest.raises(RhipsError, match="does not cover the window"):
        array.supply_current(path, (19.8e-6, 21e-6))


def test_current_table_without_the_probe_fails(tmp_path):
    path = current_table(tmp_path / "supply.txt")
    path.write_text(path.read_text().replace(f"v({array.CURRENT_NODE})", "v(ISUP2)", 1))
    with pytest.raises(RhipsError, match="no column"):
        array.supply_current(path, (8e-6, 9e-6))


def test_garbled_current_table_fails(tmp_path):
    path = current_table(tmp_path / "supply.txt")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("6.4e-06", "6.4e-0x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RhipsError, match="not a number"):
        array.supply_current(path, (8e-6, 9e-6))


def test_quiet_window_ends_before_the_first_fire():
    grid = [(3.3, 120e-15, 300e-15), (1.3, 170e-15, 290e-15)]
    corners = array.make_corners({place: grid for place in array.CORNERS})
    start, stop = array.quiet_window(corners)
    first = min(corner.target.time for corner in corners)
    assert first == pytest.approx(15.15e-6, rel=1e-9)
    assert stop == pytest.approx(first - 0.3e-6, rel=1e-9)
    assert stop - start == pytest.approx(0.5e-6, rel=1e-9)


def test_deck_measures_the_array_alone():
    deck = array.deck_text(array.ARRAY8)
    assert f"{array.AMMETER} VDD {array.ARRAY_SUPPLY} 0" in deck
    assert f"xdut {array.ARRAY_SUPPLY} 0 VREF VBN" in deck
    assert "xpch_rbl0_0 RBL0_0 HOLD_B VDD VDD" in deck
