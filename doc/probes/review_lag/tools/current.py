#!/usr/bin/env python3
"""Frame-average supply current of a dark pixel and of one fired at 2 us"""
import json

import bench
import runpool

WINDOW = 200.0
FRAME = 4096.0 + 2.0
CHARGE_PC = {"tt": 0.2567, "ss": 0.2877, "ff": 0.2226}


def deck(design, corner, temp, case):
    name = f"current_{case}_{design}_{corner}_{temp}"
    text = bench.header("Pixel supply current over a frame", design, corner, temp)
    text += bench.supplies()
    text += bench.reset_sources()
    text += bench.gray_bus()
    text += bench.idle_reads()
    text += bench.pixel()
    if case == "fired":
        current = CHARGE_PC[corner] * 1e-12 / 2e-6
        text += f"iph xdut.pd 0 {current:.4e}\n"
    start = bench.FRAME_ZERO - 2.0 - 0.1
    stop = bench.FRAME_ZERO + WINDOW
    text += f"""
.control
tran 5n {stop}u 0 50n
meas tran supply_window integ i(vdd) from={start}u to={stop}u
meas tran supply_static avg i(vdd) from={stop - 20}u to={stop}u
meas tran fire_time when v(xdut.wwl)=1.65 fall=1
let window_charge = -supply_window
let static_na = -supply_static * 1e9
let average_na = (window_charge + (-supply_static) * ({FRAME} - {WINDOW} - 2.1) * 1e-6) / ({FRAME}e-6) * 1e9
print static_na average_na
.endc
.end
"""
    return runpool.write_deck(name, text)


if __name__ == "__main__":
    decks = [deck(d, c, t, case)
             for d in ("present", "proposed") for case in ("dark", "fired")
             for c in runpool.CORNERS for t in runpool.TEMPS]
    results = runpool.run_all(decks)
    json.dump(results, open(runpool.DECKS / "current.json", "w"), indent=1)
    for design in ("present", "proposed"):
        for case in ("dark", "fired"):
            for corner in runpool.CORNERS:
                row = []
                for temp in runpool.TEMPS:
                    f = results[f"current_{case}_{design}_{corner}_{temp}"]
                    row.append(f"{temp:>4} C avg {f.get('average_na', float('nan')):7.1f} nA "
                               f"static {f.get('static_na', float('nan')):7.1f} nA "
                               f"fire {f.get('fire_time', float('nan'))*1e6 - bench.FRAME_ZERO if 'fire_time' in f else float('nan'):6.2f} us")
                print(f"{design:9s} {case:6s} {corner}: " + " | ".join(row))
