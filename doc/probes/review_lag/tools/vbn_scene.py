#!/usr/bin/env python3
"""Dim pixel decode in a bright scene, shared VBN of a 16x16 array"""
import json
import math
import sys

import bench
import runpool
from crossing import OPTIONS, charge_deck, dark_deck
from vbn_array import ON_VBN, group

FRAME_ONE = 60.0
SECOND = bench.FRAME_ZERO + FRAME_ONE + 2.0
BRIGHT_TARGET = 2.0


def bright_burst(current):
    points = [(0, current)]
    for start in (bench.FRAME_ZERO, SECOND):
        off = start + 1.4 * BRIGHT_TARGET + 1
        points += [(off, current), (off + 0.1, 0.0)]
        if start == bench.FRAME_ZERO:
            points += [(SECOND - 2.3, 0.0), (SECOND - 2.2, current)]
    return points


def deck(design, corner, ideal, bright, charge, dark, decap_pf=0):
    name = f"vbnscene_{design}_{corner}_ideal{ideal:.2f}_bright{bright}"
    if decap_pf:
        name += f"_decap{decap_pf:.0f}p"
    text = bench.header("Dim pixel in a bright scene", design, corner, 27, OPTIONS)
    supplies = bench.supplies()
    if decap_pf:
        # Decoupling capacitor on VBN at the periphery
        supplies += f"cvbndecap vbn 0 {decap_pf}p\n"
    text += supplies
    text += bench.reset_sources(frames=[SECOND]) + bench.gray_bus(frame_zero=SECOND) + bench.idle_reads()
    rest = ON_VBN - 1 - bright
    if bright:
        text += group("bright", bright, bright_burst(charge / (BRIGHT_TARGET * 1e-6)))
    if rest:
        text += group("dark", rest, None)
    victim = charge / (ideal * 1e-6) - dark
    text += group("victim", 1, [(0, victim)])
    stop = SECOND + ideal + 100
    text += f"""
.control
tran 10n {stop}u 0 {min(2000, ideal / 20):.0f}n
meas tran vbn_base avg v(vbn) from={bench.FRAME_ZERO - 1.5}u to={bench.FRAME_ZERO - 0.5}u
meas tran vbn_release find v(vbn) at={SECOND}u
meas tran pd_cross when v(xvictim.pd)={bench.VREF} fall=1 from={SECOND}u
meas tran wwl_down when v(xvictim.wwl)=1.65 fall=1 from={SECOND}u
let vbn_release_mv = (vbn_release - vbn_base) * 1000
let cross_us = pd_cross * 1e6 - {SECOND}
let wwl_us = wwl_down * 1e6 - {SECOND}
let sn0_end = v(xvictim.sn0)[length(time)-1]
let sn1_end = v(xvictim.sn1)[length(time)-1]
let sn2_end = v(xvictim.sn2)[length(time)-1]
let sn3_end = v(xvictim.sn3)[length(time)-1]
print vbn_release_mv cross_us wwl_us sn0_end sn1_end sn2_end sn3_end
.endc
.end
"""
    return runpool.write_deck(name, text)


if __name__ == "__main__":
    designs = sys.argv[1].split(",")
    corner = sys.argv[2]
    ideals = [float(x) for x in sys.argv[3].split(",")]
    brights = [int(x) for x in sys.argv[4].split(",")]
    decap_pf = float(sys.argv[5]) if len(sys.argv) > 5 else 0
    pre = runpool.run_all([charge_deck(d, corner) for d in designs] +
                          [dark_deck(d, corner) for d in designs])
    decks = {}
    for d in designs:
        dark_mean = pre[f"pddark_{d}_{corner}"]["dark_mean_fa"] * 1e-15
        dark = pre[f"pddark_{d}_{corner}"]["dark_mid_fa"] * 1e-15
        charge = pre[f"pdcharge_{d}_{corner}"]["pd_charge"] + dark_mean * (3.3 - bench.VREF) / 2.0e3
        print(f"{d} {corner}: PD charge {charge * 1e12:.5f} pC, dark {dark * 1e15:.2f} fA", flush=True)
        for ideal in ideals:
            for b in brights:
                decks[deck(d, corner, ideal, b, charge, dark, decap_pf)] = (d, ideal, b)
    results = runpool.run_all(list(decks))
    rows = []
    for path, (d, ideal, b) in decks.items():
        f = results[path.parent.name]
        if "wwl_us" not in f:
            print(f"{path.parent.name}: no figures")
            continue
        nibble = sum(1 << i for i in range(4) if f[f"sn{i}_end"] > 1.0)
        step = bench.nibble_step(nibble, f["wwl_us"])
        error = step - math.floor(ideal)
        rows.append(dict(deck=str(path), design=d, ideal_us=ideal, bright=b, **f,
                         decoded=step, error_lsb=error))
        print(f"{d:9s} {corner} ideal {ideal:8.2f} bright {b:3d}: VBN at release "
              f"{f['vbn_release_mv']:+6.1f} mV, PD cross {f['cross_us']:9.3f} WWL {f['wwl_us']:9.3f} "
              f"decoded {step} error {error:+d} LSB", flush=True)
    suffix = f"_decap{decap_pf:.0f}p" if decap_pf else ""
    json.dump(rows, open(runpool.DECKS / f"vbnscene_{corner}_{sys.argv[3]}_{sys.argv[4]}{suffix}.json", "w"), indent=1)
