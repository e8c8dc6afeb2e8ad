#!/usr/bin/env python3
"""Reset recovery of a fired pixel"""
import json

import bench
import runpool

CHARGE_PC = {"tt": 0.2567, "ss": 0.2877, "ff": 0.2226}
FRAME_ONE = 100.0
SECOND = bench.FRAME_ZERO + FRAME_ONE + 2.0


def deck(design, corner, temp, target):
    name = f"recovery_{target}us_{design}_{corner}_{temp}"
    current = CHARGE_PC[corner] * 1e-12 / (target * 1e-6)
    text = bench.header("Reset recovery of a fired pixel", design, corner, temp)
    text += bench.supplies()
    text += bench.reset_sources(frames=[SECOND])
    text += bench.gray_bus()
    text += bench.idle_reads()
    text += bench.pixel()
    # Stop the photocurrent once PD is well below VREF and restart it with the
    # second reset. A forward-biased photodiode stalls ngspice at bus edges.
    points = [(0, current)]
    for start in (bench.FRAME_ZERO, SECOND):
        off = start + 1.4 * target
        points += [(off, current), (off + 0.1, 0.0)]
        if start == bench.FRAME_ZERO:
            back_on = SECOND - 2.3
            points += [(back_on, 0.0), (back_on + 0.1, current)]
    text += "iph xdut.pd 0 pwl(" + " ".join(f"{t:.3f}u {i:.4e}" for t, i in points) + ")\n"
    stop = SECOND + 1.4 * target + 3
    text += f"""
.control
tran 5n {stop}u 0 20n
meas tran fire_one when v(xdut.wwl)=1.65 fall=1
meas tran comp_after_fire min v(xdut.comp) from={bench.FRAME_ZERO + 1.4 * target + 1}u to={SECOND - 2.2}u
meas tran comp_reset_end find v(xdut.comp) at={SECOND - 0.1}u
meas tran comp_low when v(xdut.comp)=0.5 fall=1 from={SECOND - 2.5}u
meas tran fired_after find v(xdut.fired) at={SECOND + 0.3}u
meas tran fire_two when v(xdut.wwl)=1.65 fall=1 from={SECOND}u
let fire_one_us = fire_one * 1e6 - {bench.FRAME_ZERO}
let fire_two_us = fire_two * 1e6 - {SECOND}
let comp_low_us = comp_low * 1e6 - {SECOND}
print fire_one_us fire_two_us comp_low_us
.endc
.end
"""
    return runpool.write_deck(name, text)


if __name__ == "__main__":
    decks = [deck(d, c, t, target)
             for d in ("present", "proposed") for target in (2, 40)
             for c in runpool.CORNERS for t in runpool.TEMPS]
    results = runpool.run_all(decks, workers=2)
    json.dump(results, open(runpool.DECKS / "recovery.json", "w"), indent=1)
    for name, f in sorted(results.items()):
        print(f"{name:34s} fire1 {f.get('fire_one_us', float('nan')):7.2f} "
              f"comp<0.5V at {f.get('comp_low_us', float('nan')):6.2f} us "
              f"COMP(end of reset) {f.get('comp_reset_end', float('nan')):5.2f} V "
              f"COMP min after fire {f.get('comp_after_fire', float('nan')):6.3f} V "
              f"FIRED(+0.3us) {f.get('fired_after', float('nan')):5.2f} V "
              f"fire2 {f.get('fire_two_us', float('nan')):7.2f}")
