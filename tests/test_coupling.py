"""Coupling to the photodiode node."""

import re
import subprocess
import time
import tomllib

import pytest

from conftest import REPO
from rhips import spice
from rhips.bench import header, pixel, run_deck, write_netlist
from rhips.cells.pixel import PORTS
from rhips.cells.pixel_layout import ROW_Y
from rhips.errors import RhipsError
from rhips.measure import coupling
from rhips.measure.coupling import coupled_charge, couplings_to_victim, parse_value, worst_line


@pytest.fixture
def cases(repo_root):
    return repo_root / "tests" / "cases"


@pytest.fixture
def charge_limit(repo_root):
    rows = tomllib.loads((repo_root / "signoff" / "pwm_pixel.toml").read_text())["spec"]
    most = next(spec["max"] for spec in rows if spec["name"] == "bus_charge")
    assert most == 48
    return most


def attofarads(totals):
    return {line: farads * 1e18 for line, farads in totals.items()}


def variant(cases, tmp_path, edit):
    """The over-limit fixture with one edit applied to its text."""
    path = tmp_path / "variant.spice"
    path.write_text(edit((cases / "coupling_over.spice").read_text()))
    return path


@pytest.mark.parametrize("text, farads", [
    ("3.7e-18", 3.7e-18), ("4.5a", 4.5e-18), ("0.0045f", 4.5e-18), ("4.5A", 4.5e-18),
    ("1.2F", 1.2e-15), ("2p", 2e-12), ("1meg", 1e6), ("3m", 3e-3),
])
def test_values_with_and_without_suffix(text, farads):
    assert parse_value(text, "test") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("couplings, expected", [
    ({"D1": 4.3e-18, "D2": 3.7e-18}, "D1"),
    ({"D1": 3.7e-18, "D2": 4.3e-18}, "D2"),
    ({"D2": 4.3e-18, "D1": 3.7e-18}, "D2"),
    ({"D2": 3.7e-18, "D1": 4.3e-18}, "D1"),
])
def test_worst_line_in_both_orders(couplings, expected):
    assert worst_line(couplings) == (expected, couplings[expected])


def test_worst_line_needs_lines():
    with pytest.raises(RhipsError):
        worst_line({})


def test_over_limit_sums_every_net(cases, charge_limit):
    totals = couplings_to_victim(cases / "coupling_over.spice")
    print(f"\nover: {attofarads(totals)}", flush=True)

    # Sum 2.5 aF and 0.002 fF between PD and D2, written in both node orders
    assert totals["D2"] * 1e18 == pytest.approx(4.5, abs=1e-9)
    assert totals["D1"] * 1e18 == pytest.approx(3.7, abs=1e-9)
    assert totals["SN2"] * 1e18 == pytest.approx(6.4, abs=1e-9)

    # Ignore RBL3, VSS and a bus line that only reaches SN0
    assert totals["D0"] == 0 and totals["D3"] == 0 and totals["CCLK"] == 0
    assert "RBL3" not in totals and "VSS" not in totals

    # Take 14.6 aF at 3.3 V, 48.18 aC, past the limit
    charge = coupled_charge(totals) * 1e18
    assert charge == pytest.approx(48.18, abs=1e-6)
    assert charge > charge_limit
    assert worst_line(totals)[0] == "SN2"


def test_under_limit(cases, charge_limit):
    totals = couplings_to_victim(cases / "coupling_under.spice")
    print(f"\nunder: {attofarads(totals)}", flush=True)
    charge = coupled_charge(totals) * 1e18
    assert charge == pytest.approx(47.85, abs=1e-6)
    assert charge <= charge_limit
    assert worst_line(totals)[0] == "SN1"


def test_charge_by_hand():
    # Two 10 aF couplings swinging 3.3 V give 66 aC
    assert coupled_charge({"D0": 10e-18, "PRDY": 10e-18}) == pytest.approx(66e-18, rel=1e-12)


@pytest.mark.parametrize("fixture, figure", [("coupling_over.spice", "48.180"),
                                             ("coupling_under.spice", "47.850")])
def test_main_prints_figure(cases, capsys, fixture, figure):
    assert coupling.main([str(cases / fixture)]) == 0
    output = capsys.readouterr().out
    print(f"\n{output}", flush=True)
    assert f"bus_pd_ac = {figure}" in output.splitlines()


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    with pytest.raises(RhipsError, match="missing"):
        couplings_to_victim(tmp_path / "absent.spice")
    assert coupling.main([str(tmp_path / "absent.spice")]) != 0
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert coupling.main([]) != 0


@pytest.mark.parametrize("edit, message", [
    pytest.param(lambda text: text.replace("3.7e-18", "3.7e-1x8"), "can't read capacitance",
                 id="garbled_value"),
    pytest.param(lambda text: text.replace("C4 PD VSS 120f", "C4 PD VSS"), "no value",
                 id="no_value"),
    pytest.param(lambda text: re.sub(r"\bPD\b", "PX", text), "no net PD", id="no_pd"),
    pytest.param(lambda text: re.sub(r"\bPRDY\b", "PRDZ", text), "no net PRDY", id="no_prdy"),
    pytest.param(lambda text: re.sub(r"\bCCLK\b", "CLK", text), "no net CCLK", id="no_cclk"),
    pytest.param(lambda text: re.sub(r"\bSNR\b", "SNX", text), "no net SNR", id="no_snr"),
    pytest.param(lambda text: re.sub(r"(?m)^C.*\n", "", text), "no capacitor", id="no_capacitor"),
])
def test_bad_netlist_fails(cases, tmp_path, capsys, edit, message):
    path = variant(cases, tmp_path, edit)
    with pytest.raises(RhipsError, match=message):
        couplings_to_victim(path)
    assert coupling.main([str(path)]) != 0
    print(f"\n{capsys.readouterr().err.strip()}", flush=True)


# Hold every port at a quiet level, with reset off and the comparator idle
QUIET = {"VDD": 3.3, "VSS": 0.0, "RST_B": 3.3, "RST": 0.0, "VREF": 1.3, "VBN": 0.7,
         "D0": 0.0, "D1": 0.0, "D2": 0.0, "D3": 0.0, "CCLK": 0.0, "RMRE": 0.0, "RRRE": 0.0,
         "RBL0": 3.3, "RBL1": 3.3, "RBL2": 3.3, "PRDY": 3.3}

PD_START = 2.0
CHARGE_CURRENT = 10e-9
CHARGE_START, CHARGE_STOP, CHARGE_EDGE = 1e-6, 2e-6, 1e-9
STEP_AT, STEP_EDGE, STEP_VOLTS = 3e-6, 20e-9, 3.3
STOP = 3.5e-6


def subckt_ports(netlist, name):
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise AssertionError(f"{netlist} has no .subckt {name}")


def coupling_deck(netlist):
    lines = [*header("RBL3 to PD coupling on the extracted pixel", netlist, "tt"),
             "",
             "* quiet ports"]
    lines += [f"v{port.lower()} {port} 0 {volts:g}" for port, volts in QUIET.items() if port != "VSS"]
    lines += [f"vrbl3 RBL3 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + STEP_EDGE:g} {STEP_VOLTS:g})",
              pixel(),
              "",
              "* known charge out of PD",
              f"iinj xdut.pd 0 pwl(0 0 {CHARGE_START:g} 0 {CHARGE_START + CHARGE_EDGE:g} "
              f"{CHARGE_CURRENT:g} {CHARGE_STOP:g} {CHARGE_CURRENT:g} "
              f"{CHARGE_STOP + CHARGE_EDGE:g} 0)",
              f".ic v(xdut.pd)={PD_START:g}",
              "",
              f".tran 1n {STOP:g} 0 5n",
              f".meas tran pd_before_charge find v(xdut.pd) at={CHARGE_START - 0.1e-6:g}",
              f".meas tran pd_after_charge find v(xdut.pd) at={CHARGE_STOP + 0.1e-6:g}",
              f".meas tran pd_before_step find v(xdut.pd) at={STEP_AT - 0.1e-6:g}",
              f".meas tran pd_after_step find v(xdut.pd) at={STEP_AT + 0.3e-6:g}",
              ".end"]
    return "\n".join(lines) + "\n"


def test_rbl3_coupling_matches_simulation(extracted_netlist, tmp_path):
    netlist = extracted_netlist

    # Read the extracted coupling
    parsed = couplings_to_victim(netlist, lines=("RBL3",))["RBL3"]
    print(f"parsed RBL3 to PD: {parsed * 1e18:.1f} aF", flush=True)
    assert parsed > 0

    # Simulate the charge step and the RBL3 step
    started = time.monotonic()
    ports = subckt_ports(netlist, "pwm_pixel")
    assert ports == list(PORTS) and set(ports) == set(QUIET) | {"RBL3"}
    figures = spice.run(coupling_deck(netlist), "rbl3_coupling", tmp_path,
                        expect=["pd_before_charge", "pd_after_charge", "pd_before_step", "pd_after_step"])
    print(f"simulated in {time.monotonic() - started:.1f} s", flush=True)

    # Take PD's capacitance from the charge, then the coupling from the jump
    charge = CHARGE_CURRENT * (CHARGE_STOP - CHARGE_START)
    drop = figures["pd_before_charge"] - figures["pd_after_charge"]
    total = charge / drop
    jump = figures["pd_after_step"] - figures["pd_before_step"]
    measured = total * jump / STEP_VOLTS
    print(f"PD fell {drop * 1e3:.2f} mV for {charge * 1e15:.1f} fC, so {total * 1e15:.1f} fF in all",
          flush=True)
    print(f"PD rose {jump * 1e3:.3f} mV on the {STEP_VOLTS} V step of RBL3", flush=True)
    print(f"RBL3 to PD: measured {measured * 1e18:.1f} aF, parsed {parsed * 1e18:.1f} aF", flush=True)
    assert drop > 0 and jump > 0
    assert measured == pytest.approx(parsed, rel=0.25)


# Bias lines and the reset edge

QUIET_ROWS = {"VSS", "VDD", "VBN", "VREF"}
MOVING_ROWS = ("RST_B", "RST", "RMRE", "CCLK", "RRRE")

# 0.1 fF from RST into VBN kicks PD by about 0.25 mV at tt and 27 C, half a code step at step 4000
BIAS_COUPLING_LIMIT = 100e-18
RESET_BALANCE_LIMIT = 10e-18

# A code step at a 4 ms crossing is about 0.5 mV of PD
KICK_TOLERANCE_MV = 0.5

# Centre pixel of pwm_tile4, whose neighbours on every side are pixels
CENTRE = "xpixel_1_1"
TILE_PIXELS = 16
GLOBAL_NETS = {"VSS", "VDD", "VBN", "VREF"}


def neighbours(order, net):
    index = order.index(net)
    return [order[place] for place in (index - 1, index + 1) if 0 <= place < len(order)]


def test_bias_rows_lie_between_quiet_rows():
    order = sorted(ROW_Y, key=ROW_Y.get)
    print(f"\nrow lines from the bottom: {' '.join(order)}", flush=True)

    # Check both neighbours of VBN and VREF
    for net in ("VBN", "VREF"):
        beside = neighbours(order, net)
        print(f"{net} lies between {' and '.join(beside)}", flush=True)
        assert len(beside) == 2 and set(beside) <= QUIET_ROWS

    # Keep the reset lines together, and a supply between them and CCLK and RRRE above
    assert "RST_B" in neighbours(order, "RST")
    assert order[-1] in {"VSS", "VDD"}


def test_extracted_bias_lines_keep_off_moving_rows(extracted_netlist):
    print(flush=True)
    for victim in ("VBN", "VREF"):
        totals = couplings_to_victim(extracted_netlist, victim=victim, lines=MOVING_ROWS)
        print(f"{victim}: " + ", ".join(f"{line} {farads * 1e18:.1f} aF" for line, farads in totals.items()),
              flush=True)
        assert max(totals.values()) <= BIAS_COUPLING_LIMIT

    # RST_B rises as RST falls, so equal couplings into VBN cancel
    reset = couplings_to_victim(extracted_netlist, victim="VBN", lines=("RST_B", "RST"))
    assert abs(reset["RST"] - reset["RST_B"]) <= RESET_BALANCE_LIMIT


def reset_kick(netlist, run_name, runs_folder):
    figures = run_deck("dark_pixel", netlist, "tt", 27, runs_folder, run_name,
                       csparams={"stop": "10u", "max_step": "20n"}, expect=["kick_mv"])
    return figures["kick_mv"]


def test_extracted_reset_kick_matches_schematic(extracted_netlist, repo_root, tmp_path):
    print(flush=True)
    schematic = write_netlist(tmp_path / "build", repo_root / "sizing" / "pwm_pixel.toml")

    # Simulate the reset edge of a dark pixel on both netlists
    kicks = {}
    for name, netlist in (("schematic", schematic), ("extracted", extracted_netlist)):
        started = time.monotonic()
        kicks[name] = reset_kick(netlist, f"kick_{name}", tmp_path / "runs")
        print(f"{name}: kick {kicks[name]:+.3f} mV at tt 27 C ({time.monotonic() - started:.1f} s)",
              flush=True)

    assert abs(kicks["extracted"] - kicks["schematic"]) <= KICK_TOLERANCE_MV


@pytest.fixture(scope="module")
def extracted_tile(tmp_path_factory):
    """pwm_tile4 extracted by signoff away from its report folder."""
    if not (REPO / "build" / "gds" / "pwm_tile4.gds").is_file():
        raise AssertionError("build/gds/pwm_tile4.gds is missing: run make cells first")
    folder = tmp_path_factory.mktemp("tile")
    started = time.monotonic()
    result = subprocess.run(["signoff", "extract", "signoff/pwm_pixel.toml", "pwm_tile4",
                             "--out", str(folder / "logs"), "--to", str(folder)],
                            cwd=REPO, capture_output=True, text=True, timeout=600)
    netlist = folder / "pwm_tile4.spice"
    assert result.returncode == 0 and netlist.is_file(), \
        f"signoff extract failed:\n{result.stdout}\n{result.stderr}"
    print(f"\nextracted pwm_tile4 in {time.monotonic() - started:.1f} s", flush=True)
    return netlist


def foreign(net):
    """A net that the lone pixel's extraction does not hold: another pixel's, or another row's or column's line."""
    if net in GLOBAL_NETS or net.startswith(f"{CENTRE}_"):
        return False
    return not re.fullmatch(r"[A-Z0-9_]+_1", net)


def test_tile_neighbours_keep_off_centre_photodiode(extracted_tile, charge_limit):
    totals = coupling.couplings_to(extracted_tile, f"{CENTRE}_pd")
    outside = {net: farads for net, farads in totals.items() if foreign(net)}
    for net, farads in sorted(outside.items(), key=lambda item: -item[1]):
        print(f"{net} to {CENTRE}_pd: {farads * 1e18:.2f} aF", flush=True)

    # Take every neighbour's net as swinging the whole supply, as the bus_charge row does
    charge = coupled_charge(outside) * 1e18
    print(f"neighbours' charge into {CENTRE}_pd: {charge:.1f} aC against {charge_limit} aC", flush=True)
    assert charge <= charge_limit


def test_tile_reset_lines_balance_on_vbn(extracted_tile):
    totals = coupling.couplings_to(extracted_tile, "VBN")
    reset = {kind: sum(farads for net, farads in totals.items() if re.fullmatch(rf"{kind}_\d+", net))
             for kind in ("RST", "RST_B")}
    print(f"\nVBN of pwm_tile4: RST {reset['RST'] * 1e15:.3f} fF, RST_B {reset['RST_B'] * 1e15:.3f} fF",
          flush=True)
    assert reset["RST"] > 0 and reset["RST_B"] > 0
    assert abs(reset["RST"] - reset["RST_B"]) <= TILE_PIXELS * RESET_BALANCE_LIMIT


# Centre pixel of the tile

TILE_CASE = """\
* tile coupling case
.subckt pwm_tile4 VDD VSS
Cw1 D0_1 xpixel_1_1_pd 2e-18
Cw2 xpixel_1_1_pd RST_1 5e-17
Cw3 xpixel_1_1_sn0 xpixel_1_1_pd 1e-18
Cw4 xpixel_1_1_comp xpixel_1_1_pd 8e-17
Cw5 xpixel_1_1_pd xpixel_2_1_fired 3e-18
Cw6 xdummy_0_1_comp xpixel_1_1_pd 4e-18
Cw7 VBN xpixel_1_1_pd 5e-16
Cw8 CCLK_2 xpixel_1_1_pd 1e-18
Cw9 D0_1 xpixel_1_1_pd 1e-18
.ends
"""


@pytest.mark.parametrize("net, moves", [
    ("D0_1", True), ("CCLK_0", True), ("RRRE_3", True), ("PRDY_2", True),
    ("RST_1", False), ("RST_B_1", False), ("RMRE_1", False), ("RBL3_1", False), ("VBN", False), ("VDD", False),
    ("xpixel_1_1_sn2", True), ("xpixel_1_1_comp", False), ("xpixel_1_1_pd", False),
    ("xpixel_0_1_comp", True), ("xpixel_2_2_pd", True), ("xdummy_0_1_comp", False),
])
def test_moving_nets_of_the_tile(net, moves):
    assert coupling.moves_in_tile(net) is moves


def test_centre_charge_by_hand(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text(TILE_CASE)
    totals = coupling.centre_couplings(path)
    # D0_1 twice (3 aF), SN0 1 aF, the neighbour's FIRED 3 aF and CCLK_2 1 aF, each swinging 3.3 V
    assert totals == pytest.approx({"D0_1": 3e-18, "xpixel_1_1_sn0": 1e-18, "xpixel_2_1_fired": 3e-18,
                                    "CCLK_2": 1e-18}, rel=1e-12)
    assert coupling.coupled_charge(totals) == pytest.approx(3.3 * 8e-18, rel=1e-12)


def test_tile_without_the_centre_fails(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text(TILE_CASE.replace("xpixel_1_1_pd", "xpixel_1_2_pd"))
    with pytest.raises(RhipsError, match="no net xpixel_1_1_pd"):
        coupling.centre_couplings(path)


def test_tile_with_a_garbled_value_fails(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text(TILE_CASE.replace("3e-18", "3x-18"))
    with pytest.raises(RhipsError, match="can't read capacitance"):
        coupling.centre_couplings(path)


def test_extracted_tile_prints_the_centre_charge(extracted_tile, capsys, charge_limit):
    assert coupling.main(["--tile", str(extracted_tile)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    value = float(printed.split("centre_pd_ac = ")[1].split()[0])
    assert 0 <= value <= charge_limit
