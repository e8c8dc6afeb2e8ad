#!/usr/bin/env python3
"""Photodiode charge and reset level per corner"""
import json
import sys

import bench
import runpool

CURRENT = 1e-9


def deck(design, corner):
    text = bench.header("Photodiode charge to VREF", design, corner, 27,
                        "reltol=1e-4 chgtol=1e-16")
    text += bench.supplies(vref=0.3)
    text += bench.reset_sources()
    text += "vd0 d0 0 0\nvd1 d1 0 0\nvd2 d2 0 0\nvd3 d3 0 0\nvcclk cclk 0 0\n"
    text += bench.idle_reads()
    text += bench.pixel()
    text += f"iph xdut.pd 0 {CURRENT}\n"
    text += f"""
.control
tran 10n 400u 0 100n
meas tran reset_level find v(xdut.pd) at={bench.FRAME_ZERO + 0.5}u
meas tran cross_time when v(xdut.pd)=1.3 fall=1
let charge_pc = {CURRENT} * (cross_time - {bench.FRAME_ZERO}e-6) * 1e12
print charge_pc
.endc
.end
"""
    return runpool.write_deck(f"charge_{design}_{corner}", text)


if __name__ == "__main__":
    decks = [deck(d, c) for d in ("present", "proposed") for c in runpool.CORNERS]
    results = runpool.run_all(decks)
    for name, figures in results.items():
        print(name, {k: figures.get(k) for k in ("reset_level", "cross_time", "charge_pc")})
    json.dump(results, open(runpool.DECKS / "charge.json", "w"), indent=1)
