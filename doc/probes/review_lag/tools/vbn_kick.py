#!/usr/bin/env python3
"""VBN and PD disturbance when a pixel fires and when it is reset"""
import json

import bench
import runpool

CHARGE_PC = {"tt": 0.2567, "ss": 0.2877, "ff": 0.2226}
TARGET = 20.0
SECOND = bench.FRAME_ZERO + 60.0


def deck(design, corner, temp):
    name = f"vbnkick_{design}_{corner}_{temp}"
    current = CHARGE_PC[corner] * 1e-12 / (TARGET * 1e-6)
    text = bench.header("VBN disturbance at fire and reset", design, corner, temp)
    text += bench.supplies()
    text += bench.reset_sources(frames=[SECOND])
    text += "vd0 d0 0 0\nvd1 d1 0 0\nvd2 d2 0 0\nvd3 d3 0 0\nvcclk cclk 0 0\n"
    text += bench.idle_reads() + bench.pixel()
    # Photocurrent off once PD is well below VREF, to keep the photodiode out of forward bias
    off = bench.FRAME_ZERO + 1.4 * TARGET
    text += f"iph xdut.pd 0 pwl(0 {current:.4e} {off}u {current:.4e} {off + 0.1}u 0)\n"
    fire = bench.FRAME_ZERO + TARGET
    text += f"""
.control
tran 2n {SECOND + 10}u 0 10n
meas tran vbn_base avg v(vbn) from={fire - 6}u to={fire - 4}u
meas tran wwl_down when v(xdut.wwl)=1.65 fall=1
meas tran vbn_fire_max max v(vbn) from={fire - 4}u to={fire + 6}u
meas tran vbn_fire_min min v(vbn) from={fire - 4}u to={fire + 6}u
meas tran vbn_reset_max max v(vbn) from={SECOND - 2.5}u to={SECOND + 5}u
meas tran vbn_reset_min min v(vbn) from={SECOND - 2.5}u to={SECOND + 5}u
let fire_up_mv = (vbn_fire_max - vbn_base) * 1000
let fire_down_mv = (vbn_fire_min - vbn_base) * 1000
let reset_up_mv = (vbn_reset_max - vbn_base) * 1000
let reset_down_mv = (vbn_reset_min - vbn_base) * 1000
print fire_up_mv fire_down_mv reset_up_mv reset_down_mv
.endc
.end
"""
    return runpool.write_deck(name, text)


if __name__ == "__main__":
    decks = [deck(d, c, 27) for d in ("present", "proposed") for c in runpool.CORNERS]
    results = runpool.run_all(decks)
    json.dump(results, open(runpool.DECKS / "vbnkick.json", "w"), indent=1)
    for name, f in sorted(results.items()):
        print(f"{name:28s} " + " ".join(f"{k} {f.get(k, float('nan')):7.2f}" for k in
                                       ("fire_up_mv", "fire_down_mv", "reset_up_mv", "reset_down_mv")))
