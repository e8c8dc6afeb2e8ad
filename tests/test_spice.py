"""Batch runner and counter stimulus."""

import re

import numpy as np
import pytest

from rhips import spice, stimulus
from rhips.errors import RhipsError
from rhips.gray import gray

DIVIDER = """\
* divider
v1 a 0 dc 3.3
r1 a b 1k
r2 b 0 2k
.tran 1n 10n
.meas tran vb find v(b) at=5n
{extra}
.end
"""


def divider(extra=""):
    return DIVIDER.format(extra=extra)


def test_divider_gives_figure(tmp_path):
    figures = spice.run(divider(), "divider", tmp_path, expect=["vb"])
    print(f"vb = {figures['vb']:.4f} V", flush=True)
    assert figures["vb"] == pytest.approx(2.2, rel=1e-6)

    folder = tmp_path / "divider"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "run.log").is_file()


def test_run_folder_is_emptied(tmp_path):
    stale = tmp_path / "divider" / "stale.txt"
    stale.parent.mkdir()
    stale.write_text("old")
    spice.run(divider(), "divider", tmp_path, expect=["vb"])
    assert not stale.exists()


def test_syntax_error_raises(tmp_path):
    deck = divider().replace("r2 b 0 2k", "r2 b 0 2k foo bar")
    with pytest.raises(RhipsError, match="Error on line"):
        spice.run(deck, "syntax", tmp_path, expect=["vb"])


def test_failed_measure_raises(tmp_path):
    deck = divider(".meas tran never when v(b)=5 rise=1")
    with pytest.raises(RhipsError, match="never"):
        spice.run(deck, "failed_measure", tmp_path)


def test_missing_figure_raises(tmp_path):
    with pytest.raises(RhipsError, match="printed no vc"):
        spice.run(divider(), "missing", tmp_path, expect=["vb", "vc"])


def test_garbled_line_is_not_a_figure(tmp_path):
    control = ".control\nrun\necho \"torn = 2.2.3\"\necho \"half = 1e\"\necho \"word = high\"\n.endc"
    figures = spice.run(divider(control), "garbled", tmp_path, expect=["vb"])
    assert not {"torn", "half", "word"} & set(figures)

    text = "vb = 2.2.3\nvc = 1e\nvd = abc\nve =  1.5e-3 from= 1e-9 to= 2e-9\nvf = 7"
    assert spice.parse_figures(text) == {"ve": 1.5e-3, "vf": 7.0}


@pytest.mark.parametrize("corner", ["xx", "nokit", ""])
def test_unknown_corner_raises(corner):
    with pytest.raises(RhipsError, match="unknown corner"):
        spice.lib_line(corner)


def test_lib_line_writes_out_the_section(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    cards = spice.lib_line("ss").splitlines()
    combined = "/opt/pdk/sky130A/libs.tech/combined"
    assert ".param MC_MM_SWITCH=0" in cards
    assert f".include {combined}/continuous/parameters_fet_ss.spice" in cards
    assert f".include {combined}/continuous/models_fet.spice" in cards
    assert not any(card.startswith(".lib") for card in cards)
    assert ".param MC_MM_SWITCH=1" in spice.lib_line("ss", mismatch=True).splitlines()


def test_library_without_the_section_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.include a.spice\n.endl tt\n")
    assert spice.library_section(library, "tt") == [f".include {tmp_path / 'a.spice'}"]
    with pytest.raises(RhipsError, match="no section ss"):
        spice.library_section(library, "ss")


def test_missing_library_names_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RhipsError, match=re.escape(str(tmp_path / "sky130A"))):
        spice.lib_line("tt")


def test_gray_is_a_cyclic_single_bit_code():
    codes = [gray(n) for n in range(4096)]
    assert sorted(codes) == list(range(4096))
    for n in range(4096):
        change = codes[n] ^ codes[(n + 1) % 4096]
        assert bin(change).count("1") == 1


def waveform(text):
    """Times and values of one PWL source written by the stimulus writer."""
    numbers = [float(word) for word in re.findall(r"pwl\((.*)\)", text.replace("\n+", " "), re.S)[0].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def level(text, frame_time):
    times, values = waveform(text)
    return np.interp(stimulus.sim_time(frame_time), times, values) > stimulus.VDD / 2


def test_bus_carries_gray_nibble():
    steps = 40
    sources = stimulus.bus_sources(steps)
    for step in range(steps):
        middle = (step + 0.5) * stimulus.STEP
        nibble = sum(level(sources[bit], middle) << bit for bit in range(4))
        assert nibble == gray(step) & 15
    assert not level(sources[0], -1e-6)


def test_cclk_and_reset():
    cclk = stimulus.cclk_source(48)
    high = [step for step in range(48) if level(cclk, (step + 0.5) * stimulus.STEP)]
    assert high == [15, 31, 47]

    rst_b, rst = stimulus.reset_sources()
    for frame_time in (-1.9e-6, -1e-9, 0.25e-6, 5e-6):
        assert level(rst_b, frame_time) == (frame_time > 0)
        assert level(rst, frame_time) != level(rst_b, frame_time)


def test_read_pulses():
    reads = [16.1e-6, 20.4e-6]
    enable = stimulus.enable_source("vrmre", "RMRE", reads)
    precharge = stimulus.precharge_source("vpch", "PCH_B", reads)
    for read in reads:
        assert level(enable, read + 0.1e-6) and level(enable, stimulus.sense_time(read) - 1e-9)
        assert not level(enable, read - 0.1e-6) and not level(enable, read + 0.3e-6)
        assert not level(precharge, read - 0.15e-6)
        assert level(precharge, read) and level(precharge, read - 0.35e-6)

    with pytest.raises(RhipsError, match="overlap"):
        stimulus.precharge_source("vpch", "PCH_B", [1e-6, 1.1e-6])


def test_held_precharge_opens_only_around_reads():
    reads = [20.4e-6, 36.4e-6]
    hold = stimulus.held_precharge_source("vhold", "HOLD_B", reads)
    enable = stimulus.enable_source("vrmre", "RMRE", reads)

    # Hold the lines through the reset and the whole integration
    for frame_time in (-1.9e-6, 0.0, 10e-6, reads[0] - 0.1e-6, 30e-6):
        assert not level(hold, frame_time)

    # Release for each read, and turn on again only after RMRE is fully low
    for read in reads:
        assert level(hold, read) and level(hold, stimulus.sense_time(read))
        enable_low = stimulus.sense_time(read) + stimulus.EDGE
        assert not level(enable, enable_low)
        assert level(hold, enable_low + 0.5 * stimulus.RELEASE_GUARD)
        assert not level(hold, enable_low + stimulus.RELEASE_GUARD + 2 * stimulus.EDGE)
