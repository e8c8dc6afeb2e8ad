"""Code bench: targets, worst pick, table decoding and hand checks on the extracted pixel."""

import math
import re

import pytest

from rhips import spice
from rhips.errors import RhipsError
from rhips.gray import decode, gray
from rhips.measure import code, dark
from rhips.stimulus import frame_schedule, sim_time

CHARGE = 243.69e-15
DARK = 284.4e-15


def test_photocurrent_by_hand():
    target, = code.make_targets(CHARGE, DARK, [52])
    # Q / t - I_dark with t in the middle of step 52
    assert target.photocurrent == pytest.approx(243.69e-15 / 52.5e-6 - 284.4e-15, rel=1e-12)
    assert target.time == pytest.approx(52.5e-6)
    assert not target.other_row


def test_nodark_step_is_later():
    target, = code.make_targets(CHARGE, DARK, [3999])
    assert target.nodark_step == math.floor(CHARGE / target.photocurrent / 1e-6)
    assert target.nodark_step > 3999


@pytest.mark.parametrize("step", [2, 4095])
def test_first_and_last_steps_are_targets(step):
    assert code.make_targets(CHARGE, 0.0, [step])[0].step == step


@pytest.mark.parametrize("step", [1, 4096, 0, -5, 52.0, True])
def test_steps_outside_the_frame_fail(step):
    with pytest.raises(RhipsError, match="outside 2 to 4095"):
        code.make_targets(CHARGE, DARK, [step])


def test_negative_photocurrent_fails():
    # A dark current that alone crosses before step 3999 needs a negative photocurrent there
    with pytest.raises(RhipsError, match="dark current alone"):
        code.make_targets(CHARGE, CHARGE / 3999e-6, [3999])


@pytest.mark.parametrize("charge, dark_current", [(0.0, DARK), (-1e-15, DARK), (CHARGE, -1e-15),
                                                  (math.nan, DARK)])
def test_garbled_node_figures_fail(charge, dark_current):
    with pytest.raises(RhipsError):
        code.make_targets(charge, dark_current, [52])


def test_bus_worst_target_reads_another_row():
    target, = code.make_targets(CHARGE, DARK, [code.BUS_WORST_STEP])
    assert target.other_row
    assert gray(code.BUS_WORST_STEP) & 15 == 0b1111


@pytest.mark.parametrize("step, length", [(2, 32), (15, 32), (16, 48), (3999, 4016), (4079, 4096), (4085, 4096),
                                          (4095, 4096)])
def test_run_ends_one_cycle_after_its_target(step, length):
    assert code.frame_length(step) == length


@pytest.mark.parametrize("errors, expected", [
    ({52: 1, 3999: -3}, (3999, -3)),
    ({3999: -3, 52: 1}, (3999, -3)),
    ({52: -1, 3999: 3}, (3999, 3)),
    ({3999: 3, 52: -1}, (3999, 3)),
    ({2: 0, 18: 2, 52: -1}, (18, 2)),
])
def test_worst_error_in_both_orders_and_signs(errors, expected):
    assert code.worst_error(errors) == expected


def test_worst_error_needs_errors():
    with pytest.raises(RhipsError):
        code.worst_error({})


# Line tables

def table_text(schedule, prdy, bits):
    """A wrdata table of column 0 holding the given levels through the whole frame."""
    end = sim_time(schedule.end) + 1e-6
    header = "time v(prdy_0) v(rbl0_0) v(rbl1_0) v(rbl2_0) v(rbl3_0)"
    row = " ".join(f"{level:g}" for level in (prdy, *bits))
    return f"{header}\n0 {row}\n{end:.9g} {row}\n"


def test_table_decodes_the_word(tmp_path):
    schedule = frame_schedule(2, 16)
    path = tmp_path / "lines.txt"
    path.write_text(table_text(schedule, 0.0, (0.0, 3.3, 0.0, 3.3)))
    pixel = code.decode(path, schedule)
    assert (pixel.cycle, pixel.nibble) == (0, 0b0101)
    assert pixel.step == decode(0b0101, 0).step


def test_dark_read_is_step_4095(tmp_path):
    schedule = frame_schedule(2, 16)
    path = tmp_path / "lines.txt"
    path.write_text(table_text(schedule, 3.3, (3.3, 3.3, 3.3, 3.3)))
    pixel = code.decode(path, schedule)
    assert pixel.dark and pixel.step == 4095


@pytest.mark.parametrize("edit, says", [
    (lambda text: None, "missing"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "fewer than two time points"),
    (lambda text: text.replace("3.3", "x", 1), "not a number"),
    (lambda text: text.rstrip("\n").rsplit(" ", 1)[0] + "\n", "values, expected"),
])
def test_missing_cut_or_garbled_table_fails(tmp_path, edit, says):
    schedule = frame_schedule(2, 16)
    path = tmp_path / "lines.txt"
    text = edit(table_text(schedule, 0.0, (0.0, 3.3, 0.0, 3.3)))
    if text is not None:
        path.write_text(text)
    with pytest.raises(RhipsError, match=says):
        code.decode(path, schedule)


# Hand checks on the extracted pixel

def test_one_target_by_hand(extracted_netlist, tmp_path):
    """Step 52 at tt: the crossing against Q / I, and the decoded step against the word at the WWL fall."""
    opening = ["* code bench hand check", spice.lib_line("tt"), ".temp 27", f".include {extracted_netlist}"]
    points, node = dark.measure_node(opening, 3.3, tmp_path)
    charge, dark_current = dark.charge(points), node["dark_mid_fa"] * 1e-15
    target, = code.make_targets(charge, dark_current, [52])
    pixel, figures = code.run_target(target, opening, 3.3, tmp_path)

    crossing = charge / (target.photocurrent + dark_current)
    fall = figures["fall_us"] * 1e-6
    step = math.floor(fall / 1e-6)
    expected = decode(gray(step) & 15, step // 16).step
    print(f"\nstep 52: crossing {figures['cross_us']:.3f} us simulated, {crossing * 1e6:.3f} us from Q / I; "
          f"WWL fell at {figures['fall_us']:.3f} us in step {step}, decoded {pixel.step}", flush=True)

    # Within 2 % catches a factor of two in Q or I; the step catches a one-step or one-cycle slip
    assert figures["cross_us"] * 1e-6 == pytest.approx(crossing, rel=0.02)
    assert pixel.step == step == expected
    assert fall - step * 1e-6 > 30e-9 and (step + 1) * 1e-6 - fall > 30e-9, "the fall is too close to a bus edge"


# Short targets of the sign-off command, which the tail fault must break

def test_short_targets_meet_the_row(extracted_netlist, tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt temp=27\n{spice.lib_line('tt')}\n.temp 27\n")
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("NETLIST", extracted_netlist), ("HEADER", header), ("DIR", folder), ("VDD", 3.3),
                        ("TEMP", 27)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert code.main(["--steps", "2,154"]) == 0
    printed = capsys.readouterr().out
    print(printed, flush=True)
    error = int(re.search(r"^error_lsb = (\d+)", printed, re.MULTILINE).group(1))
    assert error <= 2, f"short code targets: error_lsb = {error}, more than the row's 2 LSB"


@pytest.mark.parametrize("into_step, crossing", [(0.5, 15.5e-6), (0.15, 15.15e-6), (0.0, 15e-6)])
def test_crossing_placed_into_its_step(into_step, crossing):
    target, = code.make_targets(CHARGE, DARK, [15], into_step)
    assert target.time == pytest.approx(crossing)
    assert target.photocurrent == pytest.approx(CHARGE / crossing - DARK)


@pytest.mark.parametrize("into_step", [-0.01, 1.0])
def test_crossing_outside_its_step_fails(into_step):
    with pytest.raises(RhipsError, match="outside the step"):
        code.make_targets(CHARGE, DARK, [15], into_step)


@pytest.mark.parametrize("lags, expected", [
    ({1350: 2.02, 3999: 2.18}, (3999, 2.18)),
    ({3999: 2.18, 1350: 2.02}, (3999, 2.18)),
    ({1350: 2.3, 3999: 1.9}, (1350, 2.3)),
    ({3999: 1.9, 1350: 2.3}, (1350, 2.3)),
])
def test_longest_lag_in_both_orders(lags, expected):
    assert code.longest_lag(lags, list(lags)) == expected


@pytest.mark.parametrize("lags, steps", [({1350: 2.0}, [1350, 3999]), ({}, [1350]), ({}, [])])
def test_lag_without_a_fall_is_missing(lags, steps):
    assert code.longest_lag(lags, steps) is None
