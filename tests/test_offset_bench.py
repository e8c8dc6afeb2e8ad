"""Offset bench: nominal offset against the schematic, and trips outside the sweep."""

from concurrent.futures import ThreadPoolExecutor

import pytest

from rhips import bench, reference
from rhips.errors import RhipsError

FIGURES = ["offset_mv", "hysteresis_mv", "trip_down_v", "trip_up_v"]
NOMINAL = {"mc_mm_switch": 0}

# A mismatch sample whose trip lies well away from VREF in the extracted pixel (about -11.6 mV)
SEED = 2


def run_offset(netlist, folder, name, params=None, seed=None):
    options = None if seed is None else {"seed": seed}
    return bench.run_deck("offset", netlist, "tt", 27, folder, name, params=params, options=options,
                          expect=FIGURES)


def test_nominal_offset_matches_the_schematic(extracted_netlist, repo_root, tmp_path):
    """The extracted pixel's offset without mismatch, against the schematic's by the sizer's sweep."""
    schematic = bench.write_netlist(tmp_path / "build", repo_root / "sizing" / "pwm_pixel.toml")

    # Run the deck and the reference sweep side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        deck = pool.submit(run_offset, extracted_netlist, tmp_path, "offset_nominal", NOMINAL)
        systematic = pool.submit(reference.systematic_offset, schematic, "tt", 27, tmp_path)
        figures, found = deck.result(), systematic.result()
    extracted, drawn = figures["offset_mv"], found["offset"] * 1e3
    print(f"\nnominal offset at tt 27 C: extracted pixel {extracted:+.3f} mV by the offset bench, "
          f"schematic {drawn:+.3f} mV by the sizer's sweep, hysteresis {figures['hysteresis_mv']:.3f} "
          f"and {found['hysteresis'] * 1e3:.3f} mV", flush=True)

    # Check the printed offset against its own trip points
    middle = (figures["trip_down_v"] + figures["trip_up_v"]) / 2
    assert extracted == pytest.approx((middle - bench.VREF) * 1e3, abs=0.01)
    assert figures["hysteresis_mv"] > 0

    # Layout and the two sweep rates move the nominal offset by far less than 1 mV
    assert extracted == pytest.approx(drawn, abs=1.0)


def test_trip_outside_the_sweep_fails(extracted_netlist, tmp_path):
    """A sweep that stops 1 mV short of a sample's trip gives no figure, and 1 mV past it the full one."""
    full = run_offset(extracted_netlist, tmp_path, "offset_full", seed=SEED)
    far = max(abs(full["trip_down_v"] - bench.VREF), abs(full["trip_up_v"] - bench.VREF))
    print(f"\nsample {SEED}: offset {full['offset_mv']:+.3f} mV, farther trip {far * 1e3:.3f} mV "
          f"from VREF", flush=True)
    assert far > 2e-3, f"sample {SEED} trips only {far * 1e3:.3f} mV from VREF, too close to test"

    # Sweep to just past and just short of the farther trip
    with ThreadPoolExecutor(max_workers=2) as pool:
        past = pool.submit(run_offset, extracted_netlist, tmp_path, "offset_past",
                           {"span": far + 1e-3}, SEED)
        short = pool.submit(run_offset, extracted_netlist, tmp_path, "offset_short",
                            {"span": far - 1e-3}, SEED)
        figures = past.result()
        with pytest.raises(RhipsError, match="trip_down_v|trip_up_v"):
            short.result()
    print(f"span {(far + 1e-3) * 1e3:.3f} mV: offset {figures['offset_mv']:+.3f} mV; "
          f"span {(far - 1e-3) * 1e3:.3f} mV failed", flush=True)
    assert figures["offset_mv"] == pytest.approx(full["offset_mv"], abs=0.05)
