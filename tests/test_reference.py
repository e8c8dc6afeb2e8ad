"""Reference simulations at 27 C."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from rhips import reference
from rhips.bench import write_netlist
from rhips.devices import VDD
from rhips.errors import RhipsError
from rhips.models import Point, retention
from rhips.sizing import load_sizing
from rhips.tables import DeviceTables

CORNER = "tt"
TEMPERATURE = 27
LOW_SUPPLY = 3.0
REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = write_netlist(tmp_path_factory.mktemp("build"), REPO / "tests" / "cases" / "sizing_first_pass.toml")
    print(f"\nschematic netlist {path}", flush=True)
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("runs")


@pytest.fixture(scope="module")
def models():
    return DeviceTables(REPO / "tables"), load_sizing(REPO / "tests" / "cases" / "sizing_first_pass.toml")


@pytest.fixture(scope="module")
def threshold(netlist, runs):
    return reference.read_threshold(netlist, CORNER, TEMPERATURE, runs, low=0.7, high=1.1,
                                    step=0.02)["threshold"]


def test_read_threshold(threshold):
    print(f"read threshold {threshold:.4f} V", flush=True)
    assert 0.5 < threshold < 2.0


def test_read_threshold_at_low_supply(netlist, runs, models):
    tables, sizing = models
    simulated = reference.read_threshold(netlist, CORNER, TEMPERATURE, runs, low=0.7, high=1.1,
                                         step=0.02, vdd=LOW_SUPPLY)["threshold"]
    predicted = retention.read_threshold(tables, Point(CORNER, TEMPERATURE, LOW_SUPPLY), sizing)
    print(f"read threshold at {LOW_SUPPLY:g} V: simulated {simulated:.4f} V, "
          f"model {predicted:.4f} V", flush=True)
    assert 0.5 < simulated < 2.0
    assert simulated == pytest.approx(predicted, rel=0.05)


def test_written_level_follows_supply(netlist, runs, models):
    tables, sizing = models

    def hold_at(vdd):
        threshold = reference.read_threshold(netlist, "ff", TEMPERATURE, runs, low=0.7, high=1.1,
                                             step=0.02, vdd=vdd)["threshold"]
        return reference.droop(netlist, "ff", TEMPERATURE, runs, threshold, stop=0.08, vdd=vdd)

    # Run both supplies at once, which also keeps their run folders apart
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, nominal = pool.map(hold_at, (LOW_SUPPLY, VDD))
    model = retention.predict(tables, Point("ff", TEMPERATURE, LOW_SUPPLY), sizing)
    hold = "never" if low["hold"] is None else f"{low['hold'] * 1e3:.3g} ms"
    print(f"ff at {LOW_SUPPLY:g} V: written {low['written']:.4f} V, model {model.start:.4f} V "
          f"after WWL falls and {model.written:.4f} V before", flush=True)
    print(f"ff at {LOW_SUPPLY:g} V: hold {hold}, model {retention.format_hold(model.hold)}",
          flush=True)
    print(f"ff at {VDD:g} V: written {nominal['written']:.4f} V", flush=True)

    # Compare after the WWL fall, which is where droop samples the written level
    assert low["written"] == pytest.approx(model.start, rel=0.05)
    assert low["written"] < nominal["written"]
    assert (runs / "droop_ff_27_3v0" / "run.log").is_file()
    assert (runs / "droop_ff_27" / "run.log").is_file()


def test_supply_names_its_run_folder():
    assert reference.supply_suffix(VDD) == ""
    assert reference.supply_suffix(3.0) == "_3v0"
    assert reference.supply_suffix(2.75) == "_2v75"


@pytest.mark.parametrize("vdd", [0.0, -3.3])
def test_supply_must_be_positive(netlist, runs, vdd):
    with pytest.raises(RhipsError, match="supply must be positive"):
        reference.read_threshold(netlist, CORNER, TEMPERATURE, runs, vdd=vdd)
    with pytest.raises(RhipsError, match="supply must be positive"):
        reference.droop(netlist, CORNER, TEMPERATURE, runs, 1.0, vdd=vdd)


def test_delay_grows_as_overdrive_falls(netlist, runs):
    overdrives = (0.005, 0.02, 0.1)
    delays = reference.delay(netlist, CORNER, TEMPERATURE, runs)
    for overdrive in overdrives:
        print(f"delay at {overdrive * 1e3:g} mV: {delays[overdrive]}", flush=True)
    assert None not in delays.values(), "COMP never crossed for some overdrive"
    assert 0.1e-6 < delays[0.02] < 5e-6
    assert delays[0.005] > delays[0.02] > delays[0.1]


def test_ramp_lag(netlist, runs):
    lag = reference.ramp_lag(netlist, CORNER, TEMPERATURE, runs)["lag"]
    print(f"ramp lag {lag * 1e6:.3f} us", flush=True)
    assert 0.1e-6 < lag < 5e-6


def test_reset_kick(netlist, runs):
    kicks = reference.reset_kick(netlist, CORNER, TEMPERATURE, runs)
    print(", ".join(f"{name} {value * 1e3:+.3f} mV" for name, value in kicks.items()), flush=True)
    assert set(kicks) == {"kick_1us", "kick_2us"}
    assert all(abs(value) < 10e-3 for value in kicks.values())


def test_supply_current(netlist, runs):
    current = reference.supply_current(netlist, CORNER, TEMPERATURE, runs)
    print(f"dark {current['dark'] * 1e9:.2f} nA, fired {current['fired'] * 1e9:.2f} nA, "
          f"fired at its worst {current['peak'] * 1e9:.2f} nA", flush=True)

    # A fired pixel's sink is switched off and its tail starves as PD falls below VREF
    assert 10e-9 < current["fired"] < current["dark"] < 1e-6
    assert current["fired"] <= current["peak"] < 1.1 * current["dark"]


def test_offset_samples(netlist, runs):
    # Sweep three samples fast, which is enough to see the mismatch in a short run
    result = reference.offset(netlist, CORNER, TEMPERATURE, runs, samples=3, rate=1e3,
                              span=0.025)
    print("offsets " + ", ".join(f"{value * 1e3:+.3f}" for value in result["offsets"])
          + f" mV, hysteresis {result['hysteresis'] * 1e3:.3f} mV", flush=True)
    assert len(set(result["offsets"])) == 3, "mismatch samples came out identical"
    assert all(abs(value) < 0.025 for value in result["offsets"])
    assert result["sigma"] > 0
    assert 0 <= result["hysteresis"] < 10e-3


def test_systematic_offset(netlist, runs):
    result = reference.systematic_offset(netlist, CORNER, TEMPERATURE, runs)
    print(f"systematic offset {result['offset'] * 1e3:+.3f} mV, "
          f"hysteresis {result['hysteresis'] * 1e3:.3f} mV", flush=True)
    assert abs(result["offset"]) < 5e-3


def test_stored_zero_holds(netlist, runs, threshold):
    result = reference.droop(netlist, CORNER, TEMPERATURE, runs, threshold, stored=0, stop=2e-3)
    print(f"stored 0 written at {result['written']:.4f} V, {result['final']:.4f} V after "
          f"{result['final_time'] * 1e3:.2f} ms", flush=True)
    assert abs(result["window"] - 1e-6) < 10e-9
    assert result["written"] < 0.2
    assert result["hold"] is None and result["final"] < threshold


def test_crossing_interpolates():
    assert reference.crossing([0, 1, 2], [3.0, 2.0, 0.0], 1.0) == pytest.approx(1.5)
    assert reference.crossing([0, 1, 2], [0.0, 2.0, 3.0], 1.0) == pytest.approx(0.5)
    assert reference.crossing([0, 1], [3.0, 2.0], 1.0) is None


@pytest.mark.parametrize("figure", ["read_threshold", "delay", "ramp_lag", "offset",
                                    "systematic_offset", "reset_kick", "supply_current"])
def test_unknown_corner_fails(netlist, runs, figure):
    with pytest.raises(RhipsError, match="nokit"):
        getattr(reference, figure)(netlist, "nokit", TEMPERATURE, runs)


def test_unknown_corner_fails_retention(netlist, runs):
    with pytest.raises(RhipsError, match="nokit"):
        reference.droop(netlist, "nokit", TEMPERATURE, runs, 1.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RhipsError, match="missing"):
        reference.delay(tmp_path / "absent.spice", CORNER, TEMPERATURE, tmp_path)
