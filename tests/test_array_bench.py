"""Array bench checks that run no ngspice."""

import numpy as np
import pytest

from rhips import frame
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
