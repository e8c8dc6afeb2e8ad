"""Static supply drop of an array's extracted wiring, on a hand-written network."""

import pytest

from rhips import spice
from rhips.errors import RhipsError
from rhips.measure import droop
from conftest import REPO
from rhips.sizing import load_sizing

# The hand-written network below holds this sizing's load and two tail fingers
SIZING = load_sizing(REPO / "tests" / "cases" / "sizing_two_finger_tail.toml")
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def network(dummies=8, pixel_tails=2):
    """A 1 x 1 array and its eight dummies, with the pixel's load and tails behind resistors.

    The pixel's load sits 1 kohm from the VDD port. Its tails sit 2 kohm from the VSS port and
    1 kohm beyond that. The dummies sit on the ports. The pixel's second load, the stage-2 sinks
    and a PD resistor must be passed over.
    """
    lines = [".subckt pwm_array8 VDD VSS VREF VBN",
             f"X1 xpixel_0_0_xcomp_mirror__a_1t0 xpixel_0_0_xcomp_mirror VDD__n1 VDD__n1 {PFET} w=1.96 l=3.82",
             f"X2 xpixel_0_0_xcomp_stage1 xpixel_0_0_xcomp_mirror VDD__n1 VDD__n1 {PFET} w=1.96 l=3.82",
             f"X3 xpixel_0_0_xcomp_tail VBN VSS__n2 VSS__n2 {NFET} w=3.97 l=2",
             f"X4 VSS__n3 VBN__label3xt1 xpixel_0_0_xcomp_tail__a_2t0 VSS__n3 {NFET} w=3.97 l=2",
             f"X5 xpixel_0_0_comp VBN VSS__n2 VSS__n2 {NFET} w=2.92 l=2"]
    if pixel_tails < 2:
        lines.remove(lines[4])
    for index in range(dummies):
        lines += [f"X1{index} net_{index}_m net_{index}_m VDD VDD {PFET} w=1.96 l=3.82",
                  f"X2{index} net_{index}_t VBN VSS VSS {NFET} w=3.97 l=2",
                  f"X3{index} VSS VBN net_{index}_t VSS {NFET} w=3.97 l=2"]
    lines += ["R1 VDD VDD__n1 1000", "R2 VSS VSS__n2 2000", "R3 VSS__n2 VSS__n3 1000",
              "R4 xpixel_0_0_pd xpixel_0_0_pd__x 10", ".ends"]
    return "\n".join(lines) + "\n"


def test_loads_of_every_cell_and_the_pixel():
    sources, sinks, pixels = droop.loads(network(), SIZING, 1, 1)
    assert len(sources) == 9 and len(sinks) == 18
    assert pixels == {(0, 0): (["VDD__n1"], ["VSS__n2", "VSS__n3"])}


def test_wiring_keeps_only_the_rails():
    found = droop.wiring(network())
    assert found == [("VDD", "VDD", "VDD__n1", 1000.0), ("VSS", "VSS", "VSS__n2", 2000.0),
                     ("VSS", "VSS__n2", "VSS__n3", 1000.0)]


def test_resistor_of_no_value_fails():
    with pytest.raises(RhipsError, match="no positive value"):
        droop.wiring(network().replace("R1 VDD VDD__n1 1000", "R1 VDD VDD__n1 0"))


def test_drop_by_hand(tmp_path):
    # 100 nA through 1 kohm on VDD: 0.1 mV. On VSS both tails' 100 nA run through 2 kohm
    # (0.2 mV), and the far tail's 50 nA through 1 kohm more (0.25 mV in all).
    text = network()
    sources, sinks, pixels = droop.loads(text, SIZING, 1, 1)
    deck = droop.deck_text(droop.wiring(text), sources, sinks, pixels, 3.3, 100e-9)
    spice.run(deck, "droop", tmp_path)
    drops = droop.read_drops(tmp_path / "droop" / "run.log", pixels)
    print(f"\ndrops: {drops}", flush=True)
    assert drops["VDD"][(0, 0)] == pytest.approx(0.1e-3, rel=1e-3)
    assert drops["VSS"][(0, 0)] == pytest.approx(0.25e-3, rel=1e-3)


def test_missing_dummy_fails():
    with pytest.raises(RhipsError, match="not 9 and 18"):
        droop.loads(network(dummies=7), SIZING, 1, 1)


def test_pixel_without_a_tail_finger_fails():
    with pytest.raises(RhipsError, match="pixel 0,0"):
        droop.loads(network(pixel_tails=1) + "X99 net_x_t VBN VSS VSS " + NFET + " w=3.97 l=2\n", SIZING, 1, 1)


def test_device_node_off_the_wiring_fails():
    text = network().replace("R1 VDD VDD__n1 1000", "R1 VDD VDD__n9 1000")
    sources, sinks, pixels = droop.loads(text, SIZING, 1, 1)
    with pytest.raises(RhipsError, match="VDD__n1 of a device touches no resistor"):
        droop.deck_text(droop.wiring(text), sources, sinks, pixels, 3.3, 100e-9)


def drop_log(path, lines):
    path.write_text("\n".join(["Circuit: * static supply drop", *lines]) + "\n")
    return path


def test_garbled_drop_fails(tmp_path):
    log = drop_log(tmp_path / "run.log", ["drop VDD 0 0 1.0e-4", "drop VSS 0 0 2.5e-4x"])
    with pytest.raises(RhipsError, match="garbled drop"):
        droop.read_drops(log, {(0, 0): None})


def test_missing_pixel_drop_fails(tmp_path):
    log = drop_log(tmp_path / "run.log", ["drop VDD 0 0 1.0e-4"])
    with pytest.raises(RhipsError, match="no VSS drop of pixel 0,0"):
        droop.read_drops(log, {(0, 0): None})


@pytest.mark.parametrize("drop, passes", [(0.049, False), (0.051, True), (0.099, True), (0.101, False)])
def test_hand_band_just_past_each_end(drop, passes):
    if passes:
        assert droop.against_hand(drop, 0.1, (7, 7)) == pytest.approx(drop / 0.1)
    else:
        with pytest.raises(RhipsError, match="outside 0.5 to 1"):
            droop.against_hand(drop, 0.1, (7, 7))


def test_netlist_without_wiring_resistance_fails(tmp_path, capsys):
    path = tmp_path / "pwm_array8.spice"
    path.write_text("\n".join(line for line in network().splitlines() if not line.startswith(("R1", "R2", "R3")))
                    + "\n")
    assert droop.main([str(path)]) == 1
    assert "no resistor on VDD or VSS" in capsys.readouterr().err
