"""Schematic pixel smoke test."""

import math
import time

from rhips import spice
from rhips.bench import VREF, header, pixel, supplies, write_netlist
from rhips.devices import VDD
from rhips.gray import gray
from rhips.stimulus import (CYCLE_STEPS, EDGE, STEP, bus_sources, cclk_source, enable_source,
                            held_precharge_source, precharge_source, reset_sources, sense_time, sim_time)

LINE_LOAD = 100e-15
PRECHARGE_DEVICE = "w=1 l=0.5"

# PD swings 2 V on about 0.12 pF, so 19 nA fires the pixel near step 12
PHOTOCURRENT = 19e-9

# Turn the light off at the first cycle boundary, well after the fire. Left on, it
# pulls PD below ground near 21 us and the run stops with a timestep too small.
LIGHT_OFF = 16e-6

R0_READS = (16.1e-6, 32.1e-6)
MEMORY_READS = (20.4e-6, 36.4e-6)
STOP = 37e-6
STEPS = math.ceil(STOP / STEP)

MEMORY_LINES = ("RBL0", "RBL1", "RBL2", "RBL3")
EDGE_MARGIN = 30e-9


def deck(netlist):
    pfet = "sky130_fd_pr__pfet_g5v0d10v5"
    lines = [
        *header("pwm_pixel smoke testbench", netlist, "tt"),
        ".option reltol=1e-4",
        "",
        *supplies(),
        "",
        "* pixel and light",
        pixel(),
        f"iph xdut.pd 0 pwl(0 {PHOTOCURRENT:g} {sim_time(LIGHT_OFF):g} {PHOTOCURRENT:g} "
        f"{sim_time(LIGHT_OFF + EDGE):g} 0)",
        "",
        "* counter and clocks",
        *reset_sources(),
        *bus_sources(STEPS),
        cclk_source(STEPS),
        "",
        "* read lines",
        enable_source("vrmre", "RMRE", MEMORY_READS),
        enable_source("vrrre", "RRRE", R0_READS),
        held_precharge_source("vhold", "HOLD_B", MEMORY_READS),
        precharge_source("vpch", "PCH_B", R0_READS),
    ]
    for line in MEMORY_LINES + ("PRDY",):
        gate = "PCH_B" if line == "PRDY" else "HOLD_B"
        lines += [f"xpch_{line.lower()} {line} {gate} VDD VDD {pfet} {PRECHARGE_DEVICE}",
                  f"cload_{line.lower()} {line} 0 {LINE_LOAD:g}"]

    lines += ["", "* analysis and figures",
              f".tran 10n {sim_time(STOP):g} 0 20n",
              f".meas tran fired_at when v(xdut.fired)={VDD / 2:g} rise=1",
              f".meas tran wwl_fall when v(xdut.wwl)={VDD / 2:g} fall=1",
              f".meas tran pd_cross when v(xdut.pd)={VREF:g} fall=1"]
    for index, read in enumerate(MEMORY_READS):
        at = sim_time(sense_time(read))
        for bit, line in enumerate(MEMORY_LINES):
            lines.append(f".meas tran m{index}_{line.lower()} find v({line}) at={at:.10g}")
            lines.append(f".meas tran m{index}_sn{bit} find v(xdut.sn{bit}) at={at:.10g}")
    for index, read in enumerate(R0_READS):
        at = sim_time(sense_time(read))
        lines.append(f".meas tran r{index}_prdy find v(PRDY) at={at:.10g}")
        lines.append(f".meas tran r{index}_snr find v(xdut.snr) at={at:.10g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measures(text):
    return [line.split()[2] for line in text.splitlines() if line.startswith(".meas")]


def reads_one(volts):
    return volts < VDD / 2


def nibbles_at(frame_time):
    """Bus nibbles that a freeze at this frame time may legally store."""
    step = math.floor(frame_time / STEP)
    accepted = {gray(step) & 15}
    offset = frame_time - step * STEP
    if offset <= EDGE + EDGE_MARGIN and step > 0:
        accepted.add(gray(step - 1) & 15)
    if STEP - offset <= EDGE_MARGIN:
        accepted.add(gray(step + 1) & 15)
    return accepted


def test_pixel_fires_and_reads_back(tmp_path, repo_root):
    print(flush=True)
    netlist = write_netlist(tmp_path / "build", repo_root / "sizing" / "pwm_pixel.toml")
    print(f"schematic netlist {netlist}", flush=True)
    check_pixel(netlist, "smoke_pixel", repo_root)


def test_extracted_pixel_fires_and_reads_back(extracted_netlist, repo_root):
    print(f"\nextracted netlist {extracted_netlist}", flush=True)
    check_pixel(extracted_netlist, "smoke_pixel_extracted", repo_root)


def check_pixel(netlist, run_name, repo_root):
    # Simulate the frame start
    started = time.monotonic()
    text = deck(netlist)
    figures = spice.run(text, run_name, repo_root / "build" / "runs", expect=measures(text))
    print(f"simulated in {time.monotonic() - started:.1f} s", flush=True)

    # Check the fire
    cross = figures["pd_cross"] - sim_time(0.0)
    fired = figures["fired_at"] - sim_time(0.0)
    fire = figures["wwl_fall"] - sim_time(0.0)
    print(f"PD crossed VREF at {cross * 1e6:.3f} us, FIRED rose at {fired * 1e6:.3f} us, "
          f"WWL fell at {fire * 1e6:.3f} us (step {math.floor(fire / STEP)})", flush=True)
    assert 0 < fire < (CYCLE_STEPS - 1) * STEP

    # Check the stored word
    accepted = nibbles_at(fire)
    for index, read in enumerate(MEMORY_READS):
        bits = [reads_one(figures[f"m{index}_{line.lower()}"]) for line in MEMORY_LINES]
        word = sum(bit << position for position, bit in enumerate(bits))
        storage = " ".join(f"{figures[f'm{index}_sn{bit}']:.3f}" for bit in range(4))
        print(f"memory read at {read * 1e6:.1f} us: word {word:04b}, "
              f"expected {' or '.join(f'{n:04b}' for n in sorted(accepted))}, "
              f"SN0..SN3 {storage} V", flush=True)
        assert word in accepted

    # Check the cycle register
    for index, read in enumerate(R0_READS):
        prdy = figures[f"r{index}_prdy"]
        print(f"R0 read at {read * 1e6:.1f} us: PRDY {prdy:.3f} V, "
              f"SNR {figures[f'r{index}_snr']:.3f} V", flush=True)
        assert reads_one(prdy)
