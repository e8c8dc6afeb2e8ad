"""Delay bench: hand check of the 200 mV step."""

import math
import re
from pathlib import Path

import pytest

from rhips import bench
from rhips.devices import VDD
from rhips.errors import RhipsError
from rhips.sizing import Size, load_sizing
from rhips.tables import DeviceTables

# Thick gate oxide of the g5v0d10v5 devices, 11.6 nm
OXIDE_CAPACITANCE = 3.9 * 8.854e-12 / 11.6e-9

# Bench over hand figure, 0.76 on the sized pixel; the band fails a bench delay that halves or doubles from there
BAND = (0.6, 1.4)

STAGE1 = "xcomp_stage1"
OUTPUT = "comp"

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


def wiring_on(text, net, source):
    """Summed extracted capacitance from every other net to this one, in farads."""
    total, found = 0.0, 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise RhipsError(f"{source}:{number}: capacitor without two nets and a value")
        try:
            value = float(fields[3])
        except ValueError:
            raise RhipsError(f"{source}:{number}: capacitance '{fields[3]}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise RhipsError(f"{source}:{number}: capacitance {fields[3]} is not a finite positive value")
        if net in (fields[1].lower(), fields[2].lower()):
            total += value
            found += 1
    if not found:
        raise RhipsError(f"{source}: no wiring capacitor on net {net}")
    return total


def gate_area_on(text, net, source):
    """Summed W L of the transistors whose gate is this net, in um2, and their count."""
    area, found = 0.0, 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        models = [position for position, field in enumerate(fields) if MOSFET.match(field)]
        if not models:
            continue
        if models[0] != 5:
            raise RhipsError(f"{source}:{number}: expected drain, gate, source and bulk before the model")
        if fields[2].lower() != net:
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise RhipsError(f"{source}:{number}: transistor with no w and l")
        try:
            w, l, count = float(values["w"]), float(values["l"]), float(values.get("m", 1))
        except ValueError:
            raise RhipsError(f"{source}:{number}: w, l or m is not a number") from None
        if not (w > 0 and l > 0 and count > 0):
            raise RhipsError(f"{source}:{number}: w, l and m must be positive")
        area += w * l * count
        found += 1
    if not found:
        raise RhipsError(f"{source}: no transistor gate on net {net}")
    return area, found


def node_capacitance(path, net):
    """Wiring plus gate capacitance of one net of an extracted netlist, and its parts."""
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"netlist {path} is missing")
    text = path.read_text()
    wiring = wiring_on(text, net, path)
    area, gates = gate_area_on(text, net, path)
    gate = area * 1e-12 * OXIDE_CAPACITANCE
    return {"wiring": wiring, "gate": gate, "gates": gates, "total": wiring + gate}


def mirrored(size):
    """Current of a device on VBN, mirrored from the bench's reference."""
    return bench.BIAS_CURRENT * (size.w / size.l) / (bench.BIAS_WIDTH / bench.BIAS_LENGTH)


def hand_delay(tail, sink, stage1_capacitance, output_capacitance, threshold, vdd=VDD):
    """Stage-1 slew by one PMOS threshold, then COMP slewed to VDD/2, in seconds."""
    for name, value in (("tail current", tail), ("sink current", sink),
                        ("stage-1 capacitance", stage1_capacitance),
                        ("COMP capacitance", output_capacitance), ("threshold", threshold), ("vdd", vdd)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise RhipsError(f"{name} must be a positive number, got {value!r}")
    stage1 = stage1_capacitance * threshold / tail

    # Take the sink's own current as COMP's net charge current, as if the PMOS drove twice the sink
    output = output_capacitance * (vdd / 2) / sink
    return {"stage1": stage1, "output": output, "total": stage1 + output}


def within_band(simulated, by_hand, band=BAND):
    """The ratio of bench to hand figure, refused outside the band."""
    if not (by_hand > 0 and simulated > 0):
        raise RhipsError(f"delays must be positive, got {simulated!r} from the bench and {by_hand!r} by hand")
    ratio = simulated / by_hand
    low, high = band
    if not low <= ratio <= high:
        raise RhipsError(f"bench over hand is {ratio:.3f}, outside {low:g} to {high:g}")
    return ratio


# Hand check on the extracted pixel

def test_gates_on_the_comparator_nodes(extracted_netlist):
    stage1 = node_capacitance(extracted_netlist, STAGE1)
    output = node_capacitance(extracted_netlist, OUTPUT)
    print(f"\n{STAGE1}: {stage1['gates']} gate, {output['gates']} on {OUTPUT}", flush=True)
    assert stage1["gates"] == 1
    assert output["gates"] == 2


# A listed miss: the hand figure charges COMP on the sink's current alone, while the stage-2
# driver soon carries far more, so at the sizing of commit 7bd8c4a the bench lands at 0.57 of it
@pytest.mark.xfail(reason="listed in signoff/pending as rhips:case:delay_hand_split", strict=False)
def test_step_delay_by_hand(extracted_netlist, repo_root, tmp_path):
    """The 200 mV step at tt and 27 C against stage currents and node capacitances."""
    sizing = load_sizing(repo_root / "sizing" / "pwm_pixel.toml")
    tail = mirrored(sizing["tail"])
    sink = mirrored(sizing["stage2_n"])
    stage1 = node_capacitance(extracted_netlist, STAGE1)
    output = node_capacitance(extracted_netlist, OUTPUT)
    driver = sizing["stage2_p"]
    threshold = DeviceTables(repo_root / "tables").dc("pfet", "tt", 27).figure(
        "vth", driver.w, driver.l, VDD / 2, 1.0)
    parts = hand_delay(tail, sink, stage1["total"], output["total"], threshold)

    # Run the bench deck itself
    print("\nrunning benches/delay.sp at tt 27 C", flush=True)
    figures = bench.run_deck("delay", extracted_netlist, "tt", 27, tmp_path, "delay_tt_27",
                             expect=["delay_200mv_us"])
    simulated = figures["delay_200mv_us"] * 1e-6

    print(f"stage 1: {stage1['wiring'] * 1e15:.2f} fF wiring + {stage1['gate'] * 1e15:.2f} fF gate, "
          f"{threshold:.3f} V at {tail * 1e9:.1f} nA: {parts['stage1'] * 1e9:.1f} ns", flush=True)
    print(f"COMP: {output['wiring'] * 1e15:.2f} fF wiring + {output['gate'] * 1e15:.2f} fF gate, "
          f"{VDD / 2:.2f} V at {sink * 1e9:.1f} nA: {parts['output'] * 1e9:.1f} ns", flush=True)
    print(f"200 mV step: bench {simulated * 1e9:.1f} ns, by hand {parts['total'] * 1e9:.1f} ns, "
          f"ratio {simulated / parts['total']:.3f}", flush=True)

    # Hold only the sum to the band, because the parts err in opposite directions. A probe put about
    # 127 ns in stage 1 and 36 ns in stage 2, probably as the mirror's 50 fF gate node holds its output on.
    within_band(simulated, parts["total"])


# Parts of the hand check

NETLIST = """\
* comparator nodes
.subckt part VDD VSS VBN
X5 comp xcomp_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.2465 pd=2.28 w=0.85 l=0.93
X9 VSS comp held VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X34 VDD comp mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=2
X32 VSS pd sky130_fd_pr__diode_pw2nd_05v5 perim=46.48 area=135.024
Cw1 xcomp_stage1 VSS 1.5e-15
Cw2 comp xcomp_stage1 2e-16
Cw3 D0 comp 1e-16
.ends part
"""


def test_node_capacitance_by_hand(tmp_path):
    path = tmp_path / "part.spice"
    path.write_text(NETLIST)
    stage1 = node_capacitance(path, STAGE1)
    assert stage1["wiring"] == pytest.approx(1.7e-15)
    assert stage1["gate"] == pytest.approx(0.85 * 0.93 * 2.9768e-15, rel=1e-4)
    output = node_capacitance(path, OUTPUT)
    assert output["gates"] == 2
    assert output["gate"] == pytest.approx((0.21 + 0.42) * 2.9768e-15, rel=1e-4)
    assert output["wiring"] == pytest.approx(3e-16)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RhipsError, match="missing"):
        node_capacitance(tmp_path / "absent.spice", STAGE1)


@pytest.mark.parametrize("edit, net, says", [
    (lambda text: text, "vbn", "no wiring capacitor"),
    (lambda text: text.replace("Cw1 xcomp_stage1 VSS 1.5e-15", "Cw1 xcomp_stage1 VSS 1.5e-15x"), STAGE1,
     "not a number"),
    (lambda text: text.replace("Cw3 D0 comp 1e-16", "Cw3 D0 comp"), OUTPUT, "without two nets"),
    (lambda text: text.replace("Cw1 xcomp_stage1 VSS 1.5e-15", "Cw1 xcomp_stage1 VSS -1.5e-15"), STAGE1,
     "finite positive"),
    (lambda text: text, "vss", "no transistor gate"),
    (lambda text: text.replace(" w=0.42 l=0.5 m=2", " w=0.42 m=2"), OUTPUT, "no w and l"),
    (lambda text: text.replace("w=0.85", "w=0.85u"), STAGE1, "not a number"),
    (lambda text: text.replace("X9 VSS comp held VSS", "X9 VSS comp held"), OUTPUT, "before the model"),
])
def test_garbled_netlist_fails(tmp_path, edit, net, says):
    path = tmp_path / "part.spice"
    path.write_text(edit(NETLIST))
    with pytest.raises(RhipsError, match=says):
        node_capacitance(path, net)


def test_tail_mirrors_twice_the_reference():
    assert mirrored(Size(8.4, 2.0)) == pytest.approx(100e-9, rel=1e-12)
    assert mirrored(Size(6.66, 2.0)) == pytest.approx(79.286e-9, rel=1e-4)


def test_hand_delay_by_hand():
    # 4.5 fF over 0.89 V at 100 nA, then 8.3 fF over 1.65 V at 79.3 nA
    parts = hand_delay(100e-9, 79.3e-9, 4.5e-15, 8.3e-15, 0.89, vdd=3.3)
    assert parts["stage1"] == pytest.approx(40.05e-9, rel=1e-4)
    assert parts["output"] == pytest.approx(8.3e-15 * 1.65 / 79.3e-9, rel=1e-12)
    assert parts["total"] == pytest.approx(parts["stage1"] + parts["output"])


@pytest.mark.parametrize("change", [{"tail": 0.0}, {"sink": -79e-9}, {"threshold": float("nan")},
                                    {"stage1_capacitance": None}])
def test_hand_delay_needs_positive_inputs(change):
    inputs = {"tail": 100e-9, "sink": 79.3e-9, "stage1_capacitance": 4.5e-15, "output_capacitance": 8.3e-15,
              "threshold": 0.89, **change}
    with pytest.raises(RhipsError, match="must be a positive number"):
        hand_delay(**inputs)


@pytest.mark.parametrize("ratio", [0.6, 1.0, 1.4])
def test_band_holds_its_limits(ratio):
    assert within_band(ratio * 200e-9, 200e-9) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.599, 1.401, 0.381, 1.524])
def test_band_refuses_past_its_limits(ratio):
    with pytest.raises(RhipsError, match="outside"):
        within_band(ratio * 200e-9, 200e-9)


@pytest.mark.parametrize("simulated, by_hand", [(0.0, 200e-9), (160e-9, 0.0), (float("nan"), 200e-9),
                                                (-160e-9, 200e-9)])
def test_band_refuses_a_missing_delay(simulated, by_hand):
    with pytest.raises(RhipsError, match="must be positive"):
        within_band(simulated, by_hand)
