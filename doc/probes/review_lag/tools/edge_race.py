#!/usr/bin/env python3
"""WWL fall placed across a bus edge, slow PD ramp"""
import json
import sys

import bench
import runpool

RATE = 0.5
LEAD_MV = 40


def deck(design, corner, wwl_lag, edge_step, offset_ns):
    name = f"edgerace_{design}_{corner}_step{edge_step}_{offset_ns:+04d}ns"
    lead_us = LEAD_MV / RATE
    ramp_start = bench.FRAME_ZERO + 4
    cross = ramp_start + lead_us
    # Shift the bus so that its edge into edge_step lands offset_ns before the expected WWL fall
    shift = (cross + wwl_lag - offset_ns / 1000) - (bench.FRAME_ZERO + edge_step)
    stop = cross + 6
    top = bench.VREF + LEAD_MV / 1000
    bottom = bench.VREF - RATE * (stop - cross) / 1000
    text = bench.header("WWL fall across a bus edge", design, corner, 27)
    text += bench.supplies()
    text += bench.reset_sources() + bench.gray_bus(shift=shift) + bench.idle_reads() + bench.pixel()
    text += (f"vpd pd_src 0 pwl(0 3.3 {bench.FRAME_ZERO + 0.5}u 3.3 {bench.FRAME_ZERO + 1}u {top} "
             f"{ramp_start}u {top} {stop}u {bottom:.6f})\nrpd pd_src xdut.pd 1k\n")
    text += f"""
.control
tran 1n {stop}u 0 5n
meas tran pd_cross when v(xdut.pd)={bench.VREF} fall=1
meas tran wwl_down when v(xdut.wwl)=1.65 fall=1 from={ramp_start}u
let wwl_lag_us = (wwl_down - pd_cross) * 1e6
let sn0_end = v(xdut.sn0)[length(time)-1]
let sn1_end = v(xdut.sn1)[length(time)-1]
let sn2_end = v(xdut.sn2)[length(time)-1]
let sn3_end = v(xdut.sn3)[length(time)-1]
let fired_end = v(xdut.fired)[length(time)-1]
print wwl_lag_us sn0_end sn1_end sn2_end sn3_end fired_end
.endc
.end
"""
    return runpool.write_deck(name, text), shift


if __name__ == "__main__":
    design, corner = sys.argv[1], sys.argv[2]
    wwl_lag = float(sys.argv[3])
    edge_step = int(sys.argv[4])
    offsets = range(-100, 101, 10)
    plan = {}
    for offset in offsets:
        path, shift = deck(design, corner, wwl_lag, edge_step, offset)
        plan[path] = (offset, shift)
    results = runpool.run_all(list(plan), workers=1)
    allowed = {bench.gray(edge_step - 1) & 15, bench.gray(edge_step) & 15}
    bad = 0
    for path, (offset, shift) in plan.items():
        f = results[path.parent.name]
        nibble = sum(1 << i for i in range(4) if f.get(f"sn{i}_end", 0) > 1.0)
        weak = [round(f.get(f"sn{i}_end", 0), 2) for i in range(4)]
        ok = nibble in allowed
        bad += not ok
        print(f"{design} {corner} edge into step {edge_step}, bus edge {offset:+4d} ns before nominal WWL: "
              f"WWL lag {f.get('wwl_lag_us', float('nan')):.3f} us, SN {weak}, nibble {nibble:04b} "
              f"{'ok' if ok else 'WRONG'}", flush=True)
    print(f"{design} {corner}: {bad} wrong words of {len(plan)}")
