"""Read-line dip and its hand estimate."""

import numpy as np
import pytest

from conftest import REPO
from rhips.errors import RhipsError
from rhips.measure import line_dip

CASE = REPO / "tests" / "cases" / "line_dip_2x2.spice"
VDD = 3.3
LINES = ("RBL0_1", "RBL1_1", "RBL2_1", "RBL3_1")


def lines_table(path, dips, stop=line_dip.STOP, step=1e-9):
    """A wrdata table with RBL1_1 falling from VDD to ground at the pull and each victim dipping with it."""
    times = np.arange(0.0, stop + step / 2, step)
    share = np.clip((times - line_dip.PULL) / 20e-9, 0.0, 1.0)
    columns = {name: VDD - dips.get(name, 0.0) * share for name in LINES}
    columns["RBL1_1"] = VDD * (1 - share)
    rows = [" time " + " ".join(f"v({name})" for name in columns)]
    for index, time in enumerate(times):
        rows.append(f" {time:.8e} " + " ".join(f"{volts[index]:.8e}" for volts in columns.values()))
    path.write_text("\n".join(rows) + "\n")
    return path


def column_load(tmp_path):
    """A column load with 0.5 fF more between RBL0_1 and RBL1_1 and 50 fF more on RBL0_1."""
    path = tmp_path / "load.spice"
    path.write_text(".subckt load VDD VSS RBL0_1 RBL1_1 RBL2_1\n"
                    "c_a RBL0_1 RBL1_1 0.5f\nc_b RBL0_1 VSS 49.5f\n"
                    "c_c RBL2_1 RBL1_1 1f\nc_d RBL2_1 VSS 59f\n.ends\n")
    return path


# Simulated dips

def test_dip_and_ratio(tmp_path):
    table = lines_table(tmp_path / "lines.txt", {"RBL0_1": 0.030, "RBL2_1": 0.052})
    found, judged = line_dip.judge(table, [CASE])
    print(f"RBL0_1 {found['RBL0_1'].dip * 1e3:.3f} mV against {found['RBL0_1'].hand * 1e3:.3f} mV", flush=True)

    # RBL0_1 holds 0.5 fF to RBL1_1 of 50 fF, RBL2_1 1 fF of 60 fF
    assert found["RBL0_1"].swing == pytest.approx(VDD)
    assert found["RBL0_1"].dip == pytest.approx(0.030)
    assert found["RBL0_1"].hand == pytest.approx(0.5 / 50 * VDD)
    assert found["RBL0_1"].ratio == pytest.approx(0.030 / 0.033)
    assert found["RBL2_1"].ratio == pytest.approx(0.052 / 0.055)
    assert judged.name == "RBL0_1"


# RBL0_1 dips 0.033 V and RBL2_1 0.055 V by hand
@pytest.mark.parametrize("dips, expected", [
    ({"RBL0_1": 0.033 * 1.2, "RBL2_1": 0.055 * 1.1}, "RBL0_1"),
    ({"RBL0_1": 0.033 * 1.1, "RBL2_1": 0.055 * 1.2}, "RBL2_1"),
    ({"RBL0_1": 0.033 / 1.2, "RBL2_1": 0.055 * 1.1}, "RBL0_1"),
    ({"RBL0_1": 0.033 * 1.1, "RBL2_1": 0.055 / 1.2}, "RBL2_1"),
])
def test_farthest_ratio_either_order(tmp_path, dips, expected):
    _, judged = line_dip.judge(lines_table(tmp_path / "lines.txt", dips), [CASE])
    print(f"{dips} picks {judged.name}", flush=True)
    assert judged.name == expected


def test_victim_that_rises_fails(tmp_path):
    with pytest.raises(RhipsError, match="shows no dip"):
        line_dip.judge(lines_table(tmp_path / "lines.txt", {"RBL0_1": -0.01, "RBL2_1": 0.05}), [CASE])


@pytest.mark.parametrize("factor, flagged", [(0.97, []), (2.0, ["RBL0_1"]), (0.5, ["RBL0_1"])])
def test_factor_of_two_is_caught(tmp_path, factor, flagged):
    # RBL2_1 dips exactly its hand figure, RBL0_1 that times the factor
    dips = {"RBL0_1": factor * 0.5 / 50 * VDD, "RBL2_1": 1 / 60 * VDD}
    found, _ = line_dip.judge(lines_table(tmp_path / "lines.txt", dips), [CASE])
    apart = [victim.name for victim in line_dip.disagreeing(found)]
    print(f"RBL0_1 at {factor:g} times its hand dip: {apart or 'agrees'}", flush=True)
    assert apart == flagged


def test_missing_column(tmp_path):
    table = lines_table(tmp_path / "lines.txt", {"RBL0_1": 0.03})
    text = table.read_text().splitlines()
    table.write_text("\n".join(" ".join(line.split()[:3]) for line in text) + "\n")
    print("table without v(RBL2_1)", flush=True)
    with pytest.raises(RhipsError, match=r"no column v\(RBL2_1\)"):
        line_dip.dips(table)


def test_table_stops_early(tmp_path):
    table = lines_table(tmp_path / "lines.txt", {"RBL0_1": 0.03}, stop=500e-9)
    print("table that ends at 500 ns", flush=True)
    with pytest.raises(RhipsError, match="before the end"):
        line_dip.dips(table)


def test_garbled_number(tmp_path):
    table = lines_table(tmp_path / "lines.txt", {"RBL0_1": 0.03})
    text = table.read_text().splitlines()
    text[300] = text[300].replace("e+00", "e+0x", 1)
    table.write_text("\n".join(text) + "\n")
    print("table with a garbled value on line 301", flush=True)
    with pytest.raises(RhipsError, match="not a number"):
        line_dip.dips(table)


def test_missing_table(tmp_path):
    print("no table", flush=True)
    with pytest.raises(RhipsError, match="missing"):
        line_dip.dips(tmp_path / "lines.txt")


def test_aggressor_that_never_falls(tmp_path):
    table = lines_table(tmp_path / "lines.txt", {"RBL0_1": 0.03})
    text = table.read_text().replace("v(RBL1_1)", "v(RBL9_1)", 1).replace("v(RBL3_1)", "v(RBL1_1)", 1)
    table.write_text(text)
    print("RBL1_1 held at VDD", flush=True)
    with pytest.raises(RhipsError, match="not pulled down"):
        line_dip.dips(table)


# Hand sums

def test_hand_sum_of_the_case():
    couple, total = line_dip.line_capacitance([CASE], "RBL0_1")
    print(f"RBL0_1: {couple * 1e15:.3f} fF of {total * 1e15:.3f} fF", flush=True)
    assert couple == pytest.approx(0.5e-15)
    assert total == pytest.approx(50e-15)
    assert line_dip.line_capacitance([CASE], "RBL2_1") == pytest.approx((1e-15, 60e-15))


def test_hand_sum_over_both_files(tmp_path):
    couple, total = line_dip.line_capacitance([CASE, column_load(tmp_path)], "RBL0_1")
    print(f"RBL0_1 with its load: {couple * 1e15:.3f} fF of {total * 1e15:.3f} fF", flush=True)
    assert couple == pytest.approx(1e-15)
    assert total == pytest.approx(100e-15)


def test_doubled_coupling_doubles_the_hand_dip(tmp_path):
    # Move 0.5 fF from VSS to RBL1_1, so that C_total holds still
    doubled = tmp_path / "line_dip_2x2_doubled.spice"
    text = CASE.read_text()
    for old, new in (("C0 RBL0_1 RBL1_1 0.3f", "C0 RBL0_1 RBL1_1 0.6f"),
                     ("C1 RBL1_1 RBL0_1 0.2f", "C1 RBL1_1 RBL0_1 0.4f"),
                     ("C2 RBL0_1 VSS 47f", "C2 RBL0_1 VSS 46.5f")):
        assert old in text
        text = text.replace(old, new)
    doubled.write_text(text)

    single = line_dip.hand_dip(*line_dip.line_capacitance([CASE], "RBL0_1"), VDD)
    double = line_dip.hand_dip(*line_dip.line_capacitance([doubled], "RBL0_1"), VDD)
    print(f"hand dip {single * 1e3:.3f} mV, {double * 1e3:.3f} mV with C_couple doubled", flush=True)
    assert single == pytest.approx(0.033)
    assert double == pytest.approx(2 * single, rel=1e-12)


def test_victim_without_coupling():
    print("RBL3_1 has no card to RBL1_1", flush=True)
    with pytest.raises(RhipsError, match="no capacitance to RBL1_1"):
        line_dip.line_capacitance([CASE], "RBL3_1")


def test_garbled_capacitor(tmp_path):
    garbled = tmp_path / "line_dip_2x2_garbled.spice"
    garbled.write_text(CASE.read_text().replace("C2 RBL0_1 VSS 47f", "C2 RBL0_1 VSS 47ff"))
    print("capacitor value 47ff", flush=True)
    with pytest.raises(RhipsError, match="garbled"):
        line_dip.line_capacitance([garbled], "RBL0_1")


def test_missing_netlist(tmp_path):
    print("no netlist", flush=True)
    with pytest.raises(RhipsError, match="missing"):
        line_dip.line_capacitance([tmp_path / "pwm_tile4.spice"], "RBL0_1")


def test_outside_the_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert line_dip.main([]) == 1
    print(capsys.readouterr().err.strip(), flush=True)


@pytest.mark.parametrize("absent", ["netlist", "header"])
def test_missing_netlist_or_header(tmp_path, monkeypatch, absent):
    files = {"netlist": tmp_path / "cells.spice", "header": tmp_path / "header.spice"}
    files["netlist"].write_text(".subckt pwm_tile4 VDD VSS\n.ends\n")
    files["header"].write_text(".temp 27\n")
    files[absent].unlink()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(files["netlist"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(files["header"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    print(f"no {absent}", flush=True)
    with pytest.raises(RhipsError, match="missing"):
        line_dip.environment()
