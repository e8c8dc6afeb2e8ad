"""Frame readout decoder."""

import math

import pytest

from rhips import frame, spice, stimulus
from rhips.bench import header, pixel, supplies, write_netlist
from rhips.devices import PFET, VDD
from rhips.errors import RhipsError
from rhips.gray import gray
from rhips.measure import pattern

HALF = VDD / 2
ONE = 0.2
ZERO = VDD


def senses_for(schedule, columns, cycles, nibbles):
    """Ideal sense voltages for pixels that fire in the given cycles (None for dark) with the given nibbles."""
    senses = {}
    for column in range(columns):
        senses[frame.prdy_node(column)] = [
            ONE if cycles[row][column] is not None and scan.cycle >= cycles[row][column] else ZERO
            for scan in schedule.scans for row in range(schedule.rows)]
        for bit in range(frame.BITS):
            senses[frame.memory_node(bit, column)] = [
                ONE if nibbles[row][column] >> bit & 1 else ZERO for row in range(schedule.rows)]
    return senses


@pytest.fixture
def schedule():
    return stimulus.frame_schedule(2, 48)


def test_decodes_fires_and_dark(schedule):
    cycles = [[1, None], [0, 2]]
    nibbles = [[gray(20) & 15, 5], [gray(9) & 15, gray(47) & 15]]
    pixels = frame.decode_frame(schedule, 2, senses_for(schedule, 2, cycles, nibbles))
    for pixel in pixels:
        print(pixel)
    assert [(pixel.row, pixel.column, pixel.step, pixel.dark) for pixel in pixels] == [
        (0, 0, 20, False), (1, 0, 9, False), (0, 1, 4095, True), (1, 1, 47, False)]
    assert pixels[2].nibble == 5 and pixels[2].cycle is None


def test_first_scan_that_reads_one_sets_the_cycle(schedule):
    senses = senses_for(schedule, 1, [[2], [None]], [[0], [0]])

    # Pull row 0 low at the cycle 1 scan only, as a pixel whose R0 later reads 0
    senses["PRDY_0"][2] = ONE
    pixels = frame.decode_frame(schedule, 1, senses)
    assert pixels[0].cycle == 1 and pixels[1].cycle is None


@pytest.mark.parametrize("volts, one", [(HALF - 1e-3, True), (HALF, False), (HALF + 1e-3, False)])
def test_sense_limit(schedule, volts, one):
    senses = senses_for(schedule, 1, [[None], [None]], [[0], [0]])
    senses["PRDY_0"][0] = volts
    senses["RBL3_0"][0] = volts
    pixel = frame.decode_frame(schedule, 1, senses)[0]
    print(f"{volts:.4f} V reads {int(one)}: {pixel}")
    assert (pixel.cycle == 0) == one
    assert pixel.nibble == (8 if one else 0)


@pytest.mark.parametrize("change, message", [
    (lambda senses: senses.pop("RBL2_0"), "no sense voltages for RBL2_0"),
    (lambda senses: senses["PRDY_0"].pop(), "PRDY_0 has 5 sense voltages, expected 6"),
    (lambda senses: senses["RBL0_0"].append(0.0), "RBL0_0 has 3 sense voltages, expected 2"),
    (lambda senses: senses["PRDY_0"].__setitem__(1, math.nan), "PRDY_0 sense 1 is nan"),
    (lambda senses: senses["RBL1_0"].__setitem__(0, "0.2"), "RBL1_0 sense 0 is '0.2'"),
    (lambda senses: senses["RBL1_0"].__setitem__(0, None), "RBL1_0 sense 0 is None"),
    (lambda senses: senses["PRDY_0"].__setitem__(0, math.inf), "PRDY_0 sense 0 is inf"),
])
def test_garbled_senses_are_refused(schedule, change, message):
    senses = senses_for(schedule, 1, [[0], [None]], [[3], [0]])
    change(senses)
    with pytest.raises(RhipsError, match=message):
        frame.decode_frame(schedule, 1, senses)


def test_width_is_checked(schedule):
    senses = senses_for(schedule, 1, [[0], [None]], [[3], [0]])
    with pytest.raises(RhipsError, match="no sense voltages for PRDY_1"):
        frame.decode_frame(schedule, 2, senses)
    with pytest.raises(RhipsError, match="array width 0"):
        frame.decode_frame(schedule, 0, senses)


# ngspice table

ROWS = 2
STEPS = 32

# Column 0: row 0 fires in step 20 and row 1 in step 9. Column 1 stays dark, with nibble 0101 in row 0.
LINES = """\
bprdy0 PRDY_0 0 v=3.3 - v(RRRE_0)*u(time-25e-6) - v(RRRE_1)
vprdy1 PRDY_1 0 3.3
brbl0_0 RBL0_0 0 v=3.3 - v(RMRE_1)
brbl1_0 RBL1_0 0 v=3.3 - v(RMRE_0)
brbl2_0 RBL2_0 0 v=3.3 - v(RMRE_0) - v(RMRE_1)
brbl3_0 RBL3_0 0 v=3.3 - v(RMRE_0) - v(RMRE_1)
brbl0_1 RBL0_1 0 v=3.3 - v(RMRE_0)
vrbl1_1 RBL1_1 0 3.3
brbl2_1 RBL2_1 0 v=3.3 - v(RMRE_0)
vrbl3_1 RBL3_1 0 3.3
"""


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frame")
    schedule = stimulus.write_frame(folder / "frame.spice", ROWS, STEPS)
    deck = "\n".join(["* frame decoder testbench", f".include {folder / 'frame.spice'}", LINES,
                      f".tran 10n {stimulus.sim_time(schedule.end):.10g}",
                      ".control", "run", *frame.wrdata_lines("lines.txt", 2), ".endc", ".end", ""])
    spice.run(deck, "frame_lines", folder)
    path = folder / "frame_lines" / "lines.txt"
    print(f"\nngspice wrote {path}", flush=True)
    return schedule, path


def test_table_decodes(table):
    schedule, path = table
    pixels = frame.decode_table(path, schedule, 2)
    for pixel in pixels:
        print(pixel)
    assert [(pixel.cycle, pixel.nibble, pixel.step, pixel.dark) for pixel in pixels] == [
        (1, gray(20) & 15, 20, False), (0, gray(9) & 15, 9, False),
        (None, 5, 4095, True), (None, 0, 4095, True)]


def garble(path, tmp_path, edit):
    lines = path.read_text().splitlines()
    edit(lines)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    return garbled


def replace_word(lines, number, index, word):
    words = lines[number].split()
    words[index] = word
    lines[number] = " ".join(words)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: replace_word(lines, 40, 3, "abc"), ":41: a value is not a number"),
    (lambda lines: replace_word(lines, 40, 3, "nan"), ":41: a value is not finite"),
    (lambda lines: replace_word(lines, 40, 3, ""), ":41: 10 values, expected 11"),
    (lambda lines: replace_word(lines, 0, 2, "v(SOMETHING)"), "has no column v\\(RBL0_0\\)"),
    (lambda lines: replace_word(lines, 0, 2, "i(vdd)"), ":1: column i\\(vdd\\) is not a node voltage"),
    (lambda lines: lines.__delitem__(slice(len(lines) // 2, None)), "covers 0 to .* but PRDY_0 is judged"),
    (lambda lines: lines.__delitem__(slice(1, None)), "fewer than two time points"),
    (lambda lines: lines.__setitem__(0, "x y"), ":1: expected a header"),
    (lambda lines: lines.insert(41, lines[30]), ":42: time runs backwards"),
])
def test_garbled_table_is_refused(table, tmp_path, edit, message):
    schedule, path = table
    garbled = garble(path, tmp_path, edit)
    with pytest.raises(RhipsError, match=message):
        frame.decode_table(garbled, schedule, 2)


def test_missing_table(tmp_path):
    with pytest.raises(RhipsError, match="is missing"):
        frame.decode_table(tmp_path / "lines.txt", stimulus.frame_schedule(2, 32), 2)


# Schematic pixel

# As in the smoke test, 19 nA fires the pixel near step 12, and the light goes off at the first cycle boundary
PHOTOCURRENT = 19e-9
LIGHT_OFF = 16e-6
LINE_LOAD = 100e-15
PRECHARGE_DEVICE = "w=1 l=0.5"


def test_pixel_through_frame(tmp_path, repo_root):
    netlist = write_netlist(tmp_path / "build", repo_root / "sizing" / "pwm_pixel.toml")
    schedule = stimulus.write_frame(tmp_path / "frame.spice", ROWS, STEPS)

    # Place one pixel in row 0 of column 0, with row 1 left empty
    lines = {"PRDY": "PRDY_0", **{f"RBL{bit}": frame.memory_node(bit, 0) for bit in range(frame.BITS)}}
    deck = [*header("pixel through the frame stimulus", netlist, "tt"), ".option reltol=1e-4", *supplies(),
            pixel(nets={"RRRE": "RRRE_0", "RMRE": "RMRE_0", **lines}),
            f"iph xdut.pd 0 pwl(0 {PHOTOCURRENT:g} {stimulus.sim_time(LIGHT_OFF):g} {PHOTOCURRENT:g} "
            f"{stimulus.sim_time(LIGHT_OFF + stimulus.EDGE):g} 0)",
            f".include {tmp_path / 'frame.spice'}"]
    for port, node in lines.items():
        gate = stimulus.PRDY_PRECHARGE if port == "PRDY" else stimulus.MEMORY_PRECHARGE
        deck += [f"xpch_{node.lower()} {node} {gate} VDD VDD {PFET} {PRECHARGE_DEVICE}",
                 f"cload_{node.lower()} {node} 0 {LINE_LOAD:g}"]
    deck += [f".tran 10n {stimulus.sim_time(schedule.end):.10g} 0 20n",
             f".meas tran wwl_fall when v(xdut.wwl)={VDD / 2:g} fall=1",
             ".control", "run", *frame.wrdata_lines("lines.txt", 1), ".endc", ".end", ""]
    figures = spice.run("\n".join(deck), "frame_pixel", tmp_path, expect=["wwl_fall"])

    # Expect the step in which WWL fell, or either neighbour within 30 ns of a change of the word
    fall = figures["wwl_fall"] - stimulus.sim_time(0.0)
    steps = pattern.candidate_steps(fall, STEPS)
    pixels = frame.decode_table(tmp_path / "frame_pixel" / "lines.txt", schedule, 1)
    for decoded in pixels:
        print(decoded)
    print(f"WWL fell at {fall * 1e6:.3f} us, which stores step {' or '.join(map(str, steps))}", flush=True)
    assert 10 <= math.floor(fall / stimulus.STEP) <= 14
    assert pixels[0].step in steps and (pixels[0].cycle, pixels[0].dark) == (0, False)
    assert pixels[0].nibble == gray(pixels[0].step) & 15
    assert pixels[1].dark
