"""Frame stimulus."""

import re

import numpy as np
import pytest

from rhips import cli, stimulus
from rhips.devices import VDD
from rhips.errors import RhipsError
from rhips.gray import gray
from rhips.stimulus import EDGE, STEP, sim_time

ROWS = 4


@pytest.fixture(scope="module")
def frame(tmp_path_factory):
    path = tmp_path_factory.mktemp("stimulus") / "frame.spice"
    assert cli.main(["stimulus", "--rows", str(ROWS), "--steps", "4096", "--out", str(path)]) == 0
    print(f"\nwrote {path}, {path.stat().st_size} bytes", flush=True)
    return sources(path.read_text())


def sources(text):
    """Every source of an include file as node name to its PWL times and values."""
    waveforms = {}
    for match in re.finditer(r"^v\w+ (\w+) 0 (?:dc (\S+)|pwl\((.*?)\))", text.replace("\n+", " "),
                             re.M | re.S):
        node, level, points = match.groups()
        if level is not None:
            waveforms[node] = (np.array([0.0]), np.array([float(level)]))
            continue
        numbers = [float(word) for word in points.split()]
        times = np.array(numbers[0::2])
        assert np.all(np.diff(times) >= 0), f"{node} runs backwards"
        waveforms[node] = (times, np.array(numbers[1::2]))
    return waveforms


def volts(waveforms, node, frame_time):
    times, values = waveforms[node]
    return float(np.interp(sim_time(frame_time), times, values))


def high(waveforms, node, frame_time):
    return volts(waveforms, node, frame_time) > VDD / 2


def bus(waveforms, frame_time):
    return sum(high(waveforms, f"D{bit}", frame_time) << bit for bit in range(4))


def pulses(waveforms, node):
    """Frame times at which a logic node starts to rise, from the PWL corners."""
    times, values = waveforms[node]
    starts = [times[index] for index in range(len(times) - 1)
              if values[index] < VDD / 2 and values[index + 1] > VDD / 2]
    return [start - sim_time(0.0) for start in starts]


def test_every_line_is_driven(frame):
    expected = {"RST_B", "RST", "D0", "D1", "D2", "D3", "CCLK", "PCH_B", "HOLD_B"}
    expected |= {f"RRRE_{row}" for row in range(ROWS)} | {f"RMRE_{row}" for row in range(ROWS)}
    assert set(frame) == expected


def test_bus_carries_gray_nibble(frame):
    for step, word in ((0, 0), (15, 0b1000), (16, 0b1000), (17, 0b1001), (4095, 0b0000)):
        assert bus(frame, (step + 0.5) * STEP) == word == gray(step) & 15
    assert bus(frame, 15 * STEP - 1e-9) == gray(14) & 15
    assert bus(frame, 15 * STEP + EDGE + 1e-9) == gray(15) & 15


def test_cclk_high_only_in_last_step_of_cycle(frame):
    for step in range(0, 64):
        assert high(frame, "CCLK", (step + 0.5) * STEP) == (step % 16 == 15), step
    assert high(frame, "CCLK", 4095.5 * STEP)
    assert not high(frame, "CCLK", 4094.5 * STEP)
    assert not high(frame, "CCLK", 4096 * STEP + EDGE + 1e-9)
    assert len(pulses(frame, "CCLK")) == 256


def test_reset(frame):
    for frame_time in (-1.9e-6, -1e-9, 0.25e-6, 5e-6):
        assert high(frame, "RST_B", frame_time) == (frame_time > 0)
        assert high(frame, "RST", frame_time) != high(frame, "RST_B", frame_time)
    assert volts(frame, "RST_B", 100e-9) == pytest.approx(VDD / 2)


def test_scan_pulses_of_first_and_last_row(frame):
    spacing = 15e-6 / ROWS
    first = pulses(frame, "RRRE_0")
    last = pulses(frame, f"RRRE_{ROWS - 1}")
    assert len(first) == len(last) == 256
    assert first[:2] == pytest.approx([16.1e-6, 32.1e-6], abs=1e-12)
    assert last[:2] == pytest.approx([16.1e-6 + 3 * spacing, 32.1e-6 + 3 * spacing], abs=1e-12)
    assert first[-1] == pytest.approx(4096.1e-6, abs=1e-12)
    assert last[-1] == pytest.approx(4096.1e-6 + 3 * spacing, abs=1e-12)

    # Keep each enable high for 200 ns and precharge PRDY for the 300 ns before it
    for read in (first[0], last[-1]):
        assert high(frame, "RRRE_0" if read == first[0] else f"RRRE_{ROWS - 1}", read + 199e-9)
        assert not high(frame, "PCH_B", read - 150e-9)
        assert high(frame, "PCH_B", read + 50e-9) and high(frame, "PCH_B", read - 350e-9)


def test_memory_readout(frame):
    # The final scan's last RRRE is low by 4107.57 us, so the readout starts at 4108 us
    for row in range(ROWS):
        assert pulses(frame, f"RMRE_{row}") == pytest.approx([(4108.3 + row) * 1e-6], abs=1e-12)
        assert high(frame, "HOLD_B", (4108.4 + row) * 1e-6)
        assert not high(frame, "HOLD_B", (4108.6 + row) * 1e-6)
    assert not high(frame, "HOLD_B", 4096e-6)

    # A 16-row array finishes its final scan at 4110.38 us
    assert stimulus.frame_schedule(16).readouts[0] == pytest.approx(4111.3e-6)


def test_schedule_matches_file(frame):
    schedule = stimulus.frame_schedule(ROWS, 4096)
    assert [scan.cycle for scan in schedule.scans] == list(range(256))
    for row in (0, ROWS - 1):
        assert pulses(frame, f"RRRE_{row}") == pytest.approx(schedule.scan_reads(row), abs=1e-12)
    assert schedule.end == pytest.approx(4112e-6)


def test_short_frame_ends_after_its_last_step():
    schedule = stimulus.frame_schedule(2, 40)
    assert [scan.cycle for scan in schedule.scans] == [0, 1]
    assert schedule.scans[0].reads == pytest.approx((16.1e-6, 23.6e-6))
    assert schedule.scans[1].reads == pytest.approx((40.1e-6, 47.6e-6))
    assert schedule.readouts == pytest.approx((48.3e-6, 49.3e-6))

    waveforms = sources(stimulus.frame_text(schedule))
    assert pulses(waveforms, "CCLK") == pytest.approx([15e-6, 31e-6])
    assert bus(waveforms, 45e-6) == gray(39) & 15

    # A frame shorter than a cycle has no R0 scan
    schedule = stimulus.frame_schedule(16, 1)
    assert schedule.scans == () and schedule.readouts[0] == pytest.approx(1.3e-6)


@pytest.mark.parametrize("rows, steps, message", [
    (1, 16, "array height 1 is outside 2 to 16"), (17, 16, "array height 17 is outside 2 to 16"),
    (4, 0, "frame length in steps 0 is outside 1 to 4096"),
    (4, 4097, "frame length in steps 4097 is outside 1 to 4096"),
])
def test_refusal_leaves_no_file(tmp_path, capsys, rows, steps, message):
    path = tmp_path / "out" / "frame.spice"
    assert cli.main(["stimulus", "--rows", str(rows), "--steps", str(steps), "--out", str(path)]) == 1
    error = capsys.readouterr().err.strip()
    print(error)
    assert error == f"rhips: error: {message}"
    assert not (tmp_path / "out").exists()
    with pytest.raises(RhipsError, match=message):
        stimulus.write_frame(path, rows, steps)
    assert not (tmp_path / "out").exists()


def test_rewrite_replaces_whole_file(tmp_path):
    path = tmp_path / "frame.spice"
    stimulus.write_frame(path, 16, 4096)
    stimulus.write_frame(path, 2, 16)
    assert path.read_text().startswith("* frame stimulus for 2 rows and 16 steps")
    assert [entry.name for entry in tmp_path.iterdir()] == ["frame.spice"]
