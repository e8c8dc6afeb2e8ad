"""Retention bench: hold logic, droop against a hand calculation, and the mismatched write device."""

import math
import re

import pytest

from rhips import bench, reference, spice
from rhips.errors import RhipsError
from rhips.measure import retention_mismatch
from rhips.sizing import load_sizing

# Thick gate oxide of the g5v0d10v5 devices, 11.6 nm
OXIDE_CAPACITANCE = 3.9 * 8.854e-12 / 11.6e-9

CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def wiring_on(netlist, net):
    """Summed extracted capacitance from every other net to this one, in farads."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        match = CAPACITOR.match(line)
        if match and net in (match.group(1).lower(), match.group(2).lower()):
            total += float(match.group(3))
    return total


def off_current(corner, temperature, w, l, level, folder):
    """Write device off current into a storage node at level, from an operating point at abstol 1e-18."""
    deck = "\n".join([
        "* write device off current", spice.lib_line(corner), f".temp {temperature}",
        ".option gmin=1e-18 abstol=1e-18",
        f"vsn sn 0 {level:g}",
        f"xwrite 0 0 sn 0 sky130_fd_pr__nfet_g5v0d10v5 w={w:g} l={l:g} "
        f"ad={0.29 * w:g} as={0.29 * w:g} pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g}",
        ".control", "op", "let leak = -i(vsn)", "print leak", ".endc", ".end"])
    return spice.run(deck + "\n", "off_current", folder, expect=["leak"])["leak"]


def hold_from_reads(reads):
    """Longest hold up to which every read returned its value, from {hold: passed}."""
    hold = 0
    for time in sorted(reads):
        if not reads[time]:
            break
        hold = time
    return hold


@pytest.mark.parametrize("reads, hold", [
    ({500: 1, 1000: 1, 2000: 0, 3000: 1}, 1000),
    ({500: 0, 1000: 1}, 0),
    ({500: 1, 1000: 1}, 1000),
    ({1000: 1, 500: 1, 2000: 0}, 1000),
])
def test_hold_from_reads(reads, hold):
    assert hold_from_reads(reads) == hold


def test_droop_rate_by_hand(extracted_netlist, repo_root, tmp_path):
    """Droop of a stored 1 at ff and 85 C against the write device's leakage over the node's capacitance."""
    sizing = load_sizing(repo_root / "sizing" / "pwm_pixel.toml")
    result = reference.droop(extracted_netlist, "ff", 85, tmp_path, 0.2, stop=2e-3, max_step=10e-6)
    span = result["final_time"] - 270e-9
    simulated = (result["written"] - result["final"]) / span

    # Read gate W L Cox and the extracted wiring; the overlaps and the junction add about 0.5 fF
    read = sizing["read"]
    capacitance = read.w * read.l * 1e-12 * OXIDE_CAPACITANCE + wiring_on(extracted_netlist, "sn0")
    level = (result["written"] + result["final"]) / 2
    write = sizing["write"]
    leak = off_current("ff", 85, write.w, write.l, level, tmp_path)
    by_hand = leak / capacitance
    print(f"\nSN0 {result['written']:.3f} to {result['final']:.3f} V in {span * 1e3:.2f} ms: "
          f"{simulated * 1e-3:.4f} V/ms; by hand {leak * 1e12:.3f} pA at {level:.2f} V over "
          f"{capacitance * 1e15:.2f} fF: {by_hand * 1e-3:.4f} V/ms", flush=True)

    # A band of 0.65 to 1.5 catches a factor of two either way
    assert 0.65 < simulated / by_hand < 1.5


def test_hold_follows_the_reads(extracted_netlist, tmp_path):
    """With 1.6 pA of light the 1 is lost inside the grid, and hold_ms is the last read before it."""
    figures = bench.run_deck("retention", extracted_netlist, "tt", 27, tmp_path, "retention_lit_1p6",
                             params={"light": 1.6e-12}, expect=["hold_ms", "hold0_ms", "grid_stop_ms"])
    reads = {int(name.rsplit("_", 1)[1]): figures[name] for name in figures if name.startswith("read_one_")}
    levels = {int(name.rsplit("_", 1)[1]): figures[name] for name in figures if name.startswith("sn_one_")}
    print("\n" + ", ".join(f"{time} us: SN0 {levels[time]:.3f} V reads {reads[time]:g}" for time in sorted(reads)),
          flush=True)
    assert len(reads) == 8 and figures["grid_stop_ms"] == 8
    assert 0 < figures["hold_ms"] < 8, "the light did not make the 1 fail inside the grid"
    assert figures["hold_ms"] * 1000 == hold_from_reads(reads)
    failed = min(time for time, passed in reads.items() if not passed)
    assert levels[failed] < levels[hold_from_reads(reads)]
    assert figures["hold0_ms"] == 8


def test_halving_gmin_keeps_the_droop(extracted_netlist, tmp_path):
    """At ff and 85 C the droop to 1 V must move by under 5 % when gmin is halved."""
    holds = {}
    for gmin in (reference.GMIN, reference.GMIN / 2):
        result = reference.droop(extracted_netlist, "ff", 85, tmp_path, 1.0, gmin=gmin, stop=10e-3)
        assert result["hold"] is not None
        holds[gmin] = result["hold"]
    full, half = holds.values()
    print(f"\ndroop to 1 V: {full * 1e3:.4f} ms at gmin 1e-18, {half * 1e3:.4f} ms at 5e-19", flush=True)
    assert abs(half - full) / full < 0.05


# Mismatched write device

def test_write_device_of_the_extracted_pixel(extracted_netlist):
    lines, w, l = retention_mismatch.write_devices(extracted_netlist.read_text(), extracted_netlist)
    assert len(lines) == 1
    assert (w, l) == (0.42, 2.73)


def test_gate_shift_by_hand():
    # 4.32 sigma of 9.76 mV um over the square root of 0.42 x 2.73 um2
    assert retention_mismatch.gate_shift(9.7611e-3, 0.42, 2.73) == pytest.approx(
        4.32 * 9.7611e-3 / math.sqrt(0.42 * 2.73), rel=1e-12)
    assert retention_mismatch.gate_shift(9.7611e-3, 0.42, 2.73) == pytest.approx(0.039380, rel=1e-4)


@pytest.mark.parametrize("w, l", [(0.0, 2.73), (0.42, -1.0)])
def test_gate_shift_needs_an_area(w, l):
    with pytest.raises(RhipsError, match="no area"):
        retention_mismatch.gate_shift(9.7611e-3, w, l)


NETLIST = """\
.subckt pwm_pixel VDD VSS D0 RMRE RBL0
X8 D0 wwl sn0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2.73
X9 VSS sn0 mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.56 l=0.5
.ends
"""


def test_leaky_copy_moves_only_the_write_gate():
    lines, w, l = retention_mismatch.write_devices(NETLIST, "case")
    copy = retention_mismatch.leaky_copy(NETLIST, lines, 0.03)
    assert "X8 D0 wwl_leaky sn0 VSS" in copy
    assert "X9 VSS sn0 mid VSS" in copy
    assert copy.index("vleaky wwl_shifted wwl dc 0.03") < copy.index("rleaky wwl_shifted wwl_leaky 1k") < copy.index(".ends")


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("X8 D0 wwl sn0", "X8 D1 wwl sn0"), "can't be found"),
    (lambda text: text.replace(" l=2.73", ""), "no w and l"),
    (lambda text: "", "can't be found"),
])
def test_garbled_netlist_fails(edit, says):
    with pytest.raises(RhipsError, match=says):
        retention_mismatch.write_devices(edit(NETLIST), "case")


def test_command_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert retention_mismatch.main([]) == 1
    assert "not set" in capsys.readouterr().err
