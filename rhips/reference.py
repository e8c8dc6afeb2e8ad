"""Reference simulations of the schematic pixel."""

import re
import statistics
import time
from pathlib import Path

from rhips import spice
from rhips.bench import VREF, compose, header, pixel, run_deck, supplies
from rhips.devices import PFET, VDD
from rhips.errors import RhipsError
from rhips.stimulus import EDGE, PRECHARGE, READ_PULSE, RESET_EDGE, edges, reset_sources, sim_time, source

HALF = VDD / 2
LINE_LOAD = 100e-15
PRECHARGE_DEVICE = "w=1 l=0.5"
READ_LINES = ("RBL0", "RBL1", "RBL2", "RBL3", "PRDY")
BUS = ("D0", "D1", "D2", "D3")

# Hold benches measure femtoamperes, so abstol stays at this value whatever gmin a caller picks

GMIN = 1e-18
ABSTOL = 1e-18

OVERDRIVES = (0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2)
HOLD_SAMPLES = (1e-3, 5e-3, 20e-3)

# PD level that fires the pixel in benches that force it
FIRED_PD = VREF - 0.5


# Deck parts

def opening(title, netlist, corner, temperature, mismatch=False):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RhipsError(f"pixel netlist {netlist} is missing (run make cells)")
    return header(title, netlist, corner, temperature, mismatch)


def held(levels):
    return [source(f"v{node.lower()}", node, [(0.0, level)]) for node, level in levels.items()]


def quiet_inputs(reset=False, bus=0.0, vdd=VDD, cleared=False):
    """Static inputs of a pixel that is neither written through CCLK nor read.

    A cleared pixel has RST held high, so that its latch never sets and stage 2's sink stays on.
    """
    levels = {"CCLK": 0.0, "RMRE": 0.0, "RRRE": 0.0, **{line: vdd for line in READ_LINES}}
    if bus is not None:
        levels.update({bit: bus for bit in BUS})
    lines = held(levels)
    if reset:
        lines += reset_sources(vdd)
    else:
        lines += held({"RST_B": vdd, "RST": vdd if cleared else 0.0})
    return lines


def control(*commands):
    return ["", ".control", "set numdgt=10", *commands, ".endc", ".end"]


def deck(lines):
    return "\n".join(lines) + "\n"


def supply_suffix(vdd):
    """Run folder suffix for a supply (3.0 V gives _3v0), empty at the nominal VDD."""
    if not vdd > 0:
        raise RhipsError(f"supply must be positive, got {vdd!r} V")
    if vdd == VDD:
        return ""
    whole, _, fraction = f"{vdd:g}".partition(".")
    return f"_{whole}v{fraction or '0'}"


def run(figure, corner, temperature, runs_folder, text, expect, suffix=""):
    """Run one deck in <figure>_<corner>_<temperature> and return its figures and wall time."""
    name = f"{figure}_{corner}_{temperature:g}{suffix}"
    started = time.monotonic()
    figures = spice.run(text, name, runs_folder, expect=expect)
    return figures, time.monotonic() - started


def supply_title(vdd):
    return "" if vdd == VDD else f" {vdd:g} V"


def report(figure, corner, temperature, summary, seconds, vdd=VDD):
    print(f"{figure} {corner} {temperature:g} C{supply_title(vdd)}: {summary} ({seconds:.1f} s)",
          flush=True)


def crossing(xs, ys, level):
    """First x at which y passes level, interpolated linearly, or None."""
    for index in range(1, len(xs)):
        low, high = ys[index - 1], ys[index]
        if (low - level) * (high - level) <= 0 and low != high:
            return xs[index - 1] + (level - low) * (xs[index] - xs[index - 1]) / (high - low)
    return None


# Read threshold

# Start the precharge right after the operating point, because the sweep repeats this transient
PRECHARGE_START = 50e-9


def read_threshold(netlist, corner, temperature, runs_folder, low=0.4, high=1.8, step=0.01,
                   vdd=VDD):
    """SN0 level at which RBL0 ends the read exactly at VDD/2."""
    suffix = supply_suffix(vdd)
    half = vdd / 2
    if not 0 < step < high - low:
        raise RhipsError(f"read threshold sweep {low:g} to {high:g} V in {step:g} V steps is empty")
    count = int(round((high - low) / step)) + 1
    read = PRECHARGE_START + PRECHARGE
    sense = read + READ_PULSE
    stop = sense + 2 * EDGE

    lines = [*opening(f"pwm_pixel read threshold, {corner} {temperature:g} C{supply_title(vdd)}",
                      netlist, corner, temperature), "",
             *supplies(vdd=vdd), "",
             "* fired pixel with SN0 forced",
             pixel("xdut"),
             f"vpd xdut.pd 0 dc {FIRED_PD:g}",
             f"vsn xdut.sn0 0 dc {low:g}", "",
             "* read line 0 with its precharge and load",
             f"xpch RBL0 PCH_B VDD VDD {PFET} {PRECHARGE_DEVICE}",
             f"cload RBL0 0 {LINE_LOAD:g}",
             source("vpch", "PCH_B", edges(1, [PRECHARGE_START, read - EDGE], vdd, EDGE)),
             source("vrmre", "RMRE", edges(0, [read, sense], vdd, EDGE)), "",
             "* other inputs",
             *held({"CCLK": 0.0, "RRRE": 0.0, "RST_B": vdd, "RST": 0.0,
                    **{bit: 0.0 for bit in BUS}, **{line: vdd for line in READ_LINES[1:]}})]
    # Sweep SN0 in one process
    lines += control(
        "let index = 0",
        f"while index < {count}",
        f"  let level = {low:g} + index * {step:g}",
        "  alter vsn dc = $&level",
        f"  tran 1n {stop:.10g} 0 2n",
        f"  meas tran line find v(RBL0) at={sense:.10g}",
        "  echo \"sn_$&index = $&level\"",
        "  echo \"line_$&index = $&line\"",
        "  destroy all",
        "  let index = index + 1",
        "end")

    figures, seconds = run("read_threshold", corner, temperature, runs_folder, deck(lines),
                           [f"line_{index}" for index in range(count)], suffix)

    # Interpolate the level that leaves the line at VDD/2
    levels = [low + index * step for index in range(count)]
    line_ends = [figures[f"line_{index}"] for index in range(count)]
    threshold = crossing(levels, line_ends, half)
    if threshold is None:
        raise RhipsError(f"RBL0 never crossed {half:g} V for SN0 from {low:g} to {high:g} V "
                         f"({corner} {temperature:g} C {vdd:g} V, line ends {line_ends[0]:.3f} "
                         f"to {line_ends[-1]:.3f} V)")
    report("read_threshold", corner, temperature, f"{threshold:.4f} V", seconds, vdd)
    return {"threshold": threshold}


# Retention

def leaky_netlist(netlist, shift):
    """A copy of the pixel netlist whose bit-0 write device sees its gate raised by shift.

    Raising the gate by a threshold shift stands in for a device that lies that far
    below nominal, in its leakage and in its written level alike. Only the bench's copy
    carries the source; the pixel netlist is left as it is.
    """
    netlist = Path(netlist)
    text = netlist.read_text()
    cell = re.search(r"^\.subckt gain_cell .*?^\.ends gain_cell$", text, re.M | re.S)
    instance = re.search(r"^(xmem0 .*) gain_cell$", text, re.M)
    if not cell or not instance or "\nxwrite D WG SN VSS " not in cell.group(0):
        raise RhipsError(f"{netlist}: no gain_cell subcircuit with xwrite D WG SN VSS and no xmem0 to shift")
    leaky = (cell.group(0).replace(".subckt gain_cell ", ".subckt gain_cell_leaky ")
             .replace(".ends gain_cell", ".ends gain_cell_leaky")
             .replace("\nxwrite D WG SN VSS ", f"\nvshift WG_SHIFTED WG dc {shift:.6g}\nxwrite D WG_SHIFTED SN VSS "))
    text = text.replace(instance.group(0), f"{instance.group(1)} gain_cell_leaky")
    out = netlist.with_name(f"{netlist.stem}_leaky_{shift * 1e3:.1f}mv.spice")
    out.write_text(f"* {netlist.name} with bit 0's write gate raised by {shift * 1e3:.2f} mV\n"
                   + text.replace(cell.group(0), cell.group(0) + "\n\n" + leaky))
    return out


def retention_stop(temperature):
    """Default tstop, past the slowest hold (ss, about 0.2 s at 27 C and 7 ms at 85 C)."""
    return 0.5 if temperature < 60 else 0.02


# A hold run that stops on a timestep too small is run once more with Gear's method. At
# abstol 1e-18 the sized pixel's stored-0 run stopped so with the trapezoidal rule at ss
# 27 C (37.5 ps in) and with Gear at tt 27 C (6.2 us in), and each ran with the other.
METHODS = ("trap", "gear")


def run_hold(figure, corner, temperature, runs_folder, build, expect, suffix):
    """Run a hold deck, built by build(method), with the trapezoidal rule and then with Gear's."""
    for method in METHODS:
        try:
            label = suffix if method == METHODS[0] else f"{suffix}_{method}"
            figures, seconds = run(figure, corner, temperature, runs_folder, build(method), expect, label)
        except RhipsError as error:
            if "Timestep too small" not in str(error) or method == METHODS[-1]:
                raise
            print(f"{figure} {corner} {temperature:g} C: timestep too small with {method}, "
                  f"running again with {METHODS[-1]}", flush=True)
            continue
        return figures, seconds


def droop(netlist, corner, temperature, runs_folder, threshold, stored=1, gmin=GMIN, stop=None,
          max_step=20e-6, vdd=VDD, label=""):
    """Hold of a stored 1 (or 0) written with a 1 us window, until SN0 reaches threshold.

    The run is the retention bench's own deck with its reads left out and its droop run
    switched on, so the sizer and the sign-off write and hold the cell alike. label names a
    netlist variant in the run folder, so that its runs keep apart.
    """
    if stored not in (0, 1):
        raise RhipsError(f"stored bit must be 0 or 1, not {stored!r}")
    figure = "droop" if stored else "droop0"
    suffix = supply_suffix(vdd) + ("" if gmin == GMIN else f"_gmin{gmin:g}") + (f"_{label}" if label else "")
    stop = retention_stop(temperature) if stop is None else stop
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RhipsError(f"pixel netlist {netlist} is missing (run make cells)")
    opening = header(f"retention bench, droop of a stored {stored}, {corner} {temperature:g} C"
                     f"{supply_title(vdd)}", netlist, corner, temperature)
    switches = {"reads": 0, "droop_stop": stop, "droop_step": max_step, "droop_level": threshold}

    def build(method):
        options = {"gmin": gmin, "abstol": ABSTOL}
        if method != METHODS[0]:
            options["method"] = method
        return compose("retention", opening, {"vdd": vdd}, switches, options)

    name = "one" if stored else "zero"
    expect = ["droop_fall", f"written_{name}", f"final_{name}", "final_time"]
    figures, seconds = run_hold(figure, corner, temperature, runs_folder, build, expect, suffix)

    # Collect the figures
    fall = figures["droop_fall"]
    reached = figures.get("droop_ms" if stored else "droop0_ms")
    result = {"written": figures[f"written_{name}"], "window": fall - (figures["fall"] - 1e-6),
              "hold": None if reached is None else reached * 1e-3,
              "final": figures[f"final_{name}"], "final_time": figures["final_time"]}
    for hold in HOLD_SAMPLES:
        sample = figures.get(f"sample_{name}_{hold * 1e6:.0f}")
        if sample is not None:
            result[f"sn0_{hold * 1e3:g}ms"] = sample
    if result["hold"] is None:
        summary = (f"SN0 {result['written']:.4f} V after a {result['window'] * 1e6:.3f} us write, "
                   f"still {result['final']:.4f} V after {result['final_time'] * 1e3:.1f} ms, "
                   f"never reached {threshold:.4f} V")
    else:
        summary = (f"SN0 {result['written']:.4f} V after a {result['window'] * 1e6:.3f} us write, "
                   f"reached {threshold:.4f} V after {result['hold'] * 1e3:.3f} ms")
    report(figure, corner, temperature, summary, seconds, vdd)
    return result


# Comparator

def comparator(netlist, corner, temperature, runs_folder):
    """Delay against step overdrive and lag on a 0.5 mV/us ramp, from the delay bench's deck.

    Gives None for an overdrive whose COMP never crossed, rather than invent a delay.
    """
    started = time.monotonic()
    figures = run_deck("delay", netlist, corner, temperature, runs_folder, f"delay_{corner}_{temperature:g}",
                       expect=["delay_us"])
    delays = {}
    for overdrive in OVERDRIVES:
        value = figures.get(f"delay_{overdrive * 1e3:g}mv_us")
        delays[overdrive] = None if value is None else value * 1e-6
    if "ramp_lag_us" not in figures:
        raise RhipsError(f"delay bench at {corner} {temperature:g} C: COMP never rose on the ramp")
    lag = figures["ramp_lag_us"] * 1e-6
    summary = ", ".join(f"{overdrive * 1e3:g} mV " + ("never" if value is None else f"{value * 1e6:.3f} us")
                        for overdrive, value in delays.items())
    report("delay", corner, temperature, f"{summary}, ramp lag {lag * 1e6:.3f} us",
           time.monotonic() - started)
    return {"delay": delays, "lag": lag}


def delay(netlist, corner, temperature, runs_folder):
    """Delay from a 1 ns PD step to VREF minus each overdrive until COMP crosses VDD/2."""
    return comparator(netlist, corner, temperature, runs_folder)["delay"]


def ramp_lag(netlist, corner, temperature, runs_folder):
    """Lag of COMP behind PD crossing VREF on a falling ramp of 0.5 mV/us."""
    return {"lag": comparator(netlist, corner, temperature, runs_folder)["lag"]}


# Offset

OFFSET_SPAN = 0.03
OFFSET_RATE = 0.2e-3 / 1e-6
OFFSET_START = 2e-6


def trip_points(netlist, corner, temperature, runs_folder, figure, samples, mismatch, seed,
                span, rate, max_step):
    """PD at which each sample's COMP crosses VDD/2 on a falling and then a rising sweep."""
    if span <= 0 or rate <= 0:
        raise RhipsError(f"offset sweep needs a positive span and rate, "
                         f"got {span:g} V and {rate:g} V/s")
    names = [str(index) for index in range(samples)]
    turn = OFFSET_START + 2 * span / rate
    stop = turn + 2 * span / rate
    lines = [*opening(f"pwm_pixel comparator offset, {corner} {temperature:g} C", netlist, corner,
                      temperature, mismatch)]
    if mismatch:
        lines.append(f".option seed={seed:d}")
    lines += ["", *supplies(names), "",
              "* triangle through VREF",
              source("vsweep", "SWEEP", [(0.0, VREF + span), (OFFSET_START, VREF + span),
                                         (turn, VREF - span), (stop, VREF + span)]), "",
              "* one pixel per sample, each with its own bias"]
    for index in names:
        lines += [pixel(f"xs{index}", {"VBN": f"VBN{index}"}),
                  f"vpd{index} xs{index}.pd SWEEP 0"]
    lines += ["", "* quiet inputs, latches held clear for the rising sweep", *quiet_inputs(cleared=True)]

    # Find the trip points on both sweeps
    analysis = [f"tran 1n {stop:.10g} 0 {max_step:g}"]
    for index in names:
        comp = f"v(xs{index}.comp)"
        analysis += [f"meas tran down_{index} find v(SWEEP) when {comp}={HALF:g} rise=1",
                     f"meas tran up_{index} find v(SWEEP) when {comp}={HALF:g} fall=1 "
                     f"td={turn:.10g}"]
    expect = [f"{edge}_{index}" for index in names for edge in ("down", "up")]
    figures, seconds = run(figure, corner, temperature, runs_folder,
                           deck(lines + control(*analysis)), expect)
    pairs = [(figures[f"down_{index}"], figures[f"up_{index}"]) for index in names]
    return pairs, seconds


def offset(netlist, corner, temperature, runs_folder, samples=30, seed=1, span=OFFSET_SPAN,
           rate=OFFSET_RATE, max_step=200e-9):
    """Input offset of kit mismatch samples, as pixels swept slowly both ways through VREF."""
    if samples < 2:
        raise RhipsError(f"offset needs at least two mismatch samples, got {samples}")
    pairs, seconds = trip_points(netlist, corner, temperature, runs_folder, "offset", samples,
                                 True, seed, span, rate, max_step)
    offsets = [(down + up) / 2 - VREF for down, up in pairs]
    hysteresis = [up - down for down, up in pairs]
    result = {"offsets": offsets, "mean": statistics.mean(offsets),
              "sigma": statistics.stdev(offsets), "hysteresis": statistics.mean(hysteresis),
              "hysteresis_max": max(hysteresis)}
    report("offset", corner, temperature,
           f"{samples} samples, mean {result['mean'] * 1e3:+.3f} mV, "
           f"sigma {result['sigma'] * 1e3:.3f} mV, "
           f"hysteresis {result['hysteresis'] * 1e3:.3f} mV", seconds)
    return result


def systematic_offset(netlist, corner, temperature, runs_folder, span=OFFSET_SPAN, rate=OFFSET_RATE,
                      max_step=200e-9):
    """Offset of the nominal comparator, by the same sweep as the mismatch samples."""
    pairs, seconds = trip_points(netlist, corner, temperature, runs_folder, "systematic_offset", 1,
                                 False, None, span, rate, max_step)
    (down, up), = pairs
    result = {"offset": (down + up) / 2 - VREF, "hysteresis": up - down}
    report("systematic_offset", corner, temperature,
           f"{result['offset'] * 1e3:+.3f} mV, "
           f"hysteresis {result['hysteresis'] * 1e3:.3f} mV", seconds)
    return result


# Reset kick

KICK_TIMES = (1e-6, 2e-6)


def reset_kick(netlist, corner, temperature, runs_folder, max_step=5e-9, reltol=1e-4, gmin=GMIN):
    """PD minus VDD at 1 and 2 us after the RST_B edge ends, for a dark pixel.

    The default gmin of 1e-12 S leaks a few pA off PD, ten times the photodiode's own
    dark current at 27 C, and moves the 2 us figure by about 0.07 mV. The bench
    therefore lowers it unless gmin=None asks for the simulator's default.
    """
    edge_end = sim_time(RESET_EDGE)
    stop = edge_end + max(KICK_TIMES) + 100e-9
    lines = [*opening(f"pwm_pixel reset kick, {corner} {temperature:g} C", netlist, corner,
                      temperature),
             f".option reltol={reltol:g}" + ("" if gmin is None else f" gmin={gmin:g}"), "",
             *supplies(), "",
             "* dark pixel",
             pixel("xdut"), "",
             "* reset and quiet inputs", *quiet_inputs(reset=True)]
    analysis = [f"tran 1n {stop:.10g} 0 {max_step:g}", "let above = v(xdut.pd) - v(VDD)"]
    analysis += [f"meas tran kick_{index} find above at={edge_end + after:.10g}"
                 for index, after in enumerate(KICK_TIMES)]
    figures, seconds = run("reset_kick", corner, temperature, runs_folder,
                           deck(lines + control(*analysis)),
                           [f"kick_{index}" for index in range(len(KICK_TIMES))])
    result = {f"kick_{after * 1e6:g}us": figures[f"kick_{index}"]
              for index, after in enumerate(KICK_TIMES)}
    summary = ", ".join(f"{value * 1e3:+.3f} mV after {after * 1e6:g} us"
                        for after, value in zip(KICK_TIMES, result.values()))
    report("reset_kick", corner, temperature, summary, seconds)
    return result


# Supply current

def supply_current(netlist, corner, temperature, runs_folder):
    """Static VDD current of a dark pixel and of a pixel held in its fired state.

    The run is the current bench's own deck, whose static window is the last whole cycle of
    its frame.
    """
    started = time.monotonic()
    figures = run_deck("current", netlist, corner, temperature, runs_folder,
                       f"supply_current_{corner}_{temperature:g}",
                       expect=["dark_static", "fired_static", "fired_peak", "dark_comp", "fired_comp"])
    seconds = time.monotonic() - started

    # Refuse a bench whose pixels are not in the states that they stand for
    if figures["dark_comp"] > HALF or figures["fired_comp"] < HALF:
        raise RhipsError(f"supply current bench at {corner} {temperature:g} C: COMP of the dark "
                         f"pixel {figures['dark_comp']:.3f} V, of the fired pixel "
                         f"{figures['fired_comp']:.3f} V")
    result = {"dark": figures["dark_static"], "fired": figures["fired_static"], "peak": figures["fired_peak"]}
    report("supply_current", corner, temperature,
           f"dark {result['dark'] * 1e9:.2f} nA, fired {result['fired'] * 1e9:.2f} nA, "
           f"fired at its worst {result['peak'] * 1e9:.2f} nA", seconds)
    return result
