#!/usr/bin/env python3
"""Comparator step delay and ramp lag with PD driven by a source"""
import json
import sys

import bench
import runpool

START = bench.FRAME_ZERO + 2.0


def quiet_bus():
    return "vd0 d0 0 0\nvd1 d1 0 0\nvd2 d2 0 0\nvd3 d3 0 0\nvcclk cclk 0 0\n"


def step_deck(design, corner, temp, overdrive_mv=20):
    name = f"step{overdrive_mv}mv_{design}_{corner}_{temp}"
    high = bench.VREF + 0.1
    low = bench.VREF - overdrive_mv / 1000
    text = bench.header("Comparator step delay", design, corner, temp)
    text += bench.supplies()
    text += bench.reset_sources()
    text += quiet_bus() + bench.idle_reads() + bench.pixel()
    text += (f"vpd pd_src 0 pwl(0 3.3 {bench.FRAME_ZERO + 0.5}u 3.3 {bench.FRAME_ZERO + 1}u {high} "
             f"{START}u {high} {START + 0.001}u {low})\nrpd pd_src xdut.pd 1k\n")
    text += f"""
.control
tran 1n {START + 5}u 0 10n
meas tran comp_up when v(xdut.comp)=1.65 rise=1 from={START}u
meas tran wwl_down when v(xdut.wwl)=1.65 fall=1 from={START}u
let delay_us = (comp_up - {START}e-6) * 1e6
let wwl_us = (wwl_down - {START}e-6) * 1e6
print delay_us wwl_us
.endc
.end
"""
    return runpool.write_deck(name, text)


def ramp_deck(design, corner, temp, rate=0.5, bus=False, shift=0.0, lead_mv=60):
    label = f"ramp{rate}_{'bus' if bus else 'quiet'}{shift if bus else ''}"
    name = f"{label}_{design}_{corner}_{temp}"
    lead_us = lead_mv / rate
    cross = START + 5 + lead_us
    top = bench.VREF + lead_mv / 1000
    stop = cross + 8
    bottom = bench.VREF - rate * (stop - cross) / 1000
    text = bench.header("Comparator lag on a slow PD ramp", design, corner, temp)
    text += bench.supplies()
    text += bench.reset_sources()
    text += (bench.gray_bus(shift=shift) if bus else quiet_bus())
    text += bench.idle_reads() + bench.pixel()
    text += (f"vpd pd_src 0 pwl(0 3.3 {bench.FRAME_ZERO + 0.5}u 3.3 {bench.FRAME_ZERO + 1}u {top} "
             f"{START + 5}u {top} {stop}u {bottom:.6f})\nrpd pd_src xdut.pd 1k\n")
    text += f"""
.control
tran 2n {stop}u 0 20n
meas tran pd_cross when v(xdut.pd)={bench.VREF} fall=1
meas tran comp_up when v(xdut.comp)=1.65 rise=1 from={START + 4}u
meas tran wwl_down when v(xdut.wwl)=1.65 fall=1 from={START + 4}u
let lag_us = (comp_up - pd_cross) * 1e6
let wwl_lag_us = (wwl_down - pd_cross) * 1e6
let cross_us = pd_cross * 1e6 - {bench.FRAME_ZERO}
print lag_us wwl_lag_us cross_us
.endc
.end
"""
    return runpool.write_deck(name, text)


def table(results, prefix, keys):
    for design in ("present", "proposed"):
        for corner in runpool.CORNERS:
            cells = []
            for temp in runpool.TEMPS:
                f = results.get(f"{prefix}_{design}_{corner}_{temp}", {})
                cells.append(f"{temp:>4} C " + " ".join(
                    f"{k} {f.get(k, float('nan')):6.3f}" for k in keys))
            print(f"{prefix:18s} {design:9s} {corner}: " + " | ".join(cells))


if __name__ == "__main__":
    job = sys.argv[1]
    grid = [(d, c, t) for d in ("present", "proposed") for c in runpool.CORNERS
            for t in runpool.TEMPS]
    if job == "step":
        decks = [step_deck(*g) for g in grid]
        results = runpool.run_all(decks)
        table(results, "step20mv", ("delay_us", "wwl_us"))
    elif job == "ramp":
        decks = [ramp_deck(*g, rate=r) for r in (0.5, 0.38, 1.1) for g in grid]
        results = runpool.run_all(decks)
        for r in (0.5, 0.38, 1.1):
            table(results, f"ramp{r}_quiet", ("lag_us", "wwl_lag_us"))
    json.dump(results, open(runpool.DECKS / f"comparator_{job}.json", "w"), indent=1)
