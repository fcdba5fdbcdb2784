# Adaptive characterisation of kit cells
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import cost, guard, kit, kitlib, sampling
from .cache import project_commit
from .config import CONFIG, ROOT, cell_spec, load_domain, read_toml
from .errors import CornerwatchError
from .measure import Thresholds
from .ngspice import Session, plan_window
from .spice import Simulator
from .store import QUANTITIES, run_record, write_cell_surfaces
from .surface import bound_units, fit_surface, single_thread

MEASURED = {"cell_rise": "rise_delay", "cell_fall": "fall_delay",
            "rise_transition": "rise_slew", "fall_transition": "fall_slew"}
DELAYS = ("cell_rise", "cell_fall")

# Share of the bound given to the fit, and the fine-step agreement
FIT_SHARE = 0.6
FINE_STEP = 0.1
FINE_PERCENT = 0.5
FINE_PS = 0.2

CANDIDATES = 4096

# A pin stops once each new batch misses the surfaces fitted before it by less than this share of
# the bound, so many rounds in a row
STOP_SHARE = 0.4
STOP_ROUNDS = 2

# A side state further under the slowest than this share of the bound, at every first-design point,
# is dropped from later rounds
PRUNE_SHARE = 0.6

# Fitted points that judge the spread near a candidate: two a side of each of the four axes
NEIGHBOURS = 8

# A kernel is searched again once its surface has this many times the points of its last search
SEARCH_GROWTH = 1.5


def log(message):
    print(f"[characterise] {message}", flush=True)


def runs_left(designs, budget):
    """Points still to come at most, one for each side state: each unfinished design up to its cap, then every design's
    playback points and one fine-step point an arc, each over the design's side states."""
    left = 0
    for design in designs:
        states = len(design.states)
        if not design.done:
            left += max(budget["cap"] - len(design.points), 0) * len(design.kept or design.states)
        left += (budget["playback"] + 16 + len(playback_cases(design.cell))) * states + len(design.arcs)
    return left


def progress_line(process, stage, done, left, elapsed):
    """Points done and left, each side state of a point counted once, with the time left at the
    rate so far."""
    if done <= 0:
        estimate = "time left not known yet"
    else:
        estimate = f"about {elapsed / done * left / 60:.1f} min left"
    return f"{process} {stage}: {done} points done, at most {left} left, {estimate}"


def record_cost(path, process, cells, seconds, core_seconds, simulated, cached, scheduler=None, split=None,
                run=None):
    """Add one record a characterisation to the set's cost records (cost.json beside path) and write the
    cost table of every record again."""
    path = Path(path)
    families = {}
    for cell in cells:
        family = cell_spec(cell).family
        families[family] = families.get(family, 0) + 1
    entry = {"run": run or process, "process": process, "families": families, "simulated": simulated,
             "cached": cached, "wall": seconds, "core_seconds": core_seconds, "where": scheduler or "local pool"}
    if split:
        entry.update(split)
    records = cost.append_record(path.with_suffix(".json"), entry)
    path.write_text(cost_text(records))


def cost_text(records):
    lines = ["# Cost of each characterisation", "",
             "Written by `cornerwatch characterise` or `cornerwatch cost` from `cost.json` beside it, one row a run "
             "and process. Core-hours "
             "are the CPU time of the characterising process and of its ngspice runs and fit workers; a run on a "
             "Dask cluster counts only the client's and has no split.", "",
             "| run | process | cells by family | points simulated | points from cache | wall (s) | core-hours | where |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        families = ", ".join(f"{family} {count}" for family, count in record["families"].items())
        lines.append(f"| {record['run']} | {record['process']} | {families} | {record['simulated']} | "
                     f"{record['cached']} | {record['wall']:.0f} | {record['core_seconds'] / 3600:.2f} | "
                     f"{record['where']} |")
    split = cost.split_table(records)
    if split:
        lines += ["", "## Split by stage", "",
                  "Core-seconds of each stage. An ngspice run is counted by its own outcome, and a deck's CPU time "
                  "is shared equally among its points. Decks and measurement is the Python time of writing decks, "
                  "keying the cache and reading the raw files. Overhead is the characterising process's CPU outside "
                  "its timed stages, with the fit workers' outside their fits.", "", split.rstrip(), "",
                  "## ngspice runs by stage", "", cost.run_counts(records).rstrip()]
    return "\n".join(lines) + "\n"


def state_key(state):
    return "".join(f"{pin}{value}" for pin, value in state) or "none"


@dataclass
class PinDesign:
    cell: str
    process: str
    pin: str
    arcs: list
    states: list
    outputs: dict                      # state -> ((output, before, after), ...)
    domain: object
    points: list = field(default_factory=list)
    measured: list = field(default_factory=list)   # per point: state -> result
    first: int = 0
    surfaces: dict = field(default_factory=dict)   # (arc name, quantity) -> Surface
    rounds: int = 0
    done: bool = False
    playback: dict = field(default_factory=dict)
    fine: dict = field(default_factory=dict)
    searched: dict = field(default_factory=dict)   # (arc name, quantity) -> points at the last kernel search
    kept: list = None                  # side states of the later rounds; every state until the first design is judged
    batch: list = field(default_factory=list)      # indices of the last round's points
    batch_errors: list = field(default_factory=list)
    slowest: dict = field(default_factory=dict)   # arc name -> slowest_where summary
    dips: dict = field(default_factory=dict)      # arc name -> dip_summary

    @property
    def seed(self):
        return sampling.design_seed(self.cell, self.pin, self.process)


def arc_value(arc, measured, quantity):
    """Slowest side state of the arc among those simulated at a point; NaN if any failed."""
    values = []
    for state in arc.side_states:
        result = measured.get(state)
        if result is None:
            continue
        if "failed" in result:
            return np.nan
        values.append(result[arc.output][MEASURED[quantity]])
    return max(values) if values else np.nan


def arc_samples(design, arc, quantity, indices=None):
    indices = range(len(design.points)) if indices is None else indices
    points = np.array([design.points[i] for i in indices], dtype=float).reshape(-1, 4)
    values = np.array([arc_value(arc, design.measured[i], quantity) for i in indices], dtype=float)
    keep = np.isfinite(values)
    return points[keep], values[keep]


def kit_estimates(cell, pin, outputs, vdd, slew, load, process="tt"):
    """The process's kit-table delay and slew at the nearest slew and load, largest over
    outputs and edges, scaled by (V_nom / V)^2 from that table's nominal supply."""
    scale = (kitlib.read_header(kitlib.find_cell(cell, None, process)).nom_voltage / vdd) ** 2
    delays, slews = [], []
    for output in outputs:
        for edge in ("rise", "fall"):
            delays.append(kitlib.kit_estimate(cell, output, pin, edge, slew, load, process=process))
            slews.append(kitlib.kit_slew_estimate(cell, output, pin, edge, slew, load, process=process))
    return max(delays) * scale, max(slews) * scale


def first_estimates(cell, design, point):
    vdd, _, slew, load = point
    return kit_estimates(cell, design.pin, [arc.output for arc in design.arcs], vdd, slew, load, design.process)


def surface_estimates(design, points):
    points = np.asarray(points, dtype=float).reshape(-1, 4)
    delays = np.zeros(len(points))
    slews = np.zeros(len(points))
    for (arc_name, quantity), surface in design.surfaces.items():
        values = np.abs(surface.evaluate(points))
        if quantity in DELAYS:
            delays = np.maximum(delays, values)
        else:
            slews = np.maximum(slews, values)
    return delays, slews


def batch_error(design, indices):
    """Worst error, in bound units over every arc and quantity, of the current surfaces at points
    that have not joined their fit; None when some arc and quantity has no measured point there."""
    worst = 0.0
    for arc in design.arcs:
        for quantity in QUANTITIES:
            points, values = arc_samples(design, arc, quantity, indices)
            if not len(values):
                return None
            errors = bound_units(design.surfaces[(arc.name, quantity)].evaluate(points), values)
            worst = max(worst, float(np.max(errors)))
    return worst


def stops(batch_errors, count, cap):
    """A pin stops at its cap, or once its last STOP_ROUNDS batch errors all lie under STOP_SHARE."""
    if count >= cap:
        return True
    last = batch_errors[-STOP_ROUNDS:]
    return len(last) == STOP_ROUNDS and all(error is not None and error < STOP_SHARE for error in last)


def kept_states(design, indices):
    """Side states of the design that later rounds still need, in the design's order.

    A state is kept when, for some arc and quantity, it is the slowest at one of the points or lies
    within PRUNE_SHARE of the bound under the slowest there, and also when any of its points failed.
    """
    kept = set()
    for arc in design.arcs:
        for i in indices:
            measured = design.measured[i]
            failed = [state for state in arc.side_states if "failed" in measured.get(state, {"failed": "not run"})]
            kept.update(failed)
            if failed:
                continue
            for quantity in QUANTITIES:
                values = {state: measured[state][arc.output][MEASURED[quantity]] for state in arc.side_states}
                slowest = max(values.values())
                for state, value in values.items():
                    if value == slowest or bound_units(value, slowest) <= PRUNE_SHARE:
                        kept.add(state)
    return [state for state in design.states if state in kept]


def sessions_for(design, indices, states_of, step=None):
    """Group points by side state and temperature, one session each."""
    if design.surfaces:
        delays, slews = surface_estimates(design, [design.points[i] for i in indices])
        estimates = dict(zip(indices, zip(delays, slews)))
    else:
        estimates = {i: first_estimates(design.cell, design, design.points[i]) for i in indices}

    groups = {}
    for i in indices:
        for state in states_of(i):
            groups.setdefault((state, float(design.points[i][1])), []).append(i)
    sessions, owners = [], []
    for (state, temp), members in sorted(groups.items(), key=lambda item: (state_key(item[0][0]), item[0][1])):
        windows = []
        for i in members:
            vdd, _, slew, load = design.points[i]
            delay, out_slew = estimates[i]
            windows.append(plan_window(float(vdd), float(slew), float(load), delay, out_slew, step=step))
        sessions.append(Session(design.cell, design.process, temp, design.pin, state,
                                design.outputs[state], tuple(windows)))
        owners.append((state, members))
    return sessions, owners


def first_design(design, budget):
    """Place the pin's first design and return its sessions and owners: every point on every side state."""
    # Add points near the box corners, where a surface would otherwise extrapolate
    points = np.vstack([sampling.first_design(design.domain, budget["first"], design.seed & 0xFFFFFFFF),
                        sampling.corner_points(design.domain)])
    design.points = [tuple(map(float, point)) for point in points]
    design.measured = [{} for _ in design.points]
    design.first = len(design.points)
    return sessions_for(design, list(range(design.first)), lambda i: design.states)


def fit_job(job):
    """One fit in a worker, with the worker's CPU seconds for it."""
    points, values, domain, name, seed, start, search = job
    before = time.process_time()
    surface = fit_surface(points, values, domain, name, seed=seed, start=start, search=search)
    return surface, time.process_time() - before


def needs_search(design, key, count, final=False):
    """Search a kernel on the first fit, on the last, and once the points have grown by half."""
    return final or key not in design.searched or count >= SEARCH_GROWTH * design.searched[key]


def stale(design):
    """True when a surface of the design keeps a kernel searched on fewer points than it holds."""
    return any(design.searched.get(key) != surface.samples for key, surface in design.surfaces.items())


def fit_designs(designs, workers, final=False, split=None):
    """Fit every surface of the designs in a process pool; returns the worst CV error of each design.

    Between searches a surface keeps its last kernel and only solves for its weights,
    because a search took 1.5 to 5 s at 320 points and the solve 25 ms.
    """
    jobs, owners = [], []
    for design in designs:
        for arc in design.arcs:
            for quantity in QUANTITIES:
                key = (arc.name, quantity)
                points, values = arc_samples(design, arc, quantity)
                search = needs_search(design, key, len(values), final)
                jobs.append((points, values, design.domain, f"{arc.name}/{quantity}", design.seed,
                             design.surfaces.get(key), search))
                owners.append((design, key, search))
    # Time the workers whole too, because no ngspice run ends while they fit
    before = cost.cpu_seconds()[1]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        fitted = list(pool.map(fit_job, jobs))
    workers_seconds = cost.cpu_seconds()[1] - before
    worst = {id(design): 0.0 for design in designs}
    for (design, key, search), (surface, seconds) in zip(owners, fitted):
        if split:
            split.add("kernel searches" if search else "weight solves", seconds)
            workers_seconds -= seconds
        design.surfaces[key] = surface
        if search:
            design.searched[key] = surface.samples
        worst[id(design)] = max(worst[id(design)], surface.cv_worst)
    if split:
        split.add("overhead", max(workers_seconds, 0.0))
    return [worst[id(design)] for design in designs]


def within_coverage(design, candidates):
    """Drop candidates beyond the last good point where failed points lie further out.

    A region where every run fails (BSIM-CMG returns NaN above about 348 C) can't be
    fitted, so rounds stop spending points there. An axis without such failures keeps
    its whole range.
    """
    good, bad = [], []
    for point, measured in zip(design.points, design.measured):
        if measured:
            (bad if any("failed" in result for result in measured.values()) else good).append(point)
    if not good or not bad:
        return candidates
    good, bad = np.array(good, dtype=float), np.array(bad, dtype=float)
    keep = np.ones(len(candidates), dtype=bool)
    for column in (0, 1):
        low, high = good[:, column].min(), good[:, column].max()
        if (bad[:, column] < low).any():
            keep &= candidates[:, column] >= low
        if (bad[:, column] > high).any():
            keep &= candidates[:, column] <= high
    return candidates[keep] if keep.sum() >= CANDIDATES // 8 else candidates


def spread_function(design):
    """Largest posterior spread over the pin's surfaces in bound units, each raised where its
    leave-one-out residuals nearby say that it is too small."""
    surfaces = list(design.surfaces.values())

    def spread(candidates):
        return np.max([surface.uncertainty(candidates) * surface.understatement(candidates, NEIGHBOURS)
                       for surface in surfaces], axis=0)
    return spread


def record(design, owners, results):
    for (state, members), outcome in zip(owners, results):
        for i, result in zip(members, outcome):
            design.measured[i][state] = result


def new_design(cell, process, pin, pin_arcs, inputs, outputs, table, domain):
    states = []
    for arc in pin_arcs:
        for state in arc.side_states:
            if state not in states:
                states.append(state)
    outputs_of = {}
    for state in states:
        low = dict(state)
        low[pin] = 0
        high = dict(low, **{pin: 1})
        before = table[tuple(low[name] for name in inputs)]
        after = table[tuple(high[name] for name in inputs)]
        outputs_of[state] = tuple((name, before[k], after[k]) for k, name in enumerate(outputs))
    return PinDesign(cell, process, pin, pin_arcs, states, outputs_of, domain)


def playback_entry(arc, surfaces, points, measured, names, cases=()):
    """Worst playback error of an arc over its quantities, and where it lies.

    A quantity with no simulated point has no figure, and the arc then misses.
    """
    points = np.array(points, dtype=float)
    entry = {"worst": 0.0, "quantity": None, "point": None, "failed": 0, "points": len(points)}
    errors = {}
    for quantity in QUANTITIES:
        values = np.array([arc_value(arc, m, quantity) for m in measured])
        fits = surfaces[(arc.name, quantity)].evaluate(points)
        errors[quantity] = bound_units(fits, values)
        entry["failed"] = max(entry["failed"], int(np.sum(~np.isfinite(values))))
        finite = np.isfinite(errors[quantity])
        entry[quantity] = float(np.max(errors[quantity][finite])) if finite.any() else None
        if entry[quantity] is not None and entry[quantity] > entry["worst"]:
            k = int(np.nanargmax(errors[quantity]))
            entry.update(worst=entry[quantity], quantity=quantity,
                         point={"name": names[k], "at": [float(value) for value in points[k]],
                                "ngspice_ps": float(values[k]), "fit_ps": float(fits[k])})
    for name in cases:
        k = names.index(name)
        entry[name] = {quantity: float(errors[quantity][k]) if np.isfinite(errors[quantity][k]) else None
                       for quantity in QUANTITIES}
    return entry


AXES = ("v", "t", "slew", "load")


def slowest_where(arc, points, measured):
    """Per quantity, the side states of the arc that are the slowest somewhere, with where.

    Only points at which every side state of the arc was simulated and none failed take part. Each
    state slowest at some point gets its count of points and the least, median and greatest of
    each axis over them; a state slowest nowhere is absent.
    """
    summary = {}
    for quantity in QUANTITIES:
        where = {}
        for point, results in zip(points, measured):
            states = [results.get(state) for state in arc.side_states]
            if any(state is None or "failed" in state for state in states):
                continue
            values = [state[arc.output][MEASURED[quantity]] for state in states]
            where.setdefault(state_key(arc.side_states[int(np.argmax(values))]), []).append(point)
        summary[quantity] = {
            state: {"count": len(found),
                    **{axis: [float(np.min(column)), float(np.median(column)), float(np.max(column))]
                       for axis, column in zip(AXES, np.array(found, dtype=float).T)}}
            for state, found in where.items()}
    return summary


def dip_summary(arc, points, measured):
    """Points at which a simulated side state of the arc had an output that dipped across a threshold
    before its edge, and the deepest dip, in percent of the supply, with its point."""
    count, deepest, where = 0, 0.0, None
    for point, results in zip(points, measured):
        dips = [result[arc.output][key] for state in arc.side_states
                if (result := results.get(state)) is not None and "failed" not in result
                for key in ("rise_dip", "fall_dip")]
        dip = max(dips, default=0.0)
        if dip > 0:
            count += 1
            if dip > deepest:
                deepest, where = dip, [float(value) for value in point]
    return {"points": count, "deepest_pct": deepest, "at": where}


def playback_cases(cell, path=None):
    data = read_toml(path or CONFIG / "playback.toml")
    rows = []
    for case in data.get("case", []):
        if cell in case.get("cells", []):
            point = case.get("point")
            if not isinstance(point, list) or len(point) != 4:
                raise CornerwatchError(f"{path or CONFIG / 'playback.toml'}: case {case.get('name')} needs point = [V, T, slew, load]")
            rows.append((case["name"], [float(value) for value in point]))
    return rows


class Characteriser:
    def __init__(self, cells, process, budget, workers=None, build=kit.BUILD, use_cache=True, scheduler=None,
                 run_name=None, pins=None):
        self.cells = list(cells)
        self.pins = list(pins) if pins else None     # related pins to characterise, or None for all
        self.process = process
        self.budget = budget
        self.run_name = run_name or f"characterise on {process}, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}"
        # Take the commit now, because the checkout may move on while a long run goes
        self.commit = project_commit(ROOT)
        self.build = Path(build)
        header = kitlib.read_header(kitlib.find_cell(self.cells[0]))
        self.thresholds = Thresholds.from_header(header)
        # A Dask cluster's ngspice time is its workers', which the client does not see
        self.cost = None if scheduler else cost.CostSplit()
        self.simulator = Simulator(self.thresholds, workers=workers, use_cache=use_cache, scheduler=scheduler,
                                   cost=self.cost, report=lambda done, total, elapsed: log(
                                       f"{process}: {done} of {total} sessions of this batch, "
                                       f"about {elapsed / done * (total - done) / 60:.1f} min left in it"))
        self.cell_info = {}

    def simulate(self, jobs):
        """jobs: (design, sessions, owners); results are written back into each design."""
        sessions = [session for _, batch, _ in jobs for session in batch]
        started = time.time()
        results = self.simulator.run(sessions)
        log(f"simulated {sum(len(session.windows) for session in sessions)} runs in "
            f"{len(sessions)} sessions in {time.time() - started:.0f} s")
        position = 0
        for design, batch, owners in jobs:
            record(design, owners, results[position:position + len(batch)])
            position += len(batch)
        return results

    def prepare(self, cell):
        spec = cell_spec(cell)
        netlist = kit.prepare(cell)
        inputs, outputs, table, functions, cell_arcs = arcs_module.cell_arcs(cell)
        guard.check_cards(cell, netlist.read_text(), [arc.name for arc in cell_arcs])
        index_1, index_2 = kitlib.index_grid(cell)
        domain = load_domain(index_2[0], index_2[-1])
        self.cell_info[cell] = dict(spec=spec, netlist=netlist, inputs=inputs, outputs=outputs, table=table,
                                    functions=functions, arcs=cell_arcs, domain=domain,
                                    index_1=list(index_1), index_2=list(index_2))
        designs = []
        for pin in inputs:
            if self.pins and pin not in self.pins:
                continue
            pin_arcs = [arc for arc in cell_arcs if arc.related_pin == pin]
            if pin_arcs:
                designs.append(new_design(cell, self.process, pin, pin_arcs, inputs, outputs, table, domain))
        return designs

    def run(self):
        """Characterise the cells; returns their pin designs.

        BLAS runs on one thread in this process too. Threaded, the spread over the candidates took 32
        core-seconds where one thread took 1, and its last bits, and so a pin's points, depended on the
        host's core count.
        """
        with single_thread():
            return self.run_designs()

    def run_designs(self):
        started = time.time()
        used = sum(cost.cpu_seconds())
        if self.cost:
            self.cost.start()
        designs = [design for cell in self.cells for design in self.prepare(cell)]
        if self.pins:
            missing = [pin for pin in self.pins if not any(design.pin == pin for design in designs)]
            if missing:
                raise CornerwatchError(f"no cell of the run has related pin {', '.join(missing)}")

        # Simulate the first design on every side state
        with self.timed("batch choice and stop test"):
            jobs = [(design, *first_design(design, self.budget)) for design in designs]
        log(f"first design: {sum(d.first for d in designs)} points on {len(designs)} pins")
        self.simulate(jobs)

        # Drop side states that are never the slowest, nor close to it, in the first design
        for design in designs:
            with self.timed("batch choice and stop test"):
                design.kept = kept_states(design, range(design.first))
            dropped = [state_key(state) for state in design.states if state not in design.kept]
            if dropped:
                log(f"{design.cell} {design.pin}: later rounds drop side state {', '.join(dropped)}")

        # Add rounds until each batch is met by the surfaces fitted before it, or the cap is reached
        round_number = 0
        while True:
            active = [design for design in designs if not design.done]
            if not active:
                break
            round_number += 1
            log(progress_line(self.process, f"round {round_number}", self.simulator.simulated,
                              runs_left(designs, self.budget), time.time() - started))

            # Judge each last batch before it joins the fit
            with self.timed("batch choice and stop test"):
                for design in active:
                    if design.batch:
                        design.batch_errors.append(batch_error(design, design.batch))

            jobs = []
            fitting = time.time()
            worsts = fit_designs(active, self.simulator.workers, split=self.cost)

            # Search the kernels of every finished design once more, so that none is written stale
            finished = [design for design in active
                        if stops(design.batch_errors, len(design.points), self.budget["cap"]) and stale(design)]
            if finished:
                fit_designs(finished, self.simulator.workers, final=True, split=self.cost)
            log(f"fitted {sum(len(d.arcs) for d in active) * len(QUANTITIES)} surfaces in {time.time() - fitting:.0f} s")
            for design, worst in zip(active, worsts):
                count = len(design.points)
                errors = ", ".join("none" if error is None else f"{error:.2f}"
                                   for error in design.batch_errors[-STOP_ROUNDS:])
                log(f"{design.cell} {design.pin}: {count} points, batch errors {errors or 'none yet'}, "
                    f"leave-one-out worst {worst:.2f} bound units")
                if stops(design.batch_errors, count, self.budget["cap"]) and not stale(design):
                    design.done = True
                    continue
                with self.timed("batch choice and stop test"):
                    jobs.append((design, *self.next_round(design, count)))
            if jobs:
                self.simulate(jobs)

        log(progress_line(self.process, "playback", self.simulator.simulated,
                          runs_left(designs, self.budget), time.time() - started))
        self.playback(designs)
        self.fine_step(designs)
        for cell in self.cells:
            cell_designs = [design for design in designs if design.cell == cell]
            if self.pins:
                # A cell with some of its pins is not a cell's surfaces, so nothing is written over a whole one
                for design in cell_designs:
                    for arc in design.arcs:
                        log(f"{cell} {arc.name}: playback worst {design.playback[arc.name]['worst']:.2f} bound units "
                            f"at {len(design.points)} points; surfaces of pins {', '.join(self.pins)} only, not written")
                continue
            self.save(cell, cell_designs)
        for session, window, reason in self.simulator.failures:
            log(f"failed {session.cell} {session.pin} {session.state_name} at {window.vdd:.4g} V, "
                f"{session.temp:.4g} C, {window.slew:.4g} ps, {window.load:.4g} fF: {reason}")
        self.seconds, self.core_seconds = time.time() - started, sum(cost.cpu_seconds()) - used
        self.split = self.cost.finish() if self.cost else None
        aided = sum(1 for entry in self.simulator.started if entry[3])
        log(f"done in {self.seconds:.0f} s, {self.core_seconds / 3600:.2f} core-hours: {self.simulator.simulated} "
            f"points simulated, {self.simulator.cached} from cache, {len(self.simulator.failures)} failed after a rerun, "
            f"{aided} started by a start aid")
        return designs

    def timed(self, stage):
        return cost.timed(self.cost, stage)

    def next_round(self, design, count):
        """Place the design's next batch where its surfaces are least certain; returns its sessions and owners."""
        batch = min(self.budget["round"], self.budget["cap"] - count)
        candidates = within_coverage(design, sampling.candidates(
            design.domain, CANDIDATES, (design.seed + 7919 * (design.rounds + 1)) & 0xFFFFFFFF))
        spread = spread_function(design)

        # Place new rungs only midway between ladder rungs, so that sessions stay full
        new_points, _ = sampling.next_batch(
            np.array(design.points), spread(candidates), candidates, batch, design.domain.ladder,
            spread_at=spread, domain=design.domain)
        design.rounds += 1
        start = len(design.points)
        for point in new_points:
            design.points.append(tuple(map(float, point)))
            design.measured.append({})
        design.batch = list(range(start, len(design.points)))
        return sessions_for(design, design.batch, lambda i: design.kept)

    def playback(self, designs):
        with self.timed("playback and step check"):
            jobs, layout = self.playback_jobs(designs)
        log(f"playback: {sum(len(h.points) for _, h, _ in layout)} points")
        self.simulate(jobs)
        with self.timed("playback and step check"):
            self.judge_playback(layout)

    def playback_jobs(self, designs):
        jobs, layout = [], []
        for design in designs:
            points = sampling.playback_points(design.domain, self.budget["playback"],
                                              sampling.design_seed(design.cell, design.pin, "playback") & 0xFFFFFFFF)
            names = [f"sobol {i}" for i in range(self.budget["playback"])] + [f"corner {i}" for i in range(16)]
            for name, point in playback_cases(design.cell):
                points = np.vstack([points, point])
                names.append(name)
            holder = replace(design, points=[tuple(map(float, p)) for p in points],
                             measured=[{} for _ in points], surfaces=dict(design.surfaces))
            sessions, owners = sessions_for(holder, list(range(len(points))), lambda i: holder.states)
            jobs.append((holder, sessions, owners))
            layout.append((design, holder, names))
        return jobs, layout

    def judge_playback(self, layout):
        for design, holder, names in layout:
            cases = [name for name, _ in playback_cases(design.cell)]
            design.playback = {arc.name: playback_entry(arc, design.surfaces, holder.points, holder.measured,
                                                        names, cases)
                               for arc in design.arcs}
            # The first design and playback simulate every side state
            design.slowest = {arc.name: slowest_where(arc, design.points[:design.first] + list(holder.points),
                                                      design.measured[:design.first] + list(holder.measured))
                              for arc in design.arcs}
            design.dips = {arc.name: dip_summary(arc, design.points + list(holder.points),
                                                 design.measured + list(holder.measured))
                           for arc in design.arcs}

    def fine_step(self, designs):
        """Rerun one point an arc at a 0.1 ps maximum step and compare."""
        with self.timed("playback and step check"):
            jobs, picks = self.fine_step_jobs(designs)
        self.simulate(jobs)
        with self.timed("playback and step check"):
            self.judge_fine_step(picks)

    def fine_step_jobs(self, designs):
        jobs, picks = [], []
        for design in designs:
            for arc in design.arcs:
                best, best_ratio = None, -1.0
                for i in range(design.first):
                    slews = [arc_value(arc, design.measured[i], q) for q in ("rise_transition", "fall_transition")]
                    if not np.all(np.isfinite(slews)):
                        continue
                    ramp = design.points[i][2] / 0.8
                    ratio = 1.0 / min(ramp, min(slews))
                    if ratio > best_ratio:
                        best, best_ratio = i, ratio
                if best is None:
                    design.fine[arc.name] = {"passed": False, "reason": "no first-design point measured"}
                    continue
                holder = replace(design, points=[design.points[best]], measured=[{}], surfaces=dict(design.surfaces))
                sessions, owners = sessions_for(holder, [0], lambda i: list(arc.side_states), step=FINE_STEP)
                jobs.append((holder, sessions, owners))
                picks.append((design, arc, best, holder))
        return jobs, picks

    def judge_fine_step(self, picks):
        for design, arc, index, holder in picks:
            rows, passed = {}, True
            for quantity in QUANTITIES:
                coarse = arc_value(arc, design.measured[index], quantity)
                fine = arc_value(arc, holder.measured[0], quantity)
                limit = max(FINE_PERCENT / 100 * abs(fine), FINE_PS)
                ok = bool(np.isfinite(fine) and abs(coarse - fine) <= limit)
                passed &= ok
                rows[quantity] = {"coarse_ps": float(coarse), "fine_ps": float(fine), "limit_ps": float(limit), "passed": ok}
            design.fine[arc.name] = {"passed": passed, "point": list(design.points[index]), "quantities": rows}

    def save(self, cell, designs):
        info = self.cell_info[cell]
        surfaces, arcs_out = {}, []
        for design in designs:
            fitted = [p for p, m in zip(design.points, design.measured) if any("failed" not in r for r in m.values())]
            fitted = np.array(fitted, dtype=float).reshape(-1, 4)
            for arc in design.arcs:
                for quantity in QUANTITIES:
                    surfaces[f"{arc.name}/{quantity}"] = design.surfaces[(arc.name, quantity)]
                playback = design.playback[arc.name]
                fine = design.fine.get(arc.name, {"passed": False, "reason": "not run"})
                reasons = []
                if any(playback[quantity] is None for quantity in QUANTITIES):
                    reasons.append("no playback point simulated for some quantity")
                if playback["worst"] > FIT_SHARE:
                    reasons.append(f"playback worst {playback['worst']:.2f} bound units")
                if not fine["passed"]:
                    reasons.append("fine-step check failed")
                arcs_out.append({
                    "name": arc.name, "output": arc.output, "related_pin": arc.related_pin,
                    "sense": arc.sense, "when": arc.when,
                    "side_states": [state_key(state) for state in arc.side_states],
                    "points": len(design.points), "first_points": design.first, "rounds": design.rounds,
                    "batch_errors": design.batch_errors[-STOP_ROUNDS:],
                    "states_kept": [state_key(state) for state in design.kept],
                    "states_dropped": [state_key(state) for state in design.states if state not in design.kept],
                    "coverage": {"v": [float(fitted[:, 0].min()), float(fitted[:, 0].max())],
                                 "t": [float(fitted[:, 1].min()), float(fitted[:, 1].max())]},
                    "failed_points": sum(1 for m in design.measured if any("failed" in r for r in m.values())),
                    "playback": playback, "fine_step": fine,
                    "slowest": design.slowest.get(arc.name, {}),
                    "dips": design.dips.get(arc.name, {"points": 0, "deepest_pct": 0.0, "at": None}),
                    "status": "missed" if reasons else "passed", "reasons": reasons,
                })
        failures = [{"pin": session.pin, "state": session.state_name,
                     "at": [window.vdd, session.temp, window.slew, window.load], "reason": reason}
                    for session, window, reason in self.simulator.failures if session.cell == cell]
        starts = [{"pin": session.pin, "state": session.state_name,
                   "at": [window.vdd, session.temp, window.slew, window.load], "aid": aid, "converged": converged,
                   "reason": reason}
                  for session, window, aid, converged, reason in self.simulator.started if session.cell == cell]
        metadata = {
            "cell": cell, "process": self.process, "flavour": info["spec"].flavour, "family": info["spec"].family,
            "budget": dict(self.budget),
            "failures": failures, "starts": starts,
            "inputs": info["inputs"], "outputs": info["outputs"], "functions": info["functions"],
            "index_1": info["index_1"], "index_2": info["index_2"], "arcs": arcs_out,
            "run": run_record(self.run_name, cell, info["netlist"], self.process, self.commit),
        }
        path = write_cell_surfaces(cell, self.process, surfaces, metadata, self.build)
        log(f"wrote {path.relative_to(self.build.parent)}")
        return path
