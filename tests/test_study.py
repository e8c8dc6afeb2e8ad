"""Thesis study."""

import subprocess
import sys

import pytest
from conftest import REPO

from rhips import gray, study


def test_equation_4_2_by_hand():
    # Take 100 ns to 1 ms at 12 bits: 999.9 us / 4096 = 0.2441162 us
    hand = 999.9e-6 / 4096
    assert hand == pytest.approx(0.2441162e-6, rel=1e-6)
    assert study.step_length(100e-9, 1e-3, 12) == pytest.approx(hand, rel=1e-12)
    print(f"Equation 4.2 at 12 bits: {study.step_length(100e-9, 1e-3, 12) * 1e9:.4f} ns, by hand {hand * 1e9:.4f} ns",
          flush=True)


def test_example_against_the_code_model():
    pixel = study.stored("example", study.EXAMPLE_CROSSING)
    assert pixel.step == 11
    assert pixel.nibble == gray.nibble(11) == 0b1110
    assert pixel.cycle == gray.cycle(11) == 0
    assert pixel.decoded == gray.decode_step(pixel.nibble, pixel.cycle) == 11
    assert pixel.word == format(~gray.word(11) & 0xfff, "012b") == "111111110001"
    print(f"11.79 us: step {pixel.step}, nibble {pixel.nibble:04b}, cycle {pixel.cycle}, thesis word {pixel.word}",
          flush=True)

    # Read the thesis's own words back through the decoder
    assert study.thesis_step(study.EXAMPLE_WORD) == gray.decode_step(0b1100, 1) == 23
    assert study.thesis_word(8)[-4:] == study.EXAMPLE_NIBBLE
    print("111111100011 decodes to step 23, and the nibble 0011 is step 8's", flush=True)

    # Compare Figure 4.1 with the complemented code
    exact, doubled, wrong = study.figure_check()
    assert (exact, doubled, wrong) == (49, 15, [])
    print(f"Figure 4.1: {exact} words exact, {doubled} with one doubled digit", flush=True)


@pytest.mark.parametrize("options, needle", [
    (["--bits", "0"], "--bits 0"),
    (["--bits", "twelve"], "--bits 'twelve'"),
    (["--t-min", "2m"], "--t-min 2 ms"),
    (["--t-max", "abc"], "--t-max 'abc'"),
    (["--t-min=-100n"], "--t-min '-100n'"),
])
def test_bad_input_is_refused(tmp_path, options, needle):
    out = tmp_path / "study.md"
    result = subprocess.run([sys.executable, "-m", "rhips", "study", "--out", str(out), *options], cwd=REPO,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    print(f"rhips study {' '.join(options)}: exit {result.returncode}, {result.stderr.strip()}", flush=True)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("rhips: error: ") and needle in lines[0], lines
    assert not out.exists()


def test_committed_study_is_current():
    def body(text):
        return [line for line in text.splitlines() if not line.startswith("Written by `rhips study`")]

    committed = (REPO / "doc" / "study.md").read_text()
    assert body(committed) == body(study.report()), "doc/study.md is stale: run make study"
    print("doc/study.md matches the generator", flush=True)
