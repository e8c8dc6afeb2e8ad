#!/usr/bin/env python3
"""Step delay from the operating point, latch never reset"""
import bench
import runpool

STEP = 2.0


def deck(design, corner, temp):
    name = f"delaynoreset_{design}_{corner}_{temp}"
    high = bench.VREF + 0.1
    low = bench.VREF - 0.02
    text = bench.header("Step delay without a reset", design, corner, temp)
    text += bench.supplies()
    text += "vrstb rstb_src 0 3.3\nrrstb rstb_src rstb 1k\nvrst rst_src 0 0\nrrst rst_src rst 1k\n"
    text += "vd0 d0 0 0\nvd1 d1 0 0\nvd2 d2 0 0\nvd3 d3 0 0\nvcclk cclk 0 0\n"
    text += bench.idle_reads() + bench.pixel()
    text += f"vpd pd_src 0 pwl(0 {high} {STEP}u {high} {STEP + 0.001}u {low})\nrpd pd_src xdut.pd 1k\n"
    text += f"""
.control
op
let op_fired = v(xdut.fired)
let op_comp = v(xdut.comp)
print op_fired op_comp
tran 1n {STEP + 5}u 0 10n
meas tran comp_start find v(xdut.comp) at={STEP - 0.01}u
meas tran comp_up when v(xdut.comp)=1.65 rise=1
let delay_us = comp_up * 1e6 - {STEP}
print delay_us
.endc
.end
"""
    return runpool.write_deck(name, text)


if __name__ == "__main__":
    decks = [deck(d, c, 27) for d in ("present", "proposed") for c in runpool.CORNERS]
    results = runpool.run_all(decks, workers=1)
    for name, f in results.items():
        print(name, " ".join(f"{k} {f.get(k, float('nan')):.3f}" for k in
                             ("op_fired", "op_comp", "comp_start", "delay_us")))
