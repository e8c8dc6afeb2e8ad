"""Sizer predictions against fresh simulations."""

import math
import time
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from rhips import reference, tables as device_tables
from rhips.bench import write_netlist
from rhips.errors import RhipsError
from rhips.files import write_atomic
from rhips.limits import DEFAULT_LIMITS, load_limits, required
from rhips.models import Point, check
from rhips.models.check import BAR
from rhips.models import code_error
from rhips.sizer import (CORNERS, DELAY_TARGET, LOW_SUPPLY, MISMATCH_SIGMAS, NOMINAL, PROJECT_ROWS, Figures,
                         build_rows)
from rhips.worst import greatest
from rhips.sizing import load_sizing

SCOPES = ("all", "retention")

@dataclass
class Guard:
    """The sizer's worst-point figure of one row against the simulation at every point."""
    row: str
    sense: str
    point: object
    claimed: float
    simulated: dict
    unit: str
    scale: float

    def misses(self):
        """Points whose simulation the claim does not bound within the bar."""
        found = []
        for point, value in self.simulated.items():
            if value is None:
                if not math.isinf(self.claimed) and self.sense == "max":
                    found.append(point)
                continue
            if self.sense == "min" and self.claimed > (1 + BAR) * value:
                found.append(point)
            if self.sense == "max" and value > (1 + BAR) * self.claimed:
                found.append(point)
        return found

    def lines(self):
        shown = "never" if math.isinf(self.claimed) else f"{self.claimed * self.scale:.4g}"
        result = []
        for point, value in self.simulated.items():
            simulated = "never" if value is None else f"{value * self.scale:.4g}"
            verdict = "MISS" if point in self.misses() else "bounded"
            result.append(f"| {self.row} | {self.point} | {shown} | {point} | {simulated} | {self.unit} | "
                          f"{verdict} |")
        return result


def write_shift(tables, sizing):
    """Gate raise that stands in for a write device MISMATCH_SIGMAS below its nominal threshold."""
    write = sizing["write"]
    return MISMATCH_SIGMAS * tables.mismatch("nfet") / math.sqrt(write.w * write.l)


def low_supply_runs(netlist, corner, temperature, runs, run, leaky, derated_run, zero):
    """Low-supply read threshold, the hold of a nominal and of a leaky bit 0, and of a stored 0."""
    stop, max_step = run
    result = check.retention_runs(netlist, corner, temperature, runs, vdd=LOW_SUPPLY, stop=stop, zero=zero,
                                  max_step=max_step)
    stop, max_step = derated_run
    result["derated"] = reference.droop(leaky, corner, temperature, runs, result["threshold"], stored=1,
                                        vdd=LOW_SUPPLY, stop=stop, max_step=max_step, label="leaky")
    return result


def tasks(tables, sizing, netlist, scope):
    """Reference runs for a scope: every model's, plus the sizer's low-supply retention."""
    work = {} if scope == "retention" else check.reference_tasks(tables, sizing)
    leaky = reference.leaky_netlist(netlist, write_shift(tables, sizing))
    for corner in CORNERS:
        work[("retention_low", corner, NOMINAL)] = (
            partial(low_supply_runs, run=check.hold_run(tables, sizing, corner, NOMINAL, LOW_SUPPLY),
                    leaky=leaky,
                    derated_run=check.hold_run(tables, sizing, corner, NOMINAL, LOW_SUPPLY, MISMATCH_SIGMAS),
                    zero=scope == "all"),
            corner, NOMINAL)
    return work


def entries(tables, sizing, simulated, scope):
    found = []
    for corner in CORNERS:
        found += check.retention_entries(tables, sizing, corner, NOMINAL,
                                         simulated[("retention_low", corner, NOMINAL)], vdd=LOW_SUPPLY)
    if scope == "retention":
        return found
    for corner in CORNERS:
        for temperature in check.RETENTION_TEMPERATURES:
            found += check.retention_entries(tables, sizing, corner, temperature,
                                             simulated[("retention", corner, temperature)])
    for corner in CORNERS:
        for temperature in check.DELAY_TEMPERATURES:
            found += check.comparator_entries(tables, sizing, corner, temperature, simulated)
    for corner in CORNERS:
        found += check.pixel_entries(tables, sizing, corner, simulated)
    return found


def guards(tables, sizing, simulated, scope, limits, project):
    """The sizer's worst-point claims of the rows that the simulations cover."""
    rows = {row.name: row for row in build_rows(limits, project)}
    figures = Figures(tables, sizing, project["bus_charge"].value * 1e-18)
    found = []

    def guard(name, values):
        row = rows[name]
        point, claimed = row.worst(figures)
        found.append(Guard(name, row.sense, point, claimed, values, row.unit, row.scale))

    guard("retention_low_supply", {f"{corner} 27 C {LOW_SUPPLY:g} V":
                                   simulated[("retention_low", corner, NOMINAL)]["one"]["hold"]
                                   for corner in CORNERS})
    if scope == "all":
        guard("delay", {f"{corner} {temperature} C": simulated[("delay", corner, temperature)][0.02]
                        for corner in CORNERS for temperature in check.DELAY_TEMPERATURES})
    return found


@dataclass
class Target:
    """A simulated figure against the sizer's target or the row's limit."""
    name: str
    point: str
    simulated: object
    sense: str
    bound: float
    unit: str
    scale: float

    @property
    def met(self):
        if self.simulated is None:
            return self.sense == "min"
        return self.simulated <= self.bound if self.sense == "max" else self.simulated >= self.bound

    def line(self):
        shown = "never" if self.simulated is None else f"{self.simulated * self.scale:.4g}"
        sign = "<=" if self.sense == "max" else ">="
        return (f"| {self.name} | {self.point} | {shown} | {sign} {self.bound * self.scale:.4g} | {self.unit} | "
                f"{'met' if self.met else 'MISS'} |")


def targets(tables, sizing, simulated, scope, limits, project, shift):
    """Simulated figures that must meet the sizer's targets or the limits themselves."""
    found = []
    for corner in CORNERS:
        runs = simulated[("retention_low", corner, NOMINAL)]
        found.append(Target(f"retention, write gate raised {shift * 1e3:.1f} mV", f"{corner} 27 C 3 V",
                            runs["derated"]["hold"], "min", limits["retention"].value * 1e-3, "ms", 1e3))
    if scope != "all":
        return found
    for corner in CORNERS:
        for temperature in check.DELAY_TEMPERATURES:
            found.append(Target("delay at 20 mV, schematic", f"{corner} {temperature} C",
                                simulated[("delay", corner, temperature)][0.02], "max", DELAY_TARGET, "us", 1e6))

    for corner in CORNERS:
        found.append(Target("offset sigma, 30 samples", f"{corner} 27 C",
                            simulated[("offset", corner, NOMINAL)]["sigma"], "max",
                            limits["offset"].value * 1e-3, "mV", 1e3))

    # Put the simulated kick, and the lag of the slowest ramp, into every target, with its crossing
    # anywhere in its step
    coupling = project["bus_charge"].value * 1e-18
    for corner in CORNERS:
        point = Point(corner, NOMINAL)
        kick = simulated[("reset_kick", corner, NOMINAL)]["kick_1us"]
        lag = simulated[("ramp_lag", corner, NOMINAL)]["lag"]
        predicted = code_error.predict(tables, point, sizing, coupling=coupling, kick=kick)
        errors = {target.step: replace(target, lag=lag).worst_error for target in predicted}
        step, error = greatest(errors, "code errors")
        found.append(Target(f"code at step {step} with its crossing anywhere in its step, simulated kick "
                            f"{kick * 1e3:+.2f} mV and lag {lag * 1e6:.2f} us", f"{corner} 27 C", error, "max",
                            limits["code"].value, "LSB", 1.0))
    return found


def run(tables_folder="tables", sizing_path="sizing/pwm_pixel.toml", limits_path=DEFAULT_LIMITS,
        project_path=PROJECT_ROWS, build="build", jobs=None, scope="all", report=None):
    if scope not in SCOPES:
        raise RhipsError(f"unknown verification scope '{scope}', expected one of {', '.join(SCOPES)}")
    started = time.monotonic()
    tables = device_tables.DeviceTables(tables_folder)
    sizing = load_sizing(sizing_path)
    limits = load_limits(limits_path)
    project = required(load_limits(project_path), ("bus_charge",), project_path)
    jobs = device_tables.job_count(jobs)
    folder = Path(build) / "verify"
    netlist = write_netlist(folder, sizing_path).resolve()
    work = tasks(tables, sizing, netlist, scope)
    print(f"verify: {len(work)} reference runs of {netlist} on {jobs} jobs", flush=True)

    simulated = check.run_tasks(work, netlist, folder / "runs", jobs)
    print(f"verify: simulations done in {time.monotonic() - started:.0f} s", flush=True)
    found = entries(tables, sizing, simulated, scope)
    claims = guards(tables, sizing, simulated, scope, limits, project)
    bounds = targets(tables, sizing, simulated, scope, limits, project, write_shift(tables, sizing))

    lines = ["# Sizer verification", "",
             f"Written by `rhips size --verify` from `{sizing_path}` on commit {check.commit()}, in "
             f"{time.monotonic() - started:.0f} s on {jobs} jobs, scope {scope}. Each prediction is compared "
             f"with a fresh ngspice run of the sized schematic at every corner. Retention and the 20 mV "
             f"delay must land within 40 %.", "",
             *check.table(found), "",
             "## Worst-point claims", "",
             "The sizer's figure at the point that it picked as worst must bound the simulation at every "
             "point within 40 %.", "",
             "| Row | Picked point | Predicted | Simulated point | Simulated | Unit | Result |",
             "|---|---|---|---|---|---|---|"]
    for claim in claims:
        lines += claim.lines()
    lines += ["", "## Targets", "",
              "Simulated figures against the sizer's targets (delay) or the limits (retention of a write "
              f"device {MISMATCH_SIGMAS:g} sigma leaky at {LOW_SUPPLY:g} V, code with the simulated kick and "
              "ramp lag).", "",
              "| Figure | Point | Simulated | Bound | Unit | Result |", "|---|---|---|---|---|---|",
              *[bound.line() for bound in bounds]]
    problems = [f"{entry.figure} at {entry.point}: model {entry.shown(entry.model)} against "
                f"{entry.shown(entry.simulated)} {entry.unit}" for entry in found
                if entry.barred and not entry.agrees]
    for claim in claims:
        for point in claim.misses():
            problems.append(f"the sizer's worst {claim.row} ({claim.point}) does not bound the "
                            f"simulation at {point}")
    for bound in bounds:
        if not bound.met:
            problems.append(f"{bound.name} at {bound.point} misses its bound")
    text = "\n".join(lines + [""] + problems) + "\n"
    print(text, flush=True)
    if report:
        write_atomic(report, text)
    if problems:
        raise RhipsError(f"verify: {len(problems)} problem(s), listed above")
    print(f"verify: every barred prediction is within 40 % and every target is met "
          f"({time.monotonic() - started:.0f} s)", flush=True)
