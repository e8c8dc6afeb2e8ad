#!/usr/bin/env python3
"""Photocurrent-driven crossings at a chosen phase of their step"""
import json
import math
import sys

import bench
import runpool

CHARGE_PC = {"tt": 0.2567, "ss": 0.2877, "ff": 0.2226}
OPTIONS = "gmin=1e-18 abstol=1e-18 reltol=1e-4 chgtol=1e-16"


def photocurrent(corner, target):
    return CHARGE_PC[corner] * 1e-12 / (target * 1e-6)


def charge_deck(design, corner, rate_mv_us=2.0):
    """Charge that takes PD from VDD to VREF, comparator biased, PD ramped slowly."""
    name = f"pdcharge_{design}_{corner}"
    ramp_start = bench.FRAME_ZERO + 2
    ramp_end = ramp_start + (3.3 - bench.VREF) * 1000 / rate_mv_us
    text = bench.header("Photodiode charge from VDD to VREF", design, corner, 27, OPTIONS)
    text += bench.supplies()
    text += bench.reset_sources()
    text += "vd0 d0 0 0\nvd1 d1 0 0\nvd2 d2 0 0\nvd3 d3 0 0\nvcclk cclk 0 0\n"
    text += bench.idle_reads() + bench.pixel()
    text += (f"vpd pd_src 0 pwl(0 3.3 {ramp_start}u 3.3 {ramp_end}u {bench.VREF})\n"
             "rpd pd_src xdut.pd 1k\n")
    text += f"""
.control
tran 20n {ramp_end}u 0 200n
meas tran pd_charge integ i(vpd) from={ramp_start}u to={ramp_end}u
let charge_pc = pd_charge * 1e12

.endc
.end
"""
    return runpool.write_deck(name, text)


def dark_deck(design, corner):
    """Dark current out of PD at mid-swing, reset off."""
    name = f"pddark_{design}_{corner}"
    text = bench.header("Photodiode dark current at mid-swing", design, corner, 27, OPTIONS)
    text += bench.supplies()
    text += "vrstb rstb_src 0 3.3\nrrstb rstb_src rstb 1k\nvrst rst_src 0 0\nrrst rst_src rst 1k\n"
    text += "vd0 d0 0 0\nvd1 d1 0 0\nvd2 d2 0 0\nvd3 d3 0 0\nvcclk cclk 0 0\n"
    text += bench.idle_reads() + bench.pixel()
    text += "vpd pd_src 0 2.3\nrpd pd_src xdut.pd 1k\n"
    text += """
.control
dc vpd 1.3 3.3 0.01
let dark = -i(vpd)
let dark_mean_fa = mean(dark) * 1e15
let dark_mid_fa = dark[100] * 1e15
print dark_mean_fa dark_mid_fa
.endc
.end
"""
    return runpool.write_deck(name, text)


def crossing_deck(design, corner, target, phase, ideal_us, current, shift=0.0, vbn_load_pf=0.0):
    name = f"code_{target:.0f}_{design}_{corner}_phase{phase:.2f}"
    if vbn_load_pf:
        name += f"_vbnload{vbn_load_pf:.0f}p"
    stop = bench.FRAME_ZERO + ideal_us + 6
    text = bench.header("Crossing decode at a chosen step phase", design, corner, 27, OPTIONS)
    text += bench.supplies()
    text += bench.reset_sources() + bench.gray_bus(shift=shift) + bench.idle_reads() + bench.pixel()
    text += f"iph xdut.pd 0 {current:.5e}\n"
    if vbn_load_pf:
        # Gate load of the rest of a 16x16 array with its dummy ring on the shared VBN
        text += f"cvbnload vbn 0 {vbn_load_pf}p\n"
    text += f"""
.control
tran 10n {stop}u 0 {min(2000, target / 20):.0f}n
meas tran cross when v(xdut.pd)={bench.VREF} fall=1
meas tran wwl_down when v(xdut.wwl)=1.65 fall=1
let cross_us = cross * 1e6 - {bench.FRAME_ZERO}
let wwl_us = wwl_down * 1e6 - {bench.FRAME_ZERO}
let sn0_end = v(xdut.sn0)[length(time)-1]
let sn1_end = v(xdut.sn1)[length(time)-1]
let sn2_end = v(xdut.sn2)[length(time)-1]
let sn3_end = v(xdut.sn3)[length(time)-1]
print cross_us wwl_us sn0_end sn1_end sn2_end sn3_end
.endc
.end
"""
    return runpool.write_deck(name, text)


def decode(figures, shift, ideal_us):
    nibble = sum((1 << bit) for bit in range(4) if figures[f"sn{bit}_end"] > 1.0)
    counter_time = figures["wwl_us"] - shift
    step = bench.nibble_step(nibble, counter_time)
    target_step = math.floor(ideal_us - shift)
    return nibble, step, target_step, step - target_step


if __name__ == "__main__":
    designs = sys.argv[1].split(",")
    corners = sys.argv[2].split(",")
    targets = [float(t) for t in sys.argv[3].split(",")]
    phases = [float(p) for p in sys.argv[4].split(",")]
    pre = [charge_deck(d, c) for d in designs for c in corners]
    pre += [dark_deck(d, c) for d in designs for c in corners]
    pre_results = runpool.run_all(pre)
    decks = []
    plan = {}
    for d in designs:
        for c in corners:
            # Add back the dark charge that the source supplied during the ramp
            dark_mean = pre_results[f"pddark_{d}_{c}"]["dark_mean_fa"] * 1e-15
            dark = pre_results[f"pddark_{d}_{c}"]["dark_mid_fa"] * 1e-15
            ramp_s = (3.3 - bench.VREF) / 2.0 * 1e-3
            charge = pre_results[f"pdcharge_{d}_{c}"]["pd_charge"] + dark_mean * ramp_s
            print(f"{d} {c}: PD charge {charge * 1e12:.5f} pC, dark current at mid-swing "
                  f"{dark * 1e15:.3f} fA, mean {dark_mean * 1e15:.3f} fA", flush=True)
            for t in targets:
                for phase in phases:
                    # Place the ideal crossing at this phase of its step
                    ideal = math.floor(t) + phase
                    current = charge / (ideal * 1e-6) - dark
                    deck = crossing_deck(d, c, t, phase, ideal, current)
                    decks.append(deck)
                    plan[deck.parent.name] = (d, c, t, phase, 0.0, ideal)
    results = runpool.run_all(decks)
    rows = []
    for name, (d, c, t, phase, shift, ideal) in plan.items():
        f = results[name]
        try:
            nibble, step, target_step, error = decode(f, shift, ideal)
        except KeyError:
            print(f"{name}: no figures")
            continue
        lag = f["wwl_us"] - ideal
        rows.append(dict(name=name, design=d, corner=c, target=t, phase=phase,
                         ideal_us=ideal, cross_us=f["cross_us"], wwl_us=f["wwl_us"],
                         d_us=lag, nibble=nibble, decoded=step, target_step=target_step,
                         error_lsb=error))
        print(f"{d:9s} {c} step {math.floor(t):5d} phase {phase:4.2f}: ideal {ideal:9.3f} "
              f"PD cross {f['cross_us']:9.3f} WWL {f['wwl_us']:9.3f} d {lag:6.3f} us "
              f"nibble {nibble:2d} decoded {step} error {error:+d} LSB", flush=True)
    out = runpool.DECKS / f"code_{'_'.join(designs)}_{'_'.join(corners)}_{'_'.join(sys.argv[3].split(','))}.json"
    json.dump(dict(pre=pre_results, rows=rows), open(out, "w"), indent=1)
