"""Gray counter and decoder."""

import pytest

from rhips import gray as code
from rhips.errors import RhipsError


def test_nibble_and_cycle_reassemble_every_step():
    for step in range(code.FRAME_STEPS):
        assert code.decode_step(code.nibble(step), code.cycle(step)) == step
        assert code.gray_decode(code.word(step)) == step
    print(f"{code.FRAME_STEPS} steps reassembled", flush=True)


def test_known_words():
    assert code.word(15) == 0b000000001000
    assert code.word(16) == 0b000000011000
    assert code.word(4095) == 0b100000000000
    assert code.nibble(15) == code.nibble(16) == 0b1000
    assert code.cycle(15) == 0 and code.cycle(16) == 1 and code.cycle(4095) == 255


def test_boundary_fire_decodes_to_neighbours():
    # Take R0 from the cycle of the fire or from the next one
    for boundary in range(code.CYCLE_STEPS, code.FRAME_STEPS, code.CYCLE_STEPS):
        last = boundary - 1
        early = code.decode_step(code.nibble(last), code.cycle(last))
        late = code.decode_step(code.nibble(last), code.cycle(last) + 1)
        assert (early, late) == (last, boundary)
    print(f"{code.CYCLES - 1} cycle boundaries decode to neighbouring steps", flush=True)


def test_dark_pixel():
    assert code.decode(5, None) == code.Code(4095, dark=True)
    assert code.decode(code.nibble(4095), 255) == code.Code(4095, dark=False)


@pytest.mark.parametrize("low, cycle, message", [
    (16, 0, "nibble 16"), (-1, 0, "nibble -1"), (3, -1, "cycle -1"), (3, 256, "cycle 256"),
    (16, None, "nibble 16"), (2.0, 0, "not a whole number"), (3, "7", "not a whole number"),
    (True, 0, "not a whole number"),
])
def test_garbled_input_is_refused(low, cycle, message):
    with pytest.raises(RhipsError, match=message):
        code.decode(low, cycle)


def test_step_outside_frame_is_refused():
    for step in (-1, 4096):
        with pytest.raises(RhipsError, match=f"step {step}"):
            code.nibble(step)
