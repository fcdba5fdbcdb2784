# Temperature-inversion map: line surfaces in (V, T), their roots, and bisection in ngspice
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import arcs as arcs_module
from . import kit, kitlib
from .characterise import arc_value, kit_estimates, new_design
from .config import cell_spec, load_corners, load_domain
from .errors import CornerwatchError
from .measure import Thresholds
from .ngspice import Session, plan_window
from .report import PENDING, pending_rows
from .report import check_pending as report_pending
from .spice import Simulator
from .store import require_cell_surfaces

KEY = "inversion"

# The line: reference slew, the kit cell's fourth load index, the supply range and the two temperatures
LINE_SLEW = 20.0
LOAD_INDEX = 3
V_LOW, V_HIGH = 0.30, 0.90
GRID = 0.05
COLD, HOT = -40.0, 125.0

# One stated maximum step and reltol for line runs and bisection, and the step check's finer pair
STEP_PS = 1.0
RELTOL = 1e-4
CHECK_STEP_PS = STEP_PS / 2
CHECK_RELTOL = RELTOL / 10

# Limits in mV, and the count limits of refinement and bisection
ROOT_MV = 5.0
BRACKET_MV = 2.0
AGREE_MV = 20.0
STEP_CHECK_MV = 5.0
REFINE_LIMIT = 8
BISECT_LIMIT = 16
CHECK_OFFSETS = (0.0, 0.0005, -0.0005)

# Window estimates below the lowest measured supply are extrapolated in ln(delay) with this margin
MARGIN = 1.5
EDGES = ("rise", "fall")


def log(message):
    print(f"[inversion] {message}", flush=True)


def supply_grid():
    return [round(V_LOW + GRID * k, 4) for k in range(int(round((V_HIGH - V_LOW) / GRID)) + 1)]


# Roots of a sampled line

def line_spline(volts, delays):
    """Cubic spline of ln(delay) over supply, sorted and with repeated supplies merged."""
    volts = np.asarray(volts, dtype=float)
    delays = np.asarray(delays, dtype=float)
    keep = np.isfinite(delays) & (delays > 0)
    volts, delays = volts[keep], delays[keep]
    order = np.argsort(volts)
    volts, delays = volts[order], delays[order]
    unique = np.concatenate([[True], np.diff(volts) > 1e-9])
    if unique.sum() < 4:
        raise CornerwatchError(f"a line needs 4 supplies with a delay, got {int(unique.sum())}")
    spline = CubicSpline(volts[unique], np.log(delays[unique]))
    return lambda v: np.exp(spline(v))


def sign_changes(volts, g):
    """Brackets (low, high) of consecutive samples where g changes sign; a sample at exactly 0 is its own root."""
    volts = np.asarray(volts, dtype=float)
    g = np.asarray(g, dtype=float)
    brackets = []
    for k in range(len(volts) - 1):
        if g[k] == 0:
            brackets.append((volts[k], volts[k]))
        elif g[k] * g[k + 1] < 0:
            brackets.append((volts[k], volts[k + 1]))
    if len(g) and g[-1] == 0:
        brackets.append((volts[-1], volts[-1]))
    return brackets


def line_brackets(volts, g, grid):
    """Brackets of g's sign changes on the line's supplies, or the reason that the line can't be read.

    A line needs four supplies with both delays. Where it has no sign change, "no inversion" is
    claimed only when every supply of the grid has both delays: MAJx2 R C->Y had both only from
    0.60 V up, because its -40 C runs failed below, and its 4-D root lies at 0.539 V.
    """
    if len(volts) < 4:
        return [], f"only {len(volts)} supplies have both delays"
    brackets = sign_changes(volts, g)
    missing = [v for v in grid if not any(abs(v - w) < 1e-9 for w in volts)]
    if not brackets and missing:
        return [], (f"no sign change on the {len(volts)} supplies with both delays, but "
                    f"{', '.join(f'{v:.2f}' for v in missing)} V have not, so no inversion is not shown")
    return brackets, None


def roots_of(function, low, high, step=0.001):
    """Every sign change of function over [low, high], each refined by brentq; the function
    takes an array of supplies as well as one."""
    volts = np.append(np.arange(low, high, step), high)
    values = np.asarray(function(volts), dtype=float)
    roots = []
    for a, b in sign_changes(volts, values):
        roots.append(a if a == b else brentq(function, a, b, xtol=1e-6))
    return roots


def slope_at(function, v, h=0.002):
    return (function(v + h) - function(v - h)) / (2 * h)


# Where a trial has no g (its operating point failed), the next trials move off the middle by these shares
NUDGES = (0.0, 0.1, -0.1, 0.2, -0.2)


class Bisection:
    """Halves a bracket of g by trials until it is narrower than BRACKET_MV; more than `limit` trials fail.

    A trial whose simulation failed gives no g. The next trial then lies off the middle of the same
    bracket, by a tenth of its width and then by a fifth on either side; a bracket none of whose
    five trials gives a g fails.
    """

    def __init__(self, low, g_low, high, g_high, limit=BISECT_LIMIT, width_mv=BRACKET_MV):
        if not (np.isfinite(g_low) and np.isfinite(g_high)) or g_low * g_high > 0:
            raise CornerwatchError(f"bisection needs a sign change: g({low:.4f} V) = {g_low}, g({high:.4f} V) = {g_high}")
        self.low, self.g_low, self.high, self.g_high = low, g_low, high, g_high
        self.limit, self.width = limit, width_mv / 1000
        self.trials = 0
        self.misses = 0

    @property
    def done(self):
        return self.high - self.low < self.width

    def trial(self):
        if self.done:
            return None
        if self.trials >= self.limit:
            raise CornerwatchError(f"bisection did not close within {self.limit} trials: "
                                   f"[{self.low:.4f}, {self.high:.4f}] V")
        if self.misses >= len(NUDGES):
            raise CornerwatchError(f"bisection trials in [{self.low:.4f}, {self.high:.4f}] V all failed")
        return self.low + (self.high - self.low) * (0.5 + NUDGES[self.misses])

    def update(self, v, g):
        self.trials += 1
        if not np.isfinite(g):
            self.misses += 1
            return
        self.misses = 0
        if g == 0:
            self.low = self.high = v
        elif g * self.g_low < 0:
            self.high, self.g_high = v, g
        else:
            self.low, self.g_low = v, g

    @property
    def root(self):
        return (self.low + self.high) / 2


# Arcs and their lines

@dataclass
class ArcEdge:
    cell: str
    arc: object
    edge: str
    design: object
    load: float
    samples: dict = field(default_factory=dict)     # (V, T) -> delay in ps, NaN when failed
    roots: list = field(default_factory=list)
    error: str = None
    brackets: list = field(default_factory=list)    # the sign changes of the first line, between good samples

    @property
    def name(self):
        return f"{self.cell}/{self.arc.name}/{self.edge}"

    @property
    def quantity(self):
        return f"cell_{self.edge}"

    def line(self, temp):
        volts = sorted(v for v, t in self.samples if t == temp)
        return volts, [self.samples[v, temp] for v in volts]

    def g_function(self):
        hot, cold = line_spline(*self.line(HOT)), line_spline(*self.line(COLD))
        return lambda v: float(hot(v) - cold(v))

    def g_samples(self):
        volts = sorted({v for v, _ in self.samples if (v, HOT) in self.samples and (v, COLD) in self.samples})
        pairs = [(v, self.samples[v, HOT] - self.samples[v, COLD]) for v in volts]
        pairs = [(v, g) for v, g in pairs if np.isfinite(g)]
        return [v for v, _ in pairs], [g for _, g in pairs]


def arc_edges(cells, process="tt"):
    edges = []
    for cell in cells:
        inputs, outputs, table, _, cell_arcs = arcs_module.cell_arcs(cell)
        index_1, index_2 = kitlib.index_grid(cell)
        if len(index_2) <= LOAD_INDEX:
            raise CornerwatchError(f"{cell}: the kit grid has no load index {LOAD_INDEX + 1}")
        domain = load_domain(index_2[0], index_2[-1])
        for pin in inputs:
            pin_arcs = [arc for arc in cell_arcs if arc.related_pin == pin]
            if not pin_arcs:
                continue
            design = new_design(cell, process, pin, pin_arcs, inputs, outputs, table, domain)
            for arc in pin_arcs:
                for edge in EDGES:
                    edges.append(ArcEdge(cell, arc, edge, design, float(index_2[LOAD_INDEX])))
    return edges


class Runner:
    """Simulates supplies of many arcs at both temperatures, grouped into sessions."""

    def __init__(self, process, workers=None, build=kit.BUILD):
        self.process = process
        self.build = Path(build)
        self.simulators = {}
        self.workers = workers
        self.simulated = 0
        self.operating_points = {}

    def simulator(self, cell):
        """One simulator a flavour, with the thresholds of that flavour's kit header."""
        flavour = kit.flavour_of(cell)
        if flavour not in self.simulators:
            header = kitlib.read_header(kitlib.find_cell(cell))
            self.simulators[flavour] = Simulator(
                Thresholds.from_header(header), workers=self.workers, cache=self.build / "cache",
                runs=self.build / "runs" / "inversion",
                report=lambda done, total, elapsed: log(f"{flavour}: {done} of {total} sessions of this batch, "
                                                        f"about {elapsed / done * (total - done) / 60:.1f} min left in it"))
        return self.simulators[flavour]

    def estimate(self, item, v, temp):
        """Delay and slew estimates for a window: the line's own samples where it has them, else the kit's."""
        measured = sorted((w, d) for (w, t), d in item.samples.items() if t == temp and np.isfinite(d))
        if len(measured) >= 2 and v < measured[-1][0] + 1e-9:
            volts = np.array([w for w, _ in measured])
            logs = np.log([d for _, d in measured])
            if v < volts[0]:
                slope = (logs[1] - logs[0]) / (volts[1] - volts[0])
                delay = np.exp(logs[0] + slope * (v - volts[0])) * MARGIN
            else:
                delay = np.exp(np.interp(v, volts, logs)) * MARGIN
            return delay, 2 * delay
        delay, slew = kit_estimates(item.cell, item.design.pin, [arc.output for arc in item.design.arcs],
                                    v, LINE_SLEW, item.load, self.process)
        return delay, slew

    def run(self, requests, step=STEP_PS, reltol=RELTOL, keep_op=False, held=False):
        """requests: (arc edge, supply) pairs; returns {(name, V): (g, delay hot, delay cold)}.

        keep_op keeps each run's operating point with the input low in operating_points. With held,
        each run holds every node at the operating point kept there for its cell, pin, side state,
        temperature and supply, and a run with none kept is not simulated and gives no delay.
        """
        groups = {}
        for item, v in requests:
            for temp in (COLD, HOT):
                delay, slew = self.estimate(item, v, temp)
                window = plan_window(v, LINE_SLEW, item.load, delay, slew, step=step)
                for state in item.design.states:
                    key = (item.cell, item.design.pin, state, temp)
                    if held:
                        key += (round(v, 6),)
                    groups.setdefault(key, {"design": item.design, "windows": {}})
                    groups[key]["windows"].setdefault(round(v, 6), window)
        sessions, owners, results = [], [], {}
        for key, group in groups.items():
            cell, pin, state, temp = key[:4]
            volts = sorted(group["windows"])
            windows = tuple(group["windows"][v] for v in volts)
            initial = ()
            if held:
                nodes = self.operating_points.get((cell, pin, state, temp, volts[0]))
                if not nodes:
                    results[cell, pin, state, temp, volts[0]] = {"failed": "no operating point of a standard run to hold"}
                    continue
                initial = tuple(sorted(nodes.items()))
            sessions.append(Session(cell, self.process, temp, pin, state, group["design"].outputs[state], windows,
                                    options=f"reltol={reltol:g}", keep_op=keep_op, initial=initial))
            owners.append(((cell, pin, state, temp), volts))
        by_flavour = {}
        for session, owner in zip(sessions, owners):
            by_flavour.setdefault(kit.flavour_of(session.cell), []).append((session, owner))
        for pairs in by_flavour.values():
            simulator = self.simulator(pairs[0][0].cell)
            before = simulator.simulated
            outcomes = simulator.run([session for session, _ in pairs])
            self.simulated += simulator.simulated - before
            for (_, ((cell, pin, state, temp), volts)), outcome in zip(pairs, outcomes):
                for v, result in zip(volts, outcome):
                    results[cell, pin, state, temp, v] = result
                    if "op" in result:
                        self.operating_points[cell, pin, state, temp, v] = result["op"]
        values = {}
        for item, v in requests:
            delays = {}
            for temp in (COLD, HOT):
                measured = {state: results[item.cell, item.design.pin, state, temp, round(v, 6)]
                            for state in item.design.states}
                delays[temp] = float(arc_value(item.arc, measured, item.quantity))
            values[item.name, round(v, 6)] = (delays[HOT] - delays[COLD], delays[HOT], delays[COLD])
        return values


def record(items, values):
    for item in items:
        for (name, v), (_, hot, cold) in values.items():
            if name == item.name:
                item.samples[v, HOT] = hot
                item.samples[v, COLD] = cold


@dataclass
class Root:
    low: float
    high: float
    line: float = None
    bisection: float = None
    slope: float = None         # ps per V at the root
    refine_mv: float = None     # |g| at the last refinement trial over the slope
    refine_misses: int = 0      # refinement trials in a row whose run failed
    step_mv: float = None       # change of g at half the step and a tenth of the reltol, over the slope
    g_fine: float = None
    g_standard: float = None
    reasons: list = field(default_factory=list)
    search: object = None
    first: tuple = None         # the bracket of the first line, where bisection starts
    check_at: float = None      # supply of the step check
    check_held: bool = False    # the step check's finer run was held at the standard run's operating point

    @property
    def agree_mv(self):
        if self.line is None or self.bisection is None:
            return None
        return 1000 * abs(self.line - self.bisection)

    @property
    def passed(self):
        return not self.reasons


def refine_lines(items, runner):
    """Refine each line near its roots until |g| at the trial over the slope is under ROOT_MV.

    A trial whose run failed gives no g: the next trial of that root lies off the predicted root by the
    shares of NUDGES of its bracket, and a root none of whose trials in a row gives a g fails with
    its reason, as does one still not known to ROOT_MV after REFINE_LIMIT refinements.
    """
    for round_number in range(REFINE_LIMIT + 1):
        requests = []
        for item in items:
            if item.error:
                continue
            g = item.g_function()
            for root in item.roots:
                if root.reasons or (root.refine_mv is not None and root.refine_mv < ROOT_MV):
                    continue
                root.line = root.low if root.low == root.high else brentq(g, root.low, root.high, xtol=1e-6)
                root.slope = slope_at(g, root.line)
                if round_number == REFINE_LIMIT:
                    last = "none" if root.refine_mv is None else f"{root.refine_mv:.1f} mV"
                    root.reasons.append(f"line root not known to {ROOT_MV:g} mV after {REFINE_LIMIT} refinements "
                                        f"(last {last})")
                    continue
                trial = root.line + NUDGES[root.refine_misses] * (root.high - root.low)
                # Samples are kept at supplies rounded to the microvolt, as the runner returns them
                requests.append((item, root, round(float(min(max(trial, root.low), root.high)), 6)))
        if not requests:
            break
        values = runner.run([(item, v) for item, _, v in requests])
        record([item for item, _, _ in requests], values)
        for item, root, v in requests:
            g_sim = values[item.name, round(v, 6)][0]
            if not np.isfinite(g_sim):
                root.refine_misses += 1
                if root.refine_misses >= len(NUDGES):
                    root.reasons.append(f"line refinement runs near {root.line:.4f} V all failed in ngspice")
                continue
            root.refine_misses = 0
            root.refine_mv = 1000 * abs(g_sim) / abs(root.slope) if root.slope else float("inf")
            if g_sim * (item.samples[root.low, HOT] - item.samples[root.low, COLD]) < 0:
                root.high = v
            elif g_sim != 0:
                root.low = v
    for item in items:
        if not item.error:
            g = item.g_function()
            for root in item.roots:
                if root.passed:
                    root.line = root.low if root.low == root.high else brentq(g, root.low, root.high, xtol=1e-6)
                    root.slope = slope_at(g, root.line)


def build_map(cells, process="tt", workers=None, build=kit.BUILD):
    started = time.time()
    runner = Runner(process, workers, build)
    items = arc_edges(cells, process)
    grid = supply_grid()
    log(f"{len(items)} arc edges of {len(cells)} cells, step {STEP_PS} ps, reltol {RELTOL:g}")

    # Line runs: the supplies from 0.40 V up on the kit's estimates, then the lower ones on the line's own
    upper = [v for v in grid if v >= 0.40 - 1e-9]
    lower = sorted((v for v in grid if v < 0.40 - 1e-9), reverse=True)
    record(items, runner.run([(item, v) for item in items for v in upper]))
    for v in lower:
        record(items, runner.run([(item, v) for item in items]))
    log(f"line runs: {runner.simulated} points in {time.time() - started:.0f} s")

    # Brackets of each sign change of g
    for item in items:
        item.brackets, item.error = line_brackets(*item.g_samples(), grid)
        item.roots = [Root(a, b, first=(a, b)) for a, b in item.brackets]

    refine_lines(items, runner)
    log(f"refined: {runner.simulated} points in {time.time() - started:.0f} s")

    # Bisection in ngspice from each grid bracket
    searching = []
    for item in items:
        for root in item.roots:
            low, high = root.first
            try:
                root.search = Bisection(low, sample_g(item, low), high, sample_g(item, high))
                searching.append((item, root))
            except CornerwatchError as error:
                root.reasons.append(str(error))
    while True:
        requests = []
        for item, root in searching:
            try:
                trial = root.search.trial()
            except CornerwatchError as error:
                root.reasons.append(str(error))
                root.search = None
                continue
            if trial is not None:
                requests.append((item, root, trial))
        searching = [(item, root) for item, root in searching if root.search is not None]
        if not requests:
            break
        values = runner.run([(item, v) for item, _, v in requests])
        for item, root, v in requests:
            try:
                root.search.update(v, values[item.name, round(v, 6)][0])
            except CornerwatchError as error:
                root.reasons.append(str(error))
                root.search = None
        searching = [(item, root) for item, root in searching if root.search is not None]
    for item in items:
        for root in item.roots:
            if root.search is not None:
                root.bisection = root.search.root
    log(f"bisection: {runner.simulated} points in {time.time() - started:.0f} s")

    # Step check at each bisection root, or half a millivolt to either side where a run there failed
    for offset in CHECK_OFFSETS:
        requests = [(item, root, root.bisection + offset) for item in items for root in item.roots
                    if root.bisection is not None and root.step_mv is None]
        if not requests:
            break
        standard = runner.run([(item, v) for item, _, v in requests], keep_op=True)
        fine = runner.run([(item, v) for item, _, v in requests], step=CHECK_STEP_PS, reltol=CHECK_RELTOL)

        # Where the finer run finds no operating point, hold it at the standard run's node voltages
        lost = [(item, root, v) for item, root, v in requests
                if np.isfinite(standard[item.name, round(v, 6)][0]) and not np.isfinite(fine[item.name, round(v, 6)][0])]
        held = {id(root) for _, root, _ in lost}
        if lost:
            fine.update(runner.run([(item, v) for item, _, v in lost], step=CHECK_STEP_PS, reltol=CHECK_RELTOL,
                                   held=True))
        for item, root, v in requests:
            g_standard, g_fine = standard[item.name, round(v, 6)][0], fine[item.name, round(v, 6)][0]
            if np.isfinite(g_standard) and np.isfinite(g_fine):
                root.g_standard, root.g_fine, root.check_at = g_standard, g_fine, v
                root.check_held = id(root) in held
                root.step_mv = 1000 * abs(g_fine - g_standard) / abs(root.slope) if root.slope else float("inf")
    for item in items:
        for root in item.roots:
            judge(root)
    for simulator in runner.simulators.values():
        for session, window, reason in simulator.failures:
            log(f"failed {session.cell} {session.pin} {session.state_name} at {window.vdd:.4g} V, "
                f"{session.temp:.4g} C, {window.slew:.4g} ps, {window.load:.4g} fF, {session.options}: {reason}")
    log(f"done in {time.time() - started:.0f} s: {runner.simulated} points simulated")
    return items


def judge(root):
    """Reasons that keep a root out of the map: agreement and the step check, each with its limit."""
    if root.agree_mv is None or not np.isfinite(root.agree_mv):
        root.reasons.append("no line or bisection root")
    elif root.agree_mv >= AGREE_MV:
        root.reasons.append(f"line and bisection roots {root.agree_mv:.1f} mV apart (limit {AGREE_MV:g})")
    if root.step_mv is None or not np.isfinite(root.step_mv):
        root.reasons.append("step check not run")
    elif root.step_mv >= STEP_CHECK_MV:
        root.reasons.append(f"step check moves the root {root.step_mv:.1f} mV (limit {STEP_CHECK_MV:g})")
    return root.reasons


def sample_g(item, v):
    return item.samples.get((v, HOT), np.nan) - item.samples.get((v, COLD), np.nan)


# 4-D surface roots and the linear derate

def surface_g(cell, arc, quantity, load, process="tt", build=kit.BUILD, job=None):
    """Delay of the 4-D surface at the line's slew and a load, for scalar or array supplies.

    The surfaces come from build/ or, where it lacks them, from the job's baseline."""
    job = job or {"set": ""}
    surfaces, _, _ = require_cell_surfaces(cell, process, job["set"], build, budget=job.get("budget"))
    key = f"{arc}/{quantity}"
    if key not in surfaces:
        raise CornerwatchError(f"{cell}: surface file has no {key}")
    surface = surfaces[key]

    def delay(v, t):
        volts = np.atleast_1d(np.asarray(v, dtype=float))
        points = np.column_stack([volts, np.full_like(volts, t), np.full_like(volts, LINE_SLEW),
                                  np.full_like(volts, load)])
        values = np.ravel(surface.evaluate(points))
        return float(values[0]) if np.ndim(v) == 0 else values
    return delay, surface.domain


def surface_roots(cell, arc, quantity, load, process="tt", build=kit.BUILD, job=None):
    delay, domain = surface_g(cell, arc, quantity, load, process, build, job)
    return roots_of(lambda v: delay(v, HOT) - delay(v, COLD), domain.v_min, domain.v_max)


def linear_derate(delay, targets, base=(0.70, 25.0), dv=0.01, dt=5.0):
    """Delay at each target (V, T) from the base corner by one supply and one temperature factor,
    each the surface's relative slope at the base."""
    v0, t0 = base
    d0 = delay(v0, t0)
    k_v = (delay(v0 + dv, t0) - delay(v0 - dv, t0)) / (2 * dv * d0)
    k_t = (delay(v0, t0 + dt) - delay(v0, t0 - dt)) / (2 * dt * d0)
    return [d0 * (1 + k_v * (v - v0)) * (1 + k_t * (t - t0)) for v, t in targets]


# Report

def flavour_largest(rows):
    """Largest agreement error of each flavour, flavours in the order met."""
    largest = {}
    for flavour, value in rows:
        if value is not None and (flavour not in largest or value > largest[flavour]):
            largest[flavour] = value
    return largest


def sign_word(g):
    if not np.isfinite(g):
        return "?"
    return "+" if g > 0 else "-" if g < 0 else "0"


def sign_table(items, supplies):
    """Per base cell, arc and edge, the sign of g at each supply by flavour, marked where flavours disagree."""
    rows = {}
    for item in items:
        spec = cell_spec(item.cell)
        g = None if item.error else item.g_function()
        for v in supplies:
            rows.setdefault((spec.base, item.arc.name, item.edge), {}).setdefault(v, {})[spec.flavour] = (
                sign_word(g(v)) if g else "?")
    lines = ["| cell | arc | edge | " + " | ".join(f"{v:.2f} V" for v in supplies) + " |",
             "|---|---|---|" + "---|" * len(supplies)]
    for (base, arc, edge), by_supply in rows.items():
        cells = []
        for v in supplies:
            signs = by_supply[v]
            text = " ".join(f"{flavour} {sign}" for flavour, sign in signs.items())
            if len(set(signs.values())) > 1:
                text += " (flavours disagree)"
            cells.append(text)
        lines.append(f"| {base} | {arc} | {edge} | " + " | ".join(cells) + " |")
    return lines


def inversion_rows(items, set_name, process, build, job=None):
    rows, misses = [], {}
    for item in items:
        spec = cell_spec(item.cell)
        index_2 = kitlib.index_grid(item.cell)[1]
        four_d = {load: surface_roots(item.cell, item.arc.name, item.quantity, load, process, build, job)
                  for load in (item.load, float(index_2[0]), float(index_2[-1]))}

        key = f"{KEY}:{set_name}/{item.name}"
        if item.error:
            misses[key] = item.error
            rows.append((spec, item, None, f"no line: {item.error}", four_d))
            continue
        if not item.roots:
            _, g = item.g_samples()
            sign = "hotter is slower" if g[0] > 0 else "hotter is faster"
            rows.append((spec, item, None, f"no inversion from {V_LOW:.2f} to {V_HIGH:.2f} V ({sign})", four_d))
            continue
        for root in item.roots:
            if not root.passed:
                misses[key] = "; ".join(root.reasons)
            status = "in the map" if root.passed else "; ".join(root.reasons)
            notes = []
            if root.check_at is not None and root.bisection is not None and abs(root.check_at - root.bisection) > 1e-9:
                notes.append(f"step check at {root.check_at:.4f} V, where the root's own run failed")
            if root.check_held:
                notes.append(f"the step check's operating point at reltol {CHECK_RELTOL:g} failed, so its transient "
                             f"started from the standard run's node voltages")
            if notes:
                status += f" ({'; '.join(notes)})"
            rows.append((spec, item, root, status, four_d))
    return rows, misses


def draw(items, flavour, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5))
    volts = np.linspace(V_LOW, V_HIGH, 241)
    for item in items:
        if cell_spec(item.cell).flavour != flavour or item.error:
            continue
        g = item.g_function()
        axis.plot(volts, [g(v) for v in volts], label=f"{cell_spec(item.cell).base} {item.arc.name} {item.edge}", lw=1)
        for root in item.roots:
            if root.bisection is not None:
                axis.plot([root.bisection], [0], "k.", ms=5)
    axis.axhline(0, color="k", lw=0.5)
    axis.set_yscale("symlog", linthresh=1.0)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("g = delay(125 C) - delay(-40 C) (ps)")
    axis.set_title(f"{flavour}: g(V) at {LINE_SLEW:g} ps and the fourth load index; dots are bisection roots", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def write_inversion(job, cells, build=kit.BUILD, pending=PENDING, run="the last characterisation", workers=None):
    process = "tt"
    if process not in job["processes"]:
        raise CornerwatchError(f"set {job['set']} does not characterise tt, on which the map is built")
    items = build_map(cells, process, workers, build)
    rows, misses = inversion_rows(items, job["set"], process, build, job)

    out = Path(build) / "reports" / job["set"]
    out.mkdir(parents=True, exist_ok=True)
    lines = [f"# Temperature-inversion map of the {job['set']} set, {process}", "",
             f"Made by `cornerwatch inversion` from {run}. Each arc and output edge is sampled at {LINE_SLEW:g} ps "
             f"and the kit cell's fourth load index from {V_LOW:.2f} to {V_HIGH:.2f} V at {COLD:g} C and {HOT:g} C, "
             f"with a {STEP_PS:g} ps maximum step and reltol {RELTOL:g}. g(V) = delay(125 C) - delay(-40 C). The line "
             f"root comes from brentq on the line's spline, refined until |g| at the root over its slope is under "
             f"{ROOT_MV:g} mV; the bisection root from ngspice, halving to {BRACKET_MV:g} mV. The step check reruns "
             f"the bisection root at {CHECK_STEP_PS:g} ps and reltol {CHECK_RELTOL:g}, and gives the change of g over "
             f"the slope (limit {STEP_CHECK_MV:g} mV). Where the finer run finds no operating point, every node of "
             f"its transient's operating point is held at the standard run's converged voltages (.ic), and the "
             f"status says so. The 4-D roots come from the characterised surfaces, which "
             f"cover 0.40 to 0.90 V only, at the fourth, the smallest and the largest load index.", "",
             "| flavour | family | cell | arc | edge | load (fF) | line root (V) | bisection root (V) | difference (mV) "
             "| slope (ps/mV) | refine (mV) | step check (mV) | 4-D root (V) | 4-D at smallest load | 4-D at largest load | status |",
             "|" + "---|" * 16]
    largest = []
    order = sorted(rows, key=lambda row: (("R", "L", "SL").index(row[0].flavour), row[0].family, row[1].cell))
    for spec, item, root, status, four_d in order:
        loads = list(four_d)
        roots = [", ".join(f"{v:.3f}" for v in four_d[load]) or "none" for load in loads]
        if root is None:
            figures = ["-"] * 6
        else:
            largest.append((spec.flavour, root.agree_mv))
            figures = [f"{root.line:.4f}" if root.line is not None else "-",
                     f"{root.bisection:.4f}" if root.bisection is not None else "-",
                     f"{root.agree_mv:.1f}" if root.agree_mv is not None else "-",
                     f"{root.slope / 1000:.4f}" if root.slope is not None else "-",
                     f"{root.refine_mv:.2f}" if root.refine_mv is not None else "-",
                     f"{root.step_mv:.2f}" if root.step_mv is not None else "-"]
        lines.append(f"| {spec.flavour} | {spec.family} | {item.cell} | {item.arc.name} | {item.edge} | {item.load:g} | "
                     + " | ".join(figures) + f" | {roots[0]} | {roots[1]} | {roots[2]} | {status} |")
    lines += ["", "## Largest agreement error per flavour", "", "| flavour | largest (mV) |", "|---|---|"]
    for flavour, value in flavour_largest(largest).items():
        lines.append(f"| {flavour} | {value:.1f} |")

    supplies = sorted({corner.vdd for corner in load_corners().values()})
    lines += ["", "## Sign of the temperature coefficient at each corner supply", "",
              "+ : delay grows with temperature; - : inverted, delay falls as temperature rises. From the line.", ""]
    lines += sign_table(items, supplies)

    lines += ["", "## Linear derate from tt_0p70v_25c", "",
              "One supply and one temperature factor, each the 4-D surface's relative slope at 0.70 V and 25 C, "
              "against the line's ngspice delays at 0.45 V.", "",
              "| cell | arc | edge | delay at 0.45 V, -40 C (ps) | derated | error | delay at 0.45 V, 125 C (ps) | derated | error |",
              "|---|---|---|---|---|---|---|---|---|"]
    for item in items:
        delay, _ = surface_g(item.cell, item.arc.name, item.quantity, item.load, process, build, job)
        predicted = linear_derate(delay, [(0.45, COLD), (0.45, HOT)])
        actual = [item.samples.get((0.45, COLD), np.nan), item.samples.get((0.45, HOT), np.nan)]
        entries = []
        for p, a in zip(predicted, actual):
            entries += [f"{a:.2f}", f"{p:.2f}", f"{100 * (p - a) / a:+.1f} %"]
        lines.append(f"| {item.cell} | {item.arc.name} | {item.edge} | " + " | ".join(entries) + " |")
    path = out / "inversion.md"
    path.write_text("\n".join(lines) + "\n")
    log(f"wrote {path}")
    for flavour in dict.fromkeys(cell_spec(cell).flavour for cell in cells):
        draw(items, flavour, out / f"inversion_{flavour}.png")

    problems = check_pending(job["set"], misses, pending_rows(pending))
    for problem in problems:
        log(problem)
    if problems:
        raise CornerwatchError(f"{len(problems)} inversion rows disagree with signoff/pending")
    log(f"{len(misses)} arc edges left out of the map, each with its pending row")
    return items


def check_pending(set_name, misses, rows):
    return report_pending(set_name, misses, rows, KEY, "misses",
                          "an arc edge that is in the map or not in this job")
