"""Sizer, its limits and its verification checks."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from rhips import reference, sizer, spice
from rhips.bench import write_netlist
from rhips.devices import mosfet
from rhips.errors import RhipsError
from rhips.limits import Limit, load_limits, required
from rhips.models import Point, retention
from rhips.sizing import load_sizing
from rhips.tables import DeviceTables
from rhips.verify import Guard, Target

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


@pytest.fixture(scope="module")
def tables():
    return DeviceTables(REPO / "tables")


def rejects(action, pattern):
    with pytest.raises(RhipsError) as caught:
        action()
    print(f"\nrejected: {caught.value}", flush=True)
    assert re.search(pattern, str(caught.value)), str(caught.value)


# Limits

def test_limit_just_inside_and_just_past_both_senses():
    floor = Limit("retention", "retention.hold_ms", "min", 5.0, "ms", False)
    ceiling = Limit("delay", "delay.delay_us", "max", 1.0, "us", False)
    assert floor.met(5.0) and not floor.met(4.999)
    assert ceiling.met(1.0) and not ceiling.met(1.001)
    assert floor.margin(5.5) == pytest.approx(0.1) and floor.margin(4.5) == pytest.approx(-0.1)
    assert ceiling.margin(0.9) == pytest.approx(0.1) and ceiling.margin(1.1) == pytest.approx(-0.1)


def test_locked_limits_hold_every_row_the_sizer_reads():
    limits = load_limits(REPO / "signoff" / "pwm_pixel.limits.toml")
    rows = sizer.build_rows(limits, required(load_limits(REPO / "signoff" / "pwm_pixel.toml"), ("bus_charge",)))
    names = [row.name for row in rows]
    print(f"\nrows: {', '.join(names)}", flush=True)
    assert limits["retention"].value == 5 and limits["retention"].sense == "min"
    assert limits["delay"].value == 1.0 and limits["delay"].sense == "max"
    assert {"retention", "retention0", "current", "delay", "offset", "code", "area"} <= set(names)


def test_missing_garbled_and_short_limits_files_fail(tmp_path):
    rejects(lambda: load_limits(tmp_path / "none.toml"), "is missing")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    rejects(lambda: load_limits(garbled), "garbled")
    both = tmp_path / "both.toml"
    both.write_text('[[spec]]\nname = "delay"\nfigure = "delay.delay_us"\nmin = 0\nmax = 1\n')
    rejects(lambda: load_limits(both), "exactly one of min and max")
    short = tmp_path / "short.toml"
    short.write_text('[[spec]]\nname = "delay"\nfigure = "delay.delay_us"\nmax = 1\n')
    rejects(lambda: sizer.build_rows(load_limits(short), {}), "no spec row named retention")


# Grid and sizing file

def test_sizes_snap_to_the_grid_with_equal_fingers():
    assert sizer.snapped_width(0.4249) == pytest.approx(0.42)
    assert sizer.snapped_width(3.456) == pytest.approx(3.46)
    # Two fingers of 4.23 um each, both on the grid
    assert sizer.snapped_width(8.455) == pytest.approx(8.46)
    start = sizer.start_sizing()
    clipped = sizer.with_values(start, sizer.CELL, [0.1, 9.0, 1.234], snap=True)
    assert clipped["write"].l == pytest.approx(0.5)
    assert clipped["read"].w == pytest.approx(2.0)
    assert clipped["read"].l == pytest.approx(1.23)


def test_sizing_text_reads_back(tmp_path):
    start = sizer.start_sizing()
    path = tmp_path / "sizing.toml"
    path.write_text(sizer.sizing_text(start, "rhips size"))
    back = load_sizing(path)
    print("\n" + path.read_text().splitlines()[2], flush=True)
    assert "rhips size" in path.read_text().splitlines()[2]
    for name, size in start.devices.items():
        assert back[name] == size
    assert back.photodiode_side == start.photodiode_side


def test_committed_sizing_names_its_command():
    text = (REPO / "sizing" / "pwm_pixel.toml").read_text()
    assert "Written by `rhips size`" in text


# Hand checks

def test_wiring_estimate_of_the_first_pass_is_its_extraction():
    stage1, output = sizer.wiring(sizer.start_sizing())
    print(f"\nstage 1 {stage1 * 1e15:.2f} fF, COMP {output * 1e15:.2f} fF", flush=True)
    assert stage1 == pytest.approx(2.51e-15, rel=0.02)
    assert output == pytest.approx(7.34e-15, rel=0.05)


def off_current(corner, length, gate):
    """Write device off current from the storage node at 2 V into a bus at 0, with the gate at gate."""
    deck = "\n".join([
        f"* write device off current, gate at {gate:g} V",
        spice.lib_line(corner),
        ".option gmin=1e-18 abstol=1e-18",
        mosfet("xwrite", "0 g sn 0", "nfet", 0.42, length),
        "vsn sn 0 2.0", f"vg g 0 {gate:g}", "",
        ".control", "set numdgt=10", "op", "let leak = -i(vsn)", "print leak", ".endc", ".end"])
    return spice.run(deck, f"off_{corner}_{length:g}_{gate:g}", expect=["leak"])["leak"]


def test_mismatch_leak_against_a_gate_shift_simulation(tables, tmp_path, monkeypatch):
    # Raising the gate by the threshold shift stands in for a leakier device
    monkeypatch.setattr(spice, "RUNS", tmp_path)
    start = sizer.start_sizing()
    point = Point("ff", 27, 3.0)
    write = start["write"]
    factor = retention.mismatch_leak(tables, point, start, 3.3)
    shift = 3.3 * tables.mismatch("nfet") / math.sqrt(write.w * write.l)
    ratio = off_current("ff", write.l, shift) / off_current("ff", write.l, 0.0)
    print(f"\n3.3 sigma = {shift * 1e3:.1f} mV: model factor {factor:.3f}, simulated ratio {ratio:.3f}",
          flush=True)
    assert factor == pytest.approx(ratio, rel=0.25)
    assert factor >= ratio * 0.95, "the model must not make the leaky device less leaky than simulation"


# Worst-point claims

def test_guard_of_a_min_row_catches_a_claim_above_the_weakest_point_in_both_orders():
    low_first = Guard("retention", "min", "ss", 20e-3, {"ff": 5e-3, "ss": 21e-3}, "ms", 1e3)
    low_last = Guard("retention", "min", "ss", 20e-3, {"ss": 21e-3, "ff": 5e-3}, "ms", 1e3)
    assert low_first.misses() == ["ff"] and low_last.misses() == ["ff"]
    honest = Guard("retention", "min", "ff", 5e-3, {"ff": 5.2e-3, "ss": 21e-3}, "ms", 1e3)
    assert honest.misses() == []
    # Just inside and just past the 40 % bar
    assert Guard("retention", "min", "ff", 6.99e-3, {"ff": 5e-3}, "ms", 1e3).misses() == []
    assert Guard("retention", "min", "ff", 7.01e-3, {"ff": 5e-3}, "ms", 1e3).misses() == ["ff"]


def test_guard_of_a_max_row_catches_a_slower_point_in_both_orders():
    first = Guard("delay", "max", "tt", 0.3e-6, {"ss": 0.5e-6, "tt": 0.3e-6}, "us", 1e6)
    last = Guard("delay", "max", "tt", 0.3e-6, {"tt": 0.3e-6, "ss": 0.5e-6}, "us", 1e6)
    assert first.misses() == ["ss"] and last.misses() == ["ss"]
    assert Guard("delay", "max", "tt", 0.3e-6, {"ss": 0.419e-6}, "us", 1e6).misses() == []
    assert Guard("delay", "max", "tt", 0.3e-6, {"ss": 0.421e-6}, "us", 1e6).misses() == ["ss"]
    assert Guard("delay", "max", "tt", 0.3e-6, {"ss": None}, "us", 1e6).misses() == ["ss"]


def test_never_reached_hold_is_bounded_by_any_claim():
    assert Guard("retention0", "min", "tt", math.inf, {"tt": None}, "ms", 1e3).misses() == []


# Infeasible specification

def test_unreachable_retention_names_the_row_and_writes_nothing(tmp_path):
    out = tmp_path / "sizing.toml"
    result = subprocess.run([sys.executable, "-m", "rhips", "size", "--limits",
                             str(CASES / "limits_retention_1000ms.toml"), "--out", str(out),
                             "--evaluations", "25"],
                            cwd=REPO, capture_output=True, text=True, timeout=900)
    print(result.stdout[-1500:] + result.stderr, flush=True)
    assert result.returncode == 1
    assert re.search(r"retention: the best found is [\d.]+ ms at \w+ 27 C 3 V, against >= 1000 ms",
                     result.stderr)
    assert "nothing written" in result.stderr
    assert not out.exists() and not out.with_name(out.name + ".part").exists()


# Simulated targets

def test_simulated_target_just_inside_and_just_past_both_senses():
    assert Target("delay", "ss -40 C", 0.8e-6, "max", 0.8e-6, "us", 1e6).met
    assert not Target("delay", "ss -40 C", 0.801e-6, "max", 0.8e-6, "us", 1e6).met
    assert Target("retention", "ff 27 C 3 V", 5e-3, "min", 5e-3, "ms", 1e3).met
    assert not Target("retention", "ff 27 C 3 V", 4.99e-3, "min", 5e-3, "ms", 1e3).met
    # A hold never reached meets a floor, a delay that never fired misses a ceiling
    assert Target("retention", "ss 27 C 3 V", None, "min", 5e-3, "ms", 1e3).met
    assert not Target("delay", "ss -40 C", None, "max", 0.8e-6, "us", 1e6).met


def test_leaky_netlist_raises_only_bit_zero_write_gate(tmp_path):
    netlist = write_netlist(tmp_path, REPO / "sizing" / "pwm_pixel.toml")
    leaky = reference.leaky_netlist(netlist, 0.0406)
    text = leaky.read_text()
    print(f"\n{leaky.name}", flush=True)
    assert "vshift WG_SHIFTED WG dc 0.0406" in text
    assert re.search(r"^xmem0 .* gain_cell_leaky$", text, re.M)
    assert re.search(r"^xmem1 .* gain_cell$", text, re.M)
    assert netlist.read_text().count("gain_cell_leaky") == 0


def test_leaky_netlist_refuses_a_netlist_without_the_cell(tmp_path):
    garbled = tmp_path / "pwm_pixel.spice"
    garbled.write_text("* no gain cell here\n.subckt pwm_pixel A B\n.ends pwm_pixel\n")
    rejects(lambda: reference.leaky_netlist(garbled, 0.04), "no gain_cell subcircuit")


# Hold runs

def test_hold_run_tries_gear_only_after_a_timestep_failure(monkeypatch):
    calls = []

    def fake_run(figure, corner, temperature, runs, text, expect, suffix):
        calls.append((text, suffix))
        if text == "trap":
            raise RhipsError("run x failed: doAnalyses: TRAN:  Timestep too small; time = 3.75e-11")
        return {"wwl_fall": 1.0}, 0.1

    monkeypatch.setattr(reference, "run", fake_run)
    figures, _ = reference.run_hold("droop0", "ss", 27, "runs", lambda method: method, ["wwl_fall"], "_fire")
    assert figures == {"wwl_fall": 1.0}
    assert calls == [("trap", "_fire"), ("gear", "_fire_gear")]


def test_hold_run_passes_other_failures_and_a_second_timestep_failure(monkeypatch):
    def garbled(*arguments):
        raise RhipsError("run x printed no figure wwl_fall")

    monkeypatch.setattr(reference, "run", garbled)
    rejects(lambda: reference.run_hold("droop", "tt", 27, "runs", lambda m: m, ["wwl_fall"], ""), "no figure")

    def always(*arguments):
        raise RhipsError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(reference, "run", always)
    rejects(lambda: reference.run_hold("droop", "tt", 27, "runs", lambda m: m, ["wwl_fall"], ""), "Timestep")


# Array yield of the write device's derating

@pytest.mark.parametrize("sigmas, low, high", [(4.32, 0.99, 0.9901), (4.31, 0.9889, 0.99), (3.3, 0.538, 0.539)])
def test_array_yield_by_hand(sigmas, low, high):
    # One-sided tail Q(4.32) = 7.80e-6 and Q(3.3) = 4.83e-4, over 1280 cells
    found = sizer.array_yield(sigmas)
    print(f"\n{sigmas} sigma: {100 * found:.3f} % of 16 x 16 arrays", flush=True)
    assert low <= found < high


def test_committed_derating_gives_99_percent():
    assert sizer.ARRAY_CELLS == 1280
    assert sizer.array_yield() >= 0.99


@pytest.mark.parametrize("sigmas, cells", [(0.0, 1280), (-1.0, 1280), (4.32, 0), (4.32, 1.5), (4.32, True)])
def test_array_yield_refuses_garbled_inputs(sigmas, cells):
    with pytest.raises(RhipsError, match="no array yield"):
        sizer.array_yield(sigmas, cells)
