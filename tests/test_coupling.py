"""Coupling to the photodiode node."""

import re
import time
import tomllib

import pytest

from rhips import spice
from rhips.bench import header, pixel
from rhips.cells.pixel import PORTS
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
