#!/usr/bin/env python3
"""Shared VBN of a 16x16 array"""
import json
import sys

import bench
import runpool

CHARGE_PC = {"tt": 0.2567, "ss": 0.2877, "ff": 0.2226}
ON_VBN = 324
FRAME_ONE = 100.0
SECOND = bench.FRAME_ZERO + FRAME_ONE + 2.0
AGGRESSOR_TARGET = 2.0


def group(name, size, photocurrent_points):
    # One instance stands for size identical pixels. Its VBN pin is driven by a copy
    # of the shared VBN, which then supplies the pin current for the other size - 1.
    text = (f"e{name} vbn_{name}_drv 0 vbn 0 1\n"
            f"vsense_{name} vbn_{name}_drv vbn_{name} 0\n")
    if size > 1:
        text += f"f{name} vbn 0 vsense_{name} {size - 1}\n"
    text += (f"x{name} vdd 0 rstb rst vref vbn_{name} d0 d1 d2 d3 cclk rmre rrre "
             f"vdd vdd vdd vdd vdd pwm_pixel\n")
    if photocurrent_points:
        text += (f"iph_{name} x{name}.pd 0 pwl(" +
                 " ".join(f"{t:.3f}u {i:.4e}" for t, i in photocurrent_points) + ")\n")
    return text


def burst(current, target):
    """Photocurrent in both frames, off once PD is well below VREF."""
    points = [(0, current)]
    for start in (bench.FRAME_ZERO, SECOND):
        off = start + 1.4 * target + 1
        points += [(off, current), (off + 0.1, 0.0)]
        if start == bench.FRAME_ZERO:
            points += [(SECOND - 2.3, 0.0), (SECOND - 2.2, current)]
    return points


def deck(design, corner, victim_target, bright):
    name = f"vbnarray_{design}_{corner}_victim{victim_target}_bright{bright}"
    charge = CHARGE_PC[corner] * 1e-12
    text = bench.header("Shared VBN, groups of pixels", design, corner, 27)
    text += bench.supplies()
    text += bench.reset_sources(frames=[SECOND]) + bench.gray_bus() + bench.idle_reads()
    dark = ON_VBN - 1 - bright
    if bright:
        text += group("bright", bright, burst(charge / (AGGRESSOR_TARGET * 1e-6), AGGRESSOR_TARGET))
    if dark:
        text += group("dark", dark, None)
    victim_current = charge / (victim_target * 1e-6)
    text += group("victim", 1, burst(victim_current, victim_target))
    stop = SECOND + 1.4 * victim_target + 4
    text += f"""
.control
tran 5n {stop}u 0 20n
meas tran vbn_base avg v(vbn) from={bench.FRAME_ZERO - 1.5}u to={bench.FRAME_ZERO - 0.5}u
meas tran vbn_max max v(vbn) from={SECOND - 2.2}u to={stop}u
meas tran vbn_min min v(vbn) from={SECOND - 2.2}u to={stop}u
meas tran vbn_at_victim find v(vbn) at={SECOND + victim_target}u
meas tran victim_one when v(xvictim.wwl)=1.65 fall=1
meas tran victim_two when v(xvictim.wwl)=1.65 fall=1 from={SECOND}u
meas tran pd_two when v(xvictim.pd)={bench.VREF} fall=1 from={SECOND}u
meas tran victim_fired_early find v(xvictim.fired) at={SECOND + 0.5}u
meas tran vbn_at_fire find v(vbn) at={SECOND + AGGRESSOR_TARGET + 2}u
let vbn_sag_mv = (vbn_at_fire - vbn_base) * 1000
let vbn_up_mv = (vbn_max - vbn_base) * 1000
let vbn_down_mv = (vbn_min - vbn_base) * 1000
let vbn_victim_mv = (vbn_at_victim - vbn_base) * 1000
let fire_one_us = victim_one * 1e6 - {bench.FRAME_ZERO}
let fire_two_us = victim_two * 1e6 - {SECOND}
let lag_two_us = (victim_two - pd_two) * 1e6
print vbn_sag_mv vbn_up_mv vbn_down_mv vbn_victim_mv fire_one_us fire_two_us lag_two_us
.endc
.end
"""
    return runpool.write_deck(name, text)


if __name__ == "__main__":
    corners = sys.argv[1].split(",") if len(sys.argv) > 1 else ["tt"]
    victims = [float(v) for v in sys.argv[2].split(",")] if len(sys.argv) > 2 else [5.5, 17.5, 30.5, 52.5, 100.5]
    decks = [deck(d, c, v, b) for d in ("present", "proposed") for c in corners for v in victims
             for b in (0, 162, 323)]
    results = runpool.run_all(decks)
    json.dump(results, open(runpool.DECKS / f"vbnarray_{'_'.join(corners)}.json", "w"), indent=1)
    for name, f in sorted(results.items()):
        print(f"{name:44s} " + " ".join(f"{k} {f.get(k, float('nan')):8.2f}" for k in
              ("vbn_sag_mv", "vbn_down_mv", "vbn_victim_mv", "fire_one_us", "fire_two_us", "lag_two_us")))
