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


def log_text(points, charge_fc=None, dark_mid_fa=75244.4, count=None, comps=None):
    comps = comps or [0.0] * len(points)
    lines = [f"pd_point {v:g} {c:.6g} {i:.6g} {comp:g}" for (v, c, i), comp in zip(points, comps)]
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


# Capacitance past the comparator's trip

def sloped(v):
    return 100e-15 + 20e-15 * (VDD - v)


SLOPED = grid(sloped, lambda v: 75e-12, step=0.25)
SPIKE = 9e-15


def tripped(comps):
    """SLOPED with a Miller peak at every point whose COMP is given high, and that grid with its COMP column."""
    spiked = [(v, c + SPIKE if comp > 0 else c, i) for (v, c, i), comp in zip(SLOPED, comps)]
    return [(*point, comp) for point, comp in zip(spiked, comps)]


def foot(comp, count=1):
    return [0.0] * (len(SLOPED) - count) + [comp] * count


@pytest.mark.parametrize("comp, kept", [(1.6499, True), (1.6501, False), (3.3, False)])
def test_trip_peak_at_the_foot(comp, kept):
    points = dark.pre_fire(tripped(foot(comp)), VDD, "made-up")
    assert points[-1][1] == pytest.approx(sloped(VREF) + (SPIKE if kept else 0.0), rel=1e-9)
    assert dark.charge(points) == pytest.approx(dark.charge(SLOPED) + (SPIKE / 2 * 0.25 if kept else 0.0), rel=1e-9)


def test_two_tripped_points_take_the_slope_above():
    points = dark.pre_fire(tripped(foot(3.3, count=2)), VDD, "made-up")
    assert [c for _, c, _ in points] == pytest.approx([c for _, c, _ in SLOPED], rel=1e-9)


def test_trip_charge_by_hand():
    # A 9 fF peak over the last 0.25 V interval adds half of 9 fF times 0.25 V
    raw = dark.charge([point[:3] for point in tripped(foot(3.3))])
    assert raw - dark.charge(dark.pre_fire(tripped(foot(3.3)), VDD, "made-up")) == pytest.approx(1.125e-15, rel=1e-9)


@pytest.mark.parametrize("comps, says", [
    ([0.0] * (len(SLOPED) - 2) + [3.3, 0.0], "low again"),
    ([0.0, 3.3] + [3.3] * (len(SLOPED) - 2), "fewer than two"),
    ([3.3] * len(SLOPED), "fewer than two"),
])
def test_trip_away_from_the_foot_fails(comps, says):
    with pytest.raises(RhipsError, match=says):
        dark.pre_fire(tripped(comps), VDD, "made-up")


def test_log_charge_is_taken_before_the_trip(tmp_path):
    grid_points = tripped(foot(3.3))
    raw = [point[:3] for point in grid_points]
    text = log_text(raw, comps=[point[3] for point in grid_points])
    points, figures = dark.read_node(write_log(tmp_path, text), VDD)
    assert figures["charge_fc"] == pytest.approx(dark.charge(raw) * 1e15, rel=1e-5)
    assert dark.charge(points) == pytest.approx(dark.charge(SLOPED), rel=1e-5)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RhipsError, match="missing"):
        dark.read_node(tmp_path / "absent.log", VDD)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("pd_point 2.3 1.2e-13 7.5e-11 0", "pd_point 2.3 garbage 7.5e-11 0"), "garbled"),
    (lambda text: text.replace("pd_point 2.3 1.2e-13 7.5e-11 0", "pd_point 2.3 nan 7.5e-11 0"), "garbled"),
    (lambda text: text.replace("pd_point 2.3 1.2e-13 7.5e-11 0", "pd_point 2.3 1.2e-13 7.5e-11"), "garbled"),
    (lambda text: text.replace("pd_point 2.3 1.2e-13 7.5e-11 0", "pd_point 2.3 1.2e-13 7.5e-11 x"), "garbled"),
    (lambda text: re.sub(r"(?m)^pd_point.*\n", "", text), "no grid point"),
    (lambda text: text.replace("pd_point 1.3 1.2e-13 7.5e-11 0\n", ""), "not from VDD"),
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


def node_charge(netlist, folder, step, pre_fire=True):
    bench.run_deck("pd_node", netlist, "tt", 27, folder, f"pd_node_{step:g}", csparams={"step": step},
                   expect=["charge_fc"])
    log = folder / f"pd_node_{step:g}" / "run.log"
    points, _ = dark.read_node(log, VDD)
    return dark.charge(points if pre_fire else [point[:3] for point in dark.read_grid(log.read_text(), log)])


@pytest.fixture(scope="module")
def fine_charge(extracted_netlist, tmp_path_factory):
    """The pre-fire charge on a 0.8 mV grid, run once for both cases."""
    return node_charge(extracted_netlist, tmp_path_factory.mktemp("fine_grid"), 0.0008)


@pytest.mark.parametrize("step, pre_fire, close", [(0.002, True, True), (0.05, False, False)])
def test_grid_resolves_the_charge_at_vref(extracted_netlist, tmp_path, fine_charge, step, pre_fire, close):
    """The charge on a grid against the pre-fire charge on a 0.8 mV grid, at tt and 27 C.

    A 50 mV grid that counts the trip's Miller peak overstates the charge, and 0.003 % of
    it is 0.12 us of a 4 ms crossing.
    """
    found = node_charge(extracted_netlist, tmp_path, step, pre_fire)
    reference = fine_charge
    error = found / reference - 1
    print(f"\ncharge {found * 1e15:.4f} fC on a {step * 1e3:g} mV grid{'' if pre_fire else ' with the peak'}, "
          f"{reference * 1e15:.4f} fC on 0.8 mV: {100 * error:+.4f} %", flush=True)
    assert (abs(error) < 3e-5) == close


def foot_time(points, current, top):
    """Integral of C / (I + I_dark) from top down to the grid's foot."""
    total = 0.0
    for (upper, c_upper, i_upper), (lower, c_lower, i_lower) in zip(points, points[1:]):
        if lower >= top:
            continue
        if upper > top:
            share = (top - lower) / (upper - lower)
            c_upper, i_upper, upper = c_lower + (c_upper - c_lower) * share, i_lower + (i_upper - i_lower) * share, top
        total += (c_upper / (current + i_upper) + c_lower / (current + i_lower)) / 2 * (upper - lower)
    return total


def test_charge_at_the_trip_against_a_transient(extracted_netlist, tmp_path):
    """A lit pixel released 20 mV above VREF crosses as the pre-fire grid says, not the raw one.

    At the last point the comparator has tripped, and its small-signal capacitance holds the
    trip's Miller peak. A light of 64 pA, about that of the step-3999 target, must not see it.
    """
    current, top = 64e-12, VREF + 0.02
    bench.run_deck("pd_node", extracted_netlist, "tt", 27, tmp_path, "pd_node", expect=["charge_fc"])
    log = tmp_path / "pd_node" / "run.log"
    points, _ = dark.read_node(log, VDD)
    raw = [point[:3] for point in dark.read_grid(log.read_text(), log)]
    expected, counted = foot_time(points, current, top), foot_time(raw, current, top)

    deck = "\n".join([
        "* lit pixel from 20 mV above VREF", spice.lib_line("tt"), ".temp 27", f".include {extracted_netlist}",
        ".option reltol=1e-4 gmin=1e-18 chgtol=1e-15", f"vdd VDD 0 {VDD}", f"vref VREF 0 {VREF}",
        *bench.bias(), bench.pixel(nets={"RST_B": "VDD", "RST": "0", "D0": "0", "D1": "0", "D2": "0", "D3": "0",
                                         "CCLK": "0", "RMRE": "0", "RRRE": "0", "RBL0": "VDD", "RBL1": "VDD",
                                         "RBL2": "VDD", "RBL3": "VDD", "PRDY": "VDD"}),
        f"iph xdut.pd 0 {current:g}", f".ic v(xdut.pd)={top:g} v(xdut.fired)=0",
        ".control", f"tran 1n {1.4 * expected:.6g} 0 20n", "meas tran cross when v(xdut.pd)=1.3 fall=1",
        "print cross", ".endc", ".end"]) + "\n"
    simulated = spice.run(deck, "foot", tmp_path, expect=["cross"])["cross"]
    print(f"\nfrom {top:g} V to VREF at {current * 1e12:g} pA: transient {simulated * 1e6:.3f} us, pre-fire grid "
          f"{expected * 1e6:.3f} us, grid with the trip's peak {counted * 1e6:.3f} us", flush=True)

    # The peak is worth about 0.07 us here, and the transient must sit near the pre-fire figure
    peak = counted - expected
    assert peak > 0.03e-6, f"trip charge: the grid's charge holds only {peak * 1e6:.3f} us of trip peak"
    assert abs(simulated - expected) < 0.4 * peak, "trip charge: the transient is off the pre-fire grid"
    assert abs(simulated - counted) > 0.6 * peak, "trip charge: the transient sees the trip's peak"
