#!/usr/bin/env python3
"""Group model of VBN against literal pixels, eight pixels on one VBN"""
import bench
import runpool
from crossing import OPTIONS
from vbn_scene import SECOND, BRIGHT_TARGET, bright_burst, group

CHARGE = 0.25754e-12
DARK = 293.56e-15
IDEAL = 100.5
BRIGHT = 7


def deck(literal):
    name = f"vbncheck_{'literal' if literal else 'group'}"
    text = bench.header("Group model check, eight pixels", "proposed", "tt", 27, OPTIONS)
    text += bench.supplies()
    text += bench.reset_sources(frames=[SECOND]) + bench.gray_bus(frame_zero=SECOND) + bench.idle_reads()
    burst = bright_burst(CHARGE / (BRIGHT_TARGET * 1e-6))
    pwl = " ".join(f"{t:.3f}u {i:.4e}" for t, i in burst)
    if literal:
        for index in range(BRIGHT):
            text += (f"xbright{index} vdd 0 rstb rst vref vbn d0 d1 d2 d3 cclk rmre rrre "
                     "vdd vdd vdd vdd vdd pwm_pixel\n"
                     f"iph_bright{index} xbright{index}.pd 0 pwl({pwl})\n")
        text += ("xvictim vdd 0 rstb rst vref vbn d0 d1 d2 d3 cclk rmre rrre "
                 "vdd vdd vdd vdd vdd pwm_pixel\n")
        text += f"iph_victim xvictim.pd 0 {CHARGE / (IDEAL * 1e-6) - DARK:.5e}\n"
    else:
        text += group("bright", BRIGHT, burst)
        text += group("victim", 1, [(0, CHARGE / (IDEAL * 1e-6) - DARK)])
    stop = SECOND + IDEAL + 10
    text += f"""
.control
tran 10n {stop}u 0 1000n
meas tran vbn_base find v(vbn) at={bench.FRAME_ZERO - 1}u
meas tran vbn_release find v(vbn) at={SECOND}u
meas tran vbn_late find v(vbn) at={SECOND + 50}u
meas tran pd_cross when v(xvictim.pd)={bench.VREF} fall=1 from={SECOND}u
meas tran wwl_down when v(xvictim.wwl)=1.65 fall=1 from={SECOND}u
let vbn_release_mv = (vbn_release - vbn_base) * 1000
let vbn_late_mv = (vbn_late - vbn_base) * 1000
let cross_us = pd_cross * 1e6 - {SECOND}
let wwl_us = wwl_down * 1e6 - {SECOND}
print vbn_release_mv vbn_late_mv cross_us wwl_us
.endc
.end
"""
    return runpool.write_deck(name, text)


if __name__ == "__main__":
    results = runpool.run_all([deck(True), deck(False)])
    for name, f in results.items():
        print(name, " ".join(f"{k} {f.get(k, float('nan')):.3f}" for k in
                             ("vbn_release_mv", "vbn_late_mv", "cross_us", "wwl_us")))
