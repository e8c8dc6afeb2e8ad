"""Pattern bench measurement."""

import numpy as np
import pytest

from rhips import frame
from rhips.devices import VDD
from rhips.errors import RhipsError
from rhips.gray import CYCLE_STEPS, cycle, nibble
from rhips.measure import pattern
from rhips.stimulus import EDGE, READ_PULSE, STEP, frame_schedule, sim_time

NS = 1e-9


@pytest.fixture(scope="module")
def schedule():
    return frame_schedule(pattern.ROWS, pattern.STEPS)


def read_back(step, row=0, column=0):
    """The pixel that a faultless read of a step's word gives."""
    return frame.Pixel(row, column, cycle(step), nibble(step), step, False)


# Acceptance window

@pytest.mark.parametrize("change", [5, CYCLE_STEPS])
@pytest.mark.parametrize("offset, both", [(-31 * NS, False), (-29 * NS, True),
                                          (EDGE + 29 * NS, True), (EDGE + 31 * NS, False)])
def test_window_each_side_of_a_change(change, offset, both):
    fall = change * STEP + offset
    found = pattern.candidate_steps(fall)
    print(f"\nfall {fall * 1e6:.4f} us: {found}", flush=True)
    if both:
        assert found == (change - 1, change)
    else:
        assert found == ((change - 1,) if offset < 0 else (change,))


def test_fall_in_the_middle_of_a_step():
    assert pattern.candidate_steps(7.5 * STEP) == (7,)


@pytest.mark.parametrize("fall", [None, float("nan"), -0.5 * STEP, pattern.STEPS * STEP + 0.5 * STEP])
def test_fall_outside_the_frame_stores_no_word(fall):
    assert pattern.candidate_steps(fall) == ()


# Errors

@pytest.mark.parametrize("bit", range(frame.BITS))
def test_error_of_each_nibble_bit(bit):
    step = 13
    wrong = read_back(step)
    wrong = frame.Pixel(0, 0, wrong.cycle, wrong.nibble ^ 1 << bit, 0, False)
    assert pattern.bit_errors(wrong, step) == 1
    assert pattern.judge(wrong, 13.5 * STEP).errors == 1


def test_error_of_the_cycle():
    wrong = frame.Pixel(0, 0, 1, nibble(13), 0, False)
    assert pattern.bit_errors(wrong, 13) == 1


def test_dark_read_of_a_fired_pixel():
    dark = frame.Pixel(0, 0, None, 0, 4095, True)
    assert pattern.bit_errors(dark, 13) == bin(nibble(13)).count("1") + 1


@pytest.mark.parametrize("stored", [4, 5])
def test_either_word_in_the_window_in_both_orders(stored):
    judged = pattern.judge(read_back(stored), 5 * STEP - 10 * NS)
    assert judged.candidates == (4, 5)
    assert (judged.step, judged.errors) == (stored, 0)


@pytest.mark.parametrize("near, far", [(4, 5), (5, 4)])
def test_fewer_errors_picked_in_both_orders(near, far):
    # nibble(4) = 0110 and nibble(5) = 0111; a read of 0011 is one bit from 5 and two from 4
    pixel = frame.Pixel(0, 0, 0, 0b0011 if near == 5 else 0b1110, 0, False)
    judged = pattern.judge(pixel, 5 * STEP - 10 * NS)
    print(f"\nread {pixel.nibble:04b}: step {judged.step}, {judged.errors} errors", flush=True)
    assert (judged.step, judged.errors) == (near, 1)


def test_pixel_without_a_fall_counts_every_bit():
    judged = pattern.judge(read_back(13), None)
    assert (judged.candidates, judged.errors) == ((), frame.BITS + 1)


# Placement

def test_placement_covers_every_nibble_over_two_cycles():
    nibbles = {nibble(step) for step in pattern.PLACEMENT.values()}
    cycles = {cycle(step) for step in pattern.PLACEMENT.values()}
    assert nibbles == set(range(16)) and cycles == {0, 1}
    assert 16 not in pattern.PLACEMENT.values()


def zero_between_ones(row):
    """Lines of a row's readout that hold a 0 between two that discharge, in the drawn order.

    Each column draws RBL3 to RBL0 from its left edge, and column c + 1 lies to the right of c.
    """
    order = [(column, bit) for column in range(pattern.COLUMNS) for bit in (3, 2, 1, 0)]
    value = {(column, bit): nibble(pattern.PLACEMENT[(row, column)]) >> bit & 1 for column, bit in order}
    return [order[index] for index in range(1, len(order) - 1)
            if not value[order[index]] and value[order[index - 1]] and value[order[index + 1]]]


def test_placement_holds_the_coupling_cases():
    found = {row: zero_between_ones(row) for row in range(pattern.ROWS)}
    print(f"\n0 lines between two 1 lines: {found}", flush=True)
    inside = [(row, place) for row, places in found.items() for place in places if place[1] in (1, 2)]
    boundary = [(row, place) for row, places in found.items() for place in places if place[1] in (0, 3)]
    assert inside and boundary
    steps = set(pattern.PLACEMENT.values())
    assert {nibble(step) for step in steps} >= {0b0101, 0b1010}


# Tables

def falls_ideal():
    """A fall 0.4 us into each placed step."""
    return {place: (step + 0.4) * STEP for place, step in pattern.PLACEMENT.items()}


def wwl_table(path, schedule, falls, end=None):
    end = sim_time(schedule.end) + 0.5e-6 if end is None else end
    times = sorted({0.0, end, *(sim_time(fall) + delta for fall in falls.values() for delta in (-1 * NS, 1 * NS)
                                if sim_time(fall) + delta < end)})
    names = [pattern.wwl_node(row, column) for row, column in falls]
    rows = []
    for time in times:
        rows.append([time] + [VDD if time < sim_time(falls[place]) else 0.0 for place in falls])
    write(path, names, rows)


def write(path, names, rows):
    lines = ["time " + " ".join(f"v({name.lower()})" for name in names)]
    lines += [" ".join(f"{value:.12g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def line_table(path, schedule, words, dips=None):
    """Column lines of an ideal readout of the given steps, with a 0 line dipping where dips says.

    dips maps (node, read start) to the lowest voltage that the line reaches in that read.
    """
    dips = dips or {}
    nodes = frame.line_nodes(pattern.COLUMNS)
    windows = [*schedule.readouts, *schedule.prdy_reads()]
    times = sorted({0.0, sim_time(schedule.end) + 0.5e-6,
                    *(sim_time(read) + delta for read in windows
                      for delta in (-5 * NS, EDGE, READ_PULSE / 2, READ_PULSE + EDGE, READ_PULSE + EDGE + 5 * NS))})

    def level(node, time):
        column = int(node.rsplit("_", 1)[1])
        if node.startswith("PRDY"):
            for scan in schedule.scans:
                for row, read in enumerate(scan.reads):
                    if sim_time(read) <= time <= sim_time(read + READ_PULSE + EDGE):
                        fired = cycle(words[(row, column)]) <= scan.cycle
                        return 0.0 if fired else dips.get((node, read), VDD)
            return VDD
        bit = int(node[3])
        for row, read in enumerate(schedule.readouts):
            if sim_time(read) <= time <= sim_time(read + READ_PULSE + EDGE):
                one = nibble(words[(row, column)]) >> bit & 1
                return 0.0 if one else dips.get((node, read), VDD)
        return VDD

    write(path, nodes, [[time] + [level(node, time) for node in nodes] for time in times])


@pytest.fixture
def tables(tmp_path, schedule):
    """An ideal run's folder: every pixel fires in its placed step and reads back its word."""
    def make(falls=None, dips=None, words=None):
        wwl_table(tmp_path / "wwl.txt", schedule, falls or falls_ideal())
        line_table(tmp_path / "lines.txt", schedule, words or pattern.PLACEMENT, dips)
        return tmp_path
    return make


def test_ideal_run_has_no_errors(tables, schedule):
    judged, zeros = pattern.measure(tables(), schedule)
    for entry in judged:
        print(pattern.describe(entry), flush=True)
    assert sum(entry.errors for entry in judged) == 0
    assert pattern.covered(judged) == (set(range(16)), {0, 1})
    assert min(line.volts for line in zeros.values()) == pytest.approx(VDD)


def test_wrong_word_is_counted(tables, schedule):
    words = dict(pattern.PLACEMENT)
    words[(2, 2)] = 7                                       # 0100 read where 0101 was stored
    judged, _ = pattern.measure(tables(words=words), schedule)
    assert {(entry.row, entry.column): entry.errors for entry in judged if entry.errors} == {(2, 2): 1}


@pytest.mark.parametrize("first, second", [(0.9, 1.7), (1.7, 0.9)])
def test_lowest_zero_line_in_both_orders(tables, schedule, first, second):
    # RBL1_2 holds the 0 of 0101 in row 2, and PRDY_1 is dark at the first scan for row 0
    readout = schedule.readouts[2]
    scan = schedule.scans[0].reads[0]
    dips = {("RBL1_2", readout): first, ("PRDY_1", scan): second}
    judged, zeros = pattern.measure(tables(dips=dips), schedule)
    node, line = pattern.worst.least({key: line.volts for key, line in zeros.items()}, "0 lines")
    lowest = zeros[node]
    print(f"\nlowest: {lowest}", flush=True)
    assert lowest.volts == pytest.approx(min(first, second))
    assert lowest.node == ("RBL1_2" if first < second else "PRDY_1")

    # A 0 line that falls below VDD / 2 reads as 1
    assert sum(entry.errors for entry in judged) == 1


def test_zero_line_just_above_the_threshold_reads_zero(tables, schedule):
    dips = {("RBL1_2", schedule.readouts[2]): VDD / 2 + 0.01}
    judged, _ = pattern.measure(tables(dips=dips), schedule)
    assert sum(entry.errors for entry in judged) == 0


def test_missing_wwl_column_fails(tables, schedule):
    folder = tables()
    text = (folder / "wwl.txt").read_text().splitlines()
    header = text[0].split()
    drop = header.index("v(wwl_3_3)")
    (folder / "wwl.txt").write_text("\n".join(" ".join(word for index, word in enumerate(line.split()) if index != drop)
                                              for line in text) + "\n")
    with pytest.raises(RhipsError, match="no column v\\(WWL_3_3\\)"):
        pattern.measure(folder, schedule)


def test_truncated_wwl_table_fails(tables, tmp_path, schedule):
    folder = tables()
    wwl_table(folder / "wwl.txt", schedule, falls_ideal(), end=sim_time(20 * STEP))
    with pytest.raises(RhipsError, match="not the frame"):
        pattern.measure(folder, schedule)


def test_truncated_line_table_fails(tables, schedule):
    folder = tables()
    lines = (folder / "lines.txt").read_text().splitlines()
    (folder / "lines.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(RhipsError, match="covers"):
        pattern.measure(folder, schedule)


def test_garbled_line_table_fails(tables, schedule):
    folder = tables()
    lines = (folder / "lines.txt").read_text().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    (folder / "lines.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RhipsError, match="not a number"):
        pattern.measure(folder, schedule)


def test_missing_line_table_fails(tables, schedule):
    folder = tables()
    (folder / "lines.txt").unlink()
    with pytest.raises(RhipsError, match="missing"):
        pattern.measure(folder, schedule)


def test_wwl_low_at_the_frame_start_fails(tables, schedule):
    falls = falls_ideal()
    falls[(0, 0)] = -0.5e-6
    with pytest.raises(RhipsError, match="already low"):
        pattern.measure(tables(falls=falls), schedule)


def test_pixel_that_never_fires(tables, schedule):
    falls = falls_ideal()
    falls[(1, 1)] = 1.0                                      # after the run
    judged, _ = pattern.measure(tables(falls=falls), schedule)
    entry = next(entry for entry in judged if (entry.row, entry.column) == (1, 1))
    assert entry.fall is None and entry.errors == frame.BITS + 1


# Deck

def test_lights_end_at_the_fire():
    text = "xpixel_0_0_wwl xpixel_0_0_pd"
    lines = pattern.pixel_lines(text, VDD)
    light = next(line for line in lines if line.startswith("bph_0_0 "))
    print(f"\n{light}", flush=True)
    assert "v(xdut.xpixel_0_0_wwl)" in light and "v(xdut.xpixel_0_0_pd) - 0.7" in light
    assert len([line for line in lines if line.startswith("bph_")]) == 16


def test_lights_start_in_their_steps():
    lines = pattern.pixel_lines("", VDD)
    source = next(line for line in lines if line.startswith("vlight_1_2 "))
    start = sim_time(pattern.PLACEMENT[(1, 2)] * STEP + pattern.LIGHT_DELAY)
    assert f"{start:.9g} 0" in source


def test_netlist_without_the_tile_fails(tmp_path):
    path = tmp_path / "pwm_tile4.spice"
    path.write_text(".subckt pwm_pixel A B\n.ends\n")
    with pytest.raises(RhipsError, match="no complete"):
        pattern.check_netlist(path)
    with pytest.raises(RhipsError, match="missing"):
        pattern.check_netlist(tmp_path / "none.spice")


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert pattern.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_grid_covers_every_read(schedule):
    windows = pattern.grid_windows(schedule)
    for read in [*schedule.readouts, *schedule.prdy_reads()]:
        assert any(start <= sim_time(read) and sim_time(read + READ_PULSE) <= stop for start, stop in windows)
    assert all(stop < next_start for (_, stop), (next_start, _) in zip(windows, windows[1:]))


def test_grid_times_increase(schedule):
    # The fire of step 27 overlaps the scan of row 2, whose windows are merged
    words = [word for line in pattern.grid_lines(schedule) if line.startswith("+ ") for word in line[2:].split()]
    times = [float(word) for word in words[::2] if word != ")"]
    print(f"\n{len(times)} breakpoints", flush=True)
    assert np.all(np.diff(times) > 0)
