"""Models against fresh simulations of the schematic pixel."""

import math
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path


from rhips import reference, tables as device_tables
from rhips.bench import write_netlist
from rhips.devices import VDD
from rhips.errors import RhipsError
from rhips.files import write_atomic
from rhips.models import Point, code_error, comparator, current, photodiode, retention
from rhips.sizing import load_sizing

CORNERS = device_tables.CORNERS
DELAY_TEMPERATURES = (-40, 27, 85)
RETENTION_TEMPERATURES = (27, 85)
NOMINAL = 27

# Retention and delay predictions must land this close to simulation
BAR = 0.40
BARRED = ("hold", "delay_20mv", "delay_20mv_extracted")

# Extracted nets whose wiring the comparator model takes as its stage-1 and COMP loads
WIRED_NETS = ("xcomp_stage1", "comp")
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)

# Storage node levels swept for the read threshold, which lies near 0.8 to 1 V
THRESHOLD_SWEEP = {"low": 0.5, "high": 1.3, "step": 0.02}

PENDING = Path("signoff/pending")
KEY_PREFIX = "rhips:model:"


@dataclass
class Entry:
    figure: str
    corner: str
    temperature: int
    model: float
    simulated: object
    unit: str
    scale: float
    vdd: float = VDD

    @property
    def key(self):
        supply = "" if self.vdd == VDD else f"_{self.vdd:g}v"
        return f"{KEY_PREFIX}{self.figure}:{self.corner}_{self.temperature}{supply}"

    @property
    def point(self):
        supply = "" if self.vdd == VDD else f" {self.vdd:g} V"
        return f"{self.corner} {self.temperature} C{supply}"

    @property
    def barred(self):
        return self.figure in BARRED

    @property
    def error(self):
        """Relative error of the model, or None where either side has no finite figure."""
        if self.simulated is None or math.isinf(self.model) or self.simulated == 0:
            return None
        return (self.model - self.simulated) / abs(self.simulated)

    @property
    def agrees(self):
        if self.simulated is None:
            return math.isinf(self.model)
        if math.isinf(self.model):
            return False
        return abs(self.error) <= BAR

    def shown(self, value):
        if value is None or (isinstance(value, float) and math.isinf(value)):
            return "never"
        return f"{value * self.scale:.4g}"


def listed_keys(path=PENDING):
    """Keys of the model rows in the pending list."""
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"pending list {path} is missing")
    keys = set()
    for line in path.read_text().splitlines():
        if line.startswith(KEY_PREFIX):
            keys.add(line.split()[0])
    return keys


def judge(entries, listed):
    """Misses that are not listed, and listed rows that no longer miss."""
    unlisted, stale = [], []
    for entry in entries:
        if not entry.barred:
            continue
        if not entry.agrees and entry.key not in listed:
            unlisted.append(entry)
        if entry.agrees and entry.key in listed:
            stale.append(entry)
    barred = {entry.key for entry in entries if entry.barred}
    unknown = sorted(key for key in listed if key not in barred)
    return unlisted, stale, unknown


# Simulations

def simulations(netlist, runs, jobs, tables, sizing):
    """Every reference run, shared among jobs."""
    return run_tasks(reference_tasks(tables, sizing), netlist, runs, jobs)


# Hold runs stop at this many times the predicted hold, so that the droop reaches the
# read threshold without simulating far past it, in about this many time steps
HOLD_RUN = 2.0
SHORTEST_HOLD_RUN = 10e-3
HOLD_STEPS = 25000
SHORTEST_STEP = 20e-6


def hold_run(tables, sizing, corner, temperature, vdd=VDD, sigmas=0.0):
    """Transient length and largest step of a hold run, long enough to reach the predicted hold."""
    point = Point(corner, temperature, vdd)
    leak = retention.mismatch_leak(tables, point, sizing, sigmas) if sigmas else 1.0
    hold = retention.predict(tables, point, sizing, leak=leak).hold
    stop = reference.retention_stop(temperature) if math.isinf(hold) else max(HOLD_RUN * hold, SHORTEST_HOLD_RUN)
    return stop, max(SHORTEST_STEP, stop / HOLD_STEPS)


def run_tasks(tasks, netlist, runs, jobs):
    """Run each task's function(netlist, corner, temperature, runs) in a pool of jobs.

    A comparator run gives the delay curve and the ramp lag of one point, which are handed
    on under keys of their own.
    """
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(function, netlist, corner, temperature, runs)
                   for key, (function, corner, temperature) in tasks.items()}
        results = {key: future.result() for key, future in futures.items()}
    for (figure, corner, temperature), result in list(results.items()):
        if figure == "comparator":
            results[("delay", corner, temperature)] = result["delay"]
            results[("ramp_lag", corner, temperature)] = {"lag": result["lag"]}
    return results


def reference_tasks(tables, sizing):
    """The reference runs of every model, longest first.

    Every hold run lasts long enough to reach its predicted hold, which for a long write
    device at 27 C is beyond a fixed 0.5 s.
    """
    tasks = {}
    for corner in CORNERS:
        for temperature in RETENTION_TEMPERATURES:
            stop, max_step = hold_run(tables, sizing, corner, temperature)
            tasks[("retention", corner, temperature)] = (
                partial(retention_runs, stop=stop, max_step=max_step), corner, temperature)
    for corner in CORNERS:
        tasks[("offset", corner, NOMINAL)] = (reference.offset, corner, NOMINAL)
        tasks[("systematic_offset", corner, NOMINAL)] = (reference.systematic_offset, corner, NOMINAL)
        tasks[("reset_kick", corner, NOMINAL)] = (reference.reset_kick, corner, NOMINAL)
        tasks[("supply_current", corner, NOMINAL)] = (reference.supply_current, corner, NOMINAL)
        for temperature in DELAY_TEMPERATURES:
            tasks[("comparator", corner, temperature)] = (reference.comparator, corner, temperature)
    return tasks


def retention_runs(netlist, corner, temperature, runs, vdd=VDD, stop=None, zero=True, max_step=20e-6):
    """Read threshold, then the hold of a stored 1 and, unless zero is False, of a stored 0."""
    threshold = reference.read_threshold(netlist, corner, temperature, runs, vdd=vdd,
                                         **THRESHOLD_SWEEP)["threshold"]
    one = reference.droop(netlist, corner, temperature, runs, threshold, stored=1, vdd=vdd, stop=stop,
                          max_step=max_step)
    result = {"threshold": threshold, "one": one}
    if zero:
        result["zero"] = reference.droop(netlist, corner, temperature, runs, threshold, stored=0, vdd=vdd)
    return result


# Models

def retention_entries(tables, sizing, corner, temperature, simulated, vdd=VDD):
    point = Point(corner, temperature, vdd)
    model = retention.predict(tables, point, sizing)
    one = simulated["one"]
    entries = [Entry("read_threshold", corner, temperature, model.threshold, simulated["threshold"], "V", 1,
                     vdd),
               Entry("written", corner, temperature, model.start, one["written"], "V", 1, vdd),
               Entry("hold", corner, temperature, model.hold, one["hold"], "ms", 1e3, vdd)]
    if "zero" in simulated:
        entries.append(Entry("hold0", corner, temperature, model.hold0, simulated["zero"]["hold"], "ms", 1e3,
                             vdd))
    # Compare the droop only while the simulated cell still reads 1
    for name, value in one.items():
        match = re.fullmatch(r"sn0_([\d.]+)ms", name)
        if match and value > simulated["threshold"]:
            hold = float(match.group(1)) * 1e-3
            entries.append(Entry(f"sn0_at_{match.group(1)}ms", corner, temperature,
                                 retention.level_after(tables, point, sizing, model.start, hold), value,
                                 "V", 1, vdd))
    return entries


def extracted_wiring(netlist):
    """Summed extracted capacitance on the first-stage output and on COMP, in farads."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RhipsError(f"extracted netlist {netlist} is missing (run signoff extract)")
    totals = dict.fromkeys(WIRED_NETS, 0.0)
    for number, line in enumerate(netlist.read_text().splitlines(), start=1):
        match = CAPACITOR.match(line)
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise RhipsError(f"{netlist}:{number}: can't read capacitance '{match.group(3)}'") from None
        for node in (match.group(1).lower(), match.group(2).lower()):
            if node in totals:
                totals[node] += value
    empty = [net for net, value in totals.items() if value <= 0]
    if empty:
        raise RhipsError(f"{netlist}: no extracted capacitance on {', '.join(empty)}")
    return tuple(totals[net] for net in WIRED_NETS)


def extracted_entries(tables, sizing, corner, temperature, simulated, wiring):
    """The model with the extracted wiring against the delay bench on the extracted pixel."""
    model = comparator.build(tables, Point(corner, temperature), sizing, wiring=wiring)
    value = simulated[("extracted", corner, temperature)]["delay"][0.02]
    return [Entry("delay_20mv_extracted", corner, temperature, model.delay(0.02), value, "us", 1e6)]


def comparator_entries(tables, sizing, corner, temperature, simulated):
    point = Point(corner, temperature)
    model = comparator.build(tables, point, sizing)
    entries = []
    for overdrive, value in simulated[("delay", corner, temperature)].items():
        name = f"delay_{overdrive * 1e3:g}mv"
        entries.append(Entry(name, corner, temperature, model.delay(overdrive), value, "us", 1e6))
    entries.append(Entry("ramp_lag", corner, temperature, model.ramp_lag(),
                         simulated[("ramp_lag", corner, temperature)]["lag"], "us", 1e6))
    if temperature == NOMINAL:
        entries.append(Entry("offset", corner, temperature, model.offset(),
                             simulated[("systematic_offset", corner, temperature)]["offset"], "mV", 1e3))
        entries.append(Entry("offset_sigma", corner, temperature, model.sigma,
                             simulated[("offset", corner, temperature)]["sigma"], "mV", 1e3))
    return entries


def pixel_entries(tables, sizing, corner, simulated):
    point = Point(corner, NOMINAL)
    kick = photodiode.reset_kick(tables, point, sizing)
    currents = current.predict(tables, point, sizing)
    measured = simulated[("supply_current", corner, NOMINAL)]
    return [Entry("reset_kick", corner, NOMINAL, kick,
                  simulated[("reset_kick", corner, NOMINAL)]["kick_1us"], "mV", 1e3),
            Entry("current_dark", corner, NOMINAL, currents.dark_static, measured["dark"], "nA", 1e9),
            Entry("current_fired", corner, NOMINAL, currents.fired_static, measured["fired"], "nA", 1e9),
            Entry("current_fired_peak", corner, NOMINAL, currents.fired_peak, measured["peak"], "nA", 1e9)]


# Report

def table(entries):
    lines = ["| Figure | Corner | Model | Simulation | Unit | Error | Result |",
             "|---|---|---|---|---|---|---|"]
    for entry in entries:
        error = "" if entry.error is None else f"{entry.error * 100:+.1f} %"
        if entry.barred:
            result = "within 40 %" if entry.agrees else "MISS"
        else:
            result = ""
        lines.append(f"| {entry.figure} | {entry.point} | {entry.shown(entry.model)} | "
                     f"{entry.shown(entry.simulated)} | {entry.unit} | {error} | {result} |")
    return lines


def code_table(tables, sizing):
    lines = ["| Corner | " + " | ".join(f"step {step}" for step in code_error.target_steps()) + " | worst |",
             "|---|" + "---|" * (len(code_error.target_steps()) + 1)]
    for corner in CORNERS:
        targets = code_error.predict(tables, Point(corner, NOMINAL), sizing)
        step, worst = code_error.worst_error(targets)
        lines.append(f"| {corner} 27 C | " + " | ".join(f"{target.error:+d}" for target in targets)
                     + f" | {worst} LSB at step {step} |")
    return lines


def predictions(tables_folder="tables", sizing_path="sizing/pwm_pixel.toml"):
    """Print every model's figures at every corner, without simulating."""
    tables = device_tables.DeviceTables(tables_folder)
    sizing = load_sizing(sizing_path)
    lines = ["| Corner | Hold 1 | Hold 0 | Read threshold | Delay 20 mV | Ramp lag | Offset | Sigma | "
             "Kick | Dark | Fired at 0.8 V | Fired at worst PD | Frame average |", "|---|" + "---|" * 12]
    for corner in CORNERS:
        for temperature in DELAY_TEMPERATURES:
            point = Point(corner, temperature)
            hold = retention.predict(tables, point, sizing)
            model = comparator.build(tables, point, sizing)
            currents = current.predict(tables, point, sizing)
            kick = photodiode.reset_kick(tables, point, sizing)
            lines.append(f"| {point} | {retention.format_hold(hold.hold)} | {retention.format_hold(hold.hold0)} | "
                         f"{hold.threshold:.3f} V | {model.delay(0.02) * 1e6:.3f} us | "
                         f"{model.ramp_lag() * 1e6:.3f} us | {model.offset() * 1e3:+.2f} mV | "
                         f"{model.sigma * 1e3:.2f} mV | {kick * 1e3:+.2f} mV | "
                         f"{currents.dark_static * 1e9:.1f} nA | {currents.fired_static * 1e9:.1f} nA | "
                         f"{currents.fired_peak * 1e9:.1f} nA | "
                         f"{currents.worst[1] * 1e9:.1f} nA ({currents.worst[0]}) |")

    # Print only once every figure has been computed, so that a bad table leaves no partial output
    lines += ["", *code_table(tables, sizing)]
    print("\n".join(lines), flush=True)


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run(tables_folder="tables", sizing_path="sizing/pwm_pixel.toml", build="build", jobs=None,
        pending=PENDING, report=None, extracted=None):
    started = time.monotonic()
    tables = device_tables.DeviceTables(tables_folder)
    sizing = load_sizing(sizing_path)
    listed = listed_keys(pending)
    jobs = device_tables.job_count(jobs)
    folder = Path(build) / "models"
    netlist = write_netlist(folder, sizing_path).resolve()
    print(f"model check: schematic {netlist}, {jobs} jobs", flush=True)

    simulated = simulations(netlist, folder / "runs", jobs, tables, sizing)
    if extracted:
        wiring = extracted_wiring(extracted)
        drawn = {("extracted", corner, temperature): (reference.comparator, corner, temperature)
                 for corner in CORNERS for temperature in DELAY_TEMPERATURES}
        simulated |= run_tasks(drawn, Path(extracted).resolve(), folder / "runs_extracted", jobs)
    print(f"model check: simulations done in {time.monotonic() - started:.0f} s", flush=True)

    entries = []
    for corner in CORNERS:
        for temperature in RETENTION_TEMPERATURES:
            entries += retention_entries(tables, sizing, corner, temperature,
                                         simulated[("retention", corner, temperature)])
    for corner in CORNERS:
        for temperature in DELAY_TEMPERATURES:
            entries += comparator_entries(tables, sizing, corner, temperature, simulated)
    for corner in CORNERS:
        entries += pixel_entries(tables, sizing, corner, simulated)
    if extracted:
        for corner in CORNERS:
            for temperature in DELAY_TEMPERATURES:
                entries += extracted_entries(tables, sizing, corner, temperature, simulated, wiring)

    unlisted, stale, unknown = judge(entries, listed)
    lines = [f"# Model check", "",
             f"Written by `rhips models --check` from `{tables_folder}` and `{sizing_path}` on commit "
             f"{commit()}, in {time.monotonic() - started:.0f} s on {jobs} jobs. Each model is compared "
             f"with a fresh ngspice run of the schematic pixel. Retention and the 20 mV delay must land "
             f"within 40 % of simulation."
             + (f" The rows delay_20mv_extracted compare the comparator model, given the wiring that "
                f"the extraction puts on the first-stage output and on COMP ({wiring[0] * 1e15:.2f} and "
                f"{wiring[1] * 1e15:.2f} fF), with the delay bench on `{extracted}`." if extracted else ""), "",
             *table(entries), "",
             "## Code error of the model", "",
             "Decoded step minus target step, in LSB, as the code bench will set its photocurrents. "
             "No simulation stands beside these yet.", "",
             *code_table(tables, sizing), ""]
    verdict = []
    for entry in unlisted:
        verdict.append(f"miss not in {pending}: {entry.key} model {entry.shown(entry.model)} against "
                       f"{entry.shown(entry.simulated)} {entry.unit}")
    for entry in stale:
        verdict.append(f"listed in {pending} but within 40 %: {entry.key}")
    for key in unknown:
        verdict.append(f"listed in {pending} but not a barred figure of the check: {key}")
    text = "\n".join(lines + verdict) + "\n"
    print(text, flush=True)
    if report:
        write_atomic(report, text)
    if verdict:
        raise RhipsError(f"model check: {len(verdict)} problem(s), listed above")
    print(f"model check: every barred figure is within 40 % or listed in {pending}", flush=True)
