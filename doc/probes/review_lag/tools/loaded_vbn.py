#!/usr/bin/env python3
"""Single-pixel crossings with the array's gate load on VBN"""
import json
import math
import sys

import bench
import runpool
from crossing import charge_deck, crossing_deck, dark_deck, decode

LOAD_PF = 32.0

if __name__ == "__main__":
    cases = [tuple(item.split(":")) for item in sys.argv[1:]]
    designs = sorted({c[0] for c in cases})
    corners = sorted({c[1] for c in cases})
    pre = runpool.run_all([charge_deck(d, c) for d in designs for c in corners] +
                          [dark_deck(d, c) for d in designs for c in corners])
    plan = {}
    for design, corner, ideal_text, load_text in cases:
        ideal = float(ideal_text)
        load = float(load_text)
        dark_mean = pre[f"pddark_{design}_{corner}"]["dark_mean_fa"] * 1e-15
        dark = pre[f"pddark_{design}_{corner}"]["dark_mid_fa"] * 1e-15
        charge = pre[f"pdcharge_{design}_{corner}"]["pd_charge"] + dark_mean * (3.3 - bench.VREF) / 2.0e3
        phase = round(ideal - math.floor(ideal), 2)
        deck = crossing_deck(design, corner, math.floor(ideal), phase, ideal,
                             charge / (ideal * 1e-6) - dark, vbn_load_pf=load)
        plan[deck] = (design, corner, ideal, load)
    results = runpool.run_all(list(plan))
    rows = []
    for deck, (design, corner, ideal, load) in plan.items():
        f = results[deck.parent.name]
        nibble, step, target, error = decode(f, 0.0, ideal)
        rows.append(dict(deck=str(deck), design=design, corner=corner, ideal_us=ideal,
                         vbn_load_pf=load, decoded=step, error_lsb=error, **f))
        print(f"{design:9s} {corner} ideal {ideal:9.3f} VBN load {load:4.0f} pF: PD cross "
              f"{f['cross_us']:9.3f} WWL {f['wwl_us']:9.3f} d {f['wwl_us'] - ideal:6.3f} us "
              f"decoded {step} error {error:+d} LSB", flush=True)
    json.dump(rows, open(runpool.DECKS / "loaded_vbn.json", "w"), indent=1)
