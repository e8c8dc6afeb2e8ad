"""Reset recovery of a fired pixel."""

import time

import pytest

from rhips import spice
from rhips.bench import header, pixel, supplies, write_netlist
from rhips.devices import VDD
from rhips.stimulus import FRAME_OFFSET, RESET_EDGE, reset_sources, sim_time, source

TEMPERATURE = 27

AFTER_RESET = 3e-6
STOP = sim_time(RESET_EDGE + AFTER_RESET)
MAX_STEP = 5e-9

# Judge FIRED from 100 ns after RST_B starts to rise, so that a latch that sets again
# while RST is still falling is caught as well as one that sets after the edge.
FIRED_FROM = sim_time(100e-9)
FIRED_LIMIT = 0.3

LOW_INPUTS = ("D0", "D1", "D2", "D3", "CCLK", "RMRE", "RRRE")
READ_LINES = ("RBL0", "RBL1", "RBL2", "RBL3", "PRDY")


def deck(netlist, corner):
    lines = [
        *header(f"pwm_pixel reset recovery testbench, {corner} {TEMPERATURE} C", netlist, corner,
                TEMPERATURE),
        "",
        *supplies(),
        "",
        "* pixel without light",
        pixel(),
        "",
        "* reset, static bus and read lines",
        *reset_sources(),
        *[source(f"v{node.lower()}", node, [(0.0, 0.0)]) for node in LOW_INPUTS],
        *[source(f"v{node.lower()}", node, [(0.0, VDD)]) for node in READ_LINES],
        "",
        # RST_B is already low at the first point, so the fired state is released straight
        # into the reset and the 2 us low time counts from t = 0.
        "* fired in the previous frame",
        f".ic v(xdut.pd)=0 v(xdut.comp)={VDD} v(xdut.fired)={VDD} v(xdut.wwl)=0",
        "",
        "* analysis and figures",
        f".tran 1n {STOP:g} 0 {MAX_STEP:g}",
        f".meas tran comp_fall when v(xdut.comp)={VDD / 2:g} fall=1",
        f".meas tran fired_peak max v(xdut.fired) from={FIRED_FROM:g} to={STOP:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", spice.CORNERS)
def test_fired_pixel_recovers_in_reset(tmp_path, repo_root, corner):
    # Write the schematic netlist
    print(flush=True)
    netlist = write_netlist(tmp_path / "build", repo_root / "sizing" / "pwm_pixel.toml")
    print(f"{corner}: netlist {netlist}", flush=True)

    # Simulate the reset from the fired state
    started = time.monotonic()
    figures = spice.run(deck(netlist, corner), f"recovery_{corner}", repo_root / "build" / "runs",
                        expect=["comp_fall", "fired_peak"])
    print(f"{corner}: simulated {STOP * 1e6:.1f} us in {time.monotonic() - started:.1f} s",
          flush=True)

    # Report the figures
    comp_fall = figures["comp_fall"] - FRAME_OFFSET
    fired_peak = figures["fired_peak"]
    print(f"{corner}: COMP fell below {VDD / 2:g} V at {comp_fall * 1e6:+.3f} us from RST_B rising, "
          f"FIRED peak after reset {fired_peak * 1e3:.3f} mV", flush=True)

    # Check the recovery
    assert comp_fall < 0, "COMP was still high when RST_B started to rise"
    assert fired_peak < FIRED_LIMIT, "the fire latch set again after the reset"
