"""Dark bench: crossing integral, grid and log checks, and the photodiode node against hand figures."""

import contextlib
import io
import math
import re

import pytest

from rhips import bench, spice
from rhips.errors import RhipsError
from rhips.measure import dark
from rhips.tables import DeviceTables

VDD = 3.3
VREF = bench.VREF
SWING = VDD - VREF

DIODE = re.compile(r"sky130_fd_pr__diode_pw2nd_05v5\b(.*)$", re.IGNORECASE | re.MULTILINE)
SIZE = re.compile(r"\b(area|perim)\s*=\s*([0-9.eE+-]+)")
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def grid(capacitance, leakage, step=0.05, top=VDD, bottom=VREF):
    """Points from top down to bottom of a node whose C and I are functions of V."""
    count = round((top - bottom) / step) + 1
    voltages = [top - index * (top - bottom) / (count - 1) for index in range(count)]
    return [(v, capacitance(v), leakage(v)) for v in voltages]


def log_text(points, charge_fc=None, dark_mid_fa=75244.4, count=None):
    lines = [f"pd_point {v:g} {c:.6g} {i:.6g}" for v, c, i in points]
    if charge_fc is None:
        charge_fc = dark.charge(points) * 1e15
    lines += [f"grid_points = {len(points) if count is None else count}", "grid_step_mv = 50",
              f"charge_fc = {charge_fc:.6g}", f"dark_mid_fa = {dark_mid_fa:g}"]
    return "\n".join(lines) + "\n"


GOOD = grid(lambda v: 120e-15, lambda v: 75e-12, step=0.5)


# Integral

def test_constant_node_by_hand():
    # 120 fF over 2 V at 80 pA is exactly 3 ms
    points = grid(lambda v: 120e-15, lambda v: 80e-12)
    assert dark.crossing_time(points) == pytest.approx(120e-15 * SWING / 80e-12, rel=1e-12)
    assert dark.crossing_time(points) == pytest.approx(3e-3, rel=1e-12)
    assert dark.charge(points) == pytest.approx(240e-15, rel=1e-12)


@pytest.mark.parametrize("capacitance, leakage, exact", [
    # leakage rising linearly toward VDD: C / (I0 a) ln(1 + a swing)
    (lambda v: 100e-15, lambda v: 50e-12 * (1 + 0.5 * (v - VREF)),
     100e-15 / (50e-12 * 0.5) * math.log(1 + 0.5 * SWING)),
    # junction-like C = K / sqrt(0.7 + V) at constant leakage: 2 K (sqrt(4.0) - sqrt(2.0)) / I
    (lambda v: 150e-15 / math.sqrt(0.7 + v), lambda v: 60e-12,
     2 * 150e-15 * (math.sqrt(0.7 + VDD) - math.sqrt(0.7 + VREF)) / 60e-12),
])
def test_integral_on_made_up_tables(capacitance, leakage, exact):
    found = dark.crossing_time(grid(capacitance, leakage))
    print(f"\n{found * 1e3:.6f} ms against {exact * 1e3:.6f} ms", flush=True)
    assert found == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("start", [VDD, 3.2913, 3.25, 1.31])
def test_integral_from_a_start_below_vdd(start):
    points = grid(lambda v: 120e-15, lambda v: 80e-12)
    assert dark.crossing_time(points, start) == pytest.approx(120e-15 * (start - VREF) / 80e-12, rel=1e-9)


# Grid checks

def test_good_grid_passes():
    dark.check_grid(GOOD, VDD, VREF, "made-up")


@pytest.mark.parametrize("leak, passes", [(1e-21, True), (0.0, False), (-1e-21, False)])
def test_leakage_just_past_zero(leak, passes):
    points = [(v, c, leak if abs(v - 2.3) < 1e-9 else i) for v, c, i in GOOD]
    if passes:
        dark.check_grid(points, VDD, VREF, "made-up")
    else:
        with pytest.raises(RhipsError, match="dark current at 2.3 V"):
            dark.check_grid(points, VDD, VREF, "made-up")


def test_leakage_that_changes_sign_fails():
    # A reset device that leaks more than the photodiode below 2 V would hold PD there
    points = grid(lambda v: 120e-15, lambda v: 10e-15 * (v - 2.0))
    with pytest.raises(RhipsError, match="would not fall"):
        dark.check_grid(points, VDD, VREF, "made-up")


@pytest.mark.parametrize("points, says", [
    ([], "at least 2"),
    (GOOD[:1], "at least 2"),
    ([GOOD[0], GOOD[2], GOOD[1], *GOOD[3:]], "not monotonic"),
    ([GOOD[0], GOOD[1], GOOD[1], *GOOD[2:]], "not monotonic"),
    (list(reversed(GOOD)), "not monotonic"),
    (GOOD[:-1], "not from VDD"),
    (GOOD[1:], "not from VDD"),
    ([(v, -c if abs(v - 2.3) < 1e-9 else c, i) for v, c, i in GOOD], "capacitance at 2.3 V"),
])
def test_bad_grid_fails(points, says):
    with pytest.raises(RhipsError, match=says):
        dark.check_grid(points, VDD, VREF, "made-up")


# Logs

def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_log_gives_the_grid(tmp_path):
    points, figures = dark.read_node(write_log(tmp_path, log_text(GOOD)), VDD)
    assert [v for v, _, _ in points] == pytest.approx([3.3, 2.8, 2.3, 1.8, 1.3])
    assert figures["charge_fc"] == pytest.approx(240)
    assert dark.crossing_time(points) == pytest.approx(3.2e-3)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RhipsError, match="missing"):
        dark.read_node(tmp_path / "absent.log", VDD)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("pd_point 2.3 1.2e-13 7.5e-11", "pd_point 2.3 garbage 7.5e-11"), "garbled"),
    (lambda text: text.replace("pd_point 2.3 1.2e-13 7.5e-11", "pd_point 2.3 nan 7.5e-11"), "garbled"),
    (lambda text: text.replace("pd_point 2.3 1.2e-13 7.5e-11", "pd_point 2.3 1.2e-13"), "garbled"),
    (lambda text: re.sub(r"(?m)^pd_point.*\n", "", text), "no grid point"),
    (lambda text: text.replace("pd_point 1.3 1.2e-13 7.5e-11\n", ""), "not from VDD"),
    (lambda text: text.replace("charge_fc = 240", "charge_fc = garbage"), "no charge_fc"),
    (lambda text: text.replace("dark_mid_fa = 75244.4\n", ""), "no dark_mid_fa"),
    (lambda text: text.replace("dark_mid_fa = 75244.4", "dark_mid_fa = -3"), "mid-swing"),
    (lambda text: text.replace("charge_fc = 240", "charge_fc = 480"), "against charge_fc"),
    (lambda text: text.replace("grid_points = 5", "grid_points = 41"), "against grid_points"),
    (lambda text: text + "Error: the pixel is not in its pre-fire state with PD at 2.3 V\n", "run failed"),
    (lambda text: "Warning: source stepping failed\nNote: Transient op started\n" + text, "did not converge"),
])
def test_garbled_or_failed_log_fails(tmp_path, edit, says):
    text = edit(log_text(GOOD))
    with pytest.raises(RhipsError, match=says):
        dark.read_node(write_log(tmp_path, text), VDD)


# Command

def signoff_environment(monkeypatch, tmp_path, netlist, temperature=85, corner="tt"):
    header = tmp_path / "header.spice"
    header.write_text(f"* {corner} temp={temperature}\n{spice.lib_line(corner)}\n.temp {temperature}\n")
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("NETLIST", netlist), ("HEADER", header), ("DIR", folder), ("VDD", VDD),
                        ("TEMP", temperature)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return folder


def one_error_line(capsys):
    captured = capsys.readouterr()
    error = captured.err.strip()
    print(f"\n{error}", flush=True)
    assert error.startswith("dark: error:") and "\n" not in error
    assert "crossing_ms" not in captured.out
    return error


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert dark.main([]) == 1
    assert "SIGNOFF_NETLIST" in one_error_line(capsys)


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, tmp_path / "absent.spice")
    assert dark.main([]) == 1
    assert "missing" in one_error_line(capsys)


@pytest.mark.parametrize("text", [
    "* empty\n",
    ".subckt pwm_pixel VDD VSS RST_B RST VREF VBN D0 D1 D2 D3 CCLK RMRE RRRE RBL0 RBL1 RBL2 RBL3 PRDY\n"
    "X0 VSS pd sky130_fd_pr__diode_pw2nd_05v5 area=135 perim=46\n",
])
def test_garbled_netlist_fails(monkeypatch, tmp_path, capsys, text):
    netlist = tmp_path / "pwm_pixel.spice"
    netlist.write_text(text)
    signoff_environment(monkeypatch, tmp_path, netlist)
    assert dark.main([]) == 1
    assert "no complete .subckt pwm_pixel" in one_error_line(capsys)


def test_failed_run_fails(monkeypatch, tmp_path, capsys):
    # Complete, but with a device that the kit does not have, so ngspice stops
    netlist = tmp_path / "pwm_pixel.spice"
    netlist.write_text(
        ".subckt pwm_pixel VDD VSS RST_B RST VREF VBN D0 D1 D2 D3 CCLK RMRE RRRE RBL0 RBL1 RBL2 RBL3 PRDY\n"
        "X0 VSS pd nokit_photodiode area=135 perim=46\n.ends\n")
    signoff_environment(monkeypatch, tmp_path, netlist)
    assert dark.main([]) == 1
    assert "failed" in one_error_line(capsys)


# Extracted pixel at tt and 85 C

@pytest.fixture(scope="module")
def hot(extracted_netlist, tmp_path_factory):
    """The dark bench's printed figures and run folder on the extracted pixel at tt and 85 C."""
    tmp_path = tmp_path_factory.mktemp("dark_hot")
    with pytest.MonkeyPatch.context() as monkeypatch:
        folder = signoff_environment(monkeypatch, tmp_path, extracted_netlist)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = dark.main([])
    print(f"\n{printed.getvalue()}", flush=True)
    assert status == 0
    return spice.parse_figures(printed.getvalue()), folder


def test_transient_agrees_with_the_integral(hot):
    figures, _ = hot
    # The transient starts from PD after the reset kick, and the integral from the same level
    # must land within 1 %
    assert figures["transient_kick_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["transient_ratio"] == pytest.approx(1, abs=0.02)


def test_crossing_by_hand(hot, extracted_netlist, repo_root):
    """The integral against the photodiode's own C and leakage at mid-swing over the swing."""
    figures, _ = hot
    text = extracted_netlist.read_text()
    sizes = dict(SIZE.findall(DIODE.search(text).group(1)))
    area, perimeter = float(sizes["area"]), float(sizes["perim"])
    wiring = 0.0
    for line in text.splitlines():
        match = CAPACITOR.match(line)
        if match and "pd" in (match.group(1).lower(), match.group(2).lower()):
            wiring += float(match.group(3))

    # Junction C and leakage per um2 and per um from the device tables, at mid-swing
    diode = DeviceTables(repo_root / "tables").photodiode("tt", 85)
    middle = (VDD + VREF) / 2
    capacitance = (area * diode.value("c_area", v=middle) + perimeter * diode.value("c_perim", v=middle)
                   + wiring)
    leakage = area * diode.value("i_area", v=middle) + perimeter * diode.value("i_perim", v=middle)
    by_hand = capacitance * SWING / leakage
    print(f"\n{figures['crossing_ms']:.4f} ms against {capacitance * 1e15:.1f} fF x {SWING:g} V / "
          f"{leakage * 1e12:.2f} pA = {by_hand * 1e3:.4f} ms", flush=True)

    # A band of 0.65 to 1.5 catches a factor of two either way
    assert 0.65 < figures["crossing_ms"] * 1e-3 / by_hand < 1.5
    assert figures["dark_mid_fa"] * 1e-15 == pytest.approx(leakage, rel=0.25)


def test_capacitance_by_two_methods(extracted_netlist, tmp_path):
    """The small-signal capacitance at 2.3 V against a 10 mV/us ramp through 2.3 V."""
    found = bench.run_deck("pd_node", extracted_netlist, "tt", 85, tmp_path, "pd_node_check",
                           csparams={"check": 1}, expect=["check_ac_ff", "check_ramp_ff"])
    print(f"\nat {found['check_v']:g} V: small-signal {found['check_ac_ff']:.3f} fF, "
          f"ramp {found['check_ramp_ff']:.3f} fF", flush=True)
    assert found["check_ramp_ff"] == pytest.approx(found["check_ac_ff"], rel=0.02)


@pytest.mark.parametrize("step, close", [(0.005, True), (0.05, False)])
def test_grid_resolves_the_charge_at_vref(extracted_netlist, tmp_path, step, close):
    """The charge on the bench's grid against a 1 mV grid, at tt and 27 C.

    The comparator's capacitance on PD peaks at VREF, so a coarse grid's trapezoids overstate
    the charge, and 0.02 % of it is 0.4 us of a 4 ms crossing.
    """
    found = {}
    for spacing in (step, 0.001):
        found[spacing] = bench.run_deck("pd_node", extracted_netlist, "tt", 27, tmp_path, f"pd_node_{spacing:g}",
                                        csparams={"step": spacing}, expect=["charge_fc"])["charge_fc"]
    error = found[step] / found[0.001] - 1
    print(f"\ncharge {found[step]:.3f} fC on a {step * 1e3:g} mV grid, {found[0.001]:.3f} fC on 1 mV: "
          f"{100 * error:+.3f} %", flush=True)
    assert (abs(error) < 2e-4) == close
