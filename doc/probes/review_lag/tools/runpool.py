#!/usr/bin/env python3
"""Deck runner"""
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path("/work/review_lag")
DECKS = ROOT / "decks"
LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
NETLIST = {
    "present": ROOT / "pwm_pixel_present.spice",
    "proposed": ROOT / "pwm_pixel_proposed.spice",
    "sourceswitch": ROOT / "decks" / "fix_variant" / "pwm_pixel_source_switch.spice",
}
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 85)


def write_deck(name, text):
    folder = DECKS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    return deck


def run_deck(deck):
    folder = deck.parent
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return deck.parent.name, result.returncode, figures


def run_all(decks, workers=4):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for name, code, figures in pool.map(run_deck, decks):
            status = "ok" if code == 0 else f"exit {code}"
            print(f"{name}: {status}, {len(figures)} figures", flush=True)
            results[name] = figures
    return results


if __name__ == "__main__":
    run_all([pathlib.Path(p).resolve() for p in sys.argv[1:]])
