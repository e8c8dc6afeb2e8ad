"""Pixel sizer."""

import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from rhips import tables as device_tables
from rhips.bench import VREF
from rhips.cells.comparator import fingers
from rhips.errors import RhipsError
from rhips.limits import DEFAULT_LIMITS, load_limits, required
from rhips.models import Point, area, code_error, comparator, current, photodiode, retention
from rhips.models.check import commit
from rhips.sizing import MAX_FINGER_WIDTH, MIN_LENGTH, MIN_WIDTH, Size, Sizing, widest
from rhips.worst import greatest, worst

CORNERS = device_tables.CORNERS
TEMPERATURES = device_tables.TEMPERATURES
NOMINAL = 27
LOW_SUPPLY = 3.0
PROJECT_ROWS = Path("signoff/pwm_pixel.toml")

# Sizes land on this grid, in um; a fingered device keeps equal fingers on it
GRID = 0.01

# Design targets that hold margin against the limits. The offset row judges a sigma
# from 30 samples, whose own spread is about 13 %.
DELAY_TARGET = 0.8e-6
CURRENT_SHARE = 0.9
OFFSET_SHARE = 0.8
# The word is the count at the WWL fall, so a crossing a fraction f into its step decodes
# floor(f + d) steps off, d being the fire's distance from the ideal crossing in steps. The
# row then holds for a crossing anywhere in its step while -2 <= d < 2. The model put the
# step-1350 target's fire 0.4 us earlier than the code bench did, so the sizer holds one step.
CODE_TARGET = 1.0
# A 16 x 16 array holds 1280 gain cells, and a write device 4.32 sigma leaky in one direction
# leaves 99 % of such arrays with every cell inside the derating (array_yield)
MISMATCH_SIGMAS = 4.32
ARRAY_CELLS = 16 * 16 * 5

# Read line of a 16-row column, the largest wiring that make lines extracts from pwm_array16
COLUMN_LOAD = 121.2e-15

# Wiring of the comparator's two high-impedance nodes, scaled from the first-pass
# pixel's extraction (stage 1 2.51 fF, COMP 7.34 fF) by the route lengths
STAGE1_WIRING = 2.51e-15
OUTPUT_WIRING = 7.34e-15
FIRST_PASS_WIDTH = 27.0
LATCH_INPUT_X = 6.0

# Once the least outline is found, the rows' smallest margin is raised within this much of
# it, up to a margin of e to the cap (log units)
AREA_TOLERANCE = 1.0
MARGIN_CAP = 3.0

# Optimiser work, by count
EVALUATIONS = 400
ROUNDS = 3
TOLERANCE = 1e-3

# The optimiser holds each target this much tighter, so that snapping to the grid cannot
# push a figure past it
SNAP_ALLOWANCE = 0.02

# First-pass sizes, where the optimiser starts whatever the sizing file holds
START = {"reset": Size(2.1, 0.5), "cancel": Size(0.42, 0.5), "pair": Size(4.0, 2.0), "load": Size(2.0, 4.0),
         "tail": Size(8.4, 2.0), "stage2_p": Size(0.84, 1.0), "stage2_n": Size(6.8, 2.0),
         "latch": Size(0.42, 0.5), "write": Size(0.42, 1.5), "read": Size(1.5, 1.5),
         "select": Size(0.42, 0.5), "stage2_switch": Size(0.42, 0.5)}
START_SIDE = 12.0


@dataclass(frozen=True)
class Variable:
    device: str
    dimension: str
    low: float
    high: float

    def read(self, sizing):
        if self.device == "photodiode":
            return sizing.photodiode_side
        return getattr(sizing[self.device], self.dimension)

    def __str__(self):
        return f"{self.device}.{self.dimension}"


# The memory cell and the front end are sized apart, because no row of one reads the other.
# The stage-2 sink keeps one finger, so that it fits row A beside a three-finger tail and the
# stage-2 switch.
CELL = (Variable("write", "l", MIN_LENGTH, 4.0),
        Variable("read", "w", MIN_WIDTH, 2.0), Variable("read", "l", MIN_LENGTH, 4.0))
FRONT = (Variable("pair", "w", MIN_WIDTH, widest("pair")), Variable("pair", "l", MIN_LENGTH, 8.0),
         Variable("load", "w", MIN_WIDTH, 4.2), Variable("load", "l", MIN_LENGTH, 8.0),
         Variable("tail", "w", MIN_WIDTH, widest("tail")),
         Variable("stage2_p", "w", MIN_WIDTH, 4.2), Variable("stage2_p", "l", MIN_LENGTH, 8.0),
         Variable("stage2_n", "w", MIN_WIDTH, MAX_FINGER_WIDTH),
         Variable("photodiode", "side", 8.0, 14.0))



def array_yield(sigmas=MISMATCH_SIGMAS, cells=ARRAY_CELLS):
    """Share of arrays whose every write device leaks no more than one sigmas below nominal."""
    if not sigmas > 0 or isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise RhipsError(f"no array yield for {sigmas!r} sigma and {cells!r} cells")
    return float(stats.norm.cdf(sigmas) ** cells)

def start_sizing():
    return Sizing(devices=dict(START), photodiode_side=START_SIDE, source=Path("(first pass)"))


def snapped_width(w):
    count, width = fingers(Size(w, 1.0))
    return count * max(MIN_WIDTH, round(width / GRID) * GRID)


def with_values(sizing, variables, values, snap=False):
    """A sizing with the variables set, optionally snapped to the grid."""
    devices = dict(sizing.devices)
    side = sizing.photodiode_side
    for variable, value in zip(variables, values):
        value = float(np.clip(value, variable.low, variable.high))
        if snap:
            value = snapped_width(value) if variable.dimension == "w" else round(value / GRID) * GRID
        if variable.device == "photodiode":
            side = value
        else:
            old = devices[variable.device]
            devices[variable.device] = replace(old, **{variable.dimension: round(value, 6)})
    return Sizing(devices=devices, photodiode_side=round(side, 6), source=sizing.source)


def sizing_key(sizing):
    return (tuple((name, size.w, size.l) for name, size in sorted(sizing.devices.items())),
            sizing.photodiode_side)


# Figures

def wiring(sizing):
    """Estimated wiring on stage 1 and COMP, from the route lengths of the floorplan.

    COMP runs from the driver at the right of the comparator to the latch input, so it
    scales with the outline's width. Stage 1 runs along the PMOS row, so it scales with
    the load and driver lengths.
    """
    plan = area.floorplan(sizing)
    output = OUTPUT_WIRING * (plan.width_um - LATCH_INPUT_X) / (FIRST_PASS_WIDTH - LATCH_INPUT_X)
    load, drive = sizing["load"], sizing["stage2_p"]
    first = START["load"].l * 2 + START["stage2_p"].l
    stage1 = STAGE1_WIRING * (load.l * 2 + drive.l) / first
    return stage1, output


class Figures:
    """Model figures of one sizing, computed once each."""

    def __init__(self, tables, sizing, coupling):
        self.tables, self.sizing, self.coupling = tables, sizing, coupling
        self.cache = {}

    def _once(self, key, compute):
        if key not in self.cache:
            self.cache[key] = compute()
        return self.cache[key]

    def comparator(self, point, wired=True):
        return self._once(("comparator", point, wired), lambda: comparator.build(
            self.tables, point, self.sizing, wiring=wiring(self.sizing) if wired else (0.0, 0.0)))

    def retention(self, point, sigmas=0.0, load=retention.LINE_LOAD):
        def compute():
            leak = retention.mismatch_leak(self.tables, point, self.sizing, sigmas) if sigmas else 1.0
            return retention.predict(self.tables, point, self.sizing, leak=leak, load=load)
        return self._once(("retention", point, sigmas, load), compute)

    def delay(self, point):
        return self._once(("delay", point), lambda: self.comparator(point).delay(0.02))

    def current(self, point):
        return self._once(("current", point),
                          lambda: current.predict(self.tables, point, self.sizing))

    def kick(self, point):
        return self._once(("kick", point), lambda: photodiode.reset_kick(self.tables, point, self.sizing))

    def code(self, point, steps=tuple(code_error.target_steps())):
        return self._once(("code", point, tuple(steps)), lambda: code_error.predict(
            self.tables, point, self.sizing, steps=list(steps), coupling=self.coupling,
            model=self.comparator(point, wired=False), kick=self.kick(point)))

    def dark_crossing(self, point):
        def compute():
            node = photodiode.Node(self.tables, point, self.sizing)
            return code_error.crossing_time(node, 0.0, point.vdd, VREF)
        return self._once(("dark", point), compute)

    def plan(self):
        return self._once(("plan",), lambda: area.floorplan(self.sizing))


@dataclass
class Row:
    """One row of the specification as the sizer predicts it."""
    name: str
    equation: str
    points: tuple
    figure: object
    sense: str
    target: float
    scale: float
    unit: str
    limit: object = None
    binding: bool = True
    inputs: object = None
    active: list = field(default_factory=list)

    def values(self, figures):
        return {point: self.figure(figures, point) for point in self.points}

    def worst(self, figures):
        return worst(self.values(figures), self.sense, f"{self.name} figures")

    def constraint(self, figures, point):
        """Positive where the figure beats its target, in a scale that the optimiser can step."""
        return self.constraint_value(self.figure(figures, point))

    def constraint_value(self, value, allowance=SNAP_ALLOWANCE):
        """The constraint of a figure, against the target tightened by an allowance."""
        if self.sense == "min":
            tightened = self.target * (1 + allowance)
            return 10.0 if math.isinf(value) else math.log(max(value, 1e-30) / tightened)
        return math.log(self.target * (1 - allowance) / max(value, 1e-30))


def retention_inputs(figures, point):
    result = figures.retention(point, MISMATCH_SIGMAS, COLUMN_LOAD)
    return (f"written {result.start:.3f} V, reads 1 down to {result.threshold:.3f} V, "
            f"C_SN {result.capacitance * 1e15:.2f} fF, I_leak {result.leakage * 1e15:.2f} fA")


def comparator_inputs(figures, point):
    model = figures.comparator(point)
    stage1, output = wiring(figures.sizing)
    return (f"tail {model.tail * 1e9:.1f} nA, C_stage1 {model.stage1 * 1e15:.2f} fF incl. {stage1 * 1e15:.2f} "
            f"wiring, C_COMP {model.output * 1e15:.2f} fF incl. {output * 1e15:.2f} wiring")


def code_deviation(figures, point):
    """The target whose fire lies farthest from its ideal crossing, and that distance in steps."""
    return greatest({target.step: abs(target.deviation) for target in figures.code(point)}, "code targets")


def code_inputs(figures, point):
    step, _ = code_deviation(figures, point)
    target = next(target for target in figures.code(point) if target.step == step)
    return (f"step {target.step}: kick {target.kick * 1e3:+.2f} mV, offset {target.offset * 1e3:+.2f} mV, "
            f"ramp lag {target.lag * 1e6:.2f} us")


def build_rows(limits, project):
    """The binding and stretch rows, with the points and targets that the sizer holds them to."""
    limits = required(limits, ("retention", "retention0", "current", "delay", "offset", "code", "area",
                               "retention_hot", "retention_low_supply", "dark_hot", "fill_factor",
                               "current_low"))
    low = tuple(Point(corner, NOMINAL, LOW_SUPPLY) for corner in CORNERS)
    nominal = tuple(Point(corner, NOMINAL) for corner in CORNERS)
    hot = tuple(Point(corner, 85) for corner in CORNERS)
    every = tuple(Point(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES)
    ms = 1e-3
    rows = [
        Row("retention", "t = integral of C_SN(V) / I_leak(V) dV, weakest 1 to the read threshold; "
            f"{LOW_SUPPLY:g} V, write device {MISMATCH_SIGMAS:g} sigma leaky, "
            f"{COLUMN_LOAD * 1e15:.0f} fF read line",
            low, lambda f, p: f.retention(p, MISMATCH_SIGMAS, COLUMN_LOAD).hold, "min",
            limits["retention"].value * ms, 1e3, "ms", limits["retention"], inputs=retention_inputs),
        Row("retention0", "same integral for a stored 0 under a bus at VDD; "
            f"{LOW_SUPPLY:g} V, write device {MISMATCH_SIGMAS:g} sigma leaky, "
            f"{COLUMN_LOAD * 1e15:.0f} fF read line",
            low, lambda f, p: f.retention(p, MISMATCH_SIGMAS, COLUMN_LOAD).hold0, "min",
            limits["retention0"].value * ms, 1e3, "ms", limits["retention0"], inputs=retention_inputs),
        Row("delay", "two-node comparator model, 20 mV step, wiring estimated from the floorplan",
            every, lambda f, p: f.delay(p), "max", DELAY_TARGET, 1e6, "us", limits["delay"],
            inputs=comparator_inputs),
        Row("current", "frame average of the worse of a dark pixel and one fired at 2 us, "
            "the fired one at its worst PD below VREF",
            every, lambda f, p: f.current(p).worst[1], "max",
            CURRENT_SHARE * limits["current"].value * 1e-9, 1e9, "nA", limits["current"],
            inputs=lambda f, p: f"dark {f.current(p).dark_static * 1e9:.1f} nA, "
                                f"fired {f.current(p).fired_peak * 1e9:.1f} nA static at PD "
                                f"{f.current(p).fired_peak_pd:.2f} V"),
        Row("offset", "sigma = sqrt(2) * hypot(A_n / sqrt(WL_pair), gm_load / gm_pair * A_p / sqrt(WL_load))",
            nominal, lambda f, p: f.comparator(p).sigma, "max", OFFSET_SHARE * limits["offset"].value * 1e-3, 1e3,
            "mV",
            limits["offset"], inputs=lambda f, p: f"pair {f.sizing['pair'].w * f.sizing['pair'].l:.2f} um2, "
                                                  f"load {f.sizing['load'].w * f.sizing['load'].l:.2f} um2"),
        Row("code", "(crossing + ramp lag) / 1 us - ideal crossing, the largest of the eight targets, with kick, "
            f"offset, dark current and {project['bus_charge'].value:g} aC of bus charge",
            nominal, lambda f, p: code_deviation(f, p)[1], "max", CODE_TARGET, 1.0, "LSB",
            limits["code"], inputs=code_inputs),
        Row("area", "outline of the floorplan", (Point("tt"),), lambda f, p: f.plan().area_um2, "max",
            limits["area"].value, 1.0, "um2", limits["area"],
            inputs=lambda f, p: f"{f.plan().width_um:.2f} x {f.plan().height_um:.2f} um"),
        Row("fill_factor", "drawn photodiode over the outline, held as the photodiode's lower bound",
            (Point("tt"),), lambda f, p: f.plan().fill_factor_pct, "min", limits["fill_factor"].value, 1.0, "%",
            limits["fill_factor"], inputs=lambda f, p: f"photodiode {f.plan().junction_um2:.1f} um2"),
        Row("retention_hot", "retention integral at 85 C and 3.3 V, nominal write device", hot,
            lambda f, p: f.retention(p).hold, "min", limits["retention_hot"].value * ms, 1e3, "ms",
            limits["retention_hot"], binding=False),
        Row("retention_low_supply", f"retention integral at {LOW_SUPPLY:g} V and 27 C, nominal write device",
            low, lambda f, p: f.retention(p).hold, "min", limits["retention_low_supply"].value * ms, 1e3,
            "ms", limits["retention_low_supply"], binding=False),
        Row("dark_hot", "integral of C_PD(V) / I_dark(V) dV from VDD to VREF", hot,
            lambda f, p: f.dark_crossing(p), "min", limits["dark_hot"].value * ms, 1e3, "ms",
            limits["dark_hot"], binding=False),
        Row("current_low", "as current", every, lambda f, p: f.current(p).worst[1], "max",
            limits["current_low"].value * 1e-9, 1e9, "nA", limits["current_low"], binding=False),
    ]
    return rows


# Optimisation

@dataclass
class Outcome:
    """Where one block's optimisation ended."""
    sizing: object
    evaluations: int
    violation: float

    @property
    def feasible(self):
        return self.violation <= TOLERANCE


def block(tables, start, variables, rows, coupling, evaluations):
    """Minimise the outline of one block under its rows' active points, then raise their margin.

    The first pass minimises the outline. The second holds the outline within
    AREA_TOLERANCE of that minimum and raises t, the smallest margin by which the rows
    beat their targets, which settles the sizes that the outline does not depend on.
    COBYLA's last point can be worse than points that it passed on the way when it runs
    out of evaluations, so each pass keeps the best point seen: the best objective among
    the feasible points, or the least violation when none was feasible.
    """
    cache = {}
    checks = [lambda figures, row=row, point=point: row.constraint(figures, point)
              for row in rows for point in row.active]
    rules = list(area.floorplan(start).slack)
    lows = np.log([variable.low for variable in variables])
    highs = np.log([variable.high for variable in variables])

    def figures_at(x):
        sizing = with_values(start, variables, np.exp(x[:len(variables)]))
        key = sizing_key(sizing)
        if key not in cache:
            cache[key] = Figures(tables, sizing, coupling)
        return cache[key]

    def margins(figures):
        return [check(figures) for check in checks]

    def violation(figures, ceiling=math.inf):
        values = margins(figures) + [figures.plan().slack[rule] for rule in rules]
        values.append(ceiling - figures.plan().area_um2)
        return max(0.0, -min(values))

    def search(objective, x0, constraints, bounds, score):
        seen = []

        def traced(x):
            seen.append((x.copy(), score(x)))
            return objective(x)
        optimize.minimize(traced, x0, method="COBYLA", bounds=bounds, constraints=constraints,
                          options={"maxiter": evaluations, "rhobeg": 0.3, "tol": 1e-4})
        feasible = [entry for entry in seen if entry[1][0] <= TOLERANCE]
        if feasible:
            return min(feasible, key=lambda entry: entry[1][1])[0], len(seen)
        return min(seen, key=lambda entry: entry[1][0])[0], len(seen)

    # Least outline
    first = [{"type": "ineq", "fun": lambda x, check=check: check(figures_at(x))} for check in checks]
    first += [{"type": "ineq", "fun": lambda x, rule=rule: figures_at(x).plan().slack[rule]} for rule in rules]
    x0 = np.clip(np.log([variable.read(start) for variable in variables]), lows, highs)
    least, count = search(lambda x: figures_at(x).plan().area_um2, x0, first, optimize.Bounds(lows, highs),
                          lambda x: (violation(figures_at(x)), figures_at(x).plan().area_um2))
    ceiling = figures_at(least).plan().area_um2 + AREA_TOLERANCE

    # Widest margin within that outline
    second = [{"type": "ineq", "fun": lambda x, check=check: check(figures_at(x)) - x[-1]} for check in checks]
    second += [{"type": "ineq", "fun": lambda x, rule=rule: figures_at(x).plan().slack[rule]} for rule in rules]
    second.append({"type": "ineq", "fun": lambda x: ceiling - figures_at(x).plan().area_um2})
    x1 = np.append(least, max(0.0, min(margins(figures_at(least)) or [0.0])))
    bounds = optimize.Bounds(np.append(lows, 0.0), np.append(highs, MARGIN_CAP))
    widest, more = search(lambda x: -x[-1], x1, second, bounds,
                          lambda x: (violation(figures_at(x), ceiling), -min(margins(figures_at(x)) or [0.0])))
    chosen = figures_at(widest)
    return Outcome(chosen.sizing, count + more, violation(chosen, ceiling))


def size(tables, limits, project, evaluations=EVALUATIONS, rounds=ROUNDS, report=print):
    """Sizes that meet every binding row at its worst point with the least area.

    Returns the sizing, the rows, and whether every block found a point that meets its
    rows. A block that found none ends the search, and its sizing is the least violating.
    """
    rows = build_rows(limits, project)
    coupling = project["bus_charge"].value * 1e-18
    binding = [row for row in rows if row.binding]
    cell_rows = [row for row in binding if row.name in ("retention", "retention0")]
    front_rows = [row for row in binding if row not in cell_rows]

    # Size at each row's worst point, and go round again while a pick moves or a target is missed
    sizing = start_sizing()
    violation = 0.0
    for number in range(1, rounds + 1):
        figures = Figures(tables, sizing, coupling)
        added = []
        for row in binding:
            point, _ = row.worst(figures)
            if point not in row.active:
                row.active.append(point)
                added.append(f"{row.name} at {point}")
        if not added and violation <= TOLERANCE:
            break
        report(f"size: round {number}, sizing at " + (", ".join(added) or "the same points"))
        started = time.monotonic()
        cell = block(tables, sizing, CELL, cell_rows, coupling, evaluations)
        if not cell.feasible:
            return cell.sizing, rows, False
        front = block(tables, cell.sizing, FRONT, front_rows, coupling, evaluations)
        sizing, violation = front.sizing, max(cell.violation, front.violation)
        report(f"size: round {number} took {cell.evaluations} + {front.evaluations} evaluations, "
               f"{time.monotonic() - started:.0f} s, largest constraint violation {violation:.2g}")
        if not front.feasible:
            return sizing, rows, False

    sized = with_values(sizing, CELL + FRONT, [v.read(sizing) for v in CELL + FRONT], snap=True)
    return sized, rows, True


# Derivation

def derivation(tables, sizing, rows, coupling):
    """Each row's equation, the values used, its worst point and the margin, as table lines."""
    figures = Figures(tables, sizing, coupling)
    lines = ["| Row | Equation | Values used at the worst point | Worst point | Predicted | Target | Limit "
             "| Margin |", "|---|---|---|---|---|---|---|---|"]
    outcome = []
    for row in rows:
        point, value = row.worst(figures)
        inputs = row.inputs(figures, point) if row.inputs else ""
        shown = "never" if math.isinf(value) else f"{value * row.scale:.4g}"
        margin = math.inf if math.isinf(value) else row.limit.margin(value * row.scale)
        target = f"{'<=' if row.sense == 'max' else '>='} {row.target * row.scale:.4g} {row.unit}"
        name = row.name + ("" if row.binding else " (stretch)")
        margin_text = "unbounded" if math.isinf(margin) else f"{margin * 100:+.0f} %"
        lines.append(f"| {name} | {row.equation} | {inputs} | {point} | {shown} {row.unit} | {target} | "
                     f"{row.limit} | {margin_text} |")
        outcome.append((row, point, value, margin))
    return lines, outcome


def shortfalls(outcome, feasible=True):
    """The binding rows whose worst figure misses its limit, or its target where no point met them all."""
    found = []
    for row, point, value, margin in outcome:
        if not row.binding:
            continue
        best = f"{row.name}: the best found is {value * row.scale:.4g} {row.unit} at {point}"
        if margin < 0:
            found.append(f"{best}, against {row.limit}")
        elif not feasible and row.constraint_value(value, allowance=0.0) < -TOLERANCE:
            found.append(f"{best}, against the sizer's target of {row.target * row.scale:.4g} {row.unit}")
    return found


def sizing_text(sizing, command):
    lines = ["# PWM pixel sizing", "#",
             f"# Written by `{command}`. The sizer minimises the pixel's outline under every",
             "# binding row of the specification; rerun it rather than editing this file.",
             "# Widths and lengths are in um."]
    for name, size in sizing.devices.items():
        lines += ["", f"[{name}]", f"w = {size.w:.2f}", f"l = {size.l:.2f}"]
    lines += ["", "[photodiode]", f"side = {sizing.photodiode_side:.2f}"]
    return "\n".join(lines) + "\n"


def run(tables_folder="tables", limits_path=DEFAULT_LIMITS, project_path=PROJECT_ROWS,
        out="sizing/pwm_pixel.toml", evaluations=EVALUATIONS, report=None):
    started = time.monotonic()
    tables = device_tables.DeviceTables(tables_folder)
    limits = load_limits(limits_path)
    project = required(load_limits(project_path), ("bus_charge",), project_path)
    print(f"size: limits from {limits_path}, tables from {tables_folder}", flush=True)

    sizing, rows, feasible = size(tables, limits, project, evaluations,
                                  report=lambda text: print(text, flush=True))
    coupling = project["bus_charge"].value * 1e-18
    lines, outcome = derivation(tables, sizing, rows, coupling)
    sizes = ["| Device | W (um) | L (um) |", "|---|---|---|"]
    sizes += [f"| {name} | {size.w:.2f} | {size.l:.2f} |" for name, size in sizing.devices.items()]
    sizes.append(f"| photodiode | {sizing.photodiode_side:.2f} | {sizing.photodiode_side:.2f} |")
    text = "\n".join(["", *sizes, "", *lines, ""])
    print(text, flush=True)
    if report:
        heading = ["# Sizing derivation", "",
                   f"Written by `rhips size` from `{tables_folder}` and `{limits_path}` on commit {commit()}, in "
                   f"{time.monotonic() - started:.0f} s. Each row gives the model's figure at the point that the "
                   "worst-case pick chose, the target that the sizer held and the margin to the limit."]
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text("\n".join(heading) + "\n" + text)

    misses = shortfalls(outcome, feasible)
    if not feasible and not misses:
        misses = ["the optimiser found no point inside every target, although the snapped sizes meet them"]
    if misses:
        raise RhipsError("no sizing meets the specification, nothing written:\n  " + "\n  ".join(misses))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    partial.write_text(sizing_text(sizing, "rhips size"))
    partial.replace(out)
    print(f"size: wrote {out} in {time.monotonic() - started:.0f} s", flush=True)
    return sizing
